# Folded OTA candidates over the supply and temperature grid

Every figure below is from the schematic OTA in the ota bench of this folder (ideal PTAT tails, gate line from a schematic copy of the bias array), run with `signoff sim runs/ota_grid/ota_grid.toml ota --corner C --at temp=T --at vdd=V --samples 0`, run folders under build/ota/. Points are written as process, temperature and supply. The 45-point grid was not run, so no candidate is judged on it.

## 1 Prototype, as found

The folded prototype of runs/ota_folded read 6.49 nS, a ratio of 15.34, -1.8 mV of offset and 37.7 dB of gain at typ (ota_folded bench, build/ota/proto_typ). Its output unit is 18% wider than a seventh, because side A copies a sixth of its current and side B a seventh, and the six dump units drain VDD. Dropped as the starting point, kept as the reference.

## 2 Six identical common-gate units a side, self-cascoded

Side B became six identical 10/120 units (one to OUT, five to VDD), side A six of the same units into the PMOS 6:1 split, so both sides copy a sixth. Each unit got an upper NMOS at L = 2 um, 240 times wider a square, with its gate on gc, which holds the unit's drain about 4.7 U_T above pa or pb. The sinks got one finger per tail unit (0.72 um against the reference's 0.6 um, 1.2 tails a sink), so g_a's sinks scale with its tail. At typ the offset read -2.03 mV in normal mode and -5.60 mV in g_a (build/ota/c1_typ). The cause was gate-drain tunnelling of side A's 240 um of upper devices, 58 pA from fa (1.0 V) to gc (0.19 V), which the PMOS split passes to OUT as a sixth. Dropped.

## 3 Narrow cascode on TAIL above the wide upper devices

A 0.3/2 um NMOS with its gate on TAIL was placed between the upper devices and fa, and another between the dump units and VDD, so the wide devices drain near 0.42 V like side B's output unit. The operating point then needed guesses for every internal node. At typ: 6.64 nS, ratio 15.37, offsets -0.42 and -1.56 mV (normal, g_a normal), gain 48.6, 59.3 and 41.0 dB (build/ota/c2_typ). The rest came from the PMOS output unit's short upper device, which tunnelled 5.1 pA from fa into OUT with 0.6 V from gate to drain. Dropped.

## 4 Narrow PMOS cascode under the output unit, gate on TAIL

The PMOS output unit's upper device drains into a 0.3/2 um PMOS with its gate on TAIL, and the upper devices were made 400 times wider a square (L = 0.2 um). At typ every offset was within 0.24 mV and the gains were 57.4, 60.8 and 50.8 dB (build/ota/c3). At ff, 70 C the normal-mode offset read -5.3 and -8.0 mV at 1.08 and 1.32 V, and g_a's -19.4 and -26.4 mV. At ss, 0 C, 1.08 V, kp had to rise above xpo in test mode (TAIL 0.74 V plus the cascode's V_SG), the test OTA lost its operating point and the ratio read 6.36 (build/ota/c6_ss108). Dropped.

## 5 PMOS cascode gate on kd (present netlist)

The PMOS cascode is 0.3/10 um with its gate on kd (0.42 V), which leaves xpo room at slow_cold. The tail sources in the bench fall off below 0.1 V of V_SD, which bounds the tail node in the operating-point search. Its figures are in the following table (build/ota/c7, c8_ss1.32).

| Point | gm (nS) | gm vs typ (%) | Ratio | Ratio vs typ (%) | Offset N / T (mV) | g_a offset N / T (mV) | Gain N / T / g_a (dB) |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 6.638 | 0 | 15.363 | 0 | 0.08 / 0.14 | -0.24 / 0.13 | 57.8 / 60.8 / 51.6 |
| ff, 70 C, 1.08 V | 6.256 | -5.7 | 15.787 | +2.8 | -5.29 / 0.22 | -18.6 / -0.12 | 42.9 / 57.1 / 34.8 |
| ff, 70 C, 1.32 V | 6.296 | -5.1 | 15.699 | +2.2 | -7.92 / 0.06 | -25.4 / -0.51 | 43.1 / 57.2 / 35.2 |
| ss, 0 C, 1.32 V | 6.788 | +2.3 | 15.230 | -0.9 | -0.03 / 0.01 | 0.02 / -0.03 | 55.3 / 55.3 / 51.4 |
| ss, 0 C, 1.08 V | no operating point | | | | | | |

It misses at ff, 70 C. With about 0.16 nA in g_a's output units in normal mode, the leakage at that corner is a tenth of the signal path: the PMOS split's drain junctions to the well (19 to 23 pA on the upper devices), the gate current of the 576 um2 PMOS units into fa (15 pA) and the upper devices' gate-drain tunnelling (24 pA on the output unit at 1.32 V). Test mode holds within 0.51 mV because its currents are sixteen times larger. gm falls by 5% at ff, 70 C and the ratio moves by +2.8%, which follows the input pair's inversion level in test mode and has not been worked on. At ss, 0 C, 1.08 V the operating point was not found from the typical guesses, with the transient fallback failing as well.

The gm sigma/mean of the seven integrators on one bias array copy read 0.24% to 0.39% over 26 typical samples (ota_match, build/ota/m30). Samples 7, 11, 16 and 20 lost their operating point and count as failures.

## 6 Candidate 5 over the grid

Candidate 5 was run at every temperature and supply of the typ, slow_cold and fast_hot corners (27 points, build/ota/grid_typ, grid_slow_cold and grid_fast_hot). slow_cold_bcs and fast_hot_low_wcs share the processes of slow_cold and fast_hot and were not run. Two points found no operating point (tt and ss at 0 C, 1.08 V), and three settled in a false state where the sink bias collapsed (gc near 20 mV and dn near 7 mV at tt, 27 C, 1.08 V; also ff, 0 C, 1.08 V and ss, 27 C, 1.08 V, which read offsets of 24 to 34 mV). Both are misses. Over the other 22 points the extremes are listed in the following table.

| Figure | Limit | Worst | Point |
|---|---|---|---|
| gm against typ | within 3% | -5.75% | ff, 70 C, 1.08 V |
| Offset, normal mode | within 1 mV | -7.90 mV | ff, 70 C, 1.32 V |
| Offset, test mode | within 1 mV | 0.31 mV | ff, 27 C, 1.08 V |
| g_a offset, normal mode | within 1 mV | -25.4 mV | ff, 70 C, 1.32 V |
| g_a offset, test mode | within 1 mV | -0.51 mV | ff, 70 C, 1.32 V |
| Ratio against typ | within 0.7% | +2.76% | ff, 70 C, 1.08 V |
| Gain, normal mode | 40 dB or more | 42.9 dB | ff, 70 C, 1.08 V |
| Gain, test mode | 40 dB or more | 46.7 dB | ss, 70 C, 1.2 V |
| g_a gain | 40 dB or more | 34.9 dB | ff, 70 C, 1.08 V |

Every miss but the ratio grows with temperature: at 0 C and 27 C the offsets hold within 0.25 mV except at ff (up to -5.5 mV in g_a at 27 C, 1.32 V), where leakage already dominates g_a's normal-mode currents.

The inversion levels of the sinks, the common-gate units and the PMOS units read 0.085, 0.083 and 0.091 or less in test mode at typ, ss 0 C and ff 70 C (taken against the typical specific current a square). The PMOS split's lower devices are not saturated well enough: their V_SD reads 3.9 U_T at typ, 3.0 and 2.9 U_T at ss, 0 C, 1.2 V and 3.2 U_T at ff, 70 C, 1.32 V in normal mode, and the common-gate units 3.7 U_T at ss, 0 C. Wider upper devices would add gate and junction leakage at fa, which is the larger miss.
