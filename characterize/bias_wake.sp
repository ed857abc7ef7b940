vco_bias wake-up from power-down into the tail gate and level loads
* ---------------------------------------------------------------------------
* bias_wake.sp  Tail gate settling, slice levels and currents
* ---------------------------------------------------------------------------
* Run from a folder holding vco_bias.spice and a corner.lib with the .lib
* call, .param vdd and .temp of one corner.

.include corner.lib
.include vco_bias.spice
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

* ---------------------------------------------------------------------------
* Threshold replica
* ---------------------------------------------------------------------------
* Diode of the level follower's size at the follower's 4 uA, the threshold
* that each level is judged against.
Vrep     rep_s    0  {vdd}
XMrep    rep_d rep_d rep_s rep_s sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Irep     rep_d    0  4u

.control
set num_threads=1
save v(vbn) v(mid) v(voff) v(lvl0) v(lvl1) v(lvl2) v(lvl3) v(rep_d) v(rep_s) i(Vdd) i(Vmir) i(Vtail) v(pd)
tran 20p 600n 0 20p

* power-down phase
meas tran ipd_vdd   avg i(Vdd)   from=60n to=99n
meas tran ipd_ibias avg i(Vmir)  from=60n to=99n
meas tran vbn_pd    max v(vbn)   from=60n to=99n
meas tran lvl0_pd   max v(lvl0)  from=60n to=99n
meas tran lvl3_pd   max v(lvl3)  from=60n to=99n
meas tran voff_pd   max v(voff)  from=60n to=99n
meas tran mid_pd    max v(mid)   from=60n to=99n

* settled values
meas tran vbn_end   avg v(vbn)   from=500n to=600n
meas tran mid_end   avg v(mid)   from=500n to=600n
meas tran voff_end  avg v(voff)  from=500n to=600n
meas tran lvl0_end  avg v(lvl0)  from=500n to=600n
meas tran lvl1_end  avg v(lvl1)  from=500n to=600n
meas tran lvl2_end  avg v(lvl2)  from=500n to=600n
meas tran lvl3_end  avg v(lvl3)  from=500n to=600n
meas tran rep_end   avg v(rep_d) from=500n to=600n
meas tran vdd_end   avg v(rep_s) from=500n to=600n
meas tran iact_vdd  avg i(Vdd)   from=500n to=600n
meas tran iact_ib   avg i(Vmir)  from=500n to=600n
meas tran itail     avg i(Vtail) from=500n to=600n

* settling, last exit from the band (vbn 5%, levels and voff 20 mV, mid 10 mV)
let vbn_err = abs(v(vbn) - vbn_end) - 0.05 * vbn_end
meas tran t_vbn when vbn_err=0 cross=last
let lvl0_err = abs(v(lvl0) - lvl0_end) - 0.02
meas tran t_lvl0 when lvl0_err=0 cross=last
let lvl1_err = abs(v(lvl1) - lvl1_end) - 0.02
meas tran t_lvl1 when lvl1_err=0 cross=last
let lvl2_err = abs(v(lvl2) - lvl2_end) - 0.02
meas tran t_lvl2 when lvl2_err=0 cross=last
let lvl3_err = abs(v(lvl3) - lvl3_end) - 0.02
meas tran t_lvl3 when lvl3_err=0 cross=last
let mid_err = abs(v(mid) - mid_end) - 0.01
meas tran t_mid when mid_err=0 cross=last
let voff_err = abs(v(voff) - voff_end) - 0.02
meas tran t_voff when voff_err=0 cross=last

* results
let vsg_rep = vdd_end - rep_end
let step1 = lvl1_end - lvl0_end
let step2 = lvl2_end - lvl1_end
let step3 = lvl3_end - lvl2_end
let off0 = lvl0_end - mid_end - vsg_rep
let off1 = lvl1_end - mid_end - vsg_rep
let off2 = lvl2_end - mid_end - vsg_rep
let off3 = lvl3_end - mid_end - vsg_rep
let head3 = vdd_end - lvl3_end
let ts_vbn = (t_vbn - 100n) * 1e9
let ts_lvl0 = (t_lvl0 - 100n) * 1e9
let ts_lvl1 = (t_lvl1 - 100n) * 1e9
let ts_lvl2 = (t_lvl2 - 100n) * 1e9
let ts_lvl3 = (t_lvl3 - 100n) * 1e9
let ts_mid = (t_mid - 100n) * 1e9
let ts_voff = (t_voff - 100n) * 1e9
let iact_ua = -(iact_vdd + iact_ib) * 1e6
let ivdd_ua = -iact_vdd * 1e6
let ipd_ua = -(ipd_vdd + ipd_ibias) * 1e6
echo "LEVELS"
print lvl0_end lvl1_end lvl2_end lvl3_end mid_end vsg_rep
print step1 step2 step3 head3
print off0 off1 off2 off3
echo "SETTLE ns"
print ts_lvl0 ts_lvl1 ts_lvl2 ts_lvl3 ts_vbn ts_mid ts_voff
echo "CURRENT uA"
print iact_ua ivdd_ua ipd_ua
print vbn_end voff_end itail
print vbn_pd lvl0_pd lvl3_pd voff_pd mid_pd
.endc
.end
