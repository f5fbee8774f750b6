* ------------------------------------------------------------------------------
* golif_ota.spice: subthreshold OTA with 5:1 current splitting
* ------------------------------------------------------------------------------
.subckt golif_ota VDD VSS INP INN OUT TAIL

* input pair
* W/L = 6 keeps IC near 0.02 at 20 nA a side (typ table). The gate is kept at
* 6 um2 because, with the body on TAIL, its whole capacitance couples the
* integrator's two inputs; at 150 um2 the seven INN gates on X7 lifted the
* high-Q pole pair by 40%. sigma(VT) 0.9 mV a device.
xmpa da INP TAIL TAIL sg13_lv_pmos w=6u l=1u
xmpb db INN TAIL TAIL sg13_lv_pmos w=6u l=1u

* split, side A
* Each side is six units in diode connection and one unit to the output, every
* unit a self-cascode. The six diode units are one device of six fingers, which
* draws the same area-scaled mismatch and costs one evaluation. The lower device
* (W/L = 1/200 a unit) lifts the diode voltage above the low NMOS threshold, and
* 50 um2 a unit keeps the diode node's pole near 5 kHz. The upper device
* (W/L = 0.4) sets the lower device's V_DS.
xmadl xad da  VSS VSS sg13_lv_nmos w=3u   l=100u ng=6  $ six units of 0.5/100
xmadu da  da  xad VSS sg13_lv_nmos w=12u  l=5u   ng=6  $ six units of 2/5
xmaol xao da  VSS VSS sg13_lv_nmos w=0.5u l=100u       $ one unit, one sixth to OUT
xmaou OUT da  xao VSS sg13_lv_nmos w=2u   l=5u

* split, side B
xmbdl xbd db  VSS VSS sg13_lv_nmos w=3u   l=100u ng=6  $ six units of 0.5/100
xmbdu db  db  xbd VSS sg13_lv_nmos w=12u  l=5u   ng=6  $ six units of 2/5
xmbol xbo db  VSS VSS sg13_lv_nmos w=0.5u l=100u  $ one unit, one sixth to the mirror
xmbou dp  db  xbo VSS sg13_lv_nmos w=2u   l=5u

* turn-around mirror
* W/L = 1/50 keeps the diode's V_SG above 5 U_T at fast_hot. 18 um2 keep its
* pole above 5 kHz at a sixth of the side current, sigma(VT) 0.52 mV.
xmpml xpm dp  VDD VDD sg13_lv_pmos w=0.6u l=30u
xmpmu dp  dp  xpm VDD sg13_lv_pmos w=2u   l=5u
xmpol xpo dp  VDD VDD sg13_lv_pmos w=0.6u l=30u
xmpou OUT dp  xpo VDD sg13_lv_pmos w=2u   l=5u

.ends golif_ota
