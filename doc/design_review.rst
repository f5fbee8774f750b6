Design review
=============

The plan was reviewed before design against the requirements, by working concrete cases through it. The table below keeps each fault that was found, its severity, the fix or the reason for none, and the test or run that covers it. Rows 11 to 13 were found while building the first circuit and reviewed the same way.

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
     - make fit prints S_j and weighs their RSS (4.92 for the committed base). The OTA's split matching is not yet good enough (row 13).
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
     - ecg_record, ecg_beat; dynamic_range (model, not built yet).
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
   * - 11. The tester's time-scale fit follows the whole band, while f_c is the peak of abs(H): with mismatched cells the two part by about 1.8% sigma.
     - Serious
     - The tester takes the test-mode f_c from the spectral peak of the differentiated trace, the same definition as the row, and keeps the nominal-shape fit only to reject unreadable traces.
     - Tester tests; tm_predict_mismatch.
   * - 12. The control logic's settle counter had no clock frequency and no settling times, so valid_o could rise while VOUT still settles from power-up.
     - Moderate
     - Not built yet. The logic must state its clock range and the settling times after power-up, a tap change and leaving test mode, taken from slow_cold transistor runs, and size its counter for the fastest clock.
     - logic_bench (not built yet).
   * - 13. OTA gate area against the base's high-Q pole pair: large split and pair devices for matching lifted the Marr peak from 19.8 to 28.6 Hz; smaller ones match worse (estimated at 1.5 to 2% of gm a cell from the kit's mismatch coefficients, not simulated on its own), and the pole pair's peak overtakes the main lobe in some mismatch samples (fc_spread 0.098, schematic).
     - Serious
     - Devices shrunk so that the integrators' excess pole sits near 5 kHz (Marr f_c 19.88 Hz at typ). The spread row stays open.
     - ac_marr, fc_spread.
