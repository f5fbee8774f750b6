# Golif datasheet

Golif is a programmable seventh-order Gm-C wavelet filter for a wearable ECG sensor chip, on IHP SG13G2 with sg13_lv MOS devices and cap_cmim capacitors. Its output is the continuous wavelet transform of the input at one scale. In Marr mode, centred at 20 Hz, QRS complexes show as isolated extrema of VOUT. Gaussian mode shares the same denominator, and the numerator switch array alone selects the mode. A production test mode raises every bias sixteenfold, so that a tester predicts the centre frequency from a 20 ms step response.

Every figure below names the run that made it and its netlist source: the schematic netlists of the OTA, numerator switch array, buffer and capacitor arrays with the extracted bias mirror array ("schematic cells, extracted bias array"), the extracted bias array alone, or the state-space model. The kit is IHP-Open-PDK as installed under $PDK_ROOT/ihp-sg13g2, which carries no release tag (its change log opens with "[Unreleased] - 2024-10-14").

## 1 Description

Seven identical integrators form an inverse follow-the-leader feedback (IFLF) loop that sets the denominator of both modes. Integrator j obeys s tau_j X_j = X_(j-1) - X_7 with tau_j = C_j / g_j, and every integrator is the same OTA on the same tail current, so the capacitor arrays alone set the time constants. One input transconductor g_a drives the numerator. The switch array steers its current to X2 (As, Gaussian) or, with its inputs swapped, to X3 (-As^2, Marr). No gm or capacitor changes between the modes.

```
 VIN ---+--[numerator switch array]--(GA_P, GA_N)--[g_a]--GA_OUT--+--> X2 (SEL_G)
 VCM ---+        SEL_G  SEL_M                                     +--> X3 (SEL_M)

 VCM -->[I1]-X1-[I2]-X2-[I3]-X3-[I4]-X4-[I5]-X5-[I6]-X6-[I7]-X7--[buffer]--> VOUT
          (-) input of every integrator <------------------------ X7

 IPTAT --> [PMOS bias mirror array, 16-unit reference leg, TM] --> tails of I1..I7, g_a, buffer
```

The OTA has a PMOS input pair in weak inversion and NMOS 5:1 current-splitting loads, so its gm is near I_tail / (12 n U_T), 6.37 nS on a 2.51 nA tail at typ (model bench, schematic OTA on the extracted bias array). The bias mirror array copies IPTAT into the tails through a common-centroid grid of 11.55/26.2 um PMOS units. Its reference leg is sixteen units in normal mode and one unit in test mode. Each integrating capacitor is an array of 70 um cap_cmim units that hangs from its node through an rppd lead resistor, whose zero at 3.45 kHz at typ (`make caps`) cancels most of the OTA's excess phase in both modes.

The control logic (rtl/golif_ctrl.sv) drives SEL_G, SEL_M and TM from the chip's mode and test requests. It synchronises both requests, opens a break-before-make gap in which both selects are low on every mode change, and holds valid_o low until VOUT has settled after reset, a mode change and the end of test mode.

## 2 Pins

The filter's pins are listed in the following table.

| Pin | Type | Direction | Range | Description |
|---|---|---|---|---|
| VDD | power | inout | 1.08 to 1.32 V | Supply |
| VSS | ground | inout | 0 V | Ground |
| VIN | analog | input | VCM plus 8.7 mV peak at 1% THD (Marr, typ, model) | Signal, from a source of 100 kOhm or less |
| VCM | analog | input | 0.40 V | Common-mode reference, reaches gates only |
| IPTAT | bias | input (sunk) | 8 nA at 27 C, proportional to absolute temperature | Bias current from the chip's PTAT source; 7.28 nA at 0 C, 9.15 nA at 70 C. The pin sits at 0.19 V (slow_cold, test mode) to 0.99 V (fast_hot, normal mode) (bias_mirror, extracted bias array); the sink must hold its current over that range, so a cascoded sink needs no more than 0.19 V in test mode at the slow corner |
| SEL_G | digital | input | 0 or VDD | Gaussian tap; never high with SEL_M |
| SEL_M | digital | input | 0 or VDD | Marr tap; never high with SEL_G |
| TM | digital | input | 0 or VDD | Test mode: every bias sixteenfold |
| VOUT | analog | output | Near VCM; output offset sigma 2.79 mV | Wavelet transform; drives 2 pF |

The control logic's pins are listed in the following table.

| Pin | Direction | Description |
|---|---|---|
| clk | input | Clock, 16 to 40 kHz (32.768 kHz nominal) |
| rst_n | input | Asynchronous reset, active low, released on the clock |
| mode_i | input | 1 for Marr, 0 for Gaussian; asynchronous, synchronised by two flip-flops |
| test_i | input | 1 for test mode; asynchronous, synchronised by two flip-flops |
| sel_g_o, sel_m_o | output | To SEL_G and SEL_M; both low for four clock periods (100 us at 40 kHz) on every mode change |
| tm_o | output | To TM |
| valid_o | output | High once VOUT has settled: 16000 clock periods (400 ms at 40 kHz, 1.0 s at 16 kHz) after reset, a mode change or the end of test mode |

## 3 Default conditions

The benches hold the conditions of the following table unless a row says otherwise.

| Condition | Typical | Range |
|---|---|---|
| Supply VDD | 1.2 V | 1.08 to 1.32 V |
| Temperature | 27 C | 0 to 70 C |
| Corner typ | tt MOS, typical resistors and capacitors, 1.2 V, 27 C | |
| Corner slow_cold | ss MOS, wcs resistors and capacitors, 1.08 V, 0 C | |
| Corner fast_hot | ff MOS, bcs resistors and capacitors, 1.32 V, 70 C | |
| VCM | 0.40 V | |
| IPTAT | 8 nA at 27 C, PTAT, from 10 GOhm and 1 pF | |
| VIN source | 100 kOhm | |
| VOUT load | 2 pF | |
| Mismatch | 30 fixed-seed samples at typ | |

## 4 Results

### 4.1 Schematic cells with the extracted bias array

The centre frequency is not met over the specification's supply and temperature range. Over the five locked corners at 0, 27 and 70 C and 1.08, 1.2 and 1.32 V, ac_marr reads 10.96 to 24.32 Hz and misses 17 to 23 Hz at 19 of 45 points (every 70 C point but fast_hot at 1.32 V, and slow_cold_bcs at 0 C). At the crossing corners the Marr error reads 19.07% (slow_cold_bcs) and 46.76% (fast_hot_low_wcs), the ECG beat 16.32% at fast_hot_low_wcs, and the test-mode prediction 51.4% and 42.9% (a whole `signoff run signoff/golif.toml` on commit 5d47936, schematic cells with the extracted bias array). The table below holds the three former corners alone.

The table below gives each row at each corner, from spec/values.csv of `signoff run signoff/golif.toml` in the CI run of commit c8d8090 (.ci/run on a clean clone). Every transistor row simulates the OTA, the numerator switch array, the buffer and the capacitor arrays from their schematic netlists and the bias mirror array from its extracted layout, capacitance only.

| Row | Limit | typ | slow_cold | fast_hot | Unit | Status |
|---|---|---|---|---|---|---|
| Marr centre frequency (ac_marr) | 17 to 23 | 19.50 | 19.38 | 18.86 | Hz | met |
| Marr impulse-response L2 error (impulse_marr) | at most 15 | 12.77 | 13.34 | 13.80 | % | met |
| Gaussian impulse-response L2 error (impulse_gauss), stretch | at most 10 | 9.61 | 10.63 | 8.11 | % | missed |
| Marr centre-frequency sigma/mean, 30 samples (ac_marr) | at most 0.03 | 0.0224 | | | | met |
| Output offset sigma, 30 samples (offset) | at most 6 | 2.79 | | | mV | met |
| Test-mode prediction error (tm_predict) | at most 4 | 0.0002 | 8.03 | 10.29 | % | missed |
| Test-mode prediction error, worst of 30 samples (tm_predict) | at most 4 | 1.65 | | | % | met |
| Supply power, normal mode, Marr (power) | at most 250 | 73.9 | | | nW | met |
| Smallest integrator tail current (tails) | at least 2 | 2.511 | 2.284 | 2.866 | nA | met |
| Numerator-switch leakage over the smallest tail (leakage) | at most 5 | | | 0.151 | % | met |
| ECG record error, both modes (ecg_record) | at most 15 | 7.20 | | | % | met |
| ECG beat error, both modes (ecg_beat) | at most 15 | 6.50 | 7.30 | 5.31 | % | met |
| Output buffer phase margin (buffer_loop) | at least 60 | 89.90 | 90.83 | 89.16 | deg | met |
| Bias follower phase margin (bias_loop) | at least 60 | 67.25 | 67.00 | 67.80 | deg | met |
| Operating point against the power-up state (op_check) | at most 1 | 0.387 | 0.245 | 0.318 | mV | met |
| valid_o margin over VOUT settling (mode_change) | at least 0 | 333.1 | 336.9 | 326.0 | ms | met |
| Dynamic range at 1% THD, stretch (dynamic_range) | at least 40 | 22.70 | 35.59 | 16.06 | dB | missed |

Each integrator's gm sigma/mean over the 30 typical samples (ota_match) is listed in the following table, against at most 0.5% each.

| Integrator | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|
| gm sigma/mean (%) | 0.326 | 0.533 | 0.391 | 0.395 | 0.330 | 0.380 | 0.521 |
| Status | met | missed | met | met | met | met | missed |

The mode change bench runs rtl/golif_ctrl.sv in Icarus through ngspice's d_cosim at 40 kHz, drives the selects of the transistor filter through bridges at VDD, and changes from Gaussian to Marr mode and back while a repeated ECG beat is on VIN. Each change is compared with a run of the same beat held in the new mode. Its figures are listed in the following table.

| Corner | Change | Step at VOUT (mV) | Settled within 1 mV (ms) | valid_o rises (ms) |
|---|---|---|---|---|
| typ | Gaussian to Marr | 5.44 | 67.2 | 400.7 |
| typ | Marr to Gaussian | 5.90 | 67.5 | 400.7 |
| slow_cold | Gaussian to Marr | 1.35 | 58.1 | 400.7 |
| slow_cold | Marr to Gaussian | 2.52 | 63.8 | 400.7 |
| fast_hot | Gaussian to Marr | 9.96 | 74.7 | 400.7 |
| fast_hot | Marr to Gaussian | 10.70 | 72.4 | 400.7 |

The dynamic range divides the largest input at 1% THD, found on the model's tanh law and checked by one transistor transient at that amplitude, by the input-referred noise integrated from .noise of the whole transistor filter over 0.5 Hz to 1 kHz. Its parts are listed in the following table.

| Corner | Mode | 1% THD input, model (mV peak) | THD on transistors at that input (%) | Input noise (uV rms) | Dynamic range (dB) |
|---|---|---|---|---|---|
| typ | Marr | 8.70 | 0.96 | 208 | 29.4 |
| typ | Gaussian | 8.32 | 1.35 | 432 | 22.7 |
| slow_cold | Marr | 24.25 | 1.00 | 188 | 39.2 |
| slow_cold | Gaussian | 33.95 | 0.94 | 399 | 35.6 |
| fast_hot | Marr | 4.72 | 1.10 | 298 | 21.0 |
| fast_hot | Gaussian | 5.24 | 1.35 | 583 | 16.1 |

### 4.2 Extracted bias array

The bias array's own configuration, signoff/bias_array.toml, runs signoff's DRC (without the density and antenna rules, as signoff notes), LVS and capacitance extraction on build/layout/golif_bias.gds, and one row on the extracted array alone, without mismatch. The array covers 108,900 um2. Its results in the CI run of commit c8d8090 (.ci/run on a clean clone) are listed in the following table.

| Check or row | typ | slow_cold | fast_hot | Status |
|---|---|---|---|---|
| DRC | | | | passed |
| LVS against golif_bias.spice | | | | passed |
| Worst output's test-mode over normal-mode current against sixteen, at most 2% | 0.42% | 0.40% | 0.47% | met |
| Layout fault (a reference unit's gate on the wrong net) | | | | caught by LVS |

### 4.3 State-space model

golif/model.py is the state-space IFLF with each cell's gm, output conductance and excess phase, its capacitor array and series resistor, and a tanh law for large signals. The model bench takes every parameter from block simulations at the same corner and prints the model's Marr centre frequency against the whole filter's. Its figures in the CI run of commit c8d8090 (.ci/run on a clean clone) are listed in the following table.

| Figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| Integrator tail current (nA) | 2.513 | 2.283 | 2.874 |
| Integrator gm at rest (nS) | 6.370 | 6.833 | 5.712 |
| g_a gm (nS) | 2.460 | 2.689 | 2.234 |
| OTA excess pole (Hz) | 488 | 358 | 1186 |
| tanh linear range V_lin (mV) | 62.6 | 56.6 | 73.4 |
| C_1 to C_7 (pF) | 247.1 to 17.7 | 271.7 to 19.5 | 222.5 to 16.0 |
| Marr f_c, model (Hz) | 19.52 | 19.39 | 18.74 |
| Marr f_c, whole filter on transistors (Hz) | 19.50 | 19.38 | 18.86 |
| model_fc error, at most 5 (%) | 0.09 | 0.07 | 0.66 |
| Marr L2 error, model (%) | 12.40 | 12.73 | 14.00 |
| Gaussian L2 error, model (%) | 9.48 | 10.39 | 8.44 |
| Test-mode over normal-mode f_c ratio, model | 16.22 | 14.95 | 17.99 |
| Largest integrator input at rest, model (mV) | 4.18 | 0.79 | 9.77 |

### 4.4 Control logic

The logic bench runs rtl/golif_ctrl.sv in Icarus against a cycle-level reference model, and the flow bench takes it through OpenROAD-flow-scripts on the ihp-sg13g2 platform. Their figures in the CI run of commit c8d8090 (.ci/run on a clean clone) are listed in the following table.

| Row or figure | Value | Limit | Status |
|---|---|---|---|
| Failures of the self-checking bench, 114589 cycles (logic) | 0 | at most 0 | met |
| Outputs unknown after reset (logic) | 0 | at most 0 | met |
| Worst setup slack, slow 1.08 V 125 C and fast 1.32 V -40 C Liberty, 5% derate (flow) | 19999.15 ns | at least 0 | met |
| Worst hold slack, same corners (flow), at the fast corner | 0.109 ns | at least 0 | met |
| Routing, antenna and KLayout DRC violations (flow) | 0 | at most 0 | met |
| Cells, fill excluded (flow) | 122 | | |
| Equivalence points of the routed netlist against the RTL, proven in Yosys (flow) | 38 of 38 | | |

The clock is constrained at 40 kHz, the top of its range, so the setup slack is nearly the whole period.

## 5 Curves

The curves of sections 5.1, 5.2, 5.4 and 5.5 are written by `make datasheet` (golif/datasheet.py) from the run folders of the CI run of commit c8d8090, and those of section 5.3 and the model histogram by `make sweeps`. Each names its run in its title.

### 5.1 Impulse responses at the three corners

Both modes' impulse responses are shown against the ideal wavelets at the measured centre frequency of each corner (impulse_marr and impulse_gauss, schematic cells, extracted bias array).

![Impulse responses](figures/impulse_corners.png)

### 5.2 Marr magnitude response at the three corners

![Magnitude responses](figures/magnitude_corners.png)

### 5.3 Centre frequency over supply and temperature

The curves come from `make sweeps` (the model bench at tt over 1.08 to 1.32 V and 0 to 70 C, with the model beside the whole filter's Marr AC on the schematic cells and the extracted bias array). The centre frequency falls to 12.95 to 14.59 Hz at 70 C, outside the 17 to 23 Hz window at every supply, and the Marr error rises to 34 to 45% there (section 9).

![Centre frequency over supply and temperature](figures/model_sweep.png)

### 5.4 Centre-frequency mismatch

The Marr centre frequency of the 30 typical mismatch samples (ac_marr, sigma/mean 2.24%) is shown beside the model's Monte Carlo histogram (`make sweeps`, 2000 draws of each cell's gm with the sigma/mean that ota_match measures, sigma/mean 2.24%).

![Centre-frequency mismatch](figures/fc_mismatch.png)

![Model Monte Carlo](figures/model_fc_monte_carlo.png)

### 5.5 Test-mode prediction per mismatch sample

![Prediction error per sample](figures/tm_prediction.png)

### 5.6 An ECG beat through both modes

The synthetic beat of tests/cases has a 5 mV R wave. The filter starts from power-up, and its settled pre-beat level is removed (ecg_beat at typ).

![ECG beat](figures/ecg_beat.png)

### 5.7 Layout of the bias mirror array

![Bias mirror array](figures/golif_bias.png)

## 6 Operation

With VIN at VCM, VOUT settles within 1 mV of its final level in 329.6 ms after power-up (slow_cold), 73.4 ms after a mode change (fast_hot) and 70.2 ms after the end of test mode (slow_cold), the worst of the three corners (`make settle`, runs/settling.md). valid_o rises 400 ms after each of them at a 40 kHz clock. The untrimmed output offset has a sigma of 2.79 mV (offset bench), about half the response to a 5 mV R wave, so a QRS detector after the filter must compare VOUT with its own settled level, or a slow high-pass of it, and never with VCM. A premature ventricular beat whose QRS is a third wider than a normal beat's (120 ms against 90 ms) gives 67% of the normal beat's peak-to-peak Marr response (the fitted transfer function at 19.8 Hz with the synthetic beat's Q, R and S waves widened, `make datasheet`).

## 7 Production test

With TM high every bias rises sixteenfold, and the filter's centre frequency rises to 310.16 Hz at typ (tm_predict, schematic cells, extracted bias array), so it settles sixteen times sooner. The tester holds Marr mode, steps VIN by 10 mV and captures VOUT for 20 ms. The Marr step response is minus the Gaussian impulse response, so its shape gives the test-mode centre frequency. `make tester TRACE=capture.csv` takes that frequency as the spectral peak of a reconstruction of the capture whose seven time constants are free under a 10% prior, and divides it by the constant ratio R = 15.908 (310.16 Hz over 19.497 Hz, tm_predict at typ, schematic cells, extracted bias array). It prints the predicted normal-mode centre frequency and PASS from 17.71 to 22.08 Hz, the row's window narrowed by the 4% prediction limit. It exits 0 for a pass, 1 for a readable part outside the window, and 2 for a trace it can't read, each with its reason.

The capture is a CSV of time (s) and VOUT (V) with one header line, below any '#' lines. It must be sampled at 20 kHz or faster for 20 ms after the step. It may carry up to 200 uV rms of noise, 12-bit quantisation over 1.2 V and 1 mV of baseline drift. A fit of the nominal Marr step response locates the response, removes the baseline, and rejects an inverted, truncated or Gaussian-mode trace. At the capture limits the prediction's one sigma is 0.9 to 1.6%, and over 240 synthetic captures its rms error is 1.01% and its worst 3.0% (`python3 -m golif.tester_cases --spread`, captures of fixed seeds that are not committed). These exceed the 0.5% that the test-mode budget gives the estimator, and the miss is listed in signoff/pending. The tester prints its sigma, and it refuses a capture whose sigma exceeds 1.75% unless the pass window lies more than three sigmas away.

The prediction holds within 1.65% in every typical mismatch sample, but it reads -8.03% and +10.29% at slow_cold and fast_hot, where the OTA's NMOS splits work in triode and its gm and excess phase move differently in the two modes. This row is not met (section 9).

## 8 MIM area

The integrating capacitors hold 560.9 pF in 0.3734 mm2 of MIM, and 0.3951 mm2 with the bias and buffer capacitors (`make caps`). This exceeds the kit's recommended MIM area of 0.175 mm2 a chip (rule MIM.gR). The specification's 2 nA floor on the tail currents sets a gm near 6.4 nS, and the 20 Hz centre frequency then sets the time constants, so the capacitors can't shrink without a smaller tail. Every device is a square of 70 um or less, within the kit's rule MIM.g of 5625 um2 a device.

## 9 Rows not met

The rows that are not met are listed in signoff/pending with their best figures and the attempts made, and are summarised in the following table.

| Item | Best figure | Cause and attempts |
|---|---|---|
| Test-mode prediction at slow_cold and fast_hot | -8.03% and +10.29% against 4% (tm_predict) | The OTA's NMOS diodes and splits work in triode, so its gm and excess phase move between the modes differently at each corner. Three attempts are recorded: lead resistors, a base fitted for a flat ratio, and a folded-cascode OTA prototype that holds the ratio within 0.6% on its own bench but is not in the filter. |
| gm sigma/mean of integrators 2 and 7 | 0.533% and 0.521% against 0.5% (ota_match) | The expected sigma/mean of every cell is 0.37 to 0.39%, and the two misses come from the fixed seeds' draws. Three attempts are recorded. |
| Marr centre frequency at tt and 70 C | 12.95 to 14.59 Hz against 17 to 23 Hz (make sweeps) | The OTAs' output offset currents, -64 pA at 70 C, reach X3 from both integrator 3 and g_a in Marr mode and hold integrator 3's input 22 to 24 mV off the centre of its tanh. They come from the two sides' split units, whose different lengths put their triode diodes 1.6 mV apart. The locked corners don't show it. Not fixed; identical units with a cascode gave 17.94 to 18.04 Hz on copies of the benches. |
| Marr L2 error over supply and temperature | 15.38% at ff, 0 C, 1.32 V with bcs passives, against 15%; 20 of 45 grid points over 15% (impulse_marr_grid on commit 75079b3, schematic cells, extracted bias array) | The OTAs' output currents into X3 grow with the supply, from gate-drain tunnelling of the turn-around's output cascode, whose drain follows VDD. Equal split units with a tail cascode met the row at every grid point, but were left out because the tester then refused one typical mismatch sample (design failures, entry 47). |
| Crossing corners | 13.39 Hz at ff 1.08 V 70 C, 24.10 Hz at ss with bcs passives, 15.26 Hz at ff with wcs passives (runs/crossings.md) | The first has the cause of the row above. At the passive crossings the OTA's gm move over the process corners adds to the capacitors' own. |
| Gaussian L2 error, stretch | 10.63% at slow_cold against 10% (impulse_gauss) | The fit already spends 10.5% there. |
| Dynamic range, stretch | 16.1 dB at fast_hot, 22.7 dB at typ, against 40 dB (dynamic_range) | The input noise is 208 to 583 uV rms against the plan's 78 uV, and the offset currents above bring second harmonics that lower the 1% THD input. |
