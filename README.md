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

The table below is spec/table.md of `signoff run signoff/golif.toml` in the CI run of commit c8d8090 (.ci/run on a clean clone), with a Netlists column added. Every transistor row simulates the OTA, the numerator switch array, the buffer and the capacitor arrays from their schematic netlists and the bias mirror array from its extracted layout (capacitance only); signoff words this "on the schematic". The model rows compare golif/model.py, whose parameters come from block simulations at the same corner, with the whole transistor filter, and the logic rows judge the RTL in Icarus and the routed logic. The rows not met are listed in signoff/pending with their best figures and reasons, so the run ends SIGNOFF OPEN. The bias array's own configuration, signoff/bias_array.toml, passes DRC, LVS, extraction, its test-mode ratio row (-0.42%, -0.40% and -0.47% at typ, slow_cold and fast_hot, extracted) and the layout fault, and ends SIGNOFF PASS. The CI run of commit e31c9a7, which changed the ac_marr post step so that the split fault fails on a figure at fast_hot (design failures, entry 42), repeated every figure, caught all four planted faults and took 1616 s, and so did the CI run of commit c67ec9a, after the command benches' helpers were shared (1493 s). The datasheet, doc/datasheet.md, gives each row at each corner with its curves.

With the lock of five corners, and the Marr centre frequency judged over 0, 27 and 70 C and 1.08, 1.2 and 1.32 V at each, the same design misses 17 to 23 Hz at 19 of the 45 points (10.96 Hz at fast_hot_low_wcs, 70 C, 1.08 V, to 24.32 Hz at slow_cold_bcs, 0 C, 1.32 V), and the Marr error, the ECG beat and the test-mode prediction miss at the two crossing corners (a whole `signoff run signoff/golif.toml` on commit 5d47936, schematic cells with the extracted bias array; the figures are in signoff/pending). The project's row marr_l2_grid runs the Marr error over the same grid and misses at 20 of the 45 points, among them 15.38% at ff, 0 C and 1.32 V with bcs passives (impulse_marr_grid on commit 75079b3, schematic cells with the extracted bias array, listed in signoff/pending). The table below is from the three former corners and is kept until the OTA of design failures, entry 46, or its successor is in the filter.

| Row | Limit | Worst | Unit | Where | Netlists | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Marr centre frequency, 20 Hz within 15% (extracted core) | at least 17, at most 23 | 18.861 | Hz | fast_hot | schematic cells, extracted bias array | 18.861 | 19.497 | met on the schematic |
| Marr impulse-response normalised L2 error, wavelet scaled to the measured centre frequency (transistors) | at most 15 | 13.8 | % | fast_hot | schematic cells, extracted bias array | 12.775 | 13.8 | met on the schematic |
| Marr centre-frequency sigma/mean, fixed-seed mismatch at typical (extracted core) | at most 0.03 | 0.022416 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.022416 | 0.022416 | met on the schematic |
| Output offset sigma, untrimmed, Marr mode, mismatch at typical (transistors) | at most 6 | 2.7882 | mV | typ, sigma of 30 samples | schematic cells, extracted bias array | 2.7882 | 2.7882 | met on the schematic |
| Test-mode prediction against the directly measured centre frequency, every corner (transistors) | at most 4 | 10.286 | % | fast_hot | schematic cells, extracted bias array | 0.00019513 | 10.286 | missed on the schematic |
| Test-mode prediction error in every typical mismatch sample (transistors) | at most 4 | 1.6505 | % | typ sample 28 | schematic cells, extracted bias array | 0.016101 | 1.6505 | met on the schematic |
| Supply power, normal mode, Marr, no signal (transistors) | at most 250 | 73.92 | nW | typ | schematic cells, extracted bias array | 73.92 | 73.92 | met on the schematic |
| State-space model against transistors, Marr centre frequency (model and transistors) | at most 5 | 0.66027 | % | fast_hot | model, schematic cells, extracted bias array | 0.070972 | 0.66027 | met on the schematic |
| Smallest integrator tail current in the whole filter (transistors) | at least 2 | 2.2841 | nA | slow_cold | schematic cells, extracted bias array | 2.2841 | 2.8659 | met on the schematic |
| Numerator-switch leakage over the smallest tail current (transistors) | at most 5 | 0.15115 | % | fast_hot | schematic cells, extracted bias array | 0.15115 | 0.15115 | met on the schematic |
| Whole filter from power-up, synthetic ECG record, both modes, normalised error against the ideal wavelet transform (transistors) | at most 15 | 7.2013 | % | typ | schematic cells, extracted bias array | 7.2013 | 7.2013 | met on the schematic |
| Whole filter from power-up, one synthetic ECG beat, both modes, normalised error against the ideal wavelet transform (transistors) | at most 15 | 7.3049 | % | slow_cold | schematic cells, extracted bias array | 5.3118 | 7.3049 | met on the schematic |
| Output buffer loop phase margin with its load, worst of normal and test mode (transistors) | at least 60 | 89.164 | deg | fast_hot | schematic cells, extracted bias array | 89.164 | 90.831 | met |
| Self-checking bench of the control logic against its reference model (RTL) | at most 0 | 0 |  | typ | RTL | 0 | 0 | met |
| Outputs left unknown after reset (RTL) | at most 0 | 0 |  | typ | RTL | 0 | 0 | met |
| Worst setup slack over the slow and fast corners, 5% derate (routed logic) | at least 0 | 19999 | ns | typ | routed logic | 19999 | 19999 | met |
| Worst hold slack over the slow and fast corners, 5% derate (routed logic) | at least 0 | 0.1089 | ns | typ | routed logic | 0.1089 | 0.1089 | met |
| Routing and DRC violations of the routed logic | at most 0 | 0 |  | typ | routed logic | 0 | 0 | met |
| Gaussian impulse-response normalised L2 error, scaled as for Marr (transistors) | at most 10 | 10.626 | % | slow_cold | schematic cells, extracted bias array | 8.1061 | 10.626 | missed on the schematic (stretch) |
| Dynamic range at 1% THD (model), noise from .noise of the transistors | at least 40 | 16.062 | dB | fast_hot | model, schematic cells, extracted bias array | 16.062 | 35.587 | missed on the schematic (stretch) |
| Operating point of the filter benches against the settled power-up state, Marr normal and test mode (transistors) | at most 1 | 0.38694 | mV | typ | schematic cells, extracted bias array | 0.24489 | 0.38694 | met on the schematic |
| Bias follower loop phase margin at IPTAT, worst of both modes with 1 pF and 10 pF on the pin (transistors) | at least 60 | 66.998 | deg | slow_cold | schematic cells, extracted bias array | 66.998 | 67.797 | met |
| Integrator 1 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0032618 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0032618 | 0.0032618 | met on the schematic |
| Integrator 2 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0053337 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0053337 | 0.0053337 | missed on the schematic |
| Integrator 3 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0039134 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0039134 | 0.0039134 | met on the schematic |
| Integrator 4 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0039523 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0039523 | 0.0039523 | met on the schematic |
| Integrator 5 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0032962 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0032962 | 0.0032962 | met on the schematic |
| Integrator 6 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0037991 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0037991 | 0.0037991 | met on the schematic |
| Integrator 7 gm sigma/mean on the bias array, normal mode (transistors) | at most 0.005 | 0.0052117 |  | typ, sigma/mean of 30 samples | schematic cells, extracted bias array | 0.0052117 | 0.0052117 | missed on the schematic |
| valid_o's rise after a tap change less the time VOUT takes to settle within 1 mV, ECG beat on VIN, worst of both changes (transistors and RTL) | at least 0 | 326 | ms | fast_hot | schematic cells, extracted bias array, RTL | 326 | 336.92 | met on the schematic |

Each cell's gm sigma/mean over 30 typical samples (ota_match): 0.326%, 0.533%, 0.391%, 0.395%, 0.330%, 0.380% and 0.521% for cells 1 to 7. The crossing corners, outside the locked ones, are in runs/crossings.md (`make crossings`, schematic netlists), with their misses. Outside the locked corners too, the model sweep (`make sweeps`) finds the Marr centre frequency at 12.95 to 14.59 Hz at tt and 70 C over 1.08 to 1.32 V, outside the 17 to 23 Hz window; this is listed in signoff/pending and the datasheet, and is not fixed.

The figure below comes from `make typ` (impulse_marr and impulse_gauss at typ, schematic cells with the extracted bias array).

![Impulse responses at typ](doc/figures/impulse_typ.png)

## Blocks

Each analog block is one hand-written SPICE subcircuit in netlist/, sized from gm/ID tables of the kit's devices (`make gmid`), and the control logic is synthesisable SystemVerilog in rtl/. The blocks are listed in the following table.

| Block | File | Ports |
|---|---|---|
| OTA | golif_ota.spice | VDD VSS INP INN OUT TAIL |
| Bias mirror array | golif_bias.spice | VDD VSS IPTAT TM T1..T7 TA TB |
| Numerator switch array | golif_numsw.spice | VDD VSS VIN VCM SEL_G SEL_M GA_P GA_N GA_OUT TAP_G TAP_M |
| Output buffer | golif_buf.spice | VDD VSS IN OUT TAIL |
| Filter | golif_filter.spice | VDD VSS VIN VCM IPTAT SEL_G SEL_M TM VOUT |
| Control logic | rtl/golif_ctrl.sv | clk rst_n mode_i test_i sel_g_o sel_m_o tm_o valid_o |

The integrating capacitors are arrays of 70 um cap_cmim units with at most one partial unit each (`make caps`), because the kit's rule MIM.g allows 5625 um2 a device. They hold 560.9 pF in 0.3734 mm2 of MIM (0.3951 mm2 with the bias and buffer capacitors, `make caps`), which exceeds the kit's recommended 0.175 mm2 a chip (MIM.gR) because the specification's 2 nA tail floor sets their size. Each array hangs from its integrator's node through an rppd lead resistor that puts a zero at 3.45 kHz, so that the test-mode filter keeps the damping of the normal-mode one (design failures, entry 26).

The bias mirror array is drawn: `make layout` writes build/layout/golif_bias.gds from layout/golif_bias.py, and signoff/bias_array.toml runs the kit's DRC, LVS and extraction on it. Its units are 11.55/26.2 um PMOS devices in a common-centroid grid with a ring of dummies, and every output has a PMOS cascode with its gate on IPTAT, which holds the units' drains near the reference drains so that their gate tunnelling is the same in both modes (design failures, entries 29 and 31). Every filter bench simulates the extracted array (capacitance only); the OTA, the numerator switch array, the buffer and the capacitors are simulated from their schematic netlists.

![Bias mirror array](doc/figures/golif_bias.png)

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT/ihp-sg13g2`. The kit on this machine is IHP-Open-PDK with no release tag; its change log opens with "[Unreleased] - 2024-10-14".
- Python 3.11 with the packages of requirements.txt (`make setup`).
- GNU Make (4.4.1 here).
- Icarus Verilog 13.0 (`iverilog`), for the control logic's testbench and its co-simulation in ngspice.
- Yosys 0.69, for the logic's synthesis in the flow.
- OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), with OpenROAD 26Q2, for the logic's flow.
- KLayout 0.30.8, for the kit's DRC of the routed logic.

## Use

Set up once, then run the main job, the impulse responses of both modes at the typical corner against the ideal wavelets:

```
make setup
make typ
```

`make typ` draws the bias mirror array first (`make layout`), because every filter bench simulates its extraction. The tests run with `make test`, and `make help` prints every target with one line each. The other commands are listed in the following table.

| Command | What it does |
|---|---|
| `make help` | Every make target, one line each |
| `make guesses` | The operating-point guesses of bench/filter_fixture.spice, from power-up transients in both modes at every locked corner over 0, 27 and 70 C and 1.08, 1.2 and 1.32 V (runs in build/guesses) |
| `make fit` | Searches the denominator and delay, and writes golif/coefficients.json |
| `make typ` | Impulse responses of both modes at typ, and doc/figures/impulse_typ.png |
| `make tester` | Predicted normal-mode f_c and PASS or FAIL from a test-mode capture; TRACE defaults to the committed synthetic capture tests/cases/tester_step_typ.csv, and `make tester TRACE=capture.csv` reads another |
| `make gmid` | gm/ID tables of sg13_lv NMOS and PMOS at the three corners, in build/gmid |
| `make cases` | The synthetic ECG and tester traces in tests/cases |
| `make signoff` | `signoff run signoff/golif.toml` |
| `make caps` | The capacitor arrays and lead resistors of netlist/golif_filter.spice from the fit and GM_NS |
| `make layout` | The bias mirror array's GDS in build/layout; `make layout-figure` also writes doc/figures/golif_bias.png |
| `make crossings` | Each block's shortest bench at the crossing corners, into runs/crossings.md |
| `make logic` | The control logic's Icarus testbench against its reference model, in build/logic |
| `make flow` | The control logic through OpenROAD-flow-scripts on ihp-sg13g2, with its timing at the slow and fast corners, equivalence and DRC, in build/flow |
| `make datasheet` | The datasheet's curves in doc/figures from a whole sign-off run (RUNS, the run's spec folder, and LABEL, its name) |
| `make settle` | VOUT settling after power-up, tap changes and test-mode exit at the three locked corners, into runs/settling.md |
| `make model` | The model bench at typ, slow_cold and fast_hot, and a table of the model's figures at each: f_c against the transistors, Marr and Gaussian L2 error, test-mode ratio, 1% THD input, noise and dynamic range |
| `make sweeps` | The model bench over 1.08 to 1.32 V and 0 to 70 C at tt, and ota_match's 30 typical samples, into doc/figures/model_sweep.png and doc/figures/model_fc_monte_carlo.png |

The tester reads VOUT in Marr mode with TM = 1 after a 10 mV step on VIN, as a CSV of time (s) and VOUT (V) with one header line and any '#' lines above it. It is specified for a capture sampled at 20 kHz or faster for 20 ms after the step, with up to 200 uV rms of noise, 12-bit quantisation over 1.2 V and up to 1 mV of baseline drift. A fit of the nominal Marr step response locates the response, removes the baseline and rejects an inverted, truncated or Gaussian-mode trace. The test-mode centre frequency is the spectral peak of a reconstruction whose seven time constants are free under a 10% prior, so it follows the part's own shape. On the transistor traces it reads the clean spectral peak within 0.14%, where the nominal shape's time scale reads 1.9 to 4.3% high, and on the specified capture of those traces it reads +0.13%, -0.79% and +1.57% off the clean peak (tm_predict bench at typ, slow_cold and fast_hot, schematic cells with the extracted bias array). At the capture limits its one sigma is 0.9 to 1.6%, and over 240 synthetic captures the rms error is 1.01% and the worst 3.0% (`python3 -m golif.tester_cases --spread`, captures that are not committed), above the 0.5% that the test-mode budget gives the estimator (listed in signoff/pending). The tester prints its sigma, refuses a capture whose sigma exceeds 1.75% unless the pass window lies more than three sigmas away, and refuses a capture coarser than 12 bits over 1.2 V. It exits 0 for a pass, 1 for a readable part outside 17.71 to 22.08 Hz, and 2 for a trace it can't read, each with its reason.

CI runs `.ci/run`, which installs what it uses, builds the tables and cases, reruns the fit, runs the tests and then `signoff run` on every configuration in signoff/, and prints signoff/pending.
