# Design failures

Each entry gives what failed, its cause and the fix. Figures come from the schematic netlists unless an entry says otherwise.

## 1 OTA load diodes below 4 U_T

A first OTA with wide NMOS split units (5/20 um, with or without a self-cascode) gave a mirror error of 2.9 times at typ and 19 times at fast_hot in normal mode. Long-channel sg13_lv_nmos has a threshold near 0 V at nA currents, so a diode-connected unit sits below 4 U_T, and in weak inversion a self-cascode with tied gates behaves as one device whose current carries the factor (1 - exp(-V_D/U_T)). The fix is a narrow, long lower device (W/L = 1/200), which lifts the diode voltage. At fast_hot in normal mode the diode node still sits near 1.3 U_T, so the test-mode gm ratio moves from 15.51 (typ) to 16.21 (fast_hot) and the DC gain falls from 56.5 to 46.5 dB (ota bench, final OTA sizes). A level-shifted diode is the planned fix; it is not built yet.

## 2 OTA gate area against the filter's high-Q pole pair

With 450 um2 NMOS split units, 200 um2 PMOS mirror units and a 150 um2 input pair, the whole filter's Marr peak moved from 19.8 Hz to 28.6 Hz at typ and rose by 55%. Two effects added up. The split and mirror gates put a pole near 600 Hz in every integrator, and with the pair's body on TAIL each input gate couples X_(j-1) to X7, so the seven INN gates on X7 act as a feed-forward capacitance. Both lift the Q of the base's highest pole pair (near 32 Hz). The fix shrinks the lower split devices to 0.5/100 um, the mirror to 0.6/30 um and the input pair to 6/1 um (same W/L, same inversion level). The effective pole is then near 4.8 kHz and the Marr peak is 19.88 Hz at typ. The cost is matching, which is the next entry.

## 3 Centre-frequency spread

With the smaller OTA devices of entry 2, thirty mismatch samples at typ first gave a Marr f_c from 17.1 to 43.1 Hz (ac_marr bench, schematic, sigma/mean 0.32 against 0.03). Part of it was false operating points (entry 4); with those fixed the spread is 0.098 (signoff run, schematic). The rest comes from the base's pole pair near 32 Hz, whose peak overtakes the main lobe in some samples, so the measured f_c jumps (26.9 Hz in one of the thirty samples). From the kit's mismatch coefficients each cell's gm sigma is estimated at 1.5 to 2% with these devices; that was not simulated on its own. The row stays open until the OTA's split matching and the fit's robustness to that jump are reworked.

## 4 False operating points

In six of thirty mismatch samples, and at slow_cold, the operating point failed gmin and source stepping, and ngspice's transient fallback left every integrator node between 0.02 and 0.15 V, so the AC sweep reported f_c up to 135 Hz. That fallback runs for 10 us by default, far too short for these nA loops, and source stepping itself could end on a false state. An operating point found after an `alter` of the select sources, or an explicit `op` ahead of a sweep that then needed the fallback, gave the same kind of false result. In some mismatch samples even the first Newton iteration ran to NaN from a guess of 0.40 V on the integrator nodes alone.

The benches now give a close first guess for every node of the integrators, g_a, the buffer and the bias array (`.nodeset` of the typical operating point, in normal or test mode by the parameter tm), skip gmin and source stepping, and fall back to a 2 s pseudo-transient with a 1 ms supply ramp (`optran 1 0 0 100u 2 1m`). Sweeps compute their own operating point, and modes change by parameter and `reset`. Power-up benches take their operating point with the supply at 0 V and let it ramp, because `uic` together with the guesses stopped the first time point.

## 5 Impulse response from a transient step

The first impulse benches differentiated a 5 mV step response and read 22.6% Marr L2 error at typ against 11.1% from the AC response. The transient started from the operating point, and the output drifted by 1.2 mV in the 10 ms before the step, because the nA loops' operating point is only as accurate as ngspice's current tolerance. The impulse benches now take the inverse transform of a linear AC sweep (0.25 Hz steps to 250 Hz), which has no drift and runs in 15 s instead of 5 min.

## 6 Bias reference as a plain diode

The reference leg as a plain diode had a test-mode ratio error of -3% at typ and -14% to -47% at fast_hot. Gate tunnelling through the array's 13,000 um2 of thin gate reaches about 0.4 pA/um2 at fast_hot, so in test mode the gate line drew several nA from the one 8 nA reference unit. A PMOS follower from IPTAT now drives the gate line and absorbs that current. The follower loop rang near 2.2 kHz until a 5 pF cap_cmim was placed between IPTAT and the gate line.

## 7 Bias reference in the linear region

With wide units the unit V_SG was 0.05 to 0.1 V at fast_hot, so the diode's V_SD was under 4 U_T and its current up to 16% low. The follower lifts the reference drain by its own V_SG, and the units were made narrow (2.5/70 um), which also fixed errors of +18 to +92% seen with wide units when IPTAT rose near 1.13 V at fast_hot.

## 8 Bias test-mode switch leakage

A 4 um wide test-mode switch leaked 4.6 pA into IPTAT at fast_hot when off and hid about 0.19% of ratio error through its gate current when on. It is now 0.5/1 um.

## 9 Switch terminal order

The first switch array wired its devices as drain, source, gate, while the kit's sg13_lv_nmos takes d g s b. The leakage bench showed 127 nA on GA_OUT, and the order was corrected.

## 10 Buffer phase margin

The follower with only its 2 pF load had 38 degrees of margin in normal mode and -12 degrees in test mode at typ, because the OTA's split and mirror poles do not rise sixteenfold with the tail. A plain capacitor would have needed 30 to 45 pF. A series rhigh and cap_cmim from the output to VSS (2.0 MOhm, 8.0 pF) gives 89 degrees or more at every corner (buffer_loop bench, schematic). The rhigh was first sized from the nominal 1360 Ohm/sq, but the model gives about 1620 Ohm/sq at typ, which lifted the test-mode crossing to 18 kHz until the resistor was shortened.

## 11 Tester smoothing bias

The tester smooths the trace before differentiating so that capture noise does not swamp the derivative. With a 50 us Gaussian the peak of a 627 Hz response read 0.6% low; 25 us keeps the bias below 0.2% over the search band.

## 12 PTAT sink at power-up

An ideal PTAT current sink pulled IPTAT below ground while the supply ramped, and one offset sample stopped at the first time point. The bench's sink now fades below about 100 mV, as a real current source would. A first version that did so with a corner at 0 V stopped the slow_cold power-up at 0.28 ms, so the fade is a smooth tanh.

## 13 Merged units and narrow-width effects

To cut simulation time the repeated OTA and mirror units were merged into one device each. A single 3 um wide device in place of six 0.5 um units moved the OTA's gm from 6.6 to 5.6 nS at typ and to 3.8 nS at slow_cold, because the narrow units carry a narrow-width threshold shift that the wide device does not. The merged devices are now fingered (ng equal to the unit count), which keeps each finger's width and matched the unit version within 0.5%. A 0.2 s power-up of the whole filter then took 2.6 s against 65 s before, the latter measured while other runs loaded the machine.

## 14 GA_OUT left floating

With both selects low, and while the supply ramped, nothing held GA_OUT, so g_a drove it toward a rail and the operating point of some mismatch samples failed with GA_OUT at NaN. The same state would dump g_a's output charge onto X2 or X3 at the next tap change. Two series switches (S7), on only while both selects are low, now park GA_OUT on VCM, and the samples that failed converge.

## 15 Logic drives ahead of the supply

The first operating-point check ran each state's power-up transient from 0 V. In test mode at slow_cold it stopped at 0.28 ms with a time step too small on VCM, because the bench's select and TM sources stood at full VDD from the first time point while the filter's supply was still near 0 V, which drives the inverters' inputs above their own supply. The control logic shares the filter's supply, so the fixture's select and TM drives now follow VDD, and the same power-up settles (op_check bench, schematic, 0.026 mV from the operating point at slow_cold).

## 16 Bias units at inversion level 0.1 and the TM switch

The mirror units were resized from 2.5/70 um to 8.15/18.5 um, so that every ratio device sits at inversion level 0.1 or less in test mode. At fast_hot the lower VSG of the wider units lifted IPTAT to 1.13 V in normal mode, which left the TM switch 0.19 V of gate drive. It dropped 142 mV, the fifteen switched units lost their V_SD and the test-mode ratio error read -23% (bias_mirror, schematic). A follower of W/L 1/30 (1/30 um in place of 2/2 um) lowers IPTAT by 65 to 75 mV, and the switch drop fell to 5 mV.

## 17 Pull-up current with the tails near 0.45 V

The bias_mirror bench held the tails at 0.65 V, while the OTA's tail sits near 0.45 V at fast_hot in normal mode (ota bench, tail V_SD 0.874 V). With the tails at 0.45 V and one pull-up unit, the follower's VSG fell to 80 mV at fast_hot, IPTAT rose to 1.13 V, the TM switch dropped 130 mV and the outputs read 17% high in normal mode. A wider switch (2/1 um) did not help. Two pull-up units hold IPTAT at 1.03 V and the switch drop at 2 mV, and the bench now holds the tails at 0.45 V.

## 18 Test-mode ratio at fast_hot

With the units of entry 16 the test-mode ratio error at fast_hot is -3.9% on the schematic and -3.1% on the extracted array, against 2% (bias_mirror, tails at 0.45 V). It was -2.6% on the schematic with the tails at 0.65 V and one pull-up unit. Typ and slow_cold stay within 0.7%. The tails' drains sit 0.7 to 0.8 V below the gate line, the reference drains only 0.2 to 0.3 V, so the gate-drain tunnelling and the drain-voltage dependence of the wide units add to every output in normal mode, and relatively a sixteenth as much in test mode. A one-device DC sweep at fast_hot gave 11 pA of gate current a unit at V_D = 0.5 V, against 0.57 nA of drain current. With the gate current switched off in a copy of the kit's model parameters (swigate = 0), the schematic's error at fast_hot fell from -3.9% to -1.5%, and switching off GIDL changed nothing, so tunnelling is the larger part and the drain-voltage dependence the rest. The tunnelling grows with W, and W can't fall below 8.1 um while W/L stays at 0.44 or more and the unit at 150 um2. Lowering IPTAT by another 40 mV, which brings the reference drains closer to the tails, moved the error by 0.1% or less (tails at 0.65 V). A cascode on every output, which holds the unit drains near the reference drains, fixed it (entry 29).

## 19 Bias follower loop margin

A series double injection at the IPTAT pin reads a loop gain of zero at every frequency, because the follower, the compensation capacitor and the reference units close the loop inside the array and no branch at a port carries it. The bias_loop bench therefore takes T = Z_open / Z_closed - 1 at IPTAT, with the gate line held at AC ground in the open case by a capacitor that carries no DC current. With the 5 pF capacitor the margin was 50 to 53 degrees in test mode with 1 pF on the pin, at every corner (schematic). Two 8.2 pF cap_cmim in parallel, each under the kit's 5625 um2, give 65.6 degrees or more on the schematic and 66.1 degrees or more on the extracted array. A larger capacitor was preferred to a series resistor, because a zero near the 1 kHz crossing needs about 10 MOhm.

## 20 First drawing of the bias array

The first GDS failed LVS with VDD, VSS, IPTAT and TM shorted, because Metal2 runs of the small devices crossed each other below the array. The runs were re-laid with the long verticals on Metal3. KLayout's deck also found pSD less than 0.30 um beyond the PMOS gates (pSD.i), single via pads under the Metal2 least area (M2.d) and TopMetal1 too tight around TopVia1 (TV1.d). All were fixed in the script.

## 21 Integrating capacitors over the MIM device limit

Each integrating capacitor was one square cap_cmim of 118 to 400 um a side, while the kit's rule MIM.g allows 5625 um2 a device, so none of the seven could be drawn. The sizing script made one square for each capacitor. `make caps` now writes each capacitor as an array of 70 um units with at most one partial square unit (27 to 75 um a side), taking the area and edge terms from the kit's cap_cmim model, so that every array is within 0.002% of tau_j g. tests/test_caps.py checks every MIM device in netlist/ against the limit. At typ the Marr centre frequency moved from 19.877 to 19.873 Hz and the Marr L2 error from 11.138% to 11.142% (`signoff sim signoff/golif.toml ac_marr --corner typ` and `impulse_marr --corner typ`, schematic, before and after).

## 22 Tester on realistic captures

On synthetic test-mode captures the tester refused most traces with 50 to 200 uV rms of noise, read 12-bit captures 4.5% high and passed an inverted Gaussian-mode response. Its settle check summed the raw derivative's energy, which white noise spreads into the last tenth of the record, and it took the spectral peak of a smoothed derivative over the whole record with the baseline slope left in. Several estimators were then tried on captures of known answer (200 uV rms, 20 kHz, 20 seeds or more):

- The spectral peak of the derivative alone scatters with a sigma near 3% and long tails, because the noise is differentiated and the peak is broad.
- A fit of the nominal step response's time scale, delay, amplitude and baseline has a sigma of 0.3 to 0.4%, which is its Cramer-Rao bound with the step time unknown (0.12% if the step time were known).
- A fit that frees all seven time constants follows a real part's shape (within 0.4% of the spectral peak on the mismatch samples of the tm_predict bench) but has a sigma near 1% at the same noise, and 0.7% with a 1% prior on each time constant.
- A rectangular window that ends where the response holds all but 1e-5 of its energy reads the peak 0.45% high, because the base's high-Q pole pair rings on past the main lobes.
- Drift left at the edges of a rectangular window moved the peak by up to 0.7%, and a noise estimate from the median of the second difference read zero on a 12-bit capture without noise, which let the quantisation steps move the peak by 4 to 7%.

The tester now fits the nominal step response with a quadratic baseline to locate the response, check its polarity and shape (25% limit, against 13% on the worst mismatch sample and 44% or more for a Gaussian-mode response at any time scale) and check that the record holds it. The test-mode figure is the spectral peak of the derivative over the rest of the record with a tapered window, corrected by the same window's effect on the fitted shape, wherever noise moves that peak by less than 0.2%. On a noisier capture the fitted time scale stands. The noise estimate takes at least the quantisation step's share. Every transistor trace of the tm_predict bench reads, at the three corners and in all 30 typical mismatch samples, with errors of 0.011% at typ, 1.06% at slow_cold and 1.67% at fast_hot (`signoff sim signoff/golif.toml tm_predict --corner typ`, `slow_cold`, `fast_hot`, schematic).

What remains: at 200 uV rms and 20 kHz the prediction's rms error is within 0.5%, but about one capture in six reads more than 0.5% off (a listed xfail in tests/test_tester.py), and no estimator can do better with the step time unknown. On the typical transistor trace the fitted time scale reads 1.2% above the spectral peak (314.91 against 311.16 Hz, tm_predict bench, typ, schematic), so a noisy capture of a real part carries that difference.

## 23 OTA redesign for gm matching, and test-mode ringing

The first OTA's split and mirror devices gave about 1.8% of gm a cell, where the 3% f_c spread needs 0.6% or less. The redesign keeps the PMOS input pair in weak inversion and the 5:1 split, and takes three of the levers of the review: a 6:1 NMOS split of 1477 um2 units on side A, an NMOS turn-around at the whole side current followed by a 6:1 PMOS split of 560 um2 units on side B, and `make fit` taking each corner's measured excess phase, gain and input link from the ota bench, so that the lower poles of the larger devices are designed into the base. The lower-RSS base was not reached: the committed base has an RSS of S_j of 5.61 (listed as a miss in tests/test_fit.py). The split devices sit at IC 0.26 in test mode, not 0.1: a wider device at the same area would need a level shift of the NMOS diodes, whose gate sits only 29 mV above VSS at typ (ota bench, diode_a_mv_normal). At typ the OTA gives 6.47 nS, 16.07 times that in test mode, and 4.86 nA of supply (ota bench, typ, schematic).

The test-mode filter then rang at 525 Hz with an envelope that hardly decayed, and the tester refused the trace (shape error 41% at typ, 45% on typical sample 1; tm_predict bench, schematic OTA, extracted bias array). The mirror nodes' pole rises only about five times between the modes, not sixteen: at 20 Hz in normal mode the OTA lags 2.32 degrees, at 320 Hz in test mode 7.26 degrees (ota bench, typ), because the gate capacitance of the long devices grows as their inversion level goes from 0.016 to 0.26, and their gm/I falls to 0.874 of its normal-mode value. The high-Q pole pair of the base near 1.6 f_c loses its damping with that lag. The fit did not show it: its model placed the test-mode pole at its ratio to the test-mode model's own peak, which the ringing pair had taken over, so the pole moved up with the ringing and the model reported a 24% shape error. A tester template taken from that model was tried and read a 59% shape error; it was reverted. The model now places the test-mode pole at its ratio to the normal-mode f_c, where it shows the ringing (80% shape error at typ), and entry 26 gives the fix.

## 24 gm matching on the extracted bias array

With the extracted bias array in the filter, the gm sigma/mean of cells 5 and 7 read 0.530% and 0.509% against 0.5% over 30 typical samples (ota_match, schematic OTA; CI run of commit aaced6c), and the other five cells 0.33% to 0.50%. With the schematic bias array's own draws the same cells read 0.377% and 0.359%. With 30 samples a sigma is known to about 13% (one standard error), and the extracted array draws its mismatch unit by unit where the schematic draws one multi-finger device for each output, so the two sets of draws are not the same samples. Both rows stay pending.

The variance of each cell's gm was later split by source, from each device's sensitivity (VT moved by 0.2 mV and beta by 0.2% in a copy of the ota_match deck, one device at a time, scaled by the kit's mismatch parameters) and checked on the same 30 samples with one group's mismatch scaled to 1e-6 at a time. Every cell expects 0.42 to 0.44%: its own five tail units give 0.27% (39% of the variance), the sixteen reference units 0.15%, side A's split 0.16%, side B's PMOS split 0.16%, the turn-around 0.13% and the input pair 0.11%. The bias array alone gives 0.305% and the OTA alone 0.295%, so cells 5 and 7 miss by the chance of 30 samples, not by a cause of their own. Series-parallel split units at the same phase bound brought the OTA's part down by 3 to 4% of the total, too little for a refit (second attempt, not kept). Switching a device's mismatch off with a zero variation moved every later random draw, because agauss draws no number then; a variation of 1e-6 keeps the sequence.

## 25 Operating points of the mismatch samples

With the pseudo-transient operating point stepping at 100 us, typical mismatch sample 15 of ac_marr stopped with "timestep too small" in CI, so fc_spread gave no value. By hand on that sample (op_check deck with the mismatch libraries and seed 15): skipping gmin stepping settled normal mode but failed in test mode, as it did on sample 6; adding source stepping ended 2.84 mV from the power-up state, a false state; a 50 us step settled sample 15 but failed on sample 6. Gmin stepping fails on every sample and only the pseudo-transient that follows it finds the state. With a 20 us step all 30 typical samples settled within 0.28 mV of the power-up transient in both modes (op_check, each sample run by hand), and ac_marr gave f_c on all 30 (sigma/mean 0.0280; signoff sim signoff/golif.toml ac_marr --corner typ --samples 30, before the series resistors of entry 26). op_check then read 0.108 mV at slow_cold and 0.395 mV at fast_hot.

## 26 Lead resistors against the test-mode ringing

Each integrating capacitor now hangs from its node through an rppd resistor R_j = tau_z / C_j, so every integrator has a zero at 3450 Hz (make caps writes both). Its phase advance grows with frequency as the OTA's lag does: 0.33 degrees at 20 Hz and 5.30 degrees at 320 Hz (bench/lead.spice, typ), which leaves about 2.0 degrees of net excess phase in both modes at typ. In test mode the ringing is gone: the tester's shape error at typ fell from 41% to 5.0% (tm_predict, typ, with the base fitted before the resistors). rppd was taken over rhigh, whose sheet spreads 25% over the corners and drifts -2300 ppm/K; with rppd the zero moves from 2865 Hz at slow_cold to 4225 Hz at fast_hot (bench/lead.spice).

The first netlist left out the rppd's own capacitance to VSS, 0.50 pF on the 5.2 mm resistor of C7 (2.8% of C7), and the Marr L2 error at typ read 17.1% against 12.8% with ideal resistors of the same values (impulse_marr, typ). golif/caps.py now draws each array smaller by its resistor's capacitance.

The fit was rerun with the rppd leads of each corner (bench/lead.spice), and the arrays and the tester ratio follow it. Marr L2 error 12.78% at typ, 13.34% at slow_cold and 13.66% at fast_hot (impulse_marr); fc_spread 0.0281 over 30 typical samples (ac_marr); tester shape error 4.95% at typ, and the prediction within 2.56% in all 30 typical samples (tm_predict, worst sample 17). All are from the schematic OTA, switch array and buffer with the extracted bias array.

What stays: the test-mode over normal-mode f_c ratio moves over the corners: 15.879 at typ, 14.651 at slow_cold and 17.03 at fast_hot (tm_predict), so the tester, whose ratio is taken at typ, reads 7.73% low at slow_cold and 7.25% high at fast_hot, against 4%. This is the first recorded attempt at the corners. About half of it is the OTA's test-mode over normal-mode gm, 15.49 at slow_cold and 16.73 at fast_hot against 16.07 at typ (ota bench, schematic), which follows the ratio devices' inversion level in test mode (finding 12 of the review). The other half is the difference between the modes' net excess phase, which the resistors' spread and the OTA's own spread over the corners move in the same direction. Bringing the ratio devices to inversion level 0.1 in test mode, with a level shift for the NMOS diodes, is the next attempt.

## 27 Test-mode ratio over the corners, second attempt: a base fitted for it

The fit's model now gives the test-mode over normal-mode f_c ratio at each corner, from the filter's own shift between the modes (each mode's measured excess phase and series-resistor lead) times the OTA's test-mode over normal-mode gm (ota bench) and the bias array's test-mode ratio (bias_mirror, extracted). On the committed base it reads 15.861, 14.758 and 16.995 at typ, slow_cold and fast_hot, against 15.879, 14.651 and 17.03 from tm_predict, so the model holds the transistors' ratio within 0.7%. The filter's own part is 0.993, 0.957 and 1.048, the OTA's gm ratio over sixteen 1.004, 0.968 and 1.046, and the array 0.994, 0.996 and 0.969. With the same excess phase in both modes the model's ratio is exactly the gm ratio (tests/test_fit.py).

Three searches weighed the ratio's move from typ in the cost (`python3 -m golif.fit --ratio-weight 4 --ratio-cap 2 --seed 20`, the same with seed 21, and `--ratio-weight 10 --ratio-cap 1 --seed 20`). They reached 6.26%, 6.12% and 5.81% against 7.15% for the committed base, with the Marr error at fast_hot rising to 13.84%, 13.98% and 14.55% (model). No base brings the move under 4%, so none was taken, and the option stays off in the committed fit.

The cause lies in the OTA. The long sg13_lv_nmos has a threshold of 0.06 to 0.13 V (0.01 V at ff 70 C for L = 100 um), so at these currents every NMOS diode sits a few mV above VSS (29 mV at typ, 8 mV at fast_hot in normal mode) and works in triode, as do the split units that mirror it. At fast_hot in normal mode the one output unit of side A carries 4.6 times a diode unit and the side B turn-around's output 3.9 times its diode, against about 1.19 in test mode (operating point of the ota bench's OTA). This moves the normal-mode gm and excess phase over the corners (-3.16, -2.32 and -0.96 degrees at 20 Hz) while the test-mode phase stays near -7.3 degrees. Body effect can't lift the diodes (0.1 V of threshold per volt of source lift, and the pair's drains must stay below about 0.37 V at fast_hot).

## 28 Marr centre frequency at ff, 1.08 V and 70 C

ac_marr read 13.91 Hz at the crossing ff 1.08 V 70 C with bcs passives, against 19.56 Hz at fast_hot (ff 1.32 V 70 C, bcs), and the two operating points are the same but for IPTAT. The integrators' DC inputs move apart at the lower supply: X7 sits at 0.387 V and X2 at 0.413 V, so integrator 3 sees 25.7 mV of differential input and the others 13 to 15 mV. On the tanh of the pair that costs integrator 3 about 11% of its gm and the others 4% (each OTA's output current over its input voltage at 15 Hz, measured in the filter with an ammeter on every output). The base's sensitivities (RSS of S_j 5.6) turn that uneven loss into a 29% lower f_c. The larger DC offsets are likely those of the triode NMOS splits of entry 27, whose diode and output units see different drain voltages, but this was not checked. This was run by hand on a copy of the ac_marr deck from `signoff sim runs/crossings.toml ac_marr --corner ff_1v08_70c`; it is not fixed. With the bias array of entries 29 and 31 the crossing reads 13.39 Hz (make crossings).

## 29 Output cascodes in the bias array

Lowering IPTAT to the tails' level, so that the reference drains see the tails' gate-drain voltage, was ruled out before it was built. IPTAT runs from 0.19 V at slow_cold in test mode to 1.03 V at fast_hot in normal mode, and any VSG added to the follower grows toward slow_cold (the follower's own is 0.19 V at fast_hot and 0.535 V at slow_cold), so a shift that brings the fast_hot reference drains to 0.45 V would take IPTAT below VSS at slow_cold. A PMOS cascode on every output, its gate on IPTAT, now holds each unit's drain one cascode VSG (0.14 V at fast_hot) above the reference drains. Its first size, 8 um a unit at L = 1 um, read -7.6% at fast_hot, because the cascode then carries the 0.5 V gate-drain voltage itself and its gate current and GIDL, about 2.5 pA per um, flow into the tail. At 0.5 um a unit the test-mode ratio error is -0.47% at typ, -0.43% at slow_cold and -0.63% at fast_hot (bias_mirror, extracted), and -0.57% at ff 1.08 V 70 C (by hand), with the follower loop margin at 66 degrees or more (bias_loop, extracted). The new drain nodes needed operating-point guesses in the filter fixture, without which op_check at typ fell back to the 2 s pseudo-transient.

With the tunnelling no longer added to the tails in normal mode, the test-mode prediction at fast_hot moved from +7.25% to +10.33% (tm_predict, fast_hot; the array's share of entry 27 goes from 0.969 to 0.994), and the Marr f_c there from 19.56 to 18.90 Hz.

## 30 Test-mode ratio over the corners, third attempt: a folded OTA prototype

A folded-cascode integrator OTA was built as a prototype with its own bench (runs/ota_folded/, with its own configuration; `signoff sim runs/ota_folded/ota_folded.toml ota_folded --corner CORNER --samples 0`). Its PMOS pair folds into NMOS sinks held at 0.15 to 0.18 V by cascodes, so every NMOS is saturated whatever its V_GS. Side B's cascode is seven common-gate units of which one drains OUT, side A's cascode feeds a PMOS 6:1 split, and the sinks and the cascode gate are biased from the bias array's gate line through a new port. At typ, slow_cold and fast_hot its test-mode over normal-mode gm reads 15.338, 15.380 and 15.430 (within 0.6%), and the step of excess phase between 20 Hz in normal mode and 320 Hz in test mode -0.733, -0.720 and -0.846 degrees (within 0.11 degrees), against 15.49 to 16.73 and 2.6 degrees of move for the present OTA. Its gm sigma/mean is 0.21% over 30 typical samples (schematic, tails from ideal PTAT sources, gate line from the schematic array). Two figures miss: the DC gain is 31 to 39 dB, because sg13_lv_nmos carries 16 to 17% more current at 1.05 V of drain than at 0.25 V even at L = 170 um, which also forced the output unit of the common-gate split to be drawn 18% wider than its seventh, and the normal-mode offset at fast_hot is -8.4 mV. Its supply is 7.4 nA at typ in normal mode. It is not in the filter yet: that needs the gate line as a port of the drawn array, a refit with its smaller excess phase, capacitors without the series resistors of entry 26, and a check of the filter with that gain.

## 31 Bias units of twice the area for the integrators' gm matching

The variance split of entry 24 left the bias array with 0.305% of each cell's gm sigma/mean and the OTA with 0.295%, so the array's units were doubled to 11.55/26.2 um (303 um2, W/L unchanged), which the output cascodes of entry 29 allow because the units' gate-drain tunnelling now cancels. By the same sensitivities (central steps of 1 mV and 1% on each tail and on the reference), each cell now expects 0.37% (array 0.22%). The larger gate line dropped the follower loop margin to 62.8 degrees at fast_hot with two 8.2 pF capacitors, and a third, placed under the wider array at no area cost, restored 67.0 degrees or more at every corner (bias_loop, extracted). The test-mode ratio reads -0.42%, -0.40% and -0.47% at typ, slow_cold and fast_hot (bias_mirror, extracted), and the array grew from 70,966 to 108,903 um2.

The added capacitor reordered the extracted netlist and so every fixed-seed draw. On the 30 typical samples cells 2 and 7 then read 0.533% and 0.521% (ota_match), from the OTA's draws (0.41%) more than the array's (0.27% and 0.23%), and over both seed sets the OTA's part reads 0.329%, above its sensitivity estimate of 0.295%. The design was kept for its expected figure, not judged on the seeds. op_check at slow_cold rose from 0.37 to 0.91 mV against 1 mV, all of it on IPTAT, and impulse_gauss at slow_cold lost its operating point after the change of mode (timestep too small in the pseudo-transient, CI run of commit 4dbee64). Both came from the pseudo-transient operating point, which every slow_cold filter bench needed because the fixture's guesses were typical ones (the gate line guess was 74 mV off there). The fixture now carries the settled slow_cold values for a supply below 1.14 V, Newton converges from them, op_check at slow_cold reads 0.24 mV and impulse_gauss runs (`signoff sim signoff/golif.toml op_check --corner slow_cold` and `impulse_gauss --corner slow_cold`), and in CI the sign-off's spec step fell from 1564 s to 829 s (commits 4dbee64 and the next). buffer_loop, whose deck carries no guesses, still falls back and takes 11 minutes at slow_cold.

## 32 Buffer loop bench without operating-point guesses

bench/buffer_loop.spice carried no guesses, so at typ and slow_cold Newton failed and each of its four AC sweeps (two modes, two loads) repeated the 2 s pseudo-transient. The bench took about 16 minutes at each of those corners and was the longest pole of CI (CI run of commit dcab70a). The deck now takes the filter fixture's guesses for the buffer's own nodes and the bias line, and Newton converges at every corner. The bench takes 3.8 s at typ, and its margins read 89.90, 90.83 and 89.16 degrees at typ, slow_cold and fast_hot against 90.00, 90.89 and 89.16 from the pseudo-transient state (`signoff sim signoff/golif.toml buffer_loop --corner CORNER`).

In the same run the Marr swap fault reran the 10-minute ECG record at every corner. It now aims at marr_l2, which the plan names and which impulse_marr measures in under a minute (198.4% at typ with the patch).

## 33 Committed fit judged to nine digits

The test that rebuilds golif/coefficients.json from its own poles compared the cost to one part in 1e9, and failed in CI on commit dcab70a. The base leaves the Gaussian error at slow_cold on its 10.5% cap (10.4999998%), where the cost's penalty has a kink, so rounding differences between machines move the cost from 7.210749 to 7.210754. The file was first rewritten from its poles on one machine (commit a296198), whose message put the cause on the bias ratios of commit 4dbee64, and the same test then failed on the next machine with the figures reversed. The test now takes the fit check's own tolerance, one part in 1e6.

## 34 KLayout DRC of the routed logic on eight threads

The flow bench gave the kit's run_drc.py `--mp=1`, and its log still read "KLayout will use 8 thread(s)". The script takes its thread count for every deck from `--density_thr`, which defaults to the number of CPUs. The bench now passes `--density_thr=1`, and the log reads one thread.

## 35 Equivalence of the routed logic failed on nine points

Yosys maps each register that resets to 1 onto a reset-to-0 cell holding the inverse, so seven state bits of the routed netlist had no RTL name and the induction could not close. The flow bench now proves equivalence on a copy of the netlist with a kept inverter that restores each name, and the proof closes on 38 of 38 points in 2 s (`make flow`).

## 36 The logic in d_cosim

The mode change bench was first one deck run twice, the held reference and the logic-driven run, and ngspice hung on the reset between them: both threads of d_cosim waited on each other. The held runs now have their own deck, which makes the bench a command bench. Three traps followed. The wrapper without a `timescale` gave Icarus 1 s ticks, and its outputs never moved. With a short d_cosim output delay ngspice stepped back before Icarus' time, and the line "Error: time reversal" voids a sign-off run, so the delay equals the 0.5 ms largest time step (it shifts the selects and valid_o alike, so the margin holds). XSPICE lowers trtol to 1 whenever the deck holds an A device, and `set xtrtol=7` restores the value of every other bench.

## 37 Held Marr run at fast_hot in a pseudo-transient

With the filter fixture's B-source select drivers, Newton and both gmin steppings failed on the Marr transient operating point at fast_hot, and the held run fell back to the pseudo-transient and took 735 s. Its figures were right but slow. Constant sources on the selects converge at once, within 0.044 mV of that state, and the corner takes 95 s (`signoff sim signoff/golif.toml mode_change --corner fast_hot`).

## 38 Request times and the select gap in the mode change bench

The request times were first printed with `%g`, which dropped the 20 ns edge of the PWL source ("non-increasing PWL time points"), so they are now printed to nine digits and rounded to 1 us. The first typical run read a select gap of 84.5 us for 100 us, because it interpolated across the 38 us between time points around a 20 ns edge. The gap is now taken from the time point where the bridge's ramp starts.

## 39 Marr centre frequency at tt and 70 C

The model sweep over supply and temperature at tt (make sweeps, the model bench at each point against the whole filter's Marr AC) found the centre frequency at 12.95, 13.63 and 14.59 Hz at 70 C and 1.08, 1.2 and 1.32 V, with a Marr error of 34 to 45%, against 19.3 to 19.7 Hz at 27 C and 20.6 Hz at 0 C. The model, which reproduces these within 0.5%, puts it on the OTAs' output offset currents, -13 pA at 27 C and -64 pA at 70 C at tt (a tanh fitted to each OTA's DC sweep at the corner). The Marr switches swap g_a's inputs but not its output, so g_a's offset current joins integrator 3's at X3, and integrator 3's input sits 22 to 24 mV off the centre of its tanh and loses about 10% of its gm, which the base's sensitivities turn into a 30% lower f_c. This is the mechanism of entry 28 at a nominal supply. The locked corners don't show it: fast_hot reads 18.86 Hz (ac_marr). It is not fixed.

The OTA alone between ideal tails gives the cause (runs/offset_70c.md). The offset is systematic and comes from the triode NMOS diodes of entry 27. At 70 C their nodes fall to about 12 mV, so each split copies 3.3 times its nominal ratio and the ratio moves about 7% per mV of diode voltage. Side A's split units (6.08/243 um) and the turn-around's fingers (6.08/162 um) have equal W/L but different lengths, and the model places their diodes 1.6 mV apart, so side B copies 10% less than side A and OUT sinks -63.7 pA at tt 1.2 V 70 C. Leakage is not the cause: without junctions the offset reads -65.7 pA, and without gate current -61.8 pA. fast_hot passes only because gate tunnelling of the turn-around's output cascode, whose drain sits near VDD, adds 88 to 212 pA to side B at ff 70 C and cancels about half of the offset at 1.32 V. A fix was simulated on copies of the bench folders and not adopted: both splits drawn from identical 4.05/162 um units, and an NMOS cascode on TAIL under the turn-around's output cascode, which takes its tunnelling away. The OTA's offset then reads -4.7 to -6.2 pA at tt 70 C, and the Marr f_c 17.94 to 18.04 Hz at tt 70 C, 19.59, 18.82 and 19.61 Hz at typ, slow_cold and fast_hot, and 19.25 Hz at ff 1.08 V 70 C, with the Marr error at 12.1 to 12.6% and fc_spread 0.0190 (ac_marr, impulse_marr). It moves the OTA's excess phase (-1.99 against -2.32 degrees at 20 Hz, typ) and test-mode gm ratio, so the fit, the capacitor arrays and the tester ratio must be redone with it, and the smaller split units raise their threshold mismatch from about 0.10 to 0.15 mV, which ota_match must judge.

## 40 First state-space model

The first model gave each OTA an input offset only and put g_a's sign on its output. It read 18.0 Hz at tt 1.2 V 70 C where the transistors read 13.6 Hz, and its 1% THD input of 27.7 mV gave 2.0% and 3.1% THD on transistors. The model now carries each OTA's output offset current, solves the DC operating point and takes each gm at rest there, with the sign on g_a's input. Its f_c then holds the transistors' within 0.66% at the three corners and 0.43% over the tt grid (model bench, make sweeps). Two measurement traps followed: gm from the DC sweep scattered 6.30 to 6.41 nS across identical cells, because 1 mV steps sit near the 1 pA current tolerance, so gm and the output conductance come from AC; and a 1e9 current-to-voltage source for .noise stopped Newton on IPTAT, where a gain of 1 converges.

## 41 Dynamic range

The dynamic_range bench reads 22.7 dB at typ, 35.6 dB at slow_cold and 16.1 dB at fast_hot against the stretch row's 40 dB. The transistors' input-referred noise from .noise over 0.5 Hz to 1 kHz is 208 uV rms in Marr mode and 432 uV in Gaussian mode at typ, against the plan's 78 uV, with 92% of it between 10 and 40 Hz. The 1% THD input is 8.7 mV in Marr mode at typ, below the plan's 11 mV, because the offset currents of entry 39 hold the integrators' inputs off the centre of their tanh and bring second harmonics. The model's 1% THD point gives 0.96% (Marr) and 1.35% (Gaussian) THD on transistors at typ. No fix was tried.

## 42 The split fault gave no centre frequency at fast_hot

With the 4:1 split planted, ac_marr at fast_hot found no band-pass peak: |H| fell from 5.0 at 1 Hz over the whole sweep, so its post step stopped with "the magnitude peak lies at the edge of the sweep", the row had no value at that corner, and the fault counted as not caught (CI run of commit c8d8090), although typ read 28.17 Hz. The post step now gives the sweep's end as f_c, with a note, where |H| has no peak inside it. No window holds 1 Hz or 1 kHz, so such a filter fails the row on a figure. Normal runs are unchanged (18.8608 Hz at fast_hot on the same run folder).

## 43 Block decks of the model bench

The OTA deck first took ota_match's operating-point guesses, which are typical ones, and did not converge at slow_cold; it now takes the filter fixture's guesses for each corner. `ac lin 2 1 3450` gave one point, so the capacitor arrays are read by two single-point AC analyses. ngspice numbers its noise plots unpredictably, and a save list stops .noise, so the noise decks save all and step back with `setplot previous`. An RK4 step on a model with an ideal pole was unstable, so the transient model takes substeps and refuses a model that is too stiff for them. While the tt 70 C loss of entry 39 was traced, a second operating point in the same ngspice session at ff 1.08 V 70 C fell into the pseudo-transient and landed on a false state with every node near 0 V, so the integrators' DC inputs were read from the pair's V_GS after the AC run.

## 44 Tester on quantised captures of real parts

The tm_predict trace at typ read within 0.15% as simulated, but 3.1% high once quantised to 12 bits. On a quiet capture the tester took the spectral peak of the derivative, and quantisation moved it onto the nominal shape's time scale, which reads 3.4% above the spectral peak at typ, 1.9% at slow_cold and 4.3% at fast_hot, because a real part's shape is not the nominal one. The tm_predict bench now hands the tester the specified capture (20 kHz, 12 bits over 1.2 V, 200 uV rms of seeded noise) and prints the clean trace's spectral peak beside the tester's figure. The figure is now the spectral peak of a reconstruction with all seven time constants free under a 10% prior, and a capture on a quantisation grid is fitted by the likelihood of each value's interval. The reconstruction matches each transistor trace to 2.8 to 3.9 uV rms and reads its clean peak within 0.14%. Fits with one common excess pole, lossy integrators or one to three free time constants left 0.6 to 6% of bias. On the specified capture the figure reads +0.13%, -0.79% and +1.57% against the clean peak at typ, slow_cold and fast_hot (one sigma 1.04 to 1.08%; tm_predict, schematic cells with the extracted bias array), against +3.6%, +1.9% and +4.6% before.

What remains: with seven free time constants the Cramer-Rao bound on the peak at 200 uV and 20 kHz is 0.9 to 1.2%, and 0.81% with a 1% prior. A real part's shape can't be told from the nominal one at that noise, yet their peaks differ by 2 to 4%, so the 0.5% estimator share of the test-mode budget does not hold on the specified capture. It holds at 100 kHz with 200 uV (sigma 0.50%) or at 20 kHz with 50 uV (0.48%), on synthetic captures. A noiseless 12-bit capture still reads up to 0.7% low, and the 10% prior leaves -0.43% of bias on an off-nominal shape at the capture limits. Each is a listed miss in tests/test_tester.py.

## 45 Operating-point guesses over the grid

With typical guesses most of ac_marr's 45 grid points fell back to the pseudo-transient, and the runs took 108 CPU minutes. The fixture's guesses are now generated (`make guesses`) from power-up transients in both modes at every locked corner over 0, 27 and 70 C and 1.08, 1.2 and 1.32 V. Each node's guess is a parabola in the supply, averaged over temperature, for each mode and process. A deck reads its process from a parameter of the kit's MOS corner section (sg13g2_lv_nmos_dphibo), and it can't read its temperature before it runs, because ngspice refuses temper in a .param or .nodeset. Newton or gmin stepping then converges on 42 of the 45 points, and the 45 runs take 30 CPU minutes (19.4 minutes on two cores). The three left are tt and ss at 70 C and 1.08 V, which fall back in 467 to 664 s, because the guess of IPTAT is 74 mV low there (IPTAT is 0.503, 0.552 and 0.639 V at 0, 27 and 70 C, typ, 1.08 V).

At 0 C the power-up itself stopped with a time step too small on VCM, under gear in test mode at typ 1.08 V and ss 1.2 and 1.32 V, and under the trapezoidal rule at ss 1.08 V. Power-up decks are therefore guessed at 0 V, and op_check's test-mode power-up integrates by the trapezoidal rule. op_check at slow_cold_bcs, 1.32 V and 0 C then reads 0.10 mV in both modes (28.7 s). Over the grid the power-up still stops at slow_cold_bcs 1.2 V 0 C and typ 1.32 V 0 C, and normal mode reads 1.58 and 1.64 mV at slow_cold_bcs 70 C against 1 mV, so op_settled stays at its corners (listed in signoff/pending).

## 46 Folded OTA over the supply and temperature grid

The folded prototype of entry 30 was reworked in runs/ota_grid/ so that every ratio device is saturated and drains to a node that does not follow VDD, with both sides alike. Each side has six identical 10/120 um common-gate units, each under a wide upper device at L = 2 um, so both sides pass one sixth (the prototype passed a sixth on side A and a seventh on side B, which its 18% wider output unit mostly made up). Side A's units feed a PMOS 6:1 split of 12/48 um units, and g_a's sinks have one finger for each tail unit. Narrow cascodes with their gates on TAIL sit between the wide devices and the high nodes, because gate-drain tunnelling of the wide upper devices (58 pA at typ) first gave -5.6 mV of offset in g_a. The OTA takes the bias array's gate line through a new port. Five candidates are recorded with their figures in runs/ota_grid/candidates.md (`signoff sim runs/ota_grid/ota_grid.toml ota --corner C --at temp=T --at vdd=V --samples 0`, schematic OTA, ideal PTAT tails, gate line from a schematic copy of the bias array).

The best candidate gives 6.638 nS, a test-mode ratio of 15.363, offsets within 0.24 mV and 57.8 dB of gain at typ, and an excess phase of -0.73 degrees at 20 Hz and -1.71 degrees at 320 Hz in test mode. Over 27 of the 45 grid points (tt, ss and ff at every temperature and supply) it misses at 70 C: gm -5.75% of typical and the ratio +2.76% at ff 70 C 1.08 V, -7.9 mV of normal-mode offset and -25.4 mV in g_a at ff 70 C 1.32 V, and 34.9 dB of gain in g_a. The cause of the offsets is leakage: at ff 70 C the PMOS split's drain junctions (19 to 23 pA), the gate current of its 576 um2 units (15 pA) and the upper devices' tunnelling (24 pA) are about a tenth of g_a's 0.16 nA output-unit current in normal mode. Test mode holds within 0.51 mV because its currents are sixteen times larger. The ratio's move follows the input pair's inversion level in test mode and was not worked on. tt and ss at 0 C and 1.08 V found no operating point, and three low-supply points settled in a false state with the sink bias collapsed (gc near 20 mV). Its gm sigma/mean read 0.24% to 0.39% over the 26 typical samples that converged (ota_match), with four samples lost.

The OTA is not in the filter. The next attempt must cut the leakage share of the smallest currents at 70 C (smaller PMOS split units or a split that does not carry g_a's signal at a sixth of its side current), bias the sinks from a loop that can't collapse at low supply, and take the ratio's inversion-level move.

## 47 Marr error at ff, 0 C and 1.32 V

impulse_marr reads 15.38% at ff with the bcs passives, 0 C and 1.32 V (f_c 21.50 Hz), against 13.60% at 1.2 V. The locked rows judge fast transistors only at 70 C, so the project's row marr_l2_grid runs the impulse_marr deck over the same grid as marr_fc (bench impulse_marr_grid). It misses at 20 of 45 points: this one, slow_cold_bcs at 0 and 27 C, and every 70 C point but fast_hot and fast_hot_low_wcs at 1.32 V (`signoff sim signoff/golif.toml impulse_marr_grid --corner CORNER --at temp=T --at vdd=V --samples 0`, schematic cells with the extracted bias array).

The cause is a DC current into X3 that grows with the supply. At ff and 0 C each OTA's output current at zero input is -2.4 pA at 1.08 V and +17.1 pA at 1.32 V (ota bench, ideal tails). It comes from gate-drain tunnelling of the turn-around's 48 um output cascode xmbou, whose gate sits on db and whose drain sits on dp, a V_SG below VDD. The tunnelling current enters db, so side B copies more than side A. In Marr mode g_a's current and integrator 3's both reach X3, and integrator 3's input sits off the centre of its tanh.

Attempt 1 was the fix of entry 39: side A and the turn-around drawn from one 4.0533/162 um unit, and an NMOS cascode of 4/1 um with its gate on TAIL that holds xmbou's drain near 0.49 V. It was simulated on a branch and is not in the filter. The OTA's output current at zero input read -6.8 and -5.6 pA at ff, 0 C, 1.08 and 1.32 V, and -19.4 and -16.3 pA at ff, 70 C (against -72.7 and -29.6 pA), with 6.60 nS, a test-mode ratio of 15.643, 54.3 dB and -1.99 degrees at 20 Hz at typ (ota bench). With regenerated operating-point guesses and the tester ratio retaken at typ (15.134, 296.41 Hz over 19.585 Hz) a run of .ci/run on a clean clone of the attempt's commit, which did not land, gave (schematic cells with the extracted bias array):

- marr_l2_grid 11.4 to 14.76% at all 45 points, and marr_l2 met at the five corners;
- marr_fc outside the window at 9 of 45 points, 15.60 to 23.44 Hz, against 19 points and 10.96 to 24.32 Hz;
- tm_predict 0.20, 7.79, 8.51, 0.26 and 3.02% at typ, slow_cold, fast_hot, slow_cold_bcs and fast_hot_low_wcs;
- every cell's gm sigma/mean 0.36 to 0.48%, fc_spread 0.019, valid_margin 315 to 365 ms at the five corners, gauss_l2 7.07 to 11.33% and dynamic_range 21.7 to 36.6 dB;
- tm_predict_mismatch with no figure at typical sample 13, where the tester refused the specified capture (one sigma 1.76% against its 1.75% guard).

That last row was met before, so the attempt was left out. Its test-mode step response is smaller and less peaked: 6.17 mV against 7.04 mV on average over the 30 typical samples (tm_predict at typ with 30 samples, on the attempt and on commit 75079b3), with a shape error of 3.3% against 5.4%, because the OTA's test-mode lag fell from 7.26 to 5.58 degrees and the capacitors' series resistors were sized to cancel the former lag. The test-mode centre frequency also fell from 308 to 294 Hz. The tester's sigma rose from 0.98% to 1.18% on average and from 1.21% to 1.76% in sample 13.

Three more results came from the attempt. A refit on its OTA figures at the three former corners lowered the sensitivity RSS from 5.46 to 4.43, but read 17.10% Marr error at slow_cold_bcs on transistors, a corner that the fit does not weigh. `make guesses` needed retries at 12 of the 45 points, and at ss with bcs passives, 27 C and 1.32 V the trapezoidal rule with 20 us steps stopped where gear with its default steps settled. op_check's test-mode power-up stopped at slow_cold_bcs under the trapezoidal rule with 0.2 ms steps and at slow_cold under gear, and settled at all five corners with the trapezoidal rule and 20 us steps. A next attempt must keep the test-mode capture's sigma within the tester's guard in every typical sample, for example with series resistors sized for the new test-mode lag, which in turn needs the refit to weigh the crossing corners.

Attempt 2 was committed on a branch (commit 78ff916) and is not in the filter. It kept attempt 1's OTA and moved the capacitors' series-resistor zero from 3450 to 5060 Hz, which leaves 1.96 degrees of net test-mode lag at typ against attempt 1's 0.28, and so restored the test-mode step response (7.25 mV at typ, tm_predict). golif/fit.py took the new OTA's and series resistors' figures at its three corners, and its fresh base (RSS 4.34) sized the arrays. The tester's ratio was taken as the mean reading over 200 specified captures of the typical trace against the same run's f_c (15.752), because one capture carries its own estimator error into every prediction. make guesses retried a failed power-up with gear in both modes before the trapezoidal rule with 20 us steps. Two other bases were simulated and left out. A fit over all five corners, with each corner's pole and zero placed at its own f_c (gm over C), read 15.02% at slow_cold_bcs on transistors (RSS 6.10); the same fit with each corner's cap lowered by the model's shortfall against the transistors read 12.67% there (RSS 6.86). Their higher RSS raised the tester's rms error over the 240 synthetic captures at the limits from 1.01% to 1.08% and 1.17% (the second with 4 captures refused and a worst of 3.50%), which worsens the listed miss tester_estimator by over a tenth. The three-corner base read 0.77%, worst 2.3%, none refused (`python3 -m golif.tester_cases --spread`).

.ci/run on a clean clone of the attempt's commit (schematic cells with the extracted bias array) gave:

- marr_l2_grid 11.44 to 16.60%, over 15% only at slow_cold_bcs and 0 C (16.60% at all three supplies; 14.54% at 27 C), and 13.28% at ff, 0 C and 1.32 V with bcs passives, this entry's case;
- marr_l2 12.10 to 13.26% at four corners and 16.60% at slow_cold_bcs;
- marr_fc outside the window at 6 of 45 points (15.88 to 16.13 Hz at fast_hot_low_wcs and 70 C, 23.42 to 23.51 Hz at slow_cold_bcs and 0 C);
- tm_predict 0.54, 6.01, 7.12, 1.84 and 4.09% at typ, slow_cold, fast_hot, slow_cold_bcs and fast_hot_low_wcs, and 29 of the 30 typical samples within 1.31%;
- ecg_beat 4.68 to 7.12%, valid_margin 315.8 to 365.2 ms, gauss_l2 6.89 to 12.91% and dynamic_range 22.5 to 39.95 dB at the five corners;
- no figure for fc_spread and tm_predict_mismatch at typical sample 18, whose normal-mode operating point was not found in ac_marr and tm_predict (gmin stepping failed, then the transient operating point stopped with a time step too small on VCM).

Those two rows were met before, so the attempt was left out, and that run was stopped after the sign-off's spec step. At slow_cold_bcs and 0 C the fit's model with that base reads 13.27% with each pole placed as at the typical f_c and 14.62% with it placed at that corner's own f_c of 23.4 Hz, against 16.60% on transistors; the fit does not weigh that corner. A next attempt must find the operating point of every typical sample from the regenerated guesses (sample 18 first), and a base that meets slow_cold_bcs needs the five-corner fit without the RSS that degrades the tester, for example with the tester's sigma or the RSS held in the fit's cost.

Attempt 3 was committed on a branch (commit aaf2bfc) and is not in the filter. It kept attempt 2's circuit, base, arrays, tester ratio and guesses, and took the operating point's pseudo-transient fallback at 10 us steps in place of 20 us. On copies of sample 18's decks from attempt 2's CI run, the fallback settled with 10 us and with 50 us steps, and with 20 us when gmin stepping or the first iteration was skipped. More Newton iterations (itl1 300 and 1000) did not help, though the settled state lay within 13.5 mV of the guesses at every node. op_check's deck, run by hand with the mismatch libraries and seed of each typical sample that falls back (1, 4, 6 and 18), came within 0.27 mV of the power-up state in normal mode and 0.023 mV in test mode.

.ci/run on a clean clone of the attempt's commit 9a016f4 exited 0 with every failing item on the pending list (schematic cells with the extracted bias array):

- fc_spread 0.0154 and tm_predict_mismatch within 1.43%, every typical sample with a figure;
- marr_l2_grid 11.44 to 16.60%, over 15% only at slow_cold_bcs and 0 C, and 13.28% at this entry's case;
- marr_l2 12.10 to 13.26% at four corners and 16.60% at slow_cold_bcs; marr_fc outside the window at 6 of 45 points;
- tm_predict 0.54 to 7.12%; ecg_beat, valid_margin and every cell's gm sigma met.

That run took 81 minutes, because each fallback run of the four samples took 16 to 28 minutes at 10 us steps. A second run on the attempt's last commit, aaf2bfc, which changed only documents and the datasheet script, stopped with no figure for tm_predict_mismatch: typical sample 6's tm_predict command, whose normal-mode and test-mode decks both fall back, had not finished within signoff's 30-minute time-out for a command bench. The attempt was left out on that error.

A base fitted over the five corners was also searched, with each corner's pole and zero at its own f_c, the model's 2.02% shortfall at slow_cold_bcs, and the sensitivity RSS held to 4.5 by a penalty of 20 a unit above it (a variant of golif/fit.py, not committed). It read 12.28% at slow_cold_bcs and 13.91% and 14.17% at fast_hot and fast_hot_low_wcs on the model, and the tester's rms error over the 240 synthetic captures on it was 0.82%, worst 2.35%, none refused (`python3 -m golif.tester_cases --spread`). It was not carried through the arrays, the tester ratio, the cases and the transistor benches.

After three attempts the miss stands in signoff/pending. The attempts' circuit mends this entry's case (13.28%); what it still needs is an operating point for every typical sample that converges without the fallback, or a fallback that settles in minutes. At slow_cold_bcs and 0 C it reads 16.60%, from the OTAs' excess pole nearest f_c there, which the five-corner base above addresses.

The row first took its figure from the impulse_marr bench itself, so `make typ`, which runs that bench at typ, also ran the row's nine typical grid points, took 7.8 minutes for the fallback at 70 C and 1.08 V, and exited 1 on the misses at 70 C (.ci/run on a clean clone). The row now reads a bench of its own, impulse_marr_grid, on the same deck, and `make typ` runs the typical corner alone.
