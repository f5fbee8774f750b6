* ------------------------------------------------------------------------------
* golif_ota.spice: subthreshold OTA with 5:1 current splitting
* ------------------------------------------------------------------------------
.subckt golif_ota VDD VSS INP INN OUT TAIL

* input pair
* W/L = 3 keeps IC near 0.03 at 20 nA a side (typ table). Gate tunnelling
* through the gate-source overlap joins the two inputs through TAIL, about 4 pS
* per um of width at fast_hot, and the seven INN gates on X7 add it up; the width
* is kept at 3 um for that. The gate area couples the inputs as well, and at
* 150 um2 the INN gates on X7 lifted the high-Q pole pair by 40%.
xmpa da INP TAIL TAIL sg13_lv_pmos w=3u l=1u
xmpb db INN TAIL TAIL sg13_lv_pmos w=3u l=1u

* ------------------------------------------------------------------------------
* side A: NMOS 6:1 split to OUT
* ------------------------------------------------------------------------------
* Six units in diode connection and one to the output, each a self-cascode. The
* lower device (W/L = 0.005 a unit) lifts the diode voltage above the low NMOS
* threshold, and its 880 um2 set the split's matching. The upper device
* (W/L = 0.4) sets the lower device's V_DS and adds little mismatch.
xmadl xad da  VSS VSS sg13_lv_nmos w=12.6u l=420u ng=6 $ six units of 2.1/420
xmadu da  da  xad VSS sg13_lv_nmos w=12u   l=5u   ng=6 $ six units of 2/5
xmaol xao da  VSS VSS sg13_lv_nmos w=2.1u  l=420u      $ one unit, one sixth to OUT
xmaou OUT da  xao VSS sg13_lv_nmos w=2u    l=5u

* ------------------------------------------------------------------------------
* side B: NMOS 1:1 turn-around, then PMOS 6:1 split to OUT
* ------------------------------------------------------------------------------
* The turn-around carries the whole side current, so that no mirror sits at a
* sixth of it. Its current density equals side A's diode group.
xmbdl xbd db  VSS VSS sg13_lv_nmos w=8.4u  l=280u ng=4 $ four fingers of 2.1/280, W/L 0.03
xmbdu db  db  xbd VSS sg13_lv_nmos w=12u   l=5u   ng=6
xmbol xbo db  VSS VSS sg13_lv_nmos w=8.4u  l=280u ng=4
xmbou dp  db  xbo VSS sg13_lv_nmos w=12u   l=5u   ng=6

* PMOS units of 5.6/100 keep IC near 0.02 in normal mode and the diode's V_SD
* above 5 U_T at fast_hot; 560 um2 a unit give 0.35% of split matching.
xmpd  dp  dp  VDD VDD sg13_lv_pmos w=33.6u l=100u ng=6 $ six units of 5.6/100
xmpo  OUT dp  VDD VDD sg13_lv_pmos w=5.6u  l=100u      $ one unit, one sixth to OUT

.ends golif_ota
