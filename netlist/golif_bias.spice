* ------------------------------------------------------------------------------
* golif_bias.spice: PMOS bias mirror array with test mode
* ------------------------------------------------------------------------------
.subckt golif_bias VDD VSS IPTAT TM T1 T2 T3 T4 T5 T6 T7 TA TB

* ------------------------------------------------------------------------------
* placement
* ------------------------------------------------------------------------------
* 15 x 5 units in a ring of dummies (..), as layout/golif_bias.py places them
* from its count table. RT is ref0, the test-mode reference, at the centroid,
* RR are ref01 to ref15 and PU the pull-up. Every code with an odd count holds
* one triple of units whose positions sum to zero, and the rest of its units
* sit in pairs mirrored through RT, so the centroid of every code but PU lies
* on RT. The output cascodes stand in a column right of the array.
* .. .. .. .. .. .. .. .. .. .. .. .. .. .. .. .. ..
* .. PU T7 RR RR T1 T7 TB T6 TA RR T2 TB T6 TB RR ..
* .. TB RR TB TB T3 TB T5 TB T4 TB RR TB RR T3 T1 ..
* .. T2 T6 T4 T3 T5 T5 T1 RT RR T4 T4 T3 T5 T7 T2 ..
* .. T1 T2 RR TB RR TB T4 TB T5 TB T2 TB TB RR TB ..
* .. RR TB T6 TB T3 RR TA T7 TB T7 RR T1 RR T6 PU ..
* .. .. .. .. .. .. .. .. .. .. .. .. .. .. .. .. ..

* ------------------------------------------------------------------------------
* mirror units
* ------------------------------------------------------------------------------
* Every unit is w=11.55u l=26.2u, 303 um2, so sigma(VT) is 0.126 mV, 0.38% of
* current at gm/ID 30 /V. W/L 0.44 holds the inversion level at 0.1 or less in
* test mode (9.1 nA a unit at 70 C, 7.3 nA at 0 C). The area is twice the
* former 151 um2, which brings the array's share of an integrator's gm
* sigma/mean from 0.31% to 0.22% (five tail units 0.19%, sixteen reference
* units 0.11%). The wider units tunnel more from gate to drain, but the output
* cascodes hold their drains near the reference drains, so it cancels between
* the modes.
* A group of units is one device with a finger a unit. Its mismatch draw scales
* with area as separate units would, and the layout places the fingers apart as
* the grid above shows. Each unit is drawn with its own 0.34 um source and drain,
* and the junction areas below are those of the drawn units.

* reference, always connected
xref0     IPTAT        gate VDD VDD sg13_lv_pmos w=11.55u   l=26.2u ng=1  as=3.927p  ad=3.927p  ps=23.78u  pd=23.78u

* reference, switched out in test mode
xref_sw   ref_switched gate VDD VDD sg13_lv_pmos w=173.25u  l=26.2u ng=15 as=58.91p  ad=58.91p  ps=356.7u  pd=356.7u  $ ref01 to ref15

* integrator tails
xt1       t1_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u  $ five units
xt2       t2_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u  $ five units
xt3       t3_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u  $ five units
xt4       t4_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u  $ five units
xt5       t5_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u  $ five units
xt6       t6_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u  $ five units
xt7       t7_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u  $ five units

* g_a tail
xta       ta_drain     gate VDD VDD sg13_lv_pmos w=23.1u    l=26.2u ng=2  as=7.854p  ad=7.854p  ps=47.56u  pd=47.56u  $ two units

* buffer tail
xtb       tb_drain     gate VDD VDD sg13_lv_pmos w=231u     l=26.2u ng=20 as=78.54p  ad=78.54p  ps=475.6u  pd=475.6u  $ twenty units

* pull-up for the gate follower
* The follower carries the pull-up's current less the array's gate tunnelling.
* With one unit and uncascoded tails at 0.45 V, its VSG fell to 80 mV at
* fast_hot in normal mode, IPTAT rose to 1.13 V and the TM switch, left with
* 0.19 V of gate drive, dropped 130 mV. Two units hold IPTAT at 0.99 V.
xpullup   gate         gate VDD VDD sg13_lv_pmos w=23.1u    l=26.2u ng=2  as=7.854p  ad=7.854p  ps=47.56u  pd=47.56u  $ two units

* dummies
* The ring of dummies has every terminal on VDD, so it carries no current and
* is left to the layout.

* ------------------------------------------------------------------------------
* output cascodes
* ------------------------------------------------------------------------------
* Each tail's units drain into a cascode whose gate is on IPTAT, so their
* drains sit one cascode VSG (0.14 V at fast_hot) above the reference drains
* instead of at the tail. Gate-drain tunnelling and drain-voltage dependence are
* then nearly the same in reference and outputs. With the drains at 0.45 V they
* added 11 pA and 9 pA to every 0.57 nA unit at fast_hot in normal mode, and
* the test-mode ratio read -3.9%. A level shift of IPTAT was rejected, because
* IPTAT spans 0.19 V at slow_cold in test mode to 0.99 V at fast_hot in normal
* mode, and any VSG added to the follower grows at slow_cold.
* The cascode now takes the tail's 0.5 V of gate-drain voltage, and through its
* gate and by GIDL it leaks 2.5 pA a um of width into the tail at fast_hot.
* W is 0.5 um a unit, which holds that to 0.2% of the unit's current and leaves
* the units 0.19 V of V_SD at fast_hot in normal mode.
xc1       T1           IPTAT t1_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u   $ 0.5 um a unit
xc2       T2           IPTAT t2_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u   $ 0.5 um a unit
xc3       T3           IPTAT t3_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u   $ 0.5 um a unit
xc4       T4           IPTAT t4_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u   $ 0.5 um a unit
xc5       T5           IPTAT t5_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u   $ 0.5 um a unit
xc6       T6           IPTAT t6_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u   $ 0.5 um a unit
xc7       T7           IPTAT t7_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u   $ 0.5 um a unit
xca       TA           IPTAT ta_drain VDD sg13_lv_pmos w=1u       l=1u      as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u   $ 0.5 um a unit
xcb       TB           IPTAT tb_drain VDD sg13_lv_pmos w=10u      l=1u      as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u  $ 0.5 um a unit

* ------------------------------------------------------------------------------
* gate drive
* ------------------------------------------------------------------------------
* The gate line is driven by a PMOS follower from IPTAT, never tied to it. Its
* gate tunnelling current reaches a few nA at fast_hot in test mode, and the
* follower sinks it instead of the one 8 nA reference unit. The follower also
* lifts the reference drains by its VSG, so they stay saturated at fast_hot.
* The gate line holds 22,700 um2 of gate and the follower carries two units of
* current, so the loop needs the compensation capacitors from IPTAT to the gate
* line. With 24.6 pF the phase margin is 67 degrees or more with 1 pF or 10 pF
* on IPTAT, in both modes (bias_loop bench). 5 pF gave 50 degrees in test mode
* with 1 pF on the 151 um2 units, and 16.4 pF gave 62.8 degrees at fast_hot on
* the present ones. The third capacitor sits under the wider array and adds no
* area.
xfollow  VSS          IPTAT  gate  VDD sg13_lv_pmos w=1u l=30u    $ W/L 1/30 lowers IPTAT, so the TM switch is on at fast_hot
xcomp1   IPTAT        gate   cap_cmim w=74u l=74u                $ 8.2 pF, three in parallel damp the follower loop
xcomp2   IPTAT        gate   cap_cmim w=74u l=74u                $ 74 um sides keep each under the kit's 5625 um2
xcomp3   IPTAT        gate   cap_cmim w=74u l=74u

* ------------------------------------------------------------------------------
* test-mode switch
* ------------------------------------------------------------------------------
* An NMOS switch is used so that, when off, its gate is 0.19 V or more below
* both terminals and it leaks nothing into IPTAT.
xswitch  ref_switched tm_inv IPTAT VSS sg13_lv_nmos w=0.5u l=1u  $ off, 0.6 pA tunnelling into IPTAT at fast_hot, on, 1.2 mV drop
xinv_p   tm_inv       TM     VDD   VDD sg13_lv_pmos w=0.5u l=2u  $ long and narrow, little leakage
xinv_n   tm_inv       TM     VSS   VSS sg13_lv_nmos w=0.5u l=2u  $ long and narrow, little leakage
.ends golif_bias
