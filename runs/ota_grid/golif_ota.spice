* ------------------------------------------------------------------------------
* golif_ota.spice: folded-cascode OTA with saturated 6:1 splits
* ------------------------------------------------------------------------------

.subckt golif_ota VDD VSS INP INN OUT TAIL GATE units=5

* ------------------------------------------------------------------------------
* eight short NMOS in series
* ------------------------------------------------------------------------------
.subckt golif_ota_stack d g s b w=0.6u ng=1
xm1 d  g n1 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm2 n1 g n2 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm3 n2 g n3 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm4 n3 g n4 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm5 n4 g n5 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm6 n5 g n6 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm7 n6 g n7 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm8 n7 g s  b sg13_lv_nmos w={w} l=0.5u ng={ng}
.ends golif_ota_stack


* input pair
xmpa pa INP TAIL TAIL sg13_lv_pmos w=3u l=1u                         $ IC 0.03 in test mode (typ PMOS table), 3 um wide for gate tunnelling
xmpb pb INN TAIL TAIL sg13_lv_pmos w=3u l=1u

* ------------------------------------------------------------------------------
* sinks
* ------------------------------------------------------------------------------
* One finger for each tail unit, so that g_a's sinks scale with its tail. The
* fingers are 0.72 um against the reference's 0.6 um, which sets 1.2 tails a
* sink. The sinks' absolute current cancels at OUT.
xsinka pa gn VSS VSS golif_ota_stack w={0.72u*units} ng={units}      $ W/L 0.18 a finger, IC 0.08 in test mode (typ NMOS table, L 0.5 um)
xsinkb pb gn VSS VSS golif_ota_stack w={0.72u*units} ng={units}

* ------------------------------------------------------------------------------
* common-gate splits, both sides alike
* ------------------------------------------------------------------------------
* Twelve units of 10/120, 1200 um2 each for the split's matching, W/L 0.083 for
* IC 0.08 in test mode (NMOS tables). Each unit is the lower device of a self-cascode whose
* upper device is 240 times wider a square at L = 2 um, which holds the lower
* drain 4.7 U_T above pa or pb at typ whatever the upper drain does. Side A's six
* units drain into the PMOS split, side B's one into OUT and five into VDD.
* The upper devices tunnel from drain to gate about 0.24 pA a um with 0.8 V
* across, so on side A and on the dump each drains into a narrow cascode whose
* gate is on TAIL. That holds ka and kd near OUT, and side A's upper devices
* then tunnel as much as side B's output unit, which cancels at OUT.
xmca  ca  gc   pa  VSS sg13_lv_nmos w=60u  l=120u ng=6               $ six units
xmcau ka  gc   ca  VSS sg13_lv_nmos w=240u l=2u   ng=6
xmck  fa  TAIL ka  VSS sg13_lv_nmos w=0.3u l=2u                      $ narrow, little tunnelling from fa
xmbo  bo  gc   pb  VSS sg13_lv_nmos w=10u  l=120u                    $ one unit, one sixth to OUT
xmbou OUT gc   bo  VSS sg13_lv_nmos w=40u  l=2u
xmbd  bd  gc   pb  VSS sg13_lv_nmos w=50u  l=120u ng=5               $ five units to VDD
xmbdu kd  gc   bd  VSS sg13_lv_nmos w=200u l=2u   ng=5
xmbk  VDD TAIL kd  VSS sg13_lv_nmos w=0.3u l=2u

* ------------------------------------------------------------------------------
* side A: PMOS 6:1 split to OUT
* ------------------------------------------------------------------------------
* Units of 12/48, 576 um2, W/L 0.25 for IC 0.085 in test mode at typ (PMOS
* tables, 197 nA a square). The
* upper devices are 400 times wider a square and hold the lower drains near
* 4 U_T below VDD, alike in the diodes and the output unit. The output unit's
* upper device would tunnel 5 pA from fa into OUT with 0.6 V from gate to
* drain, so it drains into a narrow cascode whose gate is on kd. With its gate on
* TAIL, kp rose above xpo at slow_cold in test mode.
xmpd  xpd fa   VDD VDD sg13_lv_pmos w=72u  l=48u  ng=6               $ six units
xmpdu fa  fa   xpd VDD sg13_lv_pmos w=120u l=0.2u ng=6
xmpo  xpo fa   VDD VDD sg13_lv_pmos w=12u  l=48u                     $ one unit, one sixth to OUT
xmpou kp  fa   xpo VDD sg13_lv_pmos w=20u  l=0.2u
xmpk  OUT kd   kp  VDD sg13_lv_pmos w=0.3u l=10u                     $ narrow, little tunnelling into OUT

* ------------------------------------------------------------------------------
* sink bias
* ------------------------------------------------------------------------------
* The follower lifts the reference drain dn a V_GS above gn, so the reference
* stays saturated, and dn is the dominant node of that loop.
xmpn  dn  GATE VDD VDD sg13_lv_pmos w=11.55u l=26.2u                 $ one bias array unit, 11.55/26.2 as drawn in the array
xref  dn  gn  VSS VSS golif_ota_stack w=0.6u                         $ one sink finger
xmnf1 VDD dn  f1  VSS sg13_lv_nmos w=0.15u l=0.13u                   $ three short units for the largest V_GS
xmnf2 f1  dn  f2  VSS sg13_lv_nmos w=0.15u l=0.13u
xmnf3 f2  dn  gn  VSS sg13_lv_nmos w=0.15u l=0.13u
xload gn  gn  VSS VSS golif_ota_stack w=0.6u                         $ follower load
xcdn  dn  VSS cap_cmim w=58u l=58u                                   $ 5 pF

* ------------------------------------------------------------------------------
* cascode bias
* ------------------------------------------------------------------------------
* gc is a PMOS V_SG above VSS, which holds pa and pb near 0.16 V in both modes.
xmpc  gc  GATE VDD VDD sg13_lv_pmos w=11.55u l=26.2u                 $ one bias array unit
xmgc  VSS VSS  gc  gc  sg13_lv_pmos w=3u     l=4u                    $ W/L 0.75, own well

.ends golif_ota
