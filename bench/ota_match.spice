Golif OTA matching: seven integrator OTAs on the bias array
* ------------------------------------------------------------------------------
* ota_match.spice: integrator gm matching on the bias array
* ------------------------------------------------------------------------------
.include ../netlist/golif_bias.spice
.include ../netlist/golif_ota.spice
.include ../netlist/golif_buf.spice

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
xbias vdd 0 iptat tm t1 t2 t3 t4 t5 t6 t7 ta tb golif_bias
xga   vdd 0 vcm vcm oa ta golif_ota
xbuf  vdd 0 vcm vcm ob tb golif_buf_ota
voa   oa  hold 0
vob   ob  hold 0

* integrators, each output held at 0.40 V through an ammeter
xint1 vdd 0 inp inn o1 t1 golif_ota
xint2 vdd 0 inp inn o2 t2 golif_ota
xint3 vdd 0 inp inn o3 t3 golif_ota
xint4 vdd 0 inp inn o4 t4 golif_ota
xint5 vdd 0 inp inn o5 t5 golif_ota
xint6 vdd 0 inp inn o6 t6 golif_ota
xint7 vdd 0 inp inn o7 t7 golif_ota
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
.nodeset v(iptat)={0.673-0.230*tm} v(xbias.gate)={vdd-0.197-0.088*tm}
.nodeset v(xbias.ref_switched)={0.673+tm*(vdd-0.673)}
.nodeset v(xbias.t1_drain)={0.922-0.122*tm} v(xbias.t2_drain)={0.922-0.122*tm} v(xbias.t3_drain)={0.922-0.122*tm}
.nodeset v(xbias.t4_drain)={0.922-0.122*tm} v(xbias.t5_drain)={0.922-0.122*tm} v(xbias.t6_drain)={0.922-0.122*tm}
.nodeset v(xbias.t7_drain)={0.922-0.122*tm} v(xbias.ta_drain)={0.919-0.122*tm} v(xbias.tb_drain)={0.925-0.122*tm}
.nodeset v(t1)={0.551+0.088*tm} v(t2)={0.551+0.088*tm} v(t3)={0.551+0.088*tm} v(t4)={0.551+0.088*tm}
.nodeset v(t5)={0.551+0.088*tm} v(t6)={0.551+0.088*tm} v(t7)={0.551+0.088*tm} v(ta)={0.522+0.088*tm} v(tb)={0.596+0.088*tm}
.nodeset v(xint1.da)={0.029+0.078*tm} v(xint1.db)={0.032+0.079*tm} v(xint1.xad)={0.025+0.042*tm} v(xint1.xbd)={0.028+0.043*tm}
.nodeset v(xint1.xao)={0.074+0.004*tm} v(xint1.xbo)={0.085+0.004*tm} v(xint1.dp)={vdd-0.249-0.081*tm} v(xint1.xpd)={vdd-0.106-0.004*tm} v(xint1.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xint2.da)={0.029+0.078*tm} v(xint2.db)={0.032+0.079*tm} v(xint2.xad)={0.025+0.042*tm} v(xint2.xbd)={0.028+0.043*tm}
.nodeset v(xint2.xao)={0.074+0.004*tm} v(xint2.xbo)={0.085+0.004*tm} v(xint2.dp)={vdd-0.249-0.081*tm} v(xint2.xpd)={vdd-0.106-0.004*tm} v(xint2.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xint3.da)={0.029+0.078*tm} v(xint3.db)={0.032+0.079*tm} v(xint3.xad)={0.025+0.042*tm} v(xint3.xbd)={0.028+0.043*tm}
.nodeset v(xint3.xao)={0.074+0.004*tm} v(xint3.xbo)={0.085+0.004*tm} v(xint3.dp)={vdd-0.249-0.081*tm} v(xint3.xpd)={vdd-0.106-0.004*tm} v(xint3.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xint4.da)={0.029+0.078*tm} v(xint4.db)={0.032+0.079*tm} v(xint4.xad)={0.025+0.042*tm} v(xint4.xbd)={0.028+0.043*tm}
.nodeset v(xint4.xao)={0.074+0.004*tm} v(xint4.xbo)={0.085+0.004*tm} v(xint4.dp)={vdd-0.249-0.081*tm} v(xint4.xpd)={vdd-0.106-0.004*tm} v(xint4.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xint5.da)={0.029+0.078*tm} v(xint5.db)={0.032+0.079*tm} v(xint5.xad)={0.025+0.042*tm} v(xint5.xbd)={0.028+0.043*tm}
.nodeset v(xint5.xao)={0.074+0.004*tm} v(xint5.xbo)={0.085+0.004*tm} v(xint5.dp)={vdd-0.249-0.081*tm} v(xint5.xpd)={vdd-0.106-0.004*tm} v(xint5.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xint6.da)={0.029+0.078*tm} v(xint6.db)={0.032+0.079*tm} v(xint6.xad)={0.025+0.042*tm} v(xint6.xbd)={0.028+0.043*tm}
.nodeset v(xint6.xao)={0.074+0.004*tm} v(xint6.xbo)={0.085+0.004*tm} v(xint6.dp)={vdd-0.249-0.081*tm} v(xint6.xpd)={vdd-0.106-0.004*tm} v(xint6.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xint7.da)={0.029+0.078*tm} v(xint7.db)={0.032+0.079*tm} v(xint7.xad)={0.025+0.042*tm} v(xint7.xbd)={0.028+0.043*tm}
.nodeset v(xint7.xao)={0.074+0.004*tm} v(xint7.xbo)={0.085+0.004*tm} v(xint7.dp)={vdd-0.249-0.081*tm} v(xint7.xpd)={vdd-0.106-0.004*tm} v(xint7.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xga.da)={0.015+0.070*tm} v(xga.db)={0.017+0.070*tm} v(xga.xad)={0.013+0.040*tm} v(xga.xbd)={0.016+0.040*tm}
.nodeset v(xga.xao)={0.074+0.004*tm} v(xga.xbo)={0.085+0.004*tm} v(xga.dp)={vdd-0.234-0.080*tm} v(xga.xpd)={vdd-0.106-0.004*tm} v(xga.xpo)={vdd-0.108-0.001*tm}
.nodeset v(xbuf.da)={0.142+0.110*tm} v(xbuf.db)={0.142+0.110*tm} v(xbuf.xad)={0.082+0.030*tm} v(xbuf.xbd)={0.082+0.030*tm}
.nodeset v(xbuf.xao)={0.089+0.015*tm} v(xbuf.xbo)={0.097+0.015*tm} v(xbuf.dp)={vdd-0.276-0.110*tm}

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

* AC gm at f_c from each input alone, integrator 1
ac lin 1 20 20
let gm_ns_inp_20hz = abs(i(vo1))*1e9
let phase_inp_deg_20hz = cph(i(vo1))*180/pi
echo "gm_ns_inp_20hz = $&gm_ns_inp_20hz"
echo "phase_inp_deg_20hz = $&phase_inp_deg_20hz"
alter vinput acmag=0
alter vminus acmag=1
ac lin 1 20 20
let gm_ns_inn_20hz = abs(i(vo1))*1e9
let phase_inn_deg_20hz = cph(-i(vo1))*180/pi
echo "gm_ns_inn_20hz = $&gm_ns_inn_20hz"
echo "phase_inn_deg_20hz = $&phase_inn_deg_20hz"
alter vinput acmag=1
alter vminus acmag=0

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
