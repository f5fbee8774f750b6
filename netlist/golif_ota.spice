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
* lower device holds the gate area that sets the split's matching, 1477 um2 a
* unit. Its W/L of 0.025 keeps IC near 0.26 in test mode, where wider poles
* would leave the test-mode loop unstable; the wide upper device lifts the lower
* device's V_DS toward saturation.
xmadl xad da  VSS VSS sg13_lv_nmos w=36.48u l=243u ng=6 $ six units of 6.08/243
xmadu da  da  xad VSS sg13_lv_nmos w=48u    l=5u   ng=6 $ six units of 8/5
xmaol xao da  VSS VSS sg13_lv_nmos w=6.08u  l=243u      $ one unit, one sixth to OUT
xmaou OUT da  xao VSS sg13_lv_nmos w=8u     l=5u

* ------------------------------------------------------------------------------
* side B: NMOS 1:1 turn-around, then PMOS 6:1 split to OUT
* ------------------------------------------------------------------------------
* The turn-around carries the whole side current, so that no mirror sits at a
* sixth of it. Its current density equals side A's diode group.
xmbdl xbd db  VSS VSS sg13_lv_nmos w=24.32u l=162u ng=4 $ four fingers of 6.08/162, W/L 0.15
xmbdu db  db  xbd VSS sg13_lv_nmos w=48u    l=5u   ng=6
xmbol xbo db  VSS VSS sg13_lv_nmos w=24.32u l=162u ng=4
xmbou dp  db  xbo VSS sg13_lv_nmos w=48u    l=5u   ng=6

* PMOS units of 5.6/100 keep IC near 0.02 in normal mode and the diode's V_SD
* above 5 U_T at fast_hot; 560 um2 a unit give 0.3% of split matching.
xmpd  xpd dp  VDD VDD sg13_lv_pmos w=33.6u  l=100u ng=6 $ six units of 5.6/100
xmpdu dp  dp  xpd VDD sg13_lv_pmos w=12u    l=0.4u ng=6
xmpo  xpo dp  VDD VDD sg13_lv_pmos w=5.6u   l=100u      $ one unit, one sixth to OUT
xmpou OUT dp  xpo VDD sg13_lv_pmos w=2u     l=0.4u

.ends golif_ota
