* ------------------------------------------------------------------------------
* golif_buf.spice: unity-gain output buffer from one OTA
* ------------------------------------------------------------------------------
.subckt golif_buf VDD VSS IN OUT TAIL

* follower
xota VDD VSS IN OUT OUT TAIL golif_ota

* output lead network
* The OTA's split and mirror nodes hold two poles near 2 to 3 kHz that do not
* follow the sixteenfold test-mode tail, so the 2 pF load alone leaves 35 and
* -20 degrees of margin at typ. The capacitor sets the normal-mode crossing near
* 420 Hz, and the resistor's zero near 10 kHz restores the test-mode phase.
* bench/buffer_loop.spice repeats both devices around its opened loop, so keep
* the two files equal.
xrlead OUT  lead VSS rhigh    w=0.5u l=618u   $ 2.0 MOhm typ, 1.4 to 2.7 MOhm over the corners
xclead lead VSS      cap_cmim w=73u l=73u     $ 8.0 pF at 1.5 fF/um2
.ends golif_buf
