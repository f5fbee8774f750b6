* ------------------------------------------------------------------------------
* golif_numsw.spice: numerator input swap and tap select switches
* ------------------------------------------------------------------------------
.subckt golif_numsw VDD VSS VIN VCM SEL_G SEL_M GA_P GA_N GA_OUT TAP_G TAP_M

* The switches are single NMOS devices with their body on VSS. An off switch has
* its gate 0.40 V below the signal nodes, and a PMOS half would add a well
* junction, reverse-biased by VDD - 0.40 V, to every tap node.

* select complements
xinv_gp not_gauss SEL_G VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ minimum; halo gives the lowest off current, 2 pA typ
xinv_gn not_gauss SEL_G VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum; 3.5 pA off typ, 0.3 nA fast_hot
xinv_mp not_marr  SEL_M VDD VDD sg13_lv_pmos w=0.15u l=0.13u  $ as above
xinv_mn not_marr  SEL_M VSS VSS sg13_lv_nmos w=0.15u l=0.13u  $ as above

* input swap
* S4 and S5 are driven by the complements, so with both selects low they hold
* GA_P and GA_N on VCM and the g_a gates never float.
xs3 VIN SEL_G     GA_P VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum; drives a gate only, strong inversion when on
xs4 VCM not_marr  GA_N VSS sg13_lv_nmos w=0.15u l=0.13u  $ as S3
xs5 VCM not_gauss GA_P VSS sg13_lv_nmos w=0.15u l=0.13u  $ as S3
xs6 VIN SEL_M     GA_N VSS sg13_lv_nmos w=0.15u l=0.13u  $ as S3

* tap select
xs1 GA_OUT SEL_G TAP_G VSS sg13_lv_nmos w=0.15u l=0.13u  $ minimum for injection; 9 kOhm typ against nA, VGS -0.4 V off
xs2 GA_OUT SEL_M TAP_M VSS sg13_lv_nmos w=0.15u l=0.13u  $ as S1

* park
* With both selects low GA_OUT would float and g_a would drive it to a rail, to
* be dumped onto X2 or X3 at the next tap change. S7 holds it on VCM instead.
xs7a GA_OUT not_gauss park VSS sg13_lv_nmos w=0.15u l=0.13u  $ as S1
xs7b park   not_marr  VCM  VSS sg13_lv_nmos w=0.15u l=0.13u  $ as S1

.ends golif_numsw
