vco_core differential admittance at 2.5 GHz, codes 0000 and 1111
* ---------------------------------------------------------------------------
* core_ac.sp  Core differential admittance at 2.5 GHz
* ---------------------------------------------------------------------------
.include corner.lib
.include vco_core.spice
.option scale=1e-6

* ---------------------------------------------------------------------------
* Test bias
* ---------------------------------------------------------------------------
* bias.lib may replace these levels with the bias cell's at the same corner.
.param supply={vdd} replica=0.55
.param mid_level={supply/2}
.param lvl0_level={min(supply, mid_level + replica - 0.45)}
.param lvl1_level={min(supply, mid_level + replica - 0.15)}
.param lvl2_level={min(supply, mid_level + replica + 0.15)}
.param lvl3_level={min(supply, mid_level + replica + 0.45)}
.param voff_level={0.6*supply}
.include bias.lib
.csparam logic_high={supply}
.csparam off_level={voff_level}

vdd   vdd   0 {supply}
vss   vss   0 0
ibias vdd   vbn 50u
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmid  mid   0 {mid_level}
vlvl0 lvl0  0 {lvl0_level}
vlvl1 lvl1  0 {lvl1_level}
vlvl2 lvl2  0 {lvl2_level}
vlvl3 lvl3  0 {lvl3_level}
vtune vtune 0 0.9

* code sources, set per case below
vsw0  sw0   0 0
vsw1  sw1   0 0
vsw2  sw2   0 0
vsw3  sw3   0 0
voff0 off0  0 {voff_level}
voff1 off1  0 {voff_level}
voff2 off2  0 {voff_level}
voff3 off3  0 {voff_level}
venb  enb   0 0
venbn enb_n 0 {supply}
venc  enc   0 0
vencn enc_n 0 {supply}

* ---------------------------------------------------------------------------
* Core and probe
* ---------------------------------------------------------------------------
xcore vdd vss tankp tankn vbn vtune mid lvl0 lvl1 lvl2 lvl3 sw0 sw1 sw2 sw3
+ off0 off1 off2 off3 enb enb_n enc enc_n vco_core

* buffer input, budget value per tank side
cbufp tankp vss 25f
cbufn tankn vss 25f

* The 1 H choke only holds the DC balance point of the latch; it is open at 2.5 GHz.
lchoke tankp tankn 1
iprobe tankn tankp dc 0 ac 1

.control
set num_threads=1
set logic_high = "$&logic_high"
set off_level = "$&off_level"
let omega = 2*pi*2.5e9
let rcoil = 3.14*(1 + 3.9e-3*($temp - 27))
let gcoil = rcoil/((omega*2e-9)^2 + rcoil^2)
echo "coil parallel loss at 2.5 GHz (S): " $&gcoil

foreach code 0 15
  if $code = 0
    alter vsw0 dc = 0
    alter vsw1 dc = 0
    alter vsw2 dc = 0
    alter vsw3 dc = 0
    alter voff0 dc = $off_level
    alter voff1 dc = $off_level
    alter voff2 dc = $off_level
    alter voff3 dc = $off_level
    alter venb dc = 0
    alter venbn dc = $logic_high
    alter venc dc = 0
    alter vencn dc = $logic_high
  else
    alter vsw0 dc = $logic_high
    alter vsw1 dc = $logic_high
    alter vsw2 dc = $logic_high
    alter vsw3 dc = $logic_high
    alter voff0 dc = 0
    alter voff1 dc = 0
    alter voff2 dc = 0
    alter voff3 dc = 0
    alter venb dc = $logic_high
    alter venbn dc = 0
    alter venc dc = $logic_high
    alter vencn dc = 0
  end

  * tail off first: passive loss of every tank load
  alter ibias dc = 0
  alter vtune dc = 0.9
  ac lin 1 2.5e9 2.5e9
  let y = 1/(v(tankp) - v(tankn))
  let gpassive = real(y)
  let cpassive = imag(y)/omega
  echo "code $code tail off vtune 0.9: G " $&gpassive " C " $&cpassive
  alter ibias dc = 50u

  foreach vt 0.5 0.9 1.3
    alter vtune dc = $vt
    op
    let itail = -i(vdd)
    let vtail = v(xcore.xpair.tail)
    set itail = "$&itail"
    set vtail = "$&vtail"
    ac lin 1 2.5e9 2.5e9
    let y = 1/(v(tankp) - v(tankn))
    let gcore = real(y)
    let ccore = imag(y)/omega
    echo "code $code vtune $vt: G " $&gcore " C " $&ccore " supply current " $itail " tail node " $vtail
  end
end
.endc
.end
