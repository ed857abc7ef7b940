* core_array: differential capacitance steps of the core's switched array
* ---------------------------------------------------------------------------
* core_array.sp  Array steps of the core alone at 2.5 GHz
* ---------------------------------------------------------------------------

* Code bits, set by the control section.
.param b0 = 0
.param b1 = 0
.param b2 = 0
.param b3 = 0
.param voff = {0.6 * vdd}

xdut vdd vss tankp tankn vbn vtune mid lvl0 lvl1 lvl2 lvl3
+    sw0 sw1 sw2 sw3 off0 off1 off2 off3 enb enb_n enc enc_n vco_core

* supplies and tail (off: the pair is the same at every code)
vsupply vdd 0 {vdd}
vground vss 0 0
vbias   vbn 0 0

* Tank held at mid-rail, driven differentially with 1 V.
vp      tankp 0 dc {vdd/2} ac 0.5
vn      tankn 0 dc {vdd/2} ac 0.5 180

* Varactor at mid-rail with staggered levels, so the enables change nothing.
vtune   vtune 0 {vdd/2}
vmid    mid   0 {vdd/2}
vlvl0   lvl0  0 {0.36 * vdd}
vlvl1   lvl1  0 {0.53 * vdd}
vlvl2   lvl2  0 {0.69 * vdd}
vlvl3   lvl3  0 {0.86 * vdd}

* Switch gates, off lines and bank enables as the driver sets them.
vsw0    sw0   0 {vdd * b0}
vsw1    sw1   0 {vdd * b1}
vsw2    sw2   0 {vdd * b2}
vsw3    sw3   0 {vdd * b3}
voff0   off0  0 {voff * (1 - b0)}
voff1   off1  0 {voff * (1 - b1)}
voff2   off2  0 {voff * (1 - b2)}
voff3   off3  0 {voff * (1 - b3)}
venb    enb   0 {vdd * b3}
venb_n  enb_n 0 {vdd * (1 - b3)}
venc    enc   0 {vdd * b2}
venc_n  enc_n 0 {vdd * (1 - b2)}

* The differential capacitance at each code is the source's reactive
* current over omega. The LSB step is 0000 to 0001, the mid-code step 0111
* to 1000; their ratio is 1 for an exactly binary array.
.control
alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
reset
ac lin 1 2.5g 2.5g
let cdiff = -imag(i(vp)) / (2 * pi * 2.5g)
set c0000 = $&cdiff

alterparam b0 = 1
reset
ac lin 1 2.5g 2.5g
let cdiff = -imag(i(vp)) / (2 * pi * 2.5g)
set c0001 = $&cdiff

alterparam b1 = 1
alterparam b2 = 1
reset
ac lin 1 2.5g 2.5g
let cdiff = -imag(i(vp)) / (2 * pi * 2.5g)
set c0111 = $&cdiff

alterparam b0 = 0
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 1
reset
ac lin 1 2.5g 2.5g
let cdiff = -imag(i(vp)) / (2 * pi * 2.5g)
set c1000 = $&cdiff

let c_lsb_ff = ($c0001 - $c0000) * 1e15
let c_midstep_ff = ($c1000 - $c0111) * 1e15
let midstep_ratio = ($c1000 - $c0111) / ($c0001 - $c0000)
print c_lsb_ff c_midstep_ff midstep_ratio
.endc

.end
