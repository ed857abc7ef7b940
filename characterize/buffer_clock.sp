vco_buffer clock into the divide-by-2 load
* ---------------------------------------------------------------------------
* buffer_clock.sp  Clock swing, duty cycle, current, input load
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/vco_buffer.spice
.include build/xschem/vco_div2.spice
.param vdd  = 1.8
.param fin  = 2.8e9
.param amp  = 0.3
.param tsin = 20n
.temp 27
.option method=gear

* ---------------------------------------------------------------------------
* Supplies and stimulus
* ---------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vdiv     vdiv     0  {vdd}

* tank sides driven directly, the tank being low impedance; pd falls at 10 ns
Vtp      tankp    0  SIN({vdd/2} {amp} {fin} {tsin})
Vtn      tankn    0  SIN({vdd/2} {-amp} {fin} {tsin})
Vpd      pd_src   0  PULSE({vdd} 0 10n 100p 100p 1u 2u)
Rpd      pd_src   pd 200

* ---------------------------------------------------------------------------
* Buffer and divider load
* ---------------------------------------------------------------------------
Xbuf     vdd 0 pd tankp tankn clk vco_buffer
Xdiv     vdiv 0 clk out out_n vco_div2
Cw_clk   clk      0  10f
Cw_out   out      0  5f
Cw_outn  out_n    0  5f

.control
set num_threads=1
save v(clk) v(out) v(tankp) i(Vdd) i(Vdiv) i(Vtp) i(Vtn)
tran 1p 60n 0 2p

* power-down phase, tank at mid-rail
meas tran ipd_buf avg i(Vdd) from=5n to=9.9n
meas tran clk_pd max v(clk) from=5n to=9.9n

* clock in the last 20 ns
meas tran vsup avg v(tankp) from=40n to=60n
let vhalf = vsup
meas tran clk_hi max v(clk) from=40n to=60n
meas tran clk_lo min v(clk) from=40n to=60n
meas tran t_r1 when v(clk)=$&vhalf rise=1 td=40n
meas tran t_f1 when v(clk)=$&vhalf fall=1 td=$&t_r1
meas tran t_r21 when v(clk)=$&vhalf rise=21 td=40n
let period = (t_r21 - t_r1) / 20
let duty = (t_f1 - t_r1) / period
let fclk = 1 / period
meas tran o_r1 when v(out)=$&vhalf rise=1 td=40n
meas tran o_r11 when v(out)=$&vhalf rise=11 td=40n
let fout = 10 / (o_r11 - o_r1)

* currents
meas tran ibuf avg i(Vdd) from=40n to=60n
meas tran idiv avg i(Vdiv) from=40n to=60n

* input capacitance from the fundamental current in quadrature
let wq = 2 * pi * fclk
let ip_q = -i(Vtp) * cos(wq * (time - 20n))
let in_q = i(Vtn) * cos(wq * (time - 20n))
meas tran ip_int integ ip_q from=40n to=60n
meas tran in_int integ in_q from=40n to=60n
meas tran a_tp max v(tankp) from=40n to=60n
let ampl = a_tp - vsup
let cin_p = 2 * ip_int / 20n / (wq * ampl)
let cin_n = 2 * in_int / 20n / (wq * ampl)

let swing = clk_hi - clk_lo
let i_buf = -ibuf
let i_div = -idiv
let i_total = i_buf + i_div
let i_pd = -ipd_buf
print fclk fout swing duty clk_lo clk_hi i_buf i_div i_total cin_p cin_n i_pd clk_pd
.endc
.end
