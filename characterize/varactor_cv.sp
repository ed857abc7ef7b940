vco_varactor one slice, large-signal C-V at 2.5 GHz
* ---------------------------------------------------------------------------
* varactor_cv.sp  One varactor slice, large-signal C-V at 2.5 GHz
* ---------------------------------------------------------------------------
.include corner.lib
.option scale=1e-6
.temp 27

* ---------------------------------------------------------------------------
* Slice of bank A behind a quarter of the bank's coupling cap
* ---------------------------------------------------------------------------
.param supply=1.8 replica=0.55 amplitude=0.35 freq=2.5e9
vlevel level 0 {supply/2 + replica + 0.15}
vtune  tune  0 0.9
vdrive drive 0 sin(0 {amplitude} {freq})
xcc    drive gate sky130_fd_pr__cap_mim_m3_1 W=14.4 L=14.4 MF=1 m=1
xrg    tune  gate vss sky130_fd_pr__res_high_po W=0.35 L=15.6 mult=1 m=1
vss    vss   0 0
xslice level gate level level sky130_fd_pr__pfet_01v8_lvt L=0.5 W=36 nf=8
+ ad=5.22 as=6.525 pd=38.32 ps=47.9 nrd=0 nrs=0 sa=0 sb=0 sd=0

.save i(vdrive)

.control
set num_threads=1
let omega = 2*pi*2.5e9
echo "vtune(V)  C(fF)  G(uS)"
let vt = 0
while vt < 1.801
  alter vtune dc = vt
  tran 1p 2.4n 0.8n
  linearize
  let ic = -i(vdrive)*cos(omega*time)
  let is = -i(vdrive)*sin(omega*time)
  meas tran qc integ ic from=0.8n to=2.4n
  meas tran qs integ is from=0.8n to=2.4n
  let c = qc*2/(1.6n*0.35*omega)*1e15
  let g = qs*2/(1.6n*0.35)*1e6
  echo "$&vt $&c $&g"
  let vt = vt + 0.1
  destroy all
end
.endc
.end
