* ------------------------------------------------------------------------------
* golif_filter.spice: seventh-order IFLF Gm-C wavelet filter
* ------------------------------------------------------------------------------
.include golif_ota.spice
.include golif_bias.spice
.include golif_numsw.spice
.include golif_buf.spice

.subckt golif_filter VDD VSS VIN VCM IPTAT SEL_G SEL_M TM VOUT

* ------------------------------------------------------------------------------
* bias
* ------------------------------------------------------------------------------
xbias VDD VSS IPTAT TM T1 T2 T3 T4 T5 T6 T7 TA TB golif_bias

* ------------------------------------------------------------------------------
* integrators
* ------------------------------------------------------------------------------
* Integrator j drives C_j with g (X_(j-1) - X7), so tau_j = C_j / g.
xint1 VDD VSS VCM X7 X1 T1 golif_ota
xint2 VDD VSS X1  X7 X2 T2 golif_ota
xint3 VDD VSS X2  X7 X3 T3 golif_ota
xint4 VDD VSS X3  X7 X4 T4 golif_ota
xint5 VDD VSS X4  X7 X5 T5 golif_ota
xint6 VDD VSS X5  X7 X6 T6 golif_ota
xint7 VDD VSS X6  X7 X7 T7 golif_ota

* Square cap_cmim sides from tau_j of make fit, g = 6.73 nS (ota bench, typ)
* and f_c = 19.8 Hz (python3 -m golif.caps). Bottom plates on VSS.
xc1 X1 VSS cap_cmim w=400.29u l=400.29u   $ 240.4 pF, tau 35.73 ms
xc2 X2 VSS cap_cmim w=286.76u l=286.76u   $ 123.4 pF, tau 18.34 ms
xc3 X3 VSS cap_cmim w=226.50u l=226.50u   $ 77.0 pF, tau 11.44 ms
xc4 X4 VSS cap_cmim w=182.03u l=182.03u   $ 49.7 pF, tau 7.39 ms
xc5 X5 VSS cap_cmim w=160.71u l=160.71u   $ 38.8 pF, tau 5.76 ms
xc6 X6 VSS cap_cmim w=117.78u l=117.78u   $ 20.8 pF, tau 3.10 ms
xc7 X7 VSS cap_cmim w=119.46u l=119.46u   $ 21.4 pF, tau 3.18 ms

* ------------------------------------------------------------------------------
* numerator
* ------------------------------------------------------------------------------
* g_a on two units of tail, so g_a / g = 0.4 in both modes.
xswitch VDD VSS VIN VCM SEL_G SEL_M GA_P GA_N GA_OUT X2 X3 golif_numsw
xga     VDD VSS GA_P GA_N GA_OUT TA golif_ota

* ------------------------------------------------------------------------------
* output
* ------------------------------------------------------------------------------
xbuffer VDD VSS X7 VOUT TB golif_buf

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
* Integrator outputs and the tap lines run along the capacitor array.
cw_x1  X1     VSS 30f
cw_x2  X2     VSS 40f
cw_x3  X3     VSS 40f
cw_x4  X4     VSS 30f
cw_x5  X5     VSS 30f
cw_x6  X6     VSS 30f
cw_x7  X7     VSS 60f
cw_gap GA_P   VSS 10f
cw_gan GA_N   VSS 10f
cw_gao GA_OUT VSS 15f
cw_out VOUT   VSS 20f

.ends golif_filter
