* ------------------------------------------------------------------------------
* golif_bias.spice: PMOS bias mirror array with test mode
* ------------------------------------------------------------------------------
.subckt golif_bias VDD VSS IPTAT TM T1 T2 T3 T4 T5 T6 T7 TA TB

* ------------------------------------------------------------------------------
* placement
* ------------------------------------------------------------------------------
* 15 x 5 units in a ring of dummies (..). RT is ref0, the test-mode reference,
* at the centroid, RR are ref01 to ref15, PU is the pull-up and DM an inner
* dummy. Units of one code are numbered in reading order, left to right from
* the top row, and the centroid of every code lies on RT.
* .. .. .. .. .. .. .. .. .. .. .. .. .. .. .. .. ..
* .. RR PU TB T6 RR TB T7 RR TB TA T1 TB T5 RR TB ..
* .. T7 TB RR T3 TB T4 T2 T5 T4 TB T2 T6 RR T3 T1 ..
* .. TB T1 T4 TB RR T3 T5 RT T2 T6 RR TB T4 RR TB ..
* .. T1 T6 RR T3 T2 TB T7 T2 T5 T7 TB T3 RR TB T7 ..
* .. TB RR T5 TB RR TA TB RR T4 TB T1 T6 TB DM RR ..
* .. .. .. .. .. .. .. .. .. .. .. .. .. .. .. .. ..

* ------------------------------------------------------------------------------
* mirror units
* ------------------------------------------------------------------------------
* Every unit is w=2.5u l=70u. 175 um2 gives sigma(VT) 0.17 mV, near 0.55% of
* current at gm/ID 31 /V. W/L 0.036 puts 14 nA per square (IC 0.07) in normal
* mode and 0.22 uA per square (IC 1) in test mode. The width is kept narrow as the
* drain junction and gate-drain tunnelling leakage grow with it and set the
* compliance of a 0.57 nA unit at fast_hot.
* A group of units is one device with a finger a unit. Its mismatch draw scales
* with area as separate units would, and the layout places the fingers apart as
* the grid above shows.

* reference, always connected
xref0     IPTAT        gate  VDD VDD sg13_lv_pmos w=2.5u l=70u

* reference, switched out in test mode
xref_sw    ref_switched gate  VDD VDD sg13_lv_pmos w=37.5u l=70u ng=15 $ fifteen units, ref01 to ref15

* integrator tails
xt1        T1           gate  VDD VDD sg13_lv_pmos w=12.5u l=70u ng=5   $ five units
xt2        T2           gate  VDD VDD sg13_lv_pmos w=12.5u l=70u ng=5   $ five units
xt3        T3           gate  VDD VDD sg13_lv_pmos w=12.5u l=70u ng=5   $ five units
xt4        T4           gate  VDD VDD sg13_lv_pmos w=12.5u l=70u ng=5   $ five units
xt5        T5           gate  VDD VDD sg13_lv_pmos w=12.5u l=70u ng=5   $ five units
xt6        T6           gate  VDD VDD sg13_lv_pmos w=12.5u l=70u ng=5   $ five units
xt7        T7           gate  VDD VDD sg13_lv_pmos w=12.5u l=70u ng=5   $ five units

* g_a tail
xta        TA           gate  VDD VDD sg13_lv_pmos w=5u l=70u ng=2      $ two units

* buffer tail
xtb        TB           gate  VDD VDD sg13_lv_pmos w=50u l=70u ng=20    $ twenty units

* pull-up for the gate follower
xpullup   gate         gate  VDD VDD sg13_lv_pmos w=2.5u l=70u

* dummies
* The ring and the inner dummy have every terminal on VDD, so they carry no
* current and are left to the layout.

* ------------------------------------------------------------------------------
* gate drive
* ------------------------------------------------------------------------------
* The gate line is driven by a PMOS follower from IPTAT, never tied to it. Its
* gate tunnelling current reaches a few nA at fast_hot in test mode, and the
* follower sinks it instead of the one 8 nA reference unit. The follower also
* lifts the reference drains by its VSG, so they stay saturated at fast_hot.
* Without xcomp the loop rings at about 2 kHz, because the gate line holds
* 13,000 um2 of gate and the follower carries one unit of current.
xfollow  VSS          IPTAT  gate  VDD sg13_lv_pmos w=2u l=2u    $ W/L 1, weak inversion, 4 um2 so its gate leaks little into IPTAT
xcomp    IPTAT        gate   cap_cmim w=58u l=58u                $ 5 pF, damps the follower loop

* ------------------------------------------------------------------------------
* test-mode switch
* ------------------------------------------------------------------------------
* An NMOS switch is used so that, when off, its gate is 0.2 V or more below
* both terminals and it leaks nothing into IPTAT.
xswitch  ref_switched tm_inv IPTAT VSS sg13_lv_nmos w=0.5u l=1u  $ off, 0.6 pA tunnelling into IPTAT at fast_hot, on, 1.5 mV drop
xinv_p   tm_inv       TM     VDD   VDD sg13_lv_pmos w=0.5u l=2u  $ long and narrow, little leakage
xinv_n   tm_inv       TM     VSS   VSS sg13_lv_nmos w=0.5u l=2u  $ long and narrow, little leakage
.ends golif_bias
