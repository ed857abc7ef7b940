vco_varactor banks, differential C-V at tank amplitude
* ---------------------------------------------------------------------------
* varactor_bank.sp  Varactor banks, differential C-V at tank amplitude
* ---------------------------------------------------------------------------
.include corner.lib
.include vco_core.spice
.option scale=1e-6
.temp 27

* ---------------------------------------------------------------------------
* Test bias and drive
* ---------------------------------------------------------------------------
.param supply=1.8 replica=0.55 amplitude=0.35 common=1.2
vdd   vdd   0 {supply}
vss   vss   0 0
vmid  mid   0 {supply/2}
vlvl0 lvl0  0 {min(supply, supply/2 + replica - 0.45)}
vlvl1 lvl1  0 {min(supply, supply/2 + replica - 0.15)}
vlvl2 lvl2  0 {min(supply, supply/2 + replica + 0.15)}
vlvl3 lvl3  0 {min(supply, supply/2 + replica + 0.45)}
vtune vtune 0 0.9
venb  enb   0 0
venbn enb_n 0 {supply}
venc  enc   0 0
vencn enc_n 0 {supply}
vp    tankp 0 sin({common}  {amplitude} 2.5e9)
vn    tankn 0 sin({common} {-amplitude} 2.5e9)

xvar vdd vss tankp tankn vtune mid lvl0 lvl1 lvl2 lvl3 enb enb_n enc enc_n vco_varactor

.save i(vp)

* ---------------------------------------------------------------------------
* Sweep, each bank setting
* ---------------------------------------------------------------------------
.control
set num_threads=1
let omega = 2*pi*2.5e9
foreach setting 00 01 10 11
  if $setting = 00
    alter venb dc = 0
    alter venbn dc = 1.8
    alter venc dc = 0
    alter vencn dc = 1.8
  end
  if $setting = 01
    alter venb dc = 0
    alter venbn dc = 1.8
    alter venc dc = 1.8
    alter vencn dc = 0
  end
  if $setting = 10
    alter venb dc = 1.8
    alter venbn dc = 0
    alter venc dc = 0
    alter vencn dc = 1.8
  end
  if $setting = 11
    alter venb dc = 1.8
    alter venbn dc = 0
    alter venc dc = 1.8
    alter vencn dc = 0
  end
  let vt = 0.1
  while vt < 1.701
    alter vtune dc = vt
    tran 1p 2.4n 0.8n
    linearize
    let ic = -i(vp)*cos(omega*time)
    let is = -i(vp)*sin(omega*time)
    meas tran qc integ ic from=0.8n to=2.4n
    meas tran qs integ is from=0.8n to=2.4n
    * differential swing is twice the per-side amplitude
    let c = qc*2/(1.6n*0.7*omega)*1e15
    let g = qs*2/(1.6n*0.7)*1e6
    echo "CV $setting $&vt $&c $&g"
    let vt = vt + 0.1
    destroy all
  end
end
.endc
.end
