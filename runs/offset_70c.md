# Marr centre frequency at tt and 70 C

The Marr f_c falls to 12.95, 13.64 and 14.59 Hz at tt, 70 C and 1.08, 1.2 and 1.32 V because every integrator OTA and g_a carries a systematic output offset current of about -64 pA. g_a's offset is as large as an integrator's, although its tail is 0.4 times as large, and it lands on X3 in Marr mode. Integrator 3 then sits at twice the input offset of the others, and this uneven loss of gm, not the common offset, moves f_c. Every figure below comes from the schematic OTA and switch array with the bias array extracted (capacitance only), on commit ef33820.

## 1 Source of the offset

The OTA was simulated alone between ideal PTAT tails (2.5 nA at 27 C), with both inputs and the output held at 0.40 V. The output current and the split currents are listed in the following table.

| Corner | I_OUT (pA) | Diode node da, db (mV) | k_A | k_B | k_A / k_B |
|---|---|---|---|---|---|
| ss, 1.2 V, 0 C | -0.6 | 61.4, 66.9 | 1.134 | 1.137 | 0.998 |
| tt, 1.2 V, 27 C | -13.2 | 28.7, 32.1 | 1.580 | 1.507 | 1.048 |
| tt, 1.2 V, 70 C | -63.7 | 11.7, 13.3 | 3.340 | 3.031 | 1.102 |
| ff, 1.08 V, 70 C | -72.7 | 8.2, 9.4 | 4.564 | 4.057 | 1.125 |
| ff, 1.32 V, 70 C | -29.6 | 8.2, 10.2 | 4.535 | 3.816 | 1.188 |

Here k_A is six times side A's output unit current over its diode group current, and k_B is the turn-around's output current over its diode current. Both are 1 for an ideal split. The PMOS 6:1 split holds its ratio within 0.12% at every corner.

The offset is an operating-point effect of the triode NMOS diodes of doc/failures.md entry 27. At 70 C the diode nodes fall to 12 mV, about 0.4 U_T, so each diode's lower device works in deep triode while the output's lower device is near saturation. The split then copies 3.3 times its nominal ratio, and the ratio changes by about 7% per mV of diode voltage. Side A's units are 6.08/243 and the turn-around's fingers 6.08/162, at equal W/L, and the kit's model places their diodes 1.6 mV apart at tt 70 C. Side B therefore copies 10% less current than side A, and the output sinks the difference.

Leakage is not the cause. The wrapper computes as, ad, ps and pd for these schematic devices. With the PSP switches in a copy of the model cards, the offset at tt, 1.2 V and 70 C reads -63.73 pA as drawn, -65.65 pA without junctions (swjuncap 0), -63.81 pA without GIDL and -61.81 pA without gate current (swigate 0). Drain junction leakage on OUT is about 2.5 pA, and the switch array is not involved, because the OTA alone shows the whole offset.

## 2 Supply dependence

Gate tunnelling through the gate-drain overlap of the turn-around's output cascode (xmbou, 48 um wide) sets the supply dependence. Its drain is on dp, about VDD - 0.24 V, and its gate on db, so it injects 30 pA into db at tt, 1.2 V, 70 C, and 88 pA and 212 pA at ff, 70 C and 1.08 and 1.32 V. That current adds to side B and partly cancels the split offset. The following table gives the OTA's output current in pA with gate current switched on and off.

| Corner | 1.08 V | 1.2 V | 1.32 V | 1.08 V, no gate current | 1.32 V, no gate current |
|---|---|---|---|---|---|
| tt, 27 C | -16.6 | -13.2 | -9.0 | -14.5 | -13.0 |
| tt, 70 C | -69.7 | -63.7 | -56.3 | -63.7 | -60.1 |
| ff, 70 C | -72.7 | -54.6 | -29.6 | -66.7 | -63.7 |

fast_hot (ff, 1.32 V, 70 C) therefore passes only because two unrelated effects cancel by half. At tt the tunnelling is smaller, so the cancellation is weaker at every supply.

## 3 Effect in the filter

The integrators' DC input voltages were read from the pair's V_GS in copies of the ac_marr deck. At tt, 1.2 V and 70 C, integrators 1, 2 and 4 to 7 sit at 10.9 to 11.2 mV and integrator 3 at 22.2 mV. The following table gives the Marr f_c in Hz, with the fixed OTA of section 4 placed in g_a alone, in the integrators alone, or in all of them.

| Corner | As drawn | g_a fixed | Integrators fixed | All fixed |
|---|---|---|---|---|
| tt, 1.08 V, 70 C | 12.95 | 17.25 | 16.11 | 17.94 |
| tt, 1.2 V, 70 C | 13.64 | 17.43 | 16.49 | 17.99 |
| tt, 1.32 V, 70 C | 14.59 | 17.62 | 16.93 | 18.04 |
| fast_hot | 18.86 | 19.28 | 19.33 | 19.61 |

## 4 Proposed fix

The turn-around and side A's split should be built from identical units, so that their diodes sit at the same voltage at every temperature. The turn-around's output cascode should also get a common-gate device with its gate on TAIL, which holds xmbou's drain near 0.47 V and removes its tunnelling. The tested copy was as follows:

- side A: xmadl 24.32/162 in six fingers and xmaol 4.0533/162, so a unit is 4.0533/162
- turn-around: xmbdl and xmbol 24.32/162 in six fingers of the same unit
- cascode: sg13_lv_nmos 4/1 (xmbc) from dp to xmbou's drain, gate on TAIL

The following table compares the copy with the drawn OTA (OTA alone, ideal tails, pA).

| Corner | Drawn | Units equal only | Fix |
|---|---|---|---|
| ss, 1.2 V, 0 C | -0.6 | 3.4 | -0.6 |
| tt, 1.2 V, 27 C | -13.2 | 4.1 | -3.7 |
| tt, 70 C, 1.08 to 1.32 V | -69.7 to -56.3 | 3.5 to 16.0 | -6.2 to -4.7 |
| ff, 70 C, 1.08 to 1.32 V | -72.7 to -29.6 | 8.4 to 51.2 | -19.4 to -16.4 |

Equal units without the cascode leave the tunnelling uncancelled. A copy with equal units at L = 243 and no cascode read 15.58 Hz at fast_hot in ac_marr. The rest of the fix's offset at ff, 70 C is gate current, because it reads +3.7 to +4.7 pA with gate current switched off.

The fix was checked in copies of the filter benches, as listed in the following table. It was not checked in test mode, in tm_predict, ota_match, offset, power or op_check, or in a layout.

| Figure | Drawn | Fix |
|---|---|---|
| Marr f_c, tt, 70 C, 1.08 to 1.32 V (Hz) | 12.95 to 14.59 | 17.94 to 18.04 |
| Marr f_c, typ, slow_cold, fast_hot (Hz) | 19.50, 19.38, 18.86 | 19.59, 18.82, 19.61 |
| Marr L2, tt, 70 C, 1.08 to 1.32 V (%) | 45.6 to 34.3 | 12.6 to 12.6 |
| Marr L2, typ, slow_cold, fast_hot (%) | 12.8, 13.3, 13.8 | 12.1, 12.4, 12.6 |
| Gauss L2, typ, slow_cold, fast_hot, tt 70 C (%) | 9.6, 10.6, 8.1, 33.9 | 8.9, 9.7, 7.1, 8.2 |
| Marr f_c sigma/mean, 30 typical samples | 2.24% | 1.90% |
| OTA excess phase at 20 Hz, normal mode, typ (deg) | -2.32 | -1.99 |
| OTA excess phase at 320 Hz, test mode, typ (deg) | -7.26 | -5.58 |
| OTA gm ratio, typ, slow_cold, fast_hot | 16.07, 15.49, 16.73 | 15.64, 15.39, 16.48 |
| OTA gain, normal mode, typ (dB) | 50.5 | 54.3 |

The excess phase and the test-mode gm ratio move, so the coefficient fit must be run again before the change is adopted. Side A's unit shrinks from 1477 to 657 um2, which raises the split's sigma(VT) from 0.10 to 0.15 mV. The folded OTA of entry 30 removes the triode diodes altogether and is the lasting fix.

## 5 Runs

The reference figures come from `signoff sim signoff/golif.toml BENCH --corner CORNER [--at temp=70] [--at vdd=V] --samples 0`, with BENCH ota, ac_marr, impulse_marr or impulse_gauss, and from ac_marr with `--samples 30` for the spread. The fixed OTA was run by hand in copies of those run folders with the golif_ota subcircuit replaced, and with a .nodeset of 0.49 V on each new cascode node. The operating point fell back to the pseudo-transient in the drawn ff, 1.08 V, 70 C run, in the g_a-fixed run at tt, 1.08 V, 70 C, and in one run of a variant that was not taken. No run of the fix or of its 30 samples needed it.
