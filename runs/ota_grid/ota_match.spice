Golif OTA matching: seven folded integrator OTAs on the bias array
* ------------------------------------------------------------------------------
* ota_match.spice: folded OTA gm matching on the bias array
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

.param tm=0

* supplies and references
vdd    vdd   0    {vdd}
vcm    vcm   0    0.40
vhold  hold  0    0.40
vinput inp   vcm  dc 0 ac 1
vminus inn   vcm  dc 0 ac 0

* PTAT reference through its own source impedance, as in the filter fixture
biptat iptat 0    i = 8n*(temper+273.15)/300.15
rptat  iptat 0    10G
cptat  iptat 0    1p
vtm    tm    0    {tm*vdd}

* bias array with g_a's and the buffer's tails loaded by their own OTAs
xbias vdd 0 iptat tm t1 t2 t3 t4 t5 t6 t7 ta tb gate golif_bias_gate
xga   vdd 0 vcm vcm oa ta gate golif_ota units=2
xbuf  vdd 0 vcm vcm ob tb golif_buf_ota
voa   oa  hold 0
vob   ob  hold 0

* integrators, each output held at 0.40 V through an ammeter
xint1 vdd 0 inp inn o1 t1 gate golif_ota units=5
xint2 vdd 0 inp inn o2 t2 gate golif_ota units=5
xint3 vdd 0 inp inn o3 t3 gate golif_ota units=5
xint4 vdd 0 inp inn o4 t4 gate golif_ota units=5
xint5 vdd 0 inp inn o5 t5 gate golif_ota units=5
xint6 vdd 0 inp inn o6 t6 gate golif_ota units=5
xint7 vdd 0 inp inn o7 t7 gate golif_ota units=5
vo1 o1 hold 0
vo2 o2 hold 0
vo3 o3 hold 0
vo4 o4 hold 0
vo5 o5 hold 0
vo6 o6 hold 0
vo7 o7 hold 0

* wire loads of the tail lines
cw_t1 t1 0 10f
cw_t2 t2 0 10f
cw_t3 t3 0 10f
cw_t4 t4 0 10f
cw_t5 t5 0 10f
cw_t6 t6 0 10f
cw_t7 t7 0 10f

* operating-point guesses, typical, both modes
.nodeset v(iptat)={0.671-0.230*tm} v(gate)={vdd-0.197-0.089*tm}
.nodeset v(xbias.ref_switched)={0.671+tm*(vdd-0.671)}
.nodeset v(xbias.t1_drain)={0.922-0.122*tm} v(xbias.t2_drain)={0.922-0.122*tm} v(xbias.t3_drain)={0.922-0.122*tm}
.nodeset v(xbias.t4_drain)={0.922-0.122*tm} v(xbias.t5_drain)={0.922-0.122*tm} v(xbias.t6_drain)={0.922-0.122*tm}
.nodeset v(xbias.t7_drain)={0.922-0.122*tm} v(xbias.ta_drain)={0.919-0.122*tm} v(xbias.tb_drain)={0.925-0.122*tm}
.nodeset v(t1)={0.572+0.087*tm} v(t2)={0.572+0.087*tm} v(t3)={0.572+0.087*tm} v(t4)={0.572+0.087*tm}
.nodeset v(t5)={0.572+0.087*tm} v(t6)={0.572+0.087*tm} v(t7)={0.572+0.087*tm} v(ta)={0.544+0.086*tm} v(tb)={0.596+0.088*tm}
.nodeset v(xint1.pa)=0.176 v(xint1.pb)=0.176 v(xint1.gc)={0.180+0.087*tm} v(xint1.gn)={0.140+0.090*tm} v(xint1.dn)={0.406+0.200*tm} v(xint1.f1)={0.191+0.091*tm} v(xint1.f2)={0.155+0.091*tm} v(xint1.ca)=0.297 v(xint1.bo)=0.297 v(xint1.bd)=0.297 v(xint1.ka)=0.416 v(xint1.kd)=0.424
.nodeset v(xint1.fa)={vdd-0.196+0.088*tm} v(xint1.xpd)={vdd-0.098} v(xint1.xpo)={vdd-0.099} v(xint1.kp)={vdd-0.35}
.nodeset v(xint2.pa)=0.176 v(xint2.pb)=0.176 v(xint2.gc)={0.180+0.087*tm} v(xint2.gn)={0.140+0.090*tm} v(xint2.dn)={0.406+0.200*tm} v(xint2.f1)={0.191+0.091*tm} v(xint2.f2)={0.155+0.091*tm} v(xint2.ca)=0.297 v(xint2.bo)=0.297 v(xint2.bd)=0.297 v(xint2.ka)=0.416 v(xint2.kd)=0.424
.nodeset v(xint2.fa)={vdd-0.196+0.088*tm} v(xint2.xpd)={vdd-0.098} v(xint2.xpo)={vdd-0.099} v(xint2.kp)={vdd-0.35}
.nodeset v(xint3.pa)=0.176 v(xint3.pb)=0.176 v(xint3.gc)={0.180+0.087*tm} v(xint3.gn)={0.140+0.090*tm} v(xint3.dn)={0.406+0.200*tm} v(xint3.f1)={0.191+0.091*tm} v(xint3.f2)={0.155+0.091*tm} v(xint3.ca)=0.297 v(xint3.bo)=0.297 v(xint3.bd)=0.297 v(xint3.ka)=0.416 v(xint3.kd)=0.424
.nodeset v(xint3.fa)={vdd-0.196+0.088*tm} v(xint3.xpd)={vdd-0.098} v(xint3.xpo)={vdd-0.099} v(xint3.kp)={vdd-0.35}
.nodeset v(xint4.pa)=0.176 v(xint4.pb)=0.176 v(xint4.gc)={0.180+0.087*tm} v(xint4.gn)={0.140+0.090*tm} v(xint4.dn)={0.406+0.200*tm} v(xint4.f1)={0.191+0.091*tm} v(xint4.f2)={0.155+0.091*tm} v(xint4.ca)=0.297 v(xint4.bo)=0.297 v(xint4.bd)=0.297 v(xint4.ka)=0.416 v(xint4.kd)=0.424
.nodeset v(xint4.fa)={vdd-0.196+0.088*tm} v(xint4.xpd)={vdd-0.098} v(xint4.xpo)={vdd-0.099} v(xint4.kp)={vdd-0.35}
.nodeset v(xint5.pa)=0.176 v(xint5.pb)=0.176 v(xint5.gc)={0.180+0.087*tm} v(xint5.gn)={0.140+0.090*tm} v(xint5.dn)={0.406+0.200*tm} v(xint5.f1)={0.191+0.091*tm} v(xint5.f2)={0.155+0.091*tm} v(xint5.ca)=0.297 v(xint5.bo)=0.297 v(xint5.bd)=0.297 v(xint5.ka)=0.416 v(xint5.kd)=0.424
.nodeset v(xint5.fa)={vdd-0.196+0.088*tm} v(xint5.xpd)={vdd-0.098} v(xint5.xpo)={vdd-0.099} v(xint5.kp)={vdd-0.35}
.nodeset v(xint6.pa)=0.176 v(xint6.pb)=0.176 v(xint6.gc)={0.180+0.087*tm} v(xint6.gn)={0.140+0.090*tm} v(xint6.dn)={0.406+0.200*tm} v(xint6.f1)={0.191+0.091*tm} v(xint6.f2)={0.155+0.091*tm} v(xint6.ca)=0.297 v(xint6.bo)=0.297 v(xint6.bd)=0.297 v(xint6.ka)=0.416 v(xint6.kd)=0.424
.nodeset v(xint6.fa)={vdd-0.196+0.088*tm} v(xint6.xpd)={vdd-0.098} v(xint6.xpo)={vdd-0.099} v(xint6.kp)={vdd-0.35}
.nodeset v(xint7.pa)=0.176 v(xint7.pb)=0.176 v(xint7.gc)={0.180+0.087*tm} v(xint7.gn)={0.140+0.090*tm} v(xint7.dn)={0.406+0.200*tm} v(xint7.f1)={0.191+0.091*tm} v(xint7.f2)={0.155+0.091*tm} v(xint7.ca)=0.297 v(xint7.bo)=0.297 v(xint7.bd)=0.297 v(xint7.ka)=0.416 v(xint7.kd)=0.424
.nodeset v(xint7.fa)={vdd-0.196+0.088*tm} v(xint7.xpd)={vdd-0.098} v(xint7.xpo)={vdd-0.099} v(xint7.kp)={vdd-0.35}
.nodeset v(xga.pa)=0.202 v(xga.pb)=0.202 v(xga.gc)={0.180+0.087*tm} v(xga.gn)={0.140+0.090*tm} v(xga.dn)={0.406+0.200*tm} v(xga.f1)={0.191+0.091*tm} v(xga.f2)={0.155+0.091*tm} v(xga.ca)=0.323 v(xga.bo)=0.323 v(xga.bd)=0.323 v(xga.ka)=0.416 v(xga.kd)=0.424
.nodeset v(xga.fa)={vdd-0.167+0.087*tm} v(xga.xpd)={vdd-0.098} v(xga.xpo)={vdd-0.099} v(xga.kp)={vdd-0.35}

.control
set num_threads=1
save i(vo1) i(vo2) i(vo3) i(vo4) i(vo5) i(vo6) i(vo7)

* gm at 1 Hz, normal mode
ac lin 1 1 1
let gm1_ns = abs(i(vo1))*1e9
let gm2_ns = abs(i(vo2))*1e9
let gm3_ns = abs(i(vo3))*1e9
let gm4_ns = abs(i(vo4))*1e9
let gm5_ns = abs(i(vo5))*1e9
let gm6_ns = abs(i(vo6))*1e9
let gm7_ns = abs(i(vo7))*1e9
echo "gm1_ns = $&gm1_ns"
echo "gm2_ns = $&gm2_ns"
echo "gm3_ns = $&gm3_ns"
echo "gm4_ns = $&gm4_ns"
echo "gm5_ns = $&gm5_ns"
echo "gm6_ns = $&gm6_ns"
echo "gm7_ns = $&gm7_ns"

* test mode, by parameter and reset
alterparam tm=1
reset
ac lin 1 16 16
let gm1_ns_test = abs(i(vo1))*1e9
let gm2_ns_test = abs(i(vo2))*1e9
let gm3_ns_test = abs(i(vo3))*1e9
let gm4_ns_test = abs(i(vo4))*1e9
let gm5_ns_test = abs(i(vo5))*1e9
let gm6_ns_test = abs(i(vo6))*1e9
let gm7_ns_test = abs(i(vo7))*1e9
echo "gm1_ns_test = $&gm1_ns_test"
echo "gm2_ns_test = $&gm2_ns_test"
echo "gm3_ns_test = $&gm3_ns_test"
echo "gm4_ns_test = $&gm4_ns_test"
echo "gm5_ns_test = $&gm5_ns_test"
echo "gm6_ns_test = $&gm6_ns_test"
echo "gm7_ns_test = $&gm7_ns_test"
.endc
.end
