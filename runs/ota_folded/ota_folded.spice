Golif folded OTA testbench: gm, phase, headroom and saturation of the ratio devices
* ------------------------------------------------------------------------------
* ota_folded.spice: folded-cascode OTA gm, phase and saturation testbench
* ------------------------------------------------------------------------------
.include golif_ota_folded.spice

* ------------------------------------------------------------------------------
* bias array with its gate line brought out
* ------------------------------------------------------------------------------
* A copy of golif_bias with the gate line as a port, so that VBP is driven as
* the filter would drive it. It is the array as it was before its output
* cascodes and 303 um2 units (commit f4cfc18), not the present one.
.subckt golif_bias_gate VDD VSS IPTAT TM T1 T2 T3 T4 T5 T6 T7 TA TB gate
xref0     IPTAT        gate VDD VDD sg13_lv_pmos w=8.15u    l=18.5u ng=1  as=2.771p  ad=2.771p  ps=16.98u  pd=16.98u
xref_sw   ref_switched gate VDD VDD sg13_lv_pmos w=122.25u  l=18.5u ng=15 as=41.57p  ad=41.57p  ps=254.7u  pd=254.7u
xt1       T1           gate VDD VDD sg13_lv_pmos w=40.75u   l=18.5u ng=5  as=13.86p  ad=13.86p  ps=84.9u   pd=84.9u
xt2       T2           gate VDD VDD sg13_lv_pmos w=40.75u   l=18.5u ng=5  as=13.86p  ad=13.86p  ps=84.9u   pd=84.9u
xt3       T3           gate VDD VDD sg13_lv_pmos w=40.75u   l=18.5u ng=5  as=13.86p  ad=13.86p  ps=84.9u   pd=84.9u
xt4       T4           gate VDD VDD sg13_lv_pmos w=40.75u   l=18.5u ng=5  as=13.86p  ad=13.86p  ps=84.9u   pd=84.9u
xt5       T5           gate VDD VDD sg13_lv_pmos w=40.75u   l=18.5u ng=5  as=13.86p  ad=13.86p  ps=84.9u   pd=84.9u
xt6       T6           gate VDD VDD sg13_lv_pmos w=40.75u   l=18.5u ng=5  as=13.86p  ad=13.86p  ps=84.9u   pd=84.9u
xt7       T7           gate VDD VDD sg13_lv_pmos w=40.75u   l=18.5u ng=5  as=13.86p  ad=13.86p  ps=84.9u   pd=84.9u
xta       TA           gate VDD VDD sg13_lv_pmos w=16.3u    l=18.5u ng=2  as=5.542p  ad=5.542p  ps=33.96u  pd=33.96u
xtb       TB           gate VDD VDD sg13_lv_pmos w=163u     l=18.5u ng=20 as=55.42p  ad=55.42p  ps=339.6u  pd=339.6u
xpullup   gate         gate VDD VDD sg13_lv_pmos w=16.3u    l=18.5u ng=2  as=5.542p  ad=5.542p  ps=33.96u  pd=33.96u
xfollow  VSS          IPTAT  gate  VDD sg13_lv_pmos w=1u l=30u
xcomp1   IPTAT        gate   cap_cmim w=74u l=74u
xcomp2   IPTAT        gate   cap_cmim w=74u l=74u
xswitch  ref_switched tm_inv IPTAT VSS sg13_lv_nmos w=0.5u l=1u
xinv_p   tm_inv       TM     VDD   VDD sg13_lv_pmos w=0.5u l=2u
xinv_n   tm_inv       TM     VSS   VSS sg13_lv_nmos w=0.5u l=2u
.ends golif_bias_gate

* supplies and common mode
vddn   vddn   0 {vdd}
vddt   vddt   0 {vdd}
vddb   vddb   0 {vdd}
vcm    inn    0 dc 0.40 ac 0
vid    inp    inn dc 0 ac 0
vbias  vo     0 0.40
vtm    tm     0 {vdd}
vtload tload  0 0.55

* thermal voltage for the saturation margins
bthermal ut 0 v = 8.617333e-5*(temper+273.15)

* tails
* Ideal PTAT sources with 10 GOhm across stand in for the bias array's tail outputs.
btailn vddn tn i = 2.5n*(temper+273.15)/300.15
btailt vddt tt i = 40n*(temper+273.15)/300.15
rtailn vddn tn 10g
rtailt vddt tt 10g
vstn   tn   pn 0
vstt   tt   pt 0

* bias arrays, normal and test mode, tails parked at 0.55 V
biptatn iptatn 0 i = 8n*(temper+273.15)/300.15
biptatt iptatt 0 i = 8n*(temper+273.15)/300.15
rptatn  iptatn 0 10G
rptatt  iptatt 0 10G
cptatn  iptatn 0 1p
cptatt  iptatt 0 1p
xbiasn vddb 0 iptatn 0  tload tload tload tload tload tload tload tload tload vbpn golif_bias_gate
xbiast vddb 0 iptatt tm tload tload tload tload tload tload tload tload tload vbpt golif_bias_gate

* devices under test
xn vddn 0 inp inn on pn vbpn golif_ota_folded
xt vddt 0 inp inn ot pt vbpt golif_ota_folded

* output ammeters and integrating capacitors
von on vo 0
vot ot vo 0
con on 0 100p
cot ot 0 100p

* operating-point guesses, bias arrays at typical
.nodeset v(iptatn)=0.6925 v(vbpn)={vdd-0.274} v(xbiasn.ref_switched)=0.6928
.nodeset v(iptatt)=0.4791 v(vbpt)={vdd-0.385} v(xbiast.ref_switched)={vdd}

.control
set num_threads=1

* This bench holds the OTA between ideal tails, where the default operating
* point search converges and the filter's pseudo-transient does not.
optran 1 1 1 100n 10u 0
save all

* idle currents from a settled transient
tran 10m 2
let idle = length(time) - 1
let supply_na_normal = -i(vddn)[idle]*1e9
let supply_na_test = -i(vddt)[idle]*1e9
let vbp_normal = v(vddb)[idle] - v(vbpn)[idle]
let vbp_test = v(vddb)[idle] - v(vbpt)[idle]
echo "supply_na_normal = $&supply_na_normal"
echo "supply_na_test = $&supply_na_test"
echo "vbp_vsg_normal = $&vbp_normal"
echo "vbp_vsg_test = $&vbp_test"

* ------------------------------------------------------------------------------
* transconductance, gain and offset
* ------------------------------------------------------------------------------
* gm and the output conductance are read from AC at 1 Hz. A DC difference over
* 2 mV is only 13 pA in normal mode, where the 1 pA current tolerance moved
* gm by 1%, and tighter tolerances stopped the operating point from
* converging. The output conductance is the real part of the current that
* vbias drives, so the integrating capacitor does not enter.
op
set held = $curplot

alter vid acmag=1
alter vcm acmag=0
ac lin 1 1 1
let gm_ns_normal = abs(i(von))*1e9
let gm_ns_test = abs(i(vot))*1e9
let gm_ratio = gm_ns_test/gm_ns_normal
echo "gm_ns_normal = $&gm_ns_normal"
echo "gm_ns_test = $&gm_ns_test"
echo "gm_ratio = $&gm_ratio"
let offset_mv_normal = -{$held}.i(von)/gm_ns_normal*1e12
let offset_mv_test = -{$held}.i(vot)/gm_ns_test*1e12
echo "offset_mv_normal = $&offset_mv_normal"
echo "offset_mv_test = $&offset_mv_test"
set gains = $curplot

alter vid acmag=0
alter vbias acmag=1
ac lin 1 1 1
let gain_db_normal = 20*log10({$gains}.gm_ns_normal*1e-9/abs(real(i(von))))
let gain_db_test = 20*log10({$gains}.gm_ns_test*1e-9/abs(real(i(vot))))
echo "gain_db_normal = $&gain_db_normal"
echo "gain_db_test = $&gain_db_test"
alter vbias acmag=0

* ------------------------------------------------------------------------------
* AC transconductance from INP alone
* ------------------------------------------------------------------------------
* Near f_c in normal mode and near 16 f_c in test mode.
alter vid acmag=1
ac lin 3 20 320
let gm_inp_normal = i(von)[0]
let gm_inp_test = i(vot)[2]
let gm_ns_inp_normal = abs(gm_inp_normal)*1e9
let gm_ns_inp_test = abs(gm_inp_test)*1e9
let phase_inp_deg_normal = cph(gm_inp_normal)*180/pi
let phase_inp_deg_test = cph(gm_inp_test)*180/pi
let phase_step_deg = phase_inp_deg_test - phase_inp_deg_normal
echo "gm_ns_inp_normal = $&gm_ns_inp_normal"
echo "gm_ns_inp_test = $&gm_ns_inp_test"
echo "phase_inp_deg_normal = $&phase_inp_deg_normal"
echo "phase_inp_deg_test = $&phase_inp_deg_test"
echo "phase_step_deg = $&phase_step_deg"

* ------------------------------------------------------------------------------
* saturation and inversion level of the ratio devices
* ------------------------------------------------------------------------------
* Margins are V_DS over 4 U_T. Inversion levels use the typical specific
* current a square, 690 nA for the long NMOS, 650 nA for the short NMOS stacks
* and 190 nA for the PMOS.
setplot {$held}
let ut4 = 4*v(ut)
let sink_n = v(xn.pa)/ut4
let sink_t = v(xt.pa)/ut4
let split_out_n = (v(on) - v(xn.pb))/ut4
let split_out_t = (v(ot) - v(xt.pb))/ut4
let split_dump_n = (v(vddn) - v(xn.pb))/ut4
let split_dump_t = (v(vddt) - v(xt.pb))/ut4
let pdiode_n = (v(vddn) - v(xn.xpd))/ut4
let pdiode_t = (v(vddt) - v(xt.xpd))/ut4
let pout_n = (v(vddn) - v(xn.xpo))/ut4
let pout_t = (v(vddt) - v(xt.xpo))/ut4
let ref_n = v(xn.dn)/ut4
let ref_t = v(xt.dn)/ut4
echo "sat_sink_normal = $&sink_n"
echo "sat_sink_test = $&sink_t"
echo "sat_split_out_normal = $&split_out_n"
echo "sat_split_out_test = $&split_out_t"
echo "sat_split_dump_normal = $&split_dump_n"
echo "sat_split_dump_test = $&split_dump_t"
echo "sat_pdiode_normal = $&pdiode_n"
echo "sat_pdiode_test = $&pdiode_t"
echo "sat_pout_normal = $&pout_n"
echo "sat_pout_test = $&pout_t"
echo "sat_reference_normal = $&ref_n"
echo "sat_reference_test = $&ref_t"

let pa_mv_normal = v(xn.pa)*1e3
let pa_mv_test = v(xt.pa)*1e3
let gc_mv_normal = v(xn.gc)*1e3
let gc_mv_test = v(xt.gc)*1e3
let gn_mv_normal = v(xn.gn)*1e3
let gn_mv_test = v(xt.gn)*1e3
let dn_mv_normal = v(xn.dn)*1e3
let dn_mv_test = v(xt.dn)*1e3
echo "pa_mv_normal = $&pa_mv_normal"
echo "pa_mv_test = $&pa_mv_test"
echo "gc_mv_normal = $&gc_mv_normal"
echo "gc_mv_test = $&gc_mv_test"
echo "gn_mv_normal = $&gn_mv_normal"
echo "gn_mv_test = $&gn_mv_test"
echo "dn_mv_normal = $&dn_mv_normal"
echo "dn_mv_test = $&dn_mv_test"

let sink_na_normal = @n.xn.xsinka.xm8.nsg13_lv_nmos[ids]*1e9
let sink_na_test = @n.xt.xsinka.xm8.nsg13_lv_nmos[ids]*1e9
let ic_sink_normal = sink_na_normal*1e-9/(650n*0.9)
let ic_sink_test = sink_na_test*1e-9/(650n*0.9)
let ic_split_normal = @n.xn.xmbo.nsg13_lv_nmos[ids]/(690n*11.8/120)
let ic_split_test = @n.xt.xmbo.nsg13_lv_nmos[ids]/(690n*11.8/120)
let ic_pdiode_normal = abs(@n.xn.xmpo.nsg13_lv_pmos[ids])/(190n*9/60)
let ic_pdiode_test = abs(@n.xt.xmpo.nsg13_lv_pmos[ids])/(190n*9/60)
echo "sink_na_normal = $&sink_na_normal"
echo "sink_na_test = $&sink_na_test"
echo "ic_sink_normal = $&ic_sink_normal"
echo "ic_sink_test = $&ic_sink_test"
echo "ic_split_normal = $&ic_split_normal"
echo "ic_split_test = $&ic_split_test"
echo "ic_pdiode_normal = $&ic_pdiode_normal"
echo "ic_pdiode_test = $&ic_pdiode_test"

* gm/I of the split devices, test mode over normal mode
let split_b_normal = @n.xn.xmbo.nsg13_lv_nmos[gm]/@n.xn.xmbo.nsg13_lv_nmos[ids]
let split_b_test = @n.xt.xmbo.nsg13_lv_nmos[gm]/@n.xt.xmbo.nsg13_lv_nmos[ids]
let split_a_normal = @n.xn.xmpo.nsg13_lv_pmos[gm]/@n.xn.xmpo.nsg13_lv_pmos[ids]
let split_a_test = @n.xt.xmpo.nsg13_lv_pmos[gm]/@n.xt.xmpo.nsg13_lv_pmos[ids]
let gm_per_i_ratio_split_b = split_b_test/split_b_normal
let gm_per_i_ratio_split_a = split_a_test/split_a_normal
let pair_ratio = @n.xt.xmpa.nsg13_lv_pmos[gm]/@n.xn.xmpa.nsg13_lv_pmos[gm]
echo "gm_ratio_pair = $&pair_ratio"
echo "gm_per_i_ratio_split_a = $&gm_per_i_ratio_split_a"
echo "gm_per_i_ratio_split_b = $&gm_per_i_ratio_split_b"

* split currents a micron of width, output unit over the dump or diode units
let split_b_share_normal = (@n.xn.xmbo.nsg13_lv_nmos[ids]/11.8)/(@n.xn.xmbd.nsg13_lv_nmos[ids]/60)
let split_b_share_test = (@n.xt.xmbo.nsg13_lv_nmos[ids]/11.8)/(@n.xt.xmbd.nsg13_lv_nmos[ids]/60)
let split_a_share_normal = 6*@n.xn.xmpo.nsg13_lv_pmos[ids]/@n.xn.xmpd.nsg13_lv_pmos[ids]
let split_a_share_test = 6*@n.xt.xmpo.nsg13_lv_pmos[ids]/@n.xt.xmpd.nsg13_lv_pmos[ids]
echo "split_b_share_normal = $&split_b_share_normal"
echo "split_b_share_test = $&split_b_share_test"
echo "split_a_share_normal = $&split_a_share_normal"
echo "split_a_share_test = $&split_a_share_test"
.endc
.end
