* ------------------------------------------------------------------------------
* golif_ota.spice: subthreshold OTA with 5:1 current splitting
* ------------------------------------------------------------------------------
.subckt golif_ota VDD VSS INP INN OUT TAIL

* input pair
* W/L = 6 keeps IC near 0.02 at 20 nA a side (typ table). The gate is kept at
* 6 um2 because, with the body on TAIL, its whole capacitance couples the
* integrator's two inputs; at 150 um2 the seven INN gates on X7 lifted the
* high-Q pole pair by 40%.
xmpa da INP TAIL TAIL sg13_lv_pmos w=6u l=1u
xmpb db INN TAIL TAIL sg13_lv_pmos w=6u l=1u

* ------------------------------------------------------------------------------
* side A: NMOS 6:1 split to OUT
* ------------------------------------------------------------------------------
* Six units in diode connection and one to the output, each a self-cascode. The
* lower device (1.5/300 a unit, W/L 0.005) lifts the diode voltage above the
* low NMOS threshold; its 450 um2 set the split's matching. The upper device
* (W/L 0.4) sets the lower device's V_DS and adds little mismatch.
xmadl xad da  VSS VSS sg13_lv_nmos w=9u   l=300u ng=6  $ six units of 1.5/300
xmadu da  da  xad VSS sg13_lv_nmos w=12u  l=5u   ng=6  $ six units of 2/5
xmaol xao da  VSS VSS sg13_lv_nmos w=1.5u l=300u       $ one unit, one sixth to OUT
xmaou OUT da  xao VSS sg13_lv_nmos w=2u   l=5u

* ------------------------------------------------------------------------------
* side B: NMOS 1:1 turn-around, then PMOS 6:1 split to OUT
* ------------------------------------------------------------------------------
* The turn-around carries the whole side current, so that no mirror sits at a
* sixth of it. Its current density equals side A's diode group.
xmbdl xbd db  VSS VSS sg13_lv_nmos w=6u   l=200u ng=4  $ four fingers of 1.5/200, W/L 0.03
xmbdu db  db  xbd VSS sg13_lv_nmos w=12u  l=5u   ng=6
xmbol xbo db  VSS VSS sg13_lv_nmos w=6u   l=200u ng=4
xmbou dp  db  xbo VSS sg13_lv_nmos w=12u  l=5u   ng=6

* PMOS units of 4/70 keep IC near 0.02 in normal mode and the diode's V_SD
* above 5 U_T at fast_hot; 280 um2 a unit give 0.45% of split matching.
xmpd  dp  dp  VDD VDD sg13_lv_pmos w=24u  l=70u  ng=6  $ six units of 4/70
xmpo  OUT dp  VDD VDD sg13_lv_pmos w=4u   l=70u        $ one unit, one sixth to OUT

.ends golif_ota
