* ------------------------------------------------------------------------------
* golif_buf.spice: unity-gain output buffer from one OTA
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* buffer OTA
* ------------------------------------------------------------------------------
* The integrator OTA's topology with small ratio devices. The buffer's gm
* mismatch sets no time constant, and devices sized for the integrators' matching
* put their split poles under the test-mode loop crossover.
.subckt golif_buf_ota VDD VSS INP INN OUT TAIL

* input pair
* 6 um2 a device for offset; its gate tunnelling joins IN and OUT, which the
* follower holds equal.
xmpa da INP TAIL TAIL sg13_lv_pmos w=6u   l=1u
xmpb db INN TAIL TAIL sg13_lv_pmos w=6u   l=1u

* side A: NMOS 6:1 split to OUT
xmadl xad da  VSS VSS sg13_lv_nmos w=3u   l=100u ng=6 $ six units of 0.5/100
xmadu da  da  xad VSS sg13_lv_nmos w=12u  l=5u   ng=6 $ six units of 2/5
xmaol xao da  VSS VSS sg13_lv_nmos w=0.5u l=100u      $ one unit, one sixth to OUT
xmaou OUT da  xao VSS sg13_lv_nmos w=2u   l=5u

* side B: NMOS 1:1 turn-around, then PMOS 6:1 split to OUT
xmbdl xbd db  VSS VSS sg13_lv_nmos w=3u   l=100u ng=6 $ W/L 0.03, as side A's diode group
xmbdu db  db  xbd VSS sg13_lv_nmos w=12u  l=5u   ng=6
xmbol xbo db  VSS VSS sg13_lv_nmos w=3u   l=100u ng=6
xmbou dp  db  xbo VSS sg13_lv_nmos w=12u  l=5u   ng=6
xmpd  dp  dp  VDD VDD sg13_lv_pmos w=6u   l=20u  ng=6 $ six units of 1/20, IC near 0.02 at 20 units
xmpo  OUT dp  VDD VDD sg13_lv_pmos w=1u   l=20u       $ one unit, one sixth to OUT
.ends golif_buf_ota

* ------------------------------------------------------------------------------
* buffer
* ------------------------------------------------------------------------------
.subckt golif_buf VDD VSS IN OUT TAIL

* follower
xota VDD VSS IN OUT OUT TAIL golif_buf_ota

* output lead network
* The OTA's split nodes hold poles near a few kHz that do not follow the
* sixteenfold test-mode tail, so the 2 pF load alone leaves too little margin
* in test mode. The capacitor sets the normal-mode crossover near 420 Hz, and
* the resistor's zero near 10 kHz restores the test-mode phase.
* bench/buffer_loop.spice repeats both devices around its opened loop, so keep
* the two files equal.
xrlead OUT  lead VSS rhigh    w=0.5u l=618u   $ 2.0 MOhm typ, 1.4 to 2.7 MOhm over the corners
xclead lead VSS      cap_cmim w=73u l=73u     $ 8.0 pF at 1.5 fF/um2
.ends golif_buf
