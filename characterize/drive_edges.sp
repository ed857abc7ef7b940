vco_drive switch-gate edges, off lines and power-down current
* ---------------------------------------------------------------------------
* drive_edges.sp  Switch-gate edges, off lines and leakage
* ---------------------------------------------------------------------------

* Run from a folder holding vco_bias.spice, vco_drive.spice and a corner.lib
* with the .lib call, .param vdd and .temp of one corner.

.include corner.lib
.include vco_bias.spice
.include vco_drive.spice
.option method=gear

* ---------------------------------------------------------------------------
* Supplies, reference and stimulus
* ---------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
Vdrv     vdrv     0  {vdd}
Vref     vref     0  {vdd}
Vmir     vmir     0  {vdd}
Vtail    vtail    0  {vdd}
Iref     pgate    0  50u
XMrd     pgate pgate vref vref sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMrm     ibias pgate vmir vmir sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* pd released at 100 ns; code 0000, 1111 at 300 ns, 0000 at 400 ns, 0111 at 500 ns, 1000 at 600 ns
Vpd      pd_src   0  PULSE({vdd} 0 100n 100p 100p 1u 2u)
Vc0      c0_src   0  PWL(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0)
Vc1      c1_src   0  PWL(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0)
Vc2      c2_src   0  PWL(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 500n 0 500.1n {vdd} 600n {vdd} 600.1n 0)
Vc3      c3_src   0  PWL(0 0 300n 0 300.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd})
Rpd      pd_src   pd    200
Rc0      c0_src   code0 200
Rc1      c1_src   code1 200
Rc2      c2_src   code2 200
Rc3      c3_src   code3 200

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
Xbias    vdd 0 ibias pd vbn mid lvl0 lvl1 lvl2 lvl3 voff vco_bias
Xdrive   vdrv 0 pd code0 code1 code2 code3 voff sw0 sw1 sw2 sw3 off0 off1 off2 off3
+        enb enb_n enc enc_n vco_drive
XMtail   vtail vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=400 nf=80 ad=58 as=58.725 pd=423.2 ps=428.48

* ---------------------------------------------------------------------------
* Array loads, 2 x 2^k switches of 70 um a bit
* ---------------------------------------------------------------------------
* switch drains fed from the off line through 20 kOhm each; drain and MIM
* bottom-plate capacitance estimated at 30 fF a unit
XMsw0_00  dr0 sw0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw0_01  dr0 sw0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw1_00  dr1 sw1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw1_01  dr1 sw1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw1_02  dr1 sw1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw1_03  dr1 sw1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw2_00  dr2 sw2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw2_01  dr2 sw2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw2_02  dr2 sw2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw2_03  dr2 sw2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw2_04  dr2 sw2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw2_05  dr2 sw2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw2_06  dr2 sw2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw2_07  dr2 sw2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_00  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_01  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_02  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_03  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_04  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_05  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_06  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_07  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_08  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_09  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_10  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_11  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_12  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_13  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_14  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
XMsw3_15  dr3 sw3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=70 nf=2 ad=10.15 as=20.3 pd=70.58 ps=141.16
Rd0      off0 dr0 10k
Rd1      off1 dr1 5k
Rd2      off2 dr2 2.5k
Rd3      off3 dr3 1.25k
Cd0      dr0  0   60f
Cd1      dr1  0   120f
Cd2      dr2  0   240f
Cd3      dr3  0   480f

* wire estimates
Cw_sw0   sw0   0  30f
Cw_sw1   sw1   0  40f
Cw_sw2   sw2   0  60f
Cw_sw3   sw3   0  100f
Cw_off0  off0  0  20f
Cw_off1  off1  0  20f
Cw_off2  off2  0  20f
Cw_off3  off3  0  20f
Cw_voff  voff  0  50f
Cl_enb   enb   0  50f
Cl_enbn  enb_n 0  50f
Cl_enc   enc   0  50f
Cl_encn  enc_n 0  50f
Cw_mid   mid   0  50f
Cw_lvl0  lvl0  0  300f
Cw_lvl1  lvl1  0  300f
Cw_lvl2  lvl2  0  300f
Cw_lvl3  lvl3  0  300f

.control
set num_threads=1
save v(vdd) v(sw0) v(sw3) v(off0) v(off3) v(dr3) v(voff) v(enb) v(enb_n) v(enc) v(enc_n) v(code3) i(Vdrv)
tran 5p 700n 0 10p

* power-down leakage and levels
meas tran ipd_drv avg i(Vdrv) from=60n to=99n
meas tran sw3_pd max v(sw3) from=60n to=99n
meas tran off3_pd max v(off3) from=60n to=99n
meas tran enb_n_pd min v(enb_n) from=60n to=99n

* switch-gate edges, 10 to 90 %
meas tran vsup avg v(vdd) from=0 to=10n
let v10 = 0.1 * vsup
let v50 = 0.5 * vsup
let v90 = 0.9 * vsup
meas tran sw3_rise trig v(sw3) val=$&v10 rise=1 targ v(sw3) val=$&v90 rise=1
meas tran sw3_fall trig v(sw3) val=$&v90 fall=1 targ v(sw3) val=$&v10 fall=1
meas tran sw0_rise trig v(sw0) val=$&v10 rise=1 targ v(sw0) val=$&v90 rise=1
meas tran sw0_fall trig v(sw0) val=$&v90 fall=1 targ v(sw0) val=$&v10 fall=1
meas tran sw3_delay trig v(code3) val=$&v50 rise=1 targ v(sw3) val=$&v50 rise=1

* off lines after wake-up and after a code change
meas tran voff_run avg v(voff) from=280n to=299n
meas tran off3_run avg v(off3) from=280n to=299n
meas tran dr3_run avg v(dr3) from=280n to=299n
meas tran off3_set max v(off3) from=350n to=399n
meas tran voff_droop min v(voff) from=400n to=500n
let dr3_err = v(dr3) - 0.95 * dr3_run
meas tran t_dr3 when dr3_err=0 rise=1 td=400n
let t_dr3_settle = t_dr3 - 400n
meas tran t_dr3_wake when dr3_err=0 rise=1 td=100n
let t_dr3_wake_settle = t_dr3_wake - 100n
meas tran iact_drv avg i(Vdrv) from=250n to=299n

let ipd = -ipd_drv
let iact = -iact_drv
print sw3_rise sw3_fall sw0_rise sw0_fall sw3_delay
print voff_run off3_run dr3_run voff_droop t_dr3_settle t_dr3_wake_settle
print ipd iact sw3_pd off3_pd enb_n_pd off3_set
.endc
.end
