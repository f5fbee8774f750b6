* ------------------------------------------------------------------------------
* golif_ota_folded.spice: folded-cascode OTA with saturated 6:1 splits
* ------------------------------------------------------------------------------
.subckt golif_ota_folded VDD VSS INP INN OUT TAIL VBP

* ------------------------------------------------------------------------------
* eight short NMOS in series
* ------------------------------------------------------------------------------
.subckt golif_ota_folded_stack d g s b w=1u ng=1
xm1 d  g n1 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm2 n1 g n2 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm3 n2 g n3 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm4 n3 g n4 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm5 n4 g n5 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm6 n5 g n6 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm7 n6 g n7 b sg13_lv_nmos w={w} l=0.5u ng={ng}
xm8 n7 g s  b sg13_lv_nmos w={w} l=0.5u ng={ng}
.ends golif_ota_folded_stack

* input pair
* Kept from golif_ota: W/L = 3 holds IC near 0.03 in test mode, and the width
* is held at 3 um for the gate tunnelling between the inputs.
xmpa pa INP TAIL TAIL sg13_lv_pmos w=3u l=1u
xmpb pb INN TAIL TAIL sg13_lv_pmos w=3u l=1u

* ------------------------------------------------------------------------------
* sinks
* ------------------------------------------------------------------------------
* Each sinks 1.15 to 1.3 tail currents, so the fold carries about 0.7 tail a
* side. Their absolute current cancels at OUT and their mismatch is offset. A
* long NMOS carries 41 nA a square at V_GS = 0 at fast_hot, so one sized for
* IC 0.1 in test mode would need a negative V_GS in normal mode. Eight 0.5 um
* devices in series keep the short-channel VT at W/L 0.9, which holds IC below
* 0.1 in test mode and V_GS near 35 mV at fast_hot in normal mode. With one
* tail a sink, the operating point failed to converge at slow_cold.
xsinka pa gn VSS VSS golif_ota_folded_stack w=3.6u ng=6 $ six fingers of 0.6 um, as the reference
xsinkb pb gn VSS VSS golif_ota_folded_stack w=3.6u ng=6

* ------------------------------------------------------------------------------
* side B: common-gate 1:6 split to OUT
* ------------------------------------------------------------------------------
* Seven units of 10/120, 1200 um2 each for the split's matching. W/L 0.083
* holds IC near 0.07 in test mode at fast_hot. At W/L 0.041 (7/170) the split
* drifted by 0.9% between the modes at fast_hot. The six dump units drain VDD,
* where the NMOS drain conductance lifts their current a micron 2 to 6% over
* the output unit's at 0.40 V, alike in both modes. The output unit is 18%
* wider, set by simulation for 6.49 nS and -1.8 mV of offset at typ, and the
* rest is left as output conductance.
xmbo OUT gc pb VSS sg13_lv_nmos w=11.8u l=120u    $ one unit, one seventh to OUT
xmbd VDD gc pb VSS sg13_lv_nmos w=60u   l=120u ng=6 $ six units to the dump

* ------------------------------------------------------------------------------
* side A: cascode, then PMOS 6:1 split to OUT
* ------------------------------------------------------------------------------
* W/L 0.59 is side B's seven units at a shorter L, so that pa sits near pb.
* Seven full units leaked 0.21 nA from fa to the bulk at fast_hot, with 1.1 V
* from drain to gate, and that current is side A's alone.
xmca fa gc pa VSS sg13_lv_nmos w=10u l=17u

* PMOS units of 9/60, 540 um2 a unit, hold IC at 0.18 or less in test mode.
* The short upper devices hold the lower drains near one V_SD, so that the
* output unit matches the diodes whatever OUT is. Their W/L of 30, 200 times
* the lower device's, holds 4.6 U_T or more across the lower devices, except
* 3.8 U_T at fast_hot in normal mode. With W/L 5 it held only 3 U_T.
xmpd  xpd fa  VDD VDD sg13_lv_pmos w=54u l=60u  ng=6 $ six units of 9/60
xmpdu fa  fa  xpd VDD sg13_lv_pmos w=72u l=0.4u ng=6
xmpo  xpo fa  VDD VDD sg13_lv_pmos w=9u  l=60u       $ one unit, one seventh to OUT
xmpou OUT fa  xpo VDD sg13_lv_pmos w=12u l=0.4u

* ------------------------------------------------------------------------------
* sink bias
* ------------------------------------------------------------------------------
* A bias array unit feeds the reference, one sixth of a sink. The follower
* lifts the reference drain dn a V_GS above gn, so the reference stays
* saturated. dn is the dominant node of the loop through the follower. A
* single short follower left dn at 96 mV at fast_hot in normal mode, so three
* minimum units are stacked, which keeps the short-channel VT at a lower W/L.
xmpn  dn  VBP VDD VDD sg13_lv_pmos w=8.15u l=18.5u    $ one bias array unit
xref  dn  gn  VSS VSS golif_ota_folded_stack w=0.6u  $ one sixth of a sink
xmnf1 VDD dn  f1  VSS sg13_lv_nmos w=0.15u l=0.13u    $ three short units in series, the largest V_GS
xmnf2 f1  dn  f2  VSS sg13_lv_nmos w=0.15u l=0.13u
xmnf3 f2  dn  gn  VSS sg13_lv_nmos w=0.15u l=0.13u
xload gn  gn  VSS VSS golif_ota_folded_stack w=0.6u  $ follower load
xcdn  dn  VSS cap_cmim w=58u l=58u                    $ 5 pF

* ------------------------------------------------------------------------------
* cascode bias
* ------------------------------------------------------------------------------
* gc is a PMOS V_SG above VSS. It moves less across the corners than a short
* NMOS diode, whose V_GS ran from 66 mV at fast_hot to 341 mV at slow_cold, and
* holds pa and pb at 0.15 to 0.18 V in both modes at every corner. With W/L
* 0.25 they sat 30 mV higher and the gm ratio at fast_hot moved from +0.6% to
* +1.0% of its typical value, and with W/L 1 the operating point failed to
* converge at slow_cold.
xmpc  gc  VBP VDD VDD sg13_lv_pmos w=8.15u l=18.5u    $ one bias array unit
xmgc  VSS VSS gc  gc  sg13_lv_pmos w=3u    l=4u       $ W/L 0.75, own well

.ends golif_ota_folded
