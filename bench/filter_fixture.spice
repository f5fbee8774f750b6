* ------------------------------------------------------------------------------
* filter_fixture.spice: supplies, references and load of the filter
* ------------------------------------------------------------------------------

* supply and references
vdd    vdd     0       dc {vdd_start} pwl(0 {vdd_start} 100u {vdd})
vref   vcm_ref 0       0.40
rvcm   vcm_ref vcm     10k
cvcm   vcm     0       10p

* PTAT reference, sunk through its own source impedance
* The sink fades below about 100 mV, as the chip's PTAT output would, so that
* it does not pull IPTAT below ground while the supply ramps. The tanh is kept
* smooth through 0 V because a corner in it stopped the slow_cold power-up.
biptat iptat   0       i = 8n*(temper+273.15)/300.15*tanh(v(iptat)/50m)
rptat  iptat   0       10G
cptat  iptat   0       1p

* mode select from logic, through its output resistance
* The logic shares the filter's supply, so its outputs follow VDD at power-up.
bselg  sel_g_drive 0   v = {sel_g}*v(vdd)
rselg  sel_g_drive sel_g 1k
bselm  sel_m_drive 0   v = {sel_m}*v(vdd)
rselm  sel_m_drive sel_m 1k
btm    tm_drive    0   v = {tm}*v(vdd)
rtm    tm_drive    tm  1k

* input through the electrode front end's source resistance
rsource vin_source vin 100k

* filter and its load
xdut   vdd 0 vin vcm iptat sel_g sel_m tm vout golif_filter
cload  vout    0       2p

* Operating-point guesses
* The operating point of these nA loops needs a close first guess: from a cold
* one Newton fails, and source stepping can settle on a false state with every
* node near 0.15 V. The values are typical ones in normal mode (tm = 0) and in
* test mode (tm = 1); other corners fall back to the pseudo-transient.
.nodeset v(xdut.x1)=0.4 v(xdut.x2)=0.4 v(xdut.x3)=0.4 v(xdut.x4)=0.4 v(xdut.x5)=0.4
.nodeset v(xdut.x6)=0.4 v(xdut.x7)=0.4 v(xdut.ga_out)=0.4 v(vout)=0.4 v(xdut.ga_p)=0.4
.nodeset v(xdut.ga_n)=0.4 v(xdut.xswitch.park)=0.4 v(xdut.xbuffer.lead)=0.4
.nodeset v(iptat)={0.673-0.230*tm} v(xdut.xbias.gate)={vdd-0.197-0.088*tm}
.nodeset v(xdut.xbias.ref_switched)={0.673+tm*(vdd-0.673)}
.nodeset v(xdut.xbias.t1_drain)={0.922-0.122*tm} v(xdut.xbias.t2_drain)={0.922-0.122*tm} v(xdut.xbias.t3_drain)={0.922-0.122*tm}
.nodeset v(xdut.xbias.t4_drain)={0.922-0.122*tm} v(xdut.xbias.t5_drain)={0.922-0.122*tm} v(xdut.xbias.t6_drain)={0.922-0.122*tm}
.nodeset v(xdut.xbias.t7_drain)={0.922-0.122*tm} v(xdut.xbias.ta_drain)={0.919-0.122*tm} v(xdut.xbias.tb_drain)={0.925-0.122*tm}
.nodeset v(xdut.t1)={0.551+0.088*tm} v(xdut.t2)={0.551+0.088*tm} v(xdut.t3)={0.551+0.088*tm}
.nodeset v(xdut.t4)={0.551+0.088*tm} v(xdut.t5)={0.551+0.088*tm} v(xdut.t6)={0.551+0.088*tm}
.nodeset v(xdut.t7)={0.551+0.088*tm} v(xdut.ta)={0.522+0.088*tm} v(xdut.tb)={0.596+0.088*tm}
.nodeset v(xdut.xint1.da)={0.029+0.078*tm} v(xdut.xint1.db)={0.032+0.079*tm} v(xdut.xint1.xad)={0.025+0.042*tm} v(xdut.xint1.xbd)={0.028+0.043*tm}
.nodeset v(xdut.xint1.xao)={0.074+0.004*tm} v(xdut.xint1.xbo)={0.085+0.004*tm} v(xdut.xint1.dp)={vdd-0.249-0.081*tm} v(xdut.xint1.xpd)={vdd-0.106-0.004*tm} v(xdut.xint1.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xdut.xint2.da)={0.029+0.078*tm} v(xdut.xint2.db)={0.032+0.079*tm} v(xdut.xint2.xad)={0.025+0.042*tm} v(xdut.xint2.xbd)={0.028+0.043*tm}
.nodeset v(xdut.xint2.xao)={0.074+0.004*tm} v(xdut.xint2.xbo)={0.085+0.004*tm} v(xdut.xint2.dp)={vdd-0.249-0.081*tm} v(xdut.xint2.xpd)={vdd-0.106-0.004*tm} v(xdut.xint2.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xdut.xint3.da)={0.029+0.078*tm} v(xdut.xint3.db)={0.032+0.079*tm} v(xdut.xint3.xad)={0.025+0.042*tm} v(xdut.xint3.xbd)={0.028+0.043*tm}
.nodeset v(xdut.xint3.xao)={0.074+0.004*tm} v(xdut.xint3.xbo)={0.085+0.004*tm} v(xdut.xint3.dp)={vdd-0.249-0.081*tm} v(xdut.xint3.xpd)={vdd-0.106-0.004*tm} v(xdut.xint3.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xdut.xint4.da)={0.029+0.078*tm} v(xdut.xint4.db)={0.032+0.079*tm} v(xdut.xint4.xad)={0.025+0.042*tm} v(xdut.xint4.xbd)={0.028+0.043*tm}
.nodeset v(xdut.xint4.xao)={0.074+0.004*tm} v(xdut.xint4.xbo)={0.085+0.004*tm} v(xdut.xint4.dp)={vdd-0.249-0.081*tm} v(xdut.xint4.xpd)={vdd-0.106-0.004*tm} v(xdut.xint4.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xdut.xint5.da)={0.029+0.078*tm} v(xdut.xint5.db)={0.032+0.079*tm} v(xdut.xint5.xad)={0.025+0.042*tm} v(xdut.xint5.xbd)={0.028+0.043*tm}
.nodeset v(xdut.xint5.xao)={0.074+0.004*tm} v(xdut.xint5.xbo)={0.085+0.004*tm} v(xdut.xint5.dp)={vdd-0.249-0.081*tm} v(xdut.xint5.xpd)={vdd-0.106-0.004*tm} v(xdut.xint5.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xdut.xint6.da)={0.029+0.078*tm} v(xdut.xint6.db)={0.032+0.079*tm} v(xdut.xint6.xad)={0.025+0.042*tm} v(xdut.xint6.xbd)={0.028+0.043*tm}
.nodeset v(xdut.xint6.xao)={0.074+0.004*tm} v(xdut.xint6.xbo)={0.085+0.004*tm} v(xdut.xint6.dp)={vdd-0.249-0.081*tm} v(xdut.xint6.xpd)={vdd-0.106-0.004*tm} v(xdut.xint6.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xdut.xint7.da)={0.029+0.078*tm} v(xdut.xint7.db)={0.032+0.079*tm} v(xdut.xint7.xad)={0.025+0.042*tm} v(xdut.xint7.xbd)={0.028+0.043*tm}
.nodeset v(xdut.xint7.xao)={0.074+0.004*tm} v(xdut.xint7.xbo)={0.085+0.004*tm} v(xdut.xint7.dp)={vdd-0.249-0.081*tm} v(xdut.xint7.xpd)={vdd-0.106-0.004*tm} v(xdut.xint7.xpo)={vdd-0.107-0.001*tm}
.nodeset v(xdut.xga.da)={0.015+0.070*tm} v(xdut.xga.db)={0.017+0.070*tm} v(xdut.xga.xad)={0.013+0.040*tm} v(xdut.xga.xbd)={0.016+0.040*tm}
.nodeset v(xdut.xga.xao)={0.074+0.004*tm} v(xdut.xga.xbo)={0.085+0.004*tm} v(xdut.xga.dp)={vdd-0.234-0.080*tm} v(xdut.xga.xpd)={vdd-0.106-0.004*tm} v(xdut.xga.xpo)={vdd-0.108-0.001*tm}
.nodeset v(xdut.xbuffer.xota.da)={0.142+0.110*tm} v(xdut.xbuffer.xota.db)={0.142+0.110*tm} v(xdut.xbuffer.xota.xad)={0.082+0.030*tm} v(xdut.xbuffer.xota.xbd)={0.082+0.030*tm}
.nodeset v(xdut.xbuffer.xota.xao)={0.089+0.015*tm} v(xdut.xbuffer.xota.xbo)={0.097+0.015*tm} v(xdut.xbuffer.xota.dp)={vdd-0.276-0.110*tm}
