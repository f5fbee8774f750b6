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

The table below is spec/table.md of `signoff run signoff/golif.toml` on this commit, with every block simulated from its schematic netlist (no layout is extracted yet). Rows not met, and parts not built, are listed in signoff/pending with their best figures.

RESULTS_TABLE

## Blocks

Each block is one hand-written SPICE subcircuit in netlist/, sized from gm/ID tables of the kit's devices (`make gmid`). The blocks are listed in the following table.

| Block | File | Ports |
|---|---|---|
| OTA | golif_ota.spice | VDD VSS INP INN OUT TAIL |
| Bias mirror array | golif_bias.spice | VDD VSS IPTAT TM T1..T7 TA TB |
| Numerator switch array | golif_numsw.spice | VDD VSS VIN VCM SEL_G SEL_M GA_P GA_N GA_OUT TAP_G TAP_M |
| Output buffer | golif_buf.spice | VDD VSS IN OUT TAIL |
| Filter | golif_filter.spice | VDD VSS VIN VCM IPTAT SEL_G SEL_M TM VOUT |

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. Only its last line SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list.
- ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT/ihp-sg13g2`.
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
| `make tester TRACE=cap.csv` | Predicted normal-mode f_c and PASS or FAIL from a test-mode capture |
| `make gmid` | gm/ID tables of sg13_lv NMOS and PMOS at the three corners, in build/gmid |
| `make cases` | The synthetic ECG and tester traces in tests/cases |
| `make signoff` | `signoff run signoff/golif.toml` |
| `make layout`, `make model`, `make sweeps` | Not built yet |

The tester reads a CSV of time (s) and VOUT (V). It exits 0 for a pass, 1 for a readable part outside 17.71 to 22.08 Hz, and 2 for a trace it can't read (inverted, too short or garbled).

CI runs `.ci/run`, which installs what it uses, builds the tables and cases, reruns the fit, runs the tests and then `signoff run` on every configuration in signoff/, and prints signoff/pending.
