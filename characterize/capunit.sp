vco_capunit effective capacitance and Q, switch on and off
* ---------------------------------------------------------------------------
* capunit.sp  Array unit, effective C and Q on and off
* ---------------------------------------------------------------------------
.include corner.lib
.include vco_core.spice
.option scale=1e-6
.temp 27

* ---------------------------------------------------------------------------
* One unit, one side, driven at the tank amplitude
* ---------------------------------------------------------------------------
.param supply=1.8 amplitude=0.35 common=1.2 voff=1.08
vss   vss  0 0
vsw   sw   0 0
voff  off  0 {voff}
vtank tank 0 sin({common} {amplitude} 2.5e9)
xunit vss tank sw off vco_capunit

* second unit for the off-line step
vstep  offstep 0 pwl(0 0 1n 0 1.1n {voff})
vquiet tankdc  0 {common}
xstep vss tankdc vss offstep vco_capunit

.save i(vtank) v(xstep.drain)

.control
set num_threads=1

* settle one period window per frequency: 5 cycles at 2.5 GHz, 7 at 2.8 GHz
foreach freq 2.5e9 2.8e9
  let omega = 2*pi*$freq
  let window = 5/2.5e9
  if $freq = 2.8e9
    let window = 7/2.8e9
  end
  let tstop = 2n + window
  foreach state 1 0
    if $state = 1
      alter vsw dc = 1.8
      alter voff dc = 0
    else
      alter vsw dc = 0
      alter voff dc = 1.08
    end
    alter @vtank[sin] = [ 1.2 0.35 $freq ]
    tran 1p $&tstop 2n
    linearize
    let ic = -i(vtank)*cos(omega*time)
    let is = -i(vtank)*sin(omega*time)
    meas tran qc integ ic from=2n to=$&tstop
    meas tran qs integ is from=2n to=$&tstop
    let c = qc*2/(window*0.35*omega)*1e15
    let g = qs*2/(window*0.35)*1e6
    let q = omega*c/g*1e-9
    echo "UNIT $freq switch $state C(fF) " $&c " G(uS) " $&g " Q " $&q
    destroy all
    let omega = 2*pi*$freq
    let window = 5/2.5e9
    if $freq = 2.8e9
      let window = 7/2.8e9
    end
    let tstop = 2n + window
  end
end

* off line step: drain settling
tran 10p 60n
meas tran t63 when v(xstep.drain)=0.6826 rise=1
meas tran t90 when v(xstep.drain)=0.972 rise=1
meas tran t99 when v(xstep.drain)=1.0692 rise=1
let settle63 = t63 - 1.1n
let settle90 = t90 - 1.1n
let settle99 = t99 - 1.1n
echo "SETTLE 63% " $&settle63 " 90% " $&settle90 " 99% " $&settle99
.endc
.end
