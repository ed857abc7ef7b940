vco_bias wake-up from power-down into the tail gate load
* ---------------------------------------------------------------------------
* bias_wake.sp  Tail gate settling, levels and currents
* ---------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/vco_bias.spice
.param vdd = 1.8
.temp 27
.option method=gear

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vref     vref     0  {vdd}
Vmir     vmir     0  {vdd}
Vtail    vtail    0  {vdd}
Iref     pgate    0  50u
XMrd     pgate pgate vref vref sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMrm     ibias pgate vmir vmir sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* pd released at 100 ns with 100 ps edges through 200 Ohm
Vpd      pd_src   0  PULSE({vdd} 0 100n 100p 100p 1u 2u)
Rpd      pd_src   pd 200

* ---------------------------------------------------------------------------
* Block and loads
* ---------------------------------------------------------------------------
Xbias    vdd 0 ibias pd vbn mid lvl0 lvl1 lvl2 lvl3 voff vco_bias

* tail device of the core, 80 fingers of 5/0.5
XMtail   vtail vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=80 ad=58 as=58.725 pd=423.2 ps=428.48

* wire estimates and varactor well capacitance estimates
Cw_vbn   vbn      0  50f
Cw_mid   mid      0  50f
Cw_voff  voff     0  100f
Cw_lvl0  lvl0     0  300f
Cw_lvl1  lvl1     0  300f
Cw_lvl2  lvl2     0  300f
Cw_lvl3  lvl3     0  300f

.control
set num_threads=1
save v(vbn) v(mid) v(voff) v(lvl0) v(lvl1) v(lvl2) v(lvl3) i(Vdd) i(Vmir) i(Vtail) v(pd)
tran 20p 1u 0 20p

* power-down phase
meas tran ipd_vdd avg i(Vdd) from=60n to=99n
meas tran ipd_ibias avg i(Vmir) from=60n to=99n
meas tran vbn_pd max v(vbn) from=60n to=99n
meas tran lvl_pd max v(lvl3) from=60n to=99n

* settled values
meas tran vbn_end avg v(vbn) from=900n to=1u
meas tran mid_end avg v(mid) from=900n to=1u
meas tran voff_end avg v(voff) from=900n to=1u
meas tran lvl0_end avg v(lvl0) from=900n to=1u
meas tran lvl1_end avg v(lvl1) from=900n to=1u
meas tran lvl2_end avg v(lvl2) from=900n to=1u
meas tran lvl3_end avg v(lvl3) from=900n to=1u
meas tran iact_vdd avg i(Vdd) from=900n to=1u
meas tran itail avg i(Vtail) from=900n to=1u

* settling, last exit from the band
let vbn_err = abs(v(vbn) - vbn_end) - 0.05 * vbn_end
meas tran t_vbn when vbn_err=0 cross=last
let t_vbn_settle = t_vbn - 100n
let lvl0_err = abs(v(lvl0) - lvl0_end) - 0.02
meas tran t_lvl0 when lvl0_err=0 cross=last
let t_lvl0_settle = t_lvl0 - 100n
let ipd_total = -(ipd_vdd + ipd_ibias)
let iact = -iact_vdd
print t_vbn_settle t_lvl0_settle vbn_end mid_end voff_end lvl0_end lvl1_end lvl2_end lvl3_end
print iact ipd_total ipd_vdd ipd_ibias vbn_pd lvl_pd itail
.endc
.end
