* ---------------------------------------------------------------------------
* vco.spice  2.5 GHz LC VCO hard macro, top level
* ---------------------------------------------------------------------------

* tankp and tankn are the coil terminals. They are brought out so that a
* testbench can probe the tank and inject its start-up noise there.
.subckt vco vdd vss ibias pd code0 code1 code2 code3 vtune clk tankp tankn
xbias   vdd vss ibias pd vbn mid lvl0 lvl1 lvl2 lvl3 voff
+       vco_bias
xdrive  vdd vss pd code0 code1 code2 code3 voff sw0 sw1 sw2 sw3
+       off0 off1 off2 off3 enb enb_n enc enc_n
+       vco_drive
xcore   vdd vss tankp tankn vbn vtune mid lvl0 lvl1 lvl2 lvl3
+       sw0 sw1 sw2 sw3 off0 off1 off2 off3 enb enb_n enc enc_n
+       vco_core
xcoil   tankp tankn
+       vco_coil
xbuffer vdd vss pd tankp tankn clk
+       vco_buffer
.ends vco
