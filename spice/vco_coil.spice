* ---------------------------------------------------------------------------
* vco_coil.spice  Lumped 2 nH tank coil, Q 10 at 2.5 GHz
* ---------------------------------------------------------------------------

* The coil is a model, not a drawn part. Its loss is split in two halves so
* that both tank nodes see the same series resistance. Aluminium tc1 moves Q
* at 2.5 GHz from about 13.5 at -40 C to 8.2 at 85 C.
.subckt vco_coil tankp tankn
lcoil  tankp   coilp   2n
rcoilp coilp   coilm   1.57  tc1=3.9e-3
rcoiln coilm   tankn   1.57  tc1=3.9e-3
.ends vco_coil
