Golif OTA testbench: gm, ratio, offset, gain and phase over the grid
* ------------------------------------------------------------------------------
* ota.spice: folded OTA gm, offset, gain and phase testbench
* ------------------------------------------------------------------------------
.include golif_ota.spice
.include ../../netlist/golif_buf.spice

* ------------------------------------------------------------------------------
* bias array with its gate line brought out
* ------------------------------------------------------------------------------
* Schematic copy of golif_bias with the gate line as a port, so that GATE is
* driven as the filter will drive it.
.subckt golif_bias_gate VDD VSS IPTAT TM T1 T2 T3 T4 T5 T6 T7 TA TB gate
xref0     IPTAT        gate VDD VDD sg13_lv_pmos w=11.55u   l=26.2u ng=1  as=3.927p  ad=3.927p  ps=23.78u  pd=23.78u
xref_sw   ref_switched gate VDD VDD sg13_lv_pmos w=173.25u  l=26.2u ng=15 as=58.91p  ad=58.91p  ps=356.7u  pd=356.7u
xt1       t1_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u
xt2       t2_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u
xt3       t3_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u
xt4       t4_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u
xt5       t5_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u
xt6       t6_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u
xt7       t7_drain     gate VDD VDD sg13_lv_pmos w=57.75u   l=26.2u ng=5  as=19.64p  ad=19.64p  ps=118.9u  pd=118.9u
xta       ta_drain     gate VDD VDD sg13_lv_pmos w=23.1u    l=26.2u ng=2  as=7.854p  ad=7.854p  ps=47.56u  pd=47.56u
xtb       tb_drain     gate VDD VDD sg13_lv_pmos w=231u     l=26.2u ng=20 as=78.54p  ad=78.54p  ps=475.6u  pd=475.6u
xpullup   gate         gate VDD VDD sg13_lv_pmos w=23.1u    l=26.2u ng=2  as=7.854p  ad=7.854p  ps=47.56u  pd=47.56u
xc1       T1           IPTAT t1_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xc2       T2           IPTAT t2_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xc3       T3           IPTAT t3_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xc4       T4           IPTAT t4_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xc5       T5           IPTAT t5_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xc6       T6           IPTAT t6_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xc7       T7           IPTAT t7_drain VDD sg13_lv_pmos w=2.5u     l=1u      as=0.85p   ad=0.85p   ps=5.68u   pd=5.68u
xca       TA           IPTAT ta_drain VDD sg13_lv_pmos w=1u       l=1u      as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
xcb       TB           IPTAT tb_drain VDD sg13_lv_pmos w=10u      l=1u      as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
xfollow   VSS          IPTAT gate  VDD sg13_lv_pmos w=1u l=30u
xcomp1    IPTAT        gate  cap_cmim w=74u l=74u
xcomp2    IPTAT        gate  cap_cmim w=74u l=74u
xcomp3    IPTAT        gate  cap_cmim w=74u l=74u
xswitch   ref_switched tm_inv IPTAT VSS sg13_lv_nmos w=0.5u l=1u
xinv_p    tm_inv       TM     VDD   VDD sg13_lv_pmos w=0.5u l=2u
xinv_n    tm_inv       TM     VSS   VSS sg13_lv_nmos w=0.5u l=2u
.ends golif_bias_gate

* supplies and common mode
vdd5n  vdd5n  0 {vdd}
vdd5t  vdd5t  0 {vdd}
vdd2   vdd2   0 {vdd}
vdd2t  vdd2t  0 {vdd}
vdd20  vdd20  0 {vdd}
vddb   vddb   0 {vdd}
vcm    inn    0 dc 0.40 ac 0
vid    inp    inn dc 0 ac 0
vcma   inna   0 dc 0.40
vida   inpa   inna dc 0
vbias  vo     0 0.40
vtm    tm     0 {vdd}
vtload tload  0 0.55

* tails
* PTAT sources with 10 GOhm across stand in for the bias array's tail outputs.
* Each falls off below 0.1 V of V_SD like a saturated PMOS, which bounds the
* tail node during the operating-point search. At 0.3 V it is 1e-3 low.
btail5n vdd5n t5n  i = 2.5n*(temper+273.15)/300.15*(1 - exp(-(v(vdd5n) - v(t5n))/0.04))
btail5t vdd5t t5t  i = 40n*(temper+273.15)/300.15*(1 - exp(-(v(vdd5t) - v(t5t))/0.04))
btail2 vdd2  t2   i = 1n*(temper+273.15)/300.15*(1 - exp(-(v(vdd2) - v(t2))/0.04))
btail2t vdd2t t2t  i = 16n*(temper+273.15)/300.15*(1 - exp(-(v(vdd2t) - v(t2t))/0.04))
btail20 vdd20 t20  i = 10n*(temper+273.15)/300.15*(1 - exp(-(v(vdd20) - v(t20))/0.04))
rtail5n vdd5n t5n  10g
rtail5t vdd5t t5t  10g
rtail2  vdd2  t2   10g
rtail2t vdd2t t2t  10g
rtail20 vdd20 t20  10g
vst5n   t5n   p5n  0
vst5t   t5t   p5t  0
vst2    t2    p2   0
vst2t   t2t   p2t  0
vst20   t20   p20  0

* thermal voltage for the saturation margins
bthermal vt 0 v = 8.617333e-5*(temper+273.15)

* bias arrays, normal and test mode, tails parked at 0.55 V
biptatn iptatn 0 i = 8n*(temper+273.15)/300.15
biptatt iptatt 0 i = 8n*(temper+273.15)/300.15
rptatn  iptatn 0 10G
rptatt  iptatt 0 10G
cptatn  iptatn 0 1p
cptatt  iptatt 0 1p
xbiasn vddb 0 iptatn 0  tload tload tload tload tload tload tload tload tload gaten golif_bias_gate
xbiast vddb 0 iptatt tm tload tload tload tload tload tload tload tload tload gatet golif_bias_gate

* devices under test
x5n vdd5n 0 inp  inn  o5n p5n gaten golif_ota units=5
x5t vdd5t 0 inp  inn  o5t p5t gatet golif_ota units=5
x2  vdd2  0 inp  inn  o2  p2  gaten golif_ota units=2
x2t vdd2t 0 inpa inna o2t p2t gatet golif_ota units=2
x20 vdd20 0 inp  inn  o20 p20 golif_buf_ota

* output ammeters and integrating capacitors
vo5n o5n vo 0
vo5t o5t vo 0
vo2  o2  vo 0
vo2t o2t vo 0
vo20 o20 vo 0
co5n o5n 0 100p
co5t o5t 0 100p
co2  o2  0 100p
co2t o2t 0 100p
co20 o20 0 100p

* operating-point guesses, typical, each mode
.nodeset v(gaten)={vdd-0.197} v(gatet)={vdd-0.286} v(iptatn)=0.671 v(iptatt)=0.441
.nodeset v(t5n)=0.572 v(t5t)=0.659 v(t2)=0.544 v(t2t)=0.630 v(t20)=0.595
.nodeset v(x5n.pa)=0.176 v(x5n.pb)=0.176 v(x5n.gc)=0.180 v(x5n.gn)=0.140 v(x5n.dn)=0.406 v(x5n.f1)=0.191 v(x5n.f2)=0.155 v(x5n.ca)=0.297 v(x5n.bo)=0.297 v(x5n.bd)=0.297 v(x5n.ka)=0.416 v(x5n.kd)=0.424
.nodeset v(x5n.fa)={vdd-0.196} v(x5n.xpd)={vdd-0.098} v(x5n.xpo)={vdd-0.099} v(x5n.kp)={vdd-0.35}
.nodeset v(x5t.pa)=0.176 v(x5t.pb)=0.176 v(x5t.gc)=0.267 v(x5t.gn)=0.230 v(x5t.dn)=0.606 v(x5t.f1)=0.282 v(x5t.f2)=0.246 v(x5t.ca)=0.297 v(x5t.bo)=0.297 v(x5t.bd)=0.297 v(x5t.ka)=0.416 v(x5t.kd)=0.424
.nodeset v(x5t.fa)={vdd-0.284} v(x5t.xpd)={vdd-0.098} v(x5t.xpo)={vdd-0.099} v(x5t.kp)={vdd-0.35}
.nodeset v(x2.pa)=0.202 v(x2.pb)=0.202 v(x2.gc)=0.180 v(x2.gn)=0.140 v(x2.dn)=0.406 v(x2.f1)=0.191 v(x2.f2)=0.155 v(x2.ca)=0.323 v(x2.bo)=0.323 v(x2.bd)=0.323 v(x2.ka)=0.416 v(x2.kd)=0.424
.nodeset v(x2.fa)={vdd-0.167} v(x2.xpd)={vdd-0.098} v(x2.xpo)={vdd-0.099} v(x2.kp)={vdd-0.35}
.nodeset v(x2t.pa)=0.202 v(x2t.pb)=0.202 v(x2t.gc)=0.267 v(x2t.gn)=0.230 v(x2t.dn)=0.606 v(x2t.f1)=0.282 v(x2t.f2)=0.246 v(x2t.ca)=0.323 v(x2t.bo)=0.323 v(x2t.bd)=0.323 v(x2t.ka)=0.416 v(x2t.kd)=0.424
.nodeset v(x2t.fa)={vdd-0.254} v(x2t.xpd)={vdd-0.098} v(x2t.xpo)={vdd-0.099} v(x2t.kp)={vdd-0.35}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* operating point and supply
* ------------------------------------------------------------------------------
op
set held = $curplot
let supply_na_normal = -i(vdd5n)*1e9
let supply_na_test = -i(vdd5t)*1e9
let supply_na_2 = -i(vdd2)*1e9
echo "supply_na_normal = $&supply_na_normal"
echo "supply_na_test = $&supply_na_test"
echo "supply_na_2 = $&supply_na_2"

* ------------------------------------------------------------------------------
* transconductance and offset at 0.40 V
* ------------------------------------------------------------------------------
* gm is read from AC at 1 Hz, signed, and the offset is the input voltage
* that nulls the operating-point output current.
alter vid acmag=1
alter vida acmag=1
ac lin 1 1 1
let gm5n = real(i(vo5n))
let gm5t = real(i(vo5t))
let gm2n = real(i(vo2))
let gm2t = real(i(vo2t))
let gm_ns_normal = abs(gm5n)*1e9
let gm_ns_test = abs(gm5t)*1e9
let gm_ns_2 = abs(gm2n)*1e9
let gm_ns_2_test = abs(gm2t)*1e9
let gm_ns_20 = abs(real(i(vo20)))*1e9
let gm_ratio = gm_ns_test/gm_ns_normal
let gm_ratio_2 = gm_ns_2_test/gm_ns_2
* typical values from this deck at typ, 1.2 V, 27 C (run build/ota/c7)
let gm_dev_pct = (gm_ns_normal/6.6375 - 1)*100
let ratio_dev_pct = (gm_ratio/15.363 - 1)*100
echo "gm_ns_normal = $&gm_ns_normal"
echo "gm_dev_pct = $&gm_dev_pct"
echo "gm_ns_test = $&gm_ns_test"
echo "gm_ratio = $&gm_ratio"
echo "ratio_dev_pct = $&ratio_dev_pct"
echo "gm_ns_2 = $&gm_ns_2"
echo "gm_ns_2_test = $&gm_ns_2_test"
echo "gm_ratio_2 = $&gm_ratio_2"
echo "gm_ns_20 = $&gm_ns_20"

let offset_mv_normal = -{$held}.i(vo5n)/gm5n*1e3
let offset_mv_test = -{$held}.i(vo5t)/gm5t*1e3
let offset_mv_ga_normal = -{$held}.i(vo2)/gm2n*1e3
let offset_mv_ga_test = -{$held}.i(vo2t)/gm2t*1e3
echo "offset_mv_normal = $&offset_mv_normal"
echo "offset_mv_test = $&offset_mv_test"
echo "offset_mv_ga_normal = $&offset_mv_ga_normal"
echo "offset_mv_ga_test = $&offset_mv_ga_test"
set gains = $curplot

* ------------------------------------------------------------------------------
* output held at 0.35 and 0.45 V
* ------------------------------------------------------------------------------
* The DC gain is gm over the output conductance between 0.35 and 0.45 V.
alter vid acmag=0
alter vida acmag=0
dc vbias 0.40 0.35 -0.05
set low = $curplot
dc vbias 0.40 0.45 0.05
set high = $curplot
let gout5n = ({$high}.i(vo5n)[1] - {$low}.i(vo5n)[1])/0.1
let gout5t = ({$high}.i(vo5t)[1] - {$low}.i(vo5t)[1])/0.1
let gout2n = ({$high}.i(vo2)[1] - {$low}.i(vo2)[1])/0.1
let gain_db_normal = 20*log10(abs({$gains}.gm5n/gout5n))
let gain_db_test = 20*log10(abs({$gains}.gm5t/gout5t))
let gain_db_2 = 20*log10(abs({$gains}.gm2n/gout2n))
echo "gain_db_normal = $&gain_db_normal"
echo "gain_db_test = $&gain_db_test"
echo "gain_db_2 = $&gain_db_2"
let offset_mv_normal_out_0v35 = -{$low}.i(vo5n)[1]/{$gains}.gm5n*1e3
let offset_mv_normal_out_0v45 = -{$high}.i(vo5n)[1]/{$gains}.gm5n*1e3
let offset_mv_test_out_0v35 = -{$low}.i(vo5t)[1]/{$gains}.gm5t*1e3
let offset_mv_test_out_0v45 = -{$high}.i(vo5t)[1]/{$gains}.gm5t*1e3
echo "offset_mv_normal_out_0v35 = $&offset_mv_normal_out_0v35"
echo "offset_mv_normal_out_0v45 = $&offset_mv_normal_out_0v45"
echo "offset_mv_test_out_0v35 = $&offset_mv_test_out_0v35"
echo "offset_mv_test_out_0v45 = $&offset_mv_test_out_0v45"

* ------------------------------------------------------------------------------
* AC transconductance from INP alone
* ------------------------------------------------------------------------------
* Near f_c in normal mode and near 16 f_c in test mode. Gate tunnelling
* through the pair's gate-source overlap joins INP and INN through TAIL, read
* from the real part of the current that vid drives into four OTAs.
setplot {$held}
alter vid acmag=1
alter vida acmag=1
ac lin 3 20 320
let gin_ps = -real(i(vid)[0])/4*1e12
let phase_inp_deg_normal = cph(i(vo5n)[0])*180/pi
let phase_inp_deg_test = cph(i(vo5t)[2])*180/pi
let phase_inp_deg_2 = cph(i(vo2)[0])*180/pi
let phase_inp_deg_2_test = cph(i(vo2t)[2])*180/pi
let phase_step_deg = phase_inp_deg_test - phase_inp_deg_normal
echo "gin_ps = $&gin_ps"
echo "phase_inp_deg_normal = $&phase_inp_deg_normal"
echo "phase_inp_deg_test = $&phase_inp_deg_test"
echo "phase_inp_deg_2 = $&phase_inp_deg_2"
echo "phase_inp_deg_2_test = $&phase_inp_deg_2_test"
echo "phase_step_deg = $&phase_step_deg"

* ------------------------------------------------------------------------------
* saturation and inversion level of the ratio devices
* ------------------------------------------------------------------------------
* Margins are V_DS over U_T. Inversion levels use the typical specific
* current a square, 650 nA for the NMOS and 197 nA for the PMOS.
setplot {$held}
let sat_sink_normal = v(x5n.pa)/v(vt)
let sat_sink_test = v(x5t.pa)/v(vt)
let sat_split_a_normal = (v(x5n.ca) - v(x5n.pa))/v(vt)
let sat_split_a_test = (v(x5t.ca) - v(x5t.pa))/v(vt)
let sat_split_out_normal = (v(x5n.bo) - v(x5n.pb))/v(vt)
let sat_split_out_test = (v(x5t.bo) - v(x5t.pb))/v(vt)
let sat_split_dump_normal = (v(x5n.bd) - v(x5n.pb))/v(vt)
let sat_split_dump_test = (v(x5t.bd) - v(x5t.pb))/v(vt)
let sat_upper_out_normal = (v(o5n) - v(x5n.bo))/v(vt)
let sat_pdiode_normal = (v(vdd5n) - v(x5n.xpd))/v(vt)
let sat_pdiode_test = (v(vdd5t) - v(x5t.xpd))/v(vt)
let sat_pout_normal = (v(vdd5n) - v(x5n.xpo))/v(vt)
let sat_pout_test = (v(vdd5t) - v(x5t.xpo))/v(vt)
let sat_reference_normal = v(x5n.dn)/v(vt)
let sat_reference_test = v(x5t.dn)/v(vt)
echo "sat_sink_normal = $&sat_sink_normal"
echo "sat_sink_test = $&sat_sink_test"
echo "sat_split_a_normal = $&sat_split_a_normal"
echo "sat_split_a_test = $&sat_split_a_test"
echo "sat_split_out_normal = $&sat_split_out_normal"
echo "sat_split_out_test = $&sat_split_out_test"
echo "sat_split_dump_normal = $&sat_split_dump_normal"
echo "sat_split_dump_test = $&sat_split_dump_test"
echo "sat_upper_out_normal = $&sat_upper_out_normal"
echo "sat_pdiode_normal = $&sat_pdiode_normal"
echo "sat_pdiode_test = $&sat_pdiode_test"
echo "sat_pout_normal = $&sat_pout_normal"
echo "sat_pout_test = $&sat_pout_test"
echo "sat_reference_normal = $&sat_reference_normal"
echo "sat_reference_test = $&sat_reference_test"

let ic_sink_test = @n.x5t.xsinka.xm8.nsg13_lv_nmos[ids]/(650n*0.72/4)/5
let ic_split_test = @n.x5t.xmbo.nsg13_lv_nmos[ids]/(650n*10/120)
let ic_pdiode_test = abs(@n.x5t.xmpo.nsg13_lv_pmos[ids])/(197n*12/48)
let ic_sink_ga_test = @n.x2t.xsinka.xm8.nsg13_lv_nmos[ids]/(650n*0.72/4)/2
echo "ic_sink_test = $&ic_sink_test"
echo "ic_split_test = $&ic_split_test"
echo "ic_pdiode_test = $&ic_pdiode_test"
echo "ic_sink_ga_test = $&ic_sink_ga_test"

let pa_mv_normal = v(x5n.pa)*1e3
let pa_mv_test = v(x5t.pa)*1e3
let gc_mv_normal = v(x5n.gc)*1e3
let gc_mv_test = v(x5t.gc)*1e3
let gn_mv_normal = v(x5n.gn)*1e3
let dn_mv_normal = v(x5n.dn)*1e3
let bo_mv_normal = v(x5n.bo)*1e3
let bo_mv_test = v(x5t.bo)*1e3
echo "pa_mv_normal = $&pa_mv_normal"
echo "pa_mv_test = $&pa_mv_test"
echo "gc_mv_normal = $&gc_mv_normal"
echo "gc_mv_test = $&gc_mv_test"
echo "gn_mv_normal = $&gn_mv_normal"
echo "dn_mv_normal = $&dn_mv_normal"
echo "bo_mv_normal = $&bo_mv_normal"
echo "bo_mv_test = $&bo_mv_test"
let ka_mv_normal = v(x5n.ka)*1e3
let ka_mv_test = v(x5t.ka)*1e3
let kd_mv_normal = v(x5n.kd)*1e3
let ca_mv_normal = v(x5n.ca)*1e3
let bd_mv_normal = v(x5n.bd)*1e3
echo "ka_mv_normal = $&ka_mv_normal"
echo "ka_mv_test = $&ka_mv_test"
echo "kd_mv_normal = $&kd_mv_normal"
echo "ca_mv_normal = $&ca_mv_normal"
echo "bd_mv_normal = $&bd_mv_normal"

* split shares, output unit over the others a unit
let share_b_normal = 5*@n.x5n.xmbo.nsg13_lv_nmos[ids]/@n.x5n.xmbd.nsg13_lv_nmos[ids]
let share_b_test = 5*@n.x5t.xmbo.nsg13_lv_nmos[ids]/@n.x5t.xmbd.nsg13_lv_nmos[ids]
let share_a_normal = 6*@n.x5n.xmpo.nsg13_lv_pmos[ids]/@n.x5n.xmpd.nsg13_lv_pmos[ids]
let share_a_test = 6*@n.x5t.xmpo.nsg13_lv_pmos[ids]/@n.x5t.xmpd.nsg13_lv_pmos[ids]
echo "share_b_normal = $&share_b_normal"
echo "share_b_test = $&share_b_test"
echo "share_a_normal = $&share_a_normal"
echo "share_a_test = $&share_a_test"
.endc
.end
