# Golif

Golif is a programmable seventh-order Gm-C wavelet filter IP for a wearable ECG sensor chip, on IHP SG13G2 (sg13_lv MOS, cap_cmim, 1.08 to 1.32 V, 0 to 70 C). Its output is the continuous wavelet transform of the input at one scale. In Marr mode, centred at 20 Hz, QRS complexes show as isolated extrema. Gaussian mode shares the same denominator, and the numerator switch array alone selects the mode, with every gm and capacitor unchanged. A production test mode raises every bias sixteenfold, so that a tester predicts the centre frequency from a 20 ms step response.

Seven identical integrators form an inverse follow-the-leader feedback (IFLF) loop. One input transconductor g_a drives the numerator, and the switch array steers its current to X2 (As, Gaussian) or, with its inputs swapped, to X3 (-As^2, Marr).

```
 VIN ---+--[numerator switch array]--(GA_P, GA_N)--[g_a]--GA_OUT--+--> X2 (SEL_G)
 VCM ---+        SEL_G  SEL_M                                     +--> X3 (SEL_M)

 VCM -->[I1]-X1-[I2]-X2-[I3]-X3-[I4]-X4-[I5]-X5-[I6]-X6-[I7]-X7--[buffer]--> VOUT
          (-) input of every integrator <------------------------ X7

 IPTAT --> [PMOS bias mirror array, 16-unit reference leg, TM] --> tails of I1..I7, g_a, buffer
```

## Results

The table below is spec/table.md of `signoff run signoff/golif.toml` in the CI run of commit 7eacc52 (.ci/run on a clean clone), with a Netlists column added. Every transistor row simulates the OTA, the numerator switch array, the buffer and the capacitor arrays from their schematic netlists and the bias mirror array from its extracted layout (capacitance only); signoff words this "on the schematic". The rows not met, and the parts not built, are listed in signoff/pending with their best figures and reasons, so the run ends SIGNOFF OPEN. The bias array's own configuration, signoff/bias_array.toml, passes DRC, LVS and extraction and misses its test-mode ratio at fast_hot (-3.13% against 2%, extracted; design failures, entry 18).

| Row | Limit | Worst | Unit | Where | Netlists | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Marr centre frequency, 20 Hz within 15% (extracted core) | at least 17, at most 23 | 19.389 | Hz | slow_cold | schematic cells, extracted bias array | 19.389 | 19.564 | met on the schematic |
| Marr impulse-response normalised L2 error, wavelet scaled to the measured centre frequency (transistors) | at most 15 | 13.664 | % | fast_hot | schematic cells, extracted bias array | 12.778 | 13.664 | met on the schematic |
| Marr centre-frequency sigma/mean, fixed-seed mismatch at typical (extracted core) | at most 0.03 | 0.028089 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.028089 | 0.028089 | met on the schematic |
| Output offset sigma, untrimmed, Marr mode, mismatch at typical (transistors) | at most 6 | 2.4948 | mV | typ, sigma of 30 samples | schematic cells, extracted bias array | 2.4948 | 2.4948 | met on the schematic |
| Test-mode prediction against the directly measured centre frequency, every corner (transistors) | at most 4 | 7.7317 | % | slow_cold | schematic cells, extracted bias array | 0.0011975 | 7.7317 | missed on the schematic |
| Test-mode prediction error in every typical mismatch sample (transistors) | at most 4 | 2.5612 | % | typ sample 17 | schematic cells, extracted bias array | 0.025016 | 2.5612 | met on the schematic |
| Supply power, normal mode, Marr, no signal (transistors) | at most 250 | 74.105 | nW | typ | schematic cells, extracted bias array | 74.105 | 74.105 | met on the schematic |
| State-space model against transistors, Marr centre frequency (model and transistors) | at most 5 |  | % |  | not built |  |  | not measured |
| Smallest integrator tail current in the whole filter (transistors) | at least 2 | 2.285 | nA | slow_cold | schematic cells, extracted bias array | 2.285 | 2.9596 | met on the schematic |
| Numerator-switch leakage over the smallest tail current (transistors) | at most 5 | 0.14793 | % | fast_hot | schematic cells, extracted bias array | 0.14793 | 0.14793 | met on the schematic |
| Whole filter from power-up, synthetic ECG record, both modes, normalised error against the ideal wavelet transform (transistors) | at most 15 | 7.3861 | % | typ | schematic cells, extracted bias array | 7.3861 | 7.3861 | met on the schematic |
| Whole filter from power-up, one synthetic ECG beat, both modes, normalised error against the ideal wavelet transform (transistors) | at most 15 | 7.1781 | % | typ | schematic cells, extracted bias array | 4.7653 | 7.1781 | met on the schematic |
| Output buffer loop phase margin with its load, worst of normal and test mode (transistors) | at least 60 | 89.159 | deg | fast_hot | schematic cells, extracted bias array | 89.159 | 90.889 | met |
| Self-checking bench of the control logic against its reference model (RTL) | at most 0 |  |  |  | not built |  |  | not measured |
| Outputs left unknown after reset (RTL) | at most 0 |  |  |  | not built |  |  | not measured |
| Worst setup slack over the slow and fast corners, 5% derate (routed logic) | at least 0 |  | ns |  | not built |  |  | not measured |
| Worst hold slack over the slow and fast corners, 5% derate (routed logic) | at least 0 |  | ns |  | not built |  |  | not measured |
| Routing and DRC violations of the routed logic | at most 0 |  |  |  | not built |  |  | not measured |
| Gaussian impulse-response normalised L2 error, scaled as for Marr (transistors) | at most 10 | 10.631 | % | slow_cold | schematic cells, extracted bias array | 7.9853 | 10.631 | missed on the schematic (stretch) |
| Dynamic range at 1% THD (model), noise from .noise of the transistors | at least 40 |  | dB |  | not built |  |  | not measured (stretch) |
| Operating point of the filter benches against the settled power-up state, Marr normal and test mode (transistors) | at most 1 | 0.34724 | mV | typ | schematic cells, extracted bias array | 0.13037 | 0.34724 | met on the schematic |
| Bias follower loop phase margin at IPTAT, worst of both modes with 1 pF and 10 pF on the pin (transistors) | at least 60 | 66.124 | deg | slow_cold | schematic cells, extracted bias array | 66.124 | 71.377 | met |
| Integrator 1 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0046348 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0046348 | 0.0046348 | met on the schematic |
| Integrator 2 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0033541 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0033541 | 0.0033541 | met on the schematic |
| Integrator 3 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0033239 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0033239 | 0.0033239 | met on the schematic |
| Integrator 4 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0049869 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0049869 | 0.0049869 | met on the schematic |
| Integrator 5 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0052953 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0052953 | 0.0052953 | missed on the schematic |
| Integrator 6 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0041814 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0041814 | 0.0041814 | met on the schematic |
| Integrator 7 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0050868 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0050868 | 0.0050868 | missed on the schematic |


Each cell's gm sigma/mean over 30 typical samples (ota_match): 0.463%, 0.335%, 0.332%, 0.499%, 0.530%, 0.418% and 0.509% for cells 1 to 7. The crossing corners, outside the locked ones, are in runs/crossings.md (`make crossings`, schematic netlists), with their misses.

![Impulse responses at typ](doc/figures/impulse_typ.png)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Marr centre frequency, 20 Hz within 15% (extracted core) | at least 17, at most 23 | 18.259 | Hz | slow_cold | 18.259 | 21.484 | met on the schematic |
| Marr impulse-response normalised L2 error, wavelet scaled to the measured centre frequency (transistors) | at most 15 | 15.291 | % | fast_hot | 10.934 | 15.291 | missed on the schematic |
| Marr centre-frequency sigma/mean, fixed-seed mismatch at typical (extracted core) | at most 0.03 | 0.097569 |  | typ, sigma/mean of 30 samples | 0.097569 | 0.097569 | missed on the schematic |
| Output offset sigma, untrimmed, Marr mode, mismatch at typical (transistors) | at most 6 | 2.4197 | mV | typ, sigma of 30 samples | 2.4197 | 2.4197 | met on the schematic |
| Test-mode prediction against the directly measured centre frequency, every corner (transistors) | at most 4 | 1.6913 | % | fast_hot | 0.052025 | 1.6913 | met on the schematic |
| Test-mode prediction error in every typical mismatch sample (transistors) | at most 4 |  | % |  |  |  | not measured |
| Supply power, normal mode, Marr, no signal (transistors) | at most 250 | 51.295 | nW | typ | 51.295 | 51.295 | met on the schematic |
| State-space model against transistors, Marr centre frequency (model and transistors) | at most 5 |  | % |  |  |  | not measured |
| Smallest integrator tail current in the whole filter (transistors) | at least 2 | 2.2853 | nA | slow_cold | 2.2853 | 2.9114 | met on the schematic |
| Numerator-switch leakage over the smallest tail current (transistors) | at most 5 | 0.14925 | % | fast_hot | 0.14925 | 0.14925 | met on the schematic |
| Whole filter from power-up, synthetic ECG record, both modes, normalised error against the ideal wavelet transform (transistors) | at most 15 | 8.0976 | % | typ | 8.0976 | 8.0976 | met on the schematic |
| Whole filter from power-up, one synthetic ECG beat, both modes, normalised error against the ideal wavelet transform (transistors) | at most 15 | 8.2884 | % | slow_cold | 6.2213 | 8.2884 | met on the schematic |
| Output buffer loop phase margin with its load, worst of normal and test mode (transistors) | at least 60 | 89.417 | deg | fast_hot | 89.417 | 91.019 | met on the schematic |
| Self-checking bench of the control logic against its reference model (RTL) | at most 0 |  |  |  |  |  | not measured |
| Outputs left unknown after reset (RTL) | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack over the slow and fast corners, 5% derate (routed logic) | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack over the slow and fast corners, 5% derate (routed logic) | at least 0 |  | ns |  |  |  | not measured |
| Routing and DRC violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| Gaussian impulse-response normalised L2 error, scaled as for Marr (transistors) | at most 10 | 8.8327 | % | slow_cold | 8.571 | 8.8327 | met on the schematic (stretch) |
| Dynamic range at 1% THD (model), noise from .noise of the transistors | at least 40 |  | dB |  |  |  | not measured (stretch) |

## Blocks

Each block is one hand-written SPICE subcircuit in netlist/, sized from gm/ID tables of the kit's devices (`make gmid`). The blocks are listed in the following table.

| Block | File | Ports |
|---|---|---|
| OTA | golif_ota.spice | VDD VSS INP INN OUT TAIL |
| Bias mirror array | golif_bias.spice | VDD VSS IPTAT TM T1..T7 TA TB |
| Numerator switch array | golif_numsw.spice | VDD VSS VIN VCM SEL_G SEL_M GA_P GA_N GA_OUT TAP_G TAP_M |
| Output buffer | golif_buf.spice | VDD VSS IN OUT TAIL |
| Filter | golif_filter.spice | VDD VSS VIN VCM IPTAT SEL_G SEL_M TM VOUT |

The integrating capacitors are arrays of 70 um cap_cmim units with at most one partial unit each (`make caps`), because the kit's rule MIM.g allows 5625 um2 a device. They hold 560.9 pF in 0.3734 mm2 of MIM (0.3951 mm2 with the bias and buffer capacitors, `make caps`), which exceeds the kit's recommended 0.175 mm2 a chip (MIM.gR) because the specification's 2 nA tail floor sets their size. Each array hangs from its integrator's node through an rppd lead resistor that puts a zero at 3.45 kHz, so that the test-mode filter keeps the damping of the normal-mode one (design failures, entry 26).

The bias mirror array is drawn: `make layout` writes build/layout/golif_bias.gds from layout/golif_bias.py, and signoff/bias_array.toml runs the kit's DRC, LVS and extraction on it. Its units are 11.55/26.2 um PMOS devices in a common-centroid grid with a ring of dummies, and every output has a PMOS cascode with its gate on IPTAT, which holds the units' drains near the reference drains so that their gate tunnelling is the same in both modes (design failures, entries 29 and 31). Every filter bench simulates the extracted array (capacitance only); the OTA, the numerator switch array, the buffer and the capacitors are simulated from their schematic netlists.

![Bias mirror array](doc/figures/golif_bias.png)

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT/ihp-sg13g2`. The kit on this machine is IHP-Open-PDK with no release tag; its change log opens with "[Unreleased] - 2024-10-14".
- Python 3.11 with the packages of requirements.txt.

## Use

Set up once, then run the main job, the impulse responses of both modes at the typical corner against the ideal wavelets:

```
make setup
make typ
```

The tests run with `make test`. The other commands are listed in the following table.

| Command | What it does |
|---|---|
| `make fit` | Searches the denominator and delay, and writes golif/coefficients.json |
| `make typ` | Impulse responses of both modes at typ, and doc/figures/impulse_typ.png |
| `make tester` | Predicted normal-mode f_c and PASS or FAIL from a test-mode capture; TRACE defaults to the committed synthetic capture tests/cases/tester_step_typ.csv, and `make tester TRACE=capture.csv` reads another |
| `make gmid` | gm/ID tables of sg13_lv NMOS and PMOS at the three corners, in build/gmid |
| `make cases` | The synthetic ECG and tester traces in tests/cases |
| `make signoff` | `signoff run signoff/golif.toml` |
| `make caps` | The capacitor arrays and lead resistors of netlist/golif_filter.spice from the fit and GM_NS |
| `make layout` | The bias mirror array's GDS in build/layout; `make layout-figure` also writes doc/figures/golif_bias.png |
| `make crossings` | Each block's shortest bench at the crossing corners, into runs/crossings.md |
| `make model`, `make sweeps` | Not built yet |

The tester reads VOUT in Marr mode with TM = 1 after a 10 mV step on VIN, as a CSV of time (s) and VOUT (V) with one header line and any '#' lines above it. It is specified for a capture sampled at 20 kHz or faster for 20 ms after the step, with up to 200 uV rms of noise, 12-bit quantisation over 1.2 V and up to 1 mV of baseline drift. A fit of the nominal Marr step response locates the response, removes the baseline and rejects an inverted, truncated or Gaussian-mode trace. On a quiet capture the test-mode centre frequency is the spectral peak of the derivative, and on a noisy one the fitted time scale stands. At the capture limits the fit's sigma is 0.35 to 0.47% (the bound for any estimator when the step time is unknown), so the rms error of the prediction is 0.41% and about one capture in six reads more than 0.5% off (`python3 -m golif.tester_cases --spread`, 120 synthetic captures that are not committed). On the typical transistor trace the fitted time scale reads 3.2% above the spectral peak (320.64 against 310.64 Hz, tm_predict bench, typ, schematic cells with the extracted bias array), and a noisy capture of a real part carries that difference. The tester exits 0 for a pass, 1 for a readable part outside 17.71 to 22.08 Hz, and 2 for a trace it can't read, each with its reason.

CI runs `.ci/run`, which installs what it uses, builds the tables and cases, reruns the fit, runs the tests and then `signoff run` on every configuration in signoff/, and prints signoff/pending.
