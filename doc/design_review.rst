Design review
=============

The plan was reviewed before design against the requirements, by working concrete cases through it. The first table keeps each fault that was found, its severity, the fix or the reason for none, and the test or run that covers it. Rows B1 to B3 were found while building the first circuit and reviewed the same way. The second table holds the review of the first circuit, findings 11 to 17, with what was built for each.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1. Test-mode prediction: 40 um2 mirror units (1.0 to 1.1% for one reference unit against sixteen), a 7.8% gm/ID shift at inversion level 0.1 and a 100 mV tail V_SD at slow_cold pass all 30 samples with probability 0.44 to 0.75.
     - Serious
     - Mirror units of 175 um2 (0.53% a unit). Input pairs at W/L = 6, inversion level near 0.02 in test mode, equal in every integrator. Input-pair inversion level 0.017 (typ) to 0.020 (fast_hot) in test mode and a tail V_SD of 370 mV at slow_cold in test mode (ota bench).
     - tm_predict at every corner, tm_predict_mismatch over 30 samples; the ota bench prints ic_normal, ic_test and tail_vsd_test.
   * - 2. The tester's ratio R taken per corner from the model: no result reaches the slow_cold run, and a per-corner R would hide the corner error that a production tester keeps.
     - Serious
     - R is one constant in the tester's source, taken once at typ from the transistors, with its run named beside it.
     - tm_predict at slow_cold and fast_hot.
   * - 3. Centre-frequency spread counted only the shared reference; the base's sensitivities have an RSS near 5 to 6, so 0.7% a cell gives about 4%.
     - Serious
     - make fit prints S_j and weighs their RSS (4.92 for the committed base). The OTA's split matching is not yet good enough (row B3).
     - fc_spread over 30 samples; make fit.
   * - 4. An equal-gain rule that had dimensions (g_2/g_3 = 1/tau_2).
     - Serious
     - Dropped. Every integrator is the same OTA on the same tail; the capacitors set the time constants and g_a sets both modes' gain.
     - tails, power.
   * - 5. An 8% fit target that searches can't reach; the published base reads 16.6% Marr.
     - Serious
     - The fit is budgeted at what make fit reaches (10.87% Marr, 8.83% Gaussian), leaving the circuit about 4%.
     - make fit, impulse_marr at every corner, impulse_gauss (stretch).
   * - 6. Input range over-stated: 1% HD3 of a tanh needs V_id of 23.3 mV at 27 C, less at 0 C.
     - Moderate
     - Range budgeted at 11 mV peak at slow_cold from the model's THD; the ECG benches use a 5 mV R wave.
     - ecg_record, ecg_beat; dynamic_range at every corner (1% THD input 8.7 mV at typ, 4.7 mV at fast_hot, model checked on transistors).
   * - 7. A tester window of 20 Hz plus or minus 11% passes parts near 23 Hz and fails good parts at the capacitor corners; a non-zero exit would cost the bench its figure.
     - Moderate
     - PASS from 17.71 to 22.08 Hz. Exit 0 pass, 1 readable part outside the window, 2 unreadable trace. The bench calls the tester's measurement directly and prints error_pct whenever the trace is readable.
     - Tester tests; tm_predict.
   * - 8. ECG benches from power-up: the output settles within 1 mV only after 0.46 s (typ) to 0.66 s (slow_cold).
     - Moderate
     - The beat comes after 1.0 s, the settled pre-beat mean (0.85 to 0.98 s) is removed before the error, and the offset bench averages from 0.85 s on.
     - function_typ, function, offset_sigma.
   * - 9. Tap switches on the capacitor top plates, read as switches on an integrating capacitor.
     - Moderate
     - No change. The tap summing node is the capacitor's top plate; no switch is in series with or across a capacitor.
     - leakage at fast_hot.
   * - 10. g_a on the integrators' tail swings every node 2.8 times further and cuts the input range to about 4 mV at 0 C.
     - Serious
     - Unit current 0.5 nA; five units an integrator, two for g_a (g_a/g = 0.4), twenty for the buffer.
     - tails, leakage, the ECG rows.
   * - B1. The tester's time-scale fit follows the whole band, while f_c is the peak of abs(H): with mismatched cells the two part by about 1.8% sigma.
     - Serious
     - The tester takes the test-mode f_c from the spectral peak of the differentiated trace, the same definition as the row, and keeps the nominal-shape fit only to reject unreadable traces.
     - Tester tests; tm_predict_mismatch.
   * - B2. The control logic's settle counter had no clock frequency and no settling times, so valid_o could rise while VOUT still settles from power-up.
     - Moderate
     - rtl/golif_ctrl.sv states its clock range, 16 to 40 kHz, and holds valid_o low for 400 ms at 40 kHz (1.0 s at 16 kHz) after reset, a tap change and leaving test mode. VOUT settles within 1 mV in 329.6 ms after power-up, 57.7 ms after a tap change and 70.2 ms after test mode at slow_cold (mode_settle, schematic cells, extracted bias array).
     - logic_bench, logic_reset; the mode_change bench's valid_margin at every corner.
   * - B3. OTA gate area against the base's high-Q pole pair: large split and pair devices for matching lifted the Marr peak from 19.8 to 28.6 Hz; smaller ones match worse (estimated at 1.5 to 2% of gm a cell from the kit's mismatch coefficients, not simulated on its own), and the pole pair's peak overtakes the main lobe in some mismatch samples (fc_spread 0.098, schematic).
     - Serious
     - Devices shrunk so that the integrators' excess pole sits near 5 kHz (Marr f_c 19.88 Hz at typ). The spread row stays open.
     - ac_marr, fc_spread.

Review of the first circuit
---------------------------

The landed first circuit was reviewed as at a design review, and findings 11 to 17 came back. Each row gives the failing case as the review found it, what was built, and the run that now covers it. Figures are from the schematic OTA, numerator switch array and buffer with the extracted bias array, unless a row says otherwise; the runs are named in the results table of the README and in the design failures.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 11. Centre-frequency spread set by the split and mirror devices: about 1.8% of gm a cell, 9 to 16% of f_c with the base's sensitivities (fc_spread 0.098).
     - Serious
     - OTA redesigned (design failures, entry 23): a 6:1 NMOS split of 1477 um2 units, an NMOS turn-around at the whole side current and a 6:1 PMOS split of 560 um2 units, with the fit taking each corner's measured excess phase. The lower-RSS base was not reached (RSS of S_j 5.61, a listed miss in the fit tests). With the bias units doubled (entry 31) every cell expects 0.37 to 0.39%, and two cells read just above 0.5% on the fixed seeds and stay pending.
     - fc_spread over 30 typical samples; the rows ota_gm1_sigma to ota_gm7_sigma on the ota_match bench.
   * - 12. Test-mode prediction follows the inversion level of the ratio devices: their gm/I in test mode is 0.67 to 0.70 of its normal value (8 of 29 samples over 4%).
     - Serious
     - Bias array units at inversion level 0.1 or less in test mode. The OTA's ratio devices sit at 0.26 in test mode, not 0.1: a wider device at the same area needs a level shift of the NMOS diodes, which is not built. Their gm/I in test mode is 0.81 to 0.88 of the normal value (ota bench, typ). The test-mode filter then rang until each integrating capacitor got a series lead resistor (entries 23 and 26). The corners still miss and stay pending: the NMOS diodes and splits work in triode (entry 27), and a folded OTA prototype with every ratio device saturated holds its gm ratio within 0.6% over the corners but is not in the filter yet (entry 30).
     - tm_predict at every corner, tm_predict_mismatch; the ota bench prints gm_per_i_ratio_split_a, gm_per_i_ratio_turn_b and gm_per_i_ratio_split_b.
   * - 13. Integrating capacitors can't be drawn: each was one cap_cmim of 118 to 400 um a side against the kit's 5625 um2 a device (MIM.g).
     - Serious
     - Each capacitor is an array of 70 um units with at most one partial unit, written by make caps. The total MIM is above the kit's recommended 0.175 mm2 a chip (MIM.gR), because the 2 nA tail floor sets the capacitors; the README and the datasheet (section 8) state it.
     - tests/test_caps.py, which checks every MIM device in netlist/.
   * - 14. Marr error at fast_hot has another cause than low DC gain: an excess pole near 700 Hz or an INP/INN imbalance, which the OTA bench couldn't show.
     - Serious
     - The ota bench measures AC gm and phase from each input alone near f_c and near 16 f_c at every corner (imbalance 0.0003% at typ). The fit takes the measured phase, gain and input link of each corner.
     - marr_l2 at typ, slow_cold and fast_hot; the ota bench.
   * - 15. Bias follower loop stability not shown: a hand estimate gave a damping of 0.25 in test mode.
     - Moderate
     - bias_loop bench at IPTAT in both modes with 1 pF and 10 pF; three 8.2 pF capacitors give 67.0 degrees or more on the extracted array of 303 um2 units (entry 19 had two on the 151 um2 units).
     - bias_loop_pm, a row of the project's own, at least 60 degrees at every corner; runs/crossings.md at the crossing corners.
   * - 16. Operating points away from typical came from the transient fallback, so a false state could be measured as real.
     - Moderate
     - op_check compares each bench's operating point with the end of a power-up transient in both modes. All 30 typical mismatch samples were checked the same way by hand when the pseudo-transient's step was set (entry 25).
     - op_settled, a row of the project's own, at most 1 mV at every corner.
   * - 17. The tester failed on realistic captures: noisy captures refused, 12-bit captures read 4.5% high, an inverted Gaussian-mode trace passed.
     - Serious
     - The capture is specified in the README and the tester's help. A fit of the nominal step response locates, checks and de-trends the response, and the spectral peak of the derivative gives f_c where the capture is quiet (entry 22). At the capture limits the prediction's one sigma is 0.9 to 1.6%, above the estimator's 0.5% share, a listed miss.
     - tests/test_tester.py on the synthetic captures of tests/cases (golif/tester_cases.py) and on uncommitted captures of fixed seeds.

Faults found while building
---------------------------

The following faults were found while closing the corners and while building the model, the logic and their benches, after the review above. Each row is built like the rows above.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 18. The long sg13_lv_nmos has a threshold of 0.01 to 0.13 V, so every NMOS diode of the OTA sits 8 to 61 mV above VSS and works in triode with the units that mirror it. At fast_hot in normal mode side A's output unit carries 4.6 times a diode unit, about 1.19 times in test mode. The OTA's test-mode gm ratio moves 15.49 to 16.73 and its normal-mode excess phase -3.16 to -0.96 degrees over the corners, so the test-mode prediction misses by up to 10.3%.
     - Serious
     - Not fixed in the filter. A base fitted for the ratio reaches 5.8% at best (entry 27). A folded-cascode OTA whose NMOS devices are sinks and common-gate units held in saturation holds the ratio within 0.6% and the phase step within 0.11 degrees over the corners, with 31 to 39 dB of gain (entry 30, prototype).
     - tm_predict at every corner; the ota bench's diode_a_mv_normal.
   * - 19. Gate-drain tunnelling of the bias units adds to every output in normal mode, relatively sixteen times more than in test mode (test-mode ratio -3.9% at fast_hot, schematic).
     - Serious
     - A PMOS cascode on every output holds the unit drains near the reference drains (entry 29): -0.47% at fast_hot, extracted.
     - test_mode_ratio of signoff/bias_array.toml at every corner; runs/crossings.md.
   * - 20. At ff 1.08 V 70 C the Marr f_c falls to 13.9 Hz, because the integrators' DC inputs sit 13 to 26 mV apart and lose 4 to 11% of their gm on the tanh (entry 28).
     - Serious
     - Not fixed. The offsets are systematic offsets of the triode splits of row 18 (row 21, runs/offset_70c.md).
     - runs/crossings.md (ac_marr).
   * - 21. At tt and 70 C the Marr f_c falls to 12.95 to 14.59 Hz over 1.08 to 1.32 V, with a Marr error of 34 to 45%. The OTAs' output offset currents (-64 pA at tt 70 C) reach X3 from both integrator 3 and g_a in Marr mode, and hold integrator 3's input 22 to 24 mV off the centre of its tanh (entry 39). The locked corners pass, because fast_hot reads 18.86 Hz.
     - Critical
     - Not fixed. The cause is a systematic split offset: the triode NMOS diodes of row 18 sit 1.6 mV apart on the two sides, whose units have different lengths, and the turn-around's cascode tunnelling cancels half of it at fast_hot (runs/offset_70c.md). Identical split units with an NMOS cascode under the turn-around's output cascode, simulated on copies, give 17.94 to 18.04 Hz at tt 70 C and 19.25 Hz at ff 1.08 V 70 C; it needs a new fit, arrays and tester ratio. Row 20 is the same mechanism at ff 1.08 V 70 C.
     - make sweeps (model bench over 1.08 to 1.32 V and 0 to 70 C at tt, model against the whole filter); pending row fc_over_temperature.
   * - 22. The plan's noise budget of 78 uV rms at the input, and its input range of 11 mV peak, are not what the transistors give: 208 uV (Marr) and 432 uV (Gaussian) of noise and a 1% THD input of 8.7 mV at typ, so the dynamic range is 22.7 dB against 40 (entry 41).
     - Moderate
     - Not fixed. The stretch row stays missed with its figure.
     - dynamic_range at every corner.
   * - 23. The buffer loop bench carried no operating-point guesses, so each of its four AC sweeps repeated a 2 s pseudo-transient and the bench took 16 minutes at typ and slow_cold, longer than any other in CI (entry 32).
     - Moderate
     - Guesses from the filter fixture; Newton converges at every corner and the bench takes 3.8 s at typ.
     - buffer_loop at every corner, CI's run time.
   * - 24. A mode change under the logic needs the held reference of the same beat, and a deck that holds d_cosim hangs when ngspice resets it for a second run (entry 36).
     - Moderate
     - The mode change bench is a command bench with a second deck for the held runs.
     - mode_change's valid_margin at every corner.
   * - 39. At ff, 0 C, 1.32 V the Marr error reads 15.38%: the turn-around's output cascode, drained to a node following VDD, tunnels about 34 pA into X3 through integrator 3 and g_a.
     - Serious
     - Open. The fix of row 21 met it; its attempts lost a tester capture, a sample's operating point, then a sample's run time (entry 47).
     - marr_l2_grid (impulse_marr_grid).

Review of the corners, the drawn core, the model and the logic
---------------------------------------------------------------

The landed design was reviewed again with five locked corners and the centre frequency run over 0, 27 and 70 C and 1.08, 1.2 and 1.32 V at each. Findings 25 to 31 and what has been built for each are listed in the following table. Rows that say "open" are in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 25. ac_marr reads 10.96 to 24.32 Hz over the five corners and the 3 x 3 grid of temperature and supply, and misses 17 to 23 Hz at 19 of 45 points: every 70 C point but fast_hot at 1.32 V, and slow_cold_bcs at 0 C. The three old corners hid it, because they pair ss with wcs capacitors and ff with bcs ones.
     - Critical
     - The lock holds the five corners and marr_fc runs the grid at each. Open: the OTA that holds its gm over the grid (rows 26 and 27) is not in the filter yet.
     - marr_fc (45 points), with the misses in signoff/pending.
   * - 26. The window's max/min is 1.353 and the MIM corners take 1.222, so the transistors get plus or minus 5%. The landed OTA's gm spans 0.895 to 1.069 of typical, and the variant with identical split units spreads 1.21 in f_c at fixed passives.
     - Critical
     - Open. The identical-units variant is left out. Folded candidates with saturated common-gate splits on both sides are recorded in runs/ota_grid/candidates.md (design failures, entry 46); the best held gm within 2.3% at 0 and 27 C but fell 5.7% at ff, 70 C, where leakage reaches a tenth of g_a's output current.
     - The ota bench of runs/ota_grid over the grid; its rows join signoff/golif.toml with the OTA.
   * - 27. The folded prototype's six dump units drain to VDD, so its offset follows the supply (-3.0 to -5.8 mV at tt 70 C, -8.4 mV at fast_hot), g_a's sinks are not scaled to its tail, and its DC gain is 31 to 39 dB.
     - Critical
     - Open. The candidates of entry 46 drain every ratio device into a cascode with its gate on TAIL and give g_a one sink finger per tail unit. At 0 and 27 C their offsets hold within 0.25 mV and their gain is 55 dB or more; at ff, 70 C the normal-mode offset is -7.9 mV (-25 mV in g_a) from junction and gate leakage.
     - The ota bench of runs/ota_grid; marr_fc; dynamic_range.
   * - 28. Quantised to 12 bits the typical tm_predict trace read 3.1% high, because quantisation moved the tester onto the nominal shape's time scale, and the bench fed the tester an unquantised trace.
     - Serious
     - The bench hands the tester the specified capture (20 kHz, 12 bits over 1.2 V, 200 uV of seeded noise). The figure is the spectral peak of a reconstruction with free time constants, within 0.14% of the clean peak on the transistor traces, and the tester refuses a capture whose sigma it can't hold (entry 44). Its sigma at the capture limits is near 1%, above the 0.5% estimator budget, which is listed.
     - tm_predict and tm_predict_mismatch on the specified capture; tests/test_tester.py and tests/test_bench_tm.py.
   * - 29. `make setup` then `make typ` failed on a fresh clone, because typ did not depend on layout, and the README's tool list left out the logic's tools.
     - Serious
     - typ depends on layout, `make help` lists the targets, the README names every tool, and .ci/run runs the two set-up commands first.
     - .ci/run on a clean clone.
   * - 30. The datasheet marked the centre frequency met over 0 to 70 C, gave the input range at typ only, and left out IPTAT's tolerance, the test-mode current and the production test's conditions.
     - Moderate
     - The datasheet marks the centre frequency missed over the grid with the run that shows it. Open: results as min, typical and max over the grid, the input range at each corner, f_c against temperature, supply and IPTAT, and the test-mode current.
     - The datasheet's generator from a whole sign-off run.
   * - 31. The folded bench stopped with 'timestep too small' at ss 1.32 V 0 C, and ac_marr reached its operating point through the transient fallback at most grid points (108 CPU minutes).
     - Moderate
     - Guesses generated by `make guesses` for each process and supply in both modes; 42 of 45 grid points converge without the fallback (entry 45). The power-up at slow_cold_bcs, 1.32 V and 0 C settles within 0.10 mV of the operating point. Open: op_settled over the grid, where two 0 C power-ups stop and two 70 C points read 1.6 mV.
     - op_settled at the five corners; ac_marr's logs.
