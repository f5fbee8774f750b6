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
* node near 0.15 V. The values are the settled ones in normal mode (tm = 0) and
* in test mode (tm = 1), at slow_cold where the supply is below 1.14 V and at
* typ otherwise; fast_hot converges from the typical ones, and other corners
* fall back to the pseudo-transient.
.nodeset v(xdut.x1)=0.4 v(xdut.x2)=0.4 v(xdut.x3)=0.4 v(xdut.x4)=0.4 v(xdut.x5)=0.4
.nodeset v(xdut.x6)=0.4 v(xdut.x7)=0.4 v(xdut.ga_out)=0.4 v(vout)=0.4 v(xdut.ga_p)=0.4
.nodeset v(xdut.ga_n)=0.4 v(xdut.xswitch.park)=0.4 v(xdut.xbuffer.lead)=0.4
.nodeset v(iptat)={vdd < 1.14 ? 0.401-0.208*tm : 0.673-0.230*tm} v(xdut.xbias.gate)={vdd < 1.14 ? 0.809-0.080*tm : vdd-0.197-0.088*tm}
.nodeset v(xdut.xbias.ref_switched)={vdd < 1.14 ? 0.401+0.679*tm : 0.673+tm*(vdd-0.673)}
.nodeset v(xdut.xbias.t1_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm} v(xdut.xbias.t2_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm} v(xdut.xbias.t3_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm}
.nodeset v(xdut.xbias.t4_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm} v(xdut.xbias.t5_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm} v(xdut.xbias.t6_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm}
.nodeset v(xdut.xbias.t7_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm} v(xdut.xbias.ta_drain)={vdd < 1.14 ? 0.734-0.029*tm : 0.919-0.122*tm} v(xdut.xbias.tb_drain)={vdd < 1.14 ? 0.739+0.013*tm : 0.925-0.122*tm}
.nodeset v(xdut.t1)={vdd < 1.14 ? 0.649+0.079*tm : 0.551+0.088*tm} v(xdut.t2)={vdd < 1.14 ? 0.649+0.079*tm : 0.551+0.088*tm} v(xdut.t3)={vdd < 1.14 ? 0.650+0.079*tm : 0.551+0.088*tm}
.nodeset v(xdut.t4)={vdd < 1.14 ? 0.649+0.079*tm : 0.551+0.088*tm} v(xdut.t5)={vdd < 1.14 ? 0.649+0.079*tm : 0.551+0.088*tm} v(xdut.t6)={vdd < 1.14 ? 0.649+0.079*tm : 0.551+0.088*tm}
.nodeset v(xdut.t7)={vdd < 1.14 ? 0.649+0.079*tm : 0.551+0.088*tm} v(xdut.ta)={vdd < 1.14 ? 0.623+0.079*tm : 0.522+0.088*tm} v(xdut.tb)={vdd < 1.14 ? 0.670+0.080*tm : 0.596+0.088*tm}
.nodeset v(xdut.xint1.da)={vdd < 1.14 ? 0.061+0.081*tm : 0.029+0.078*tm} v(xdut.xint1.db)={vdd < 1.14 ? 0.066+0.081*tm : 0.032+0.079*tm} v(xdut.xint1.xad)={vdd < 1.14 ? 0.035+0.013*tm : 0.025+0.042*tm} v(xdut.xint1.xbd)={vdd < 1.14 ? 0.040+0.013*tm : 0.028+0.043*tm}
.nodeset v(xdut.xint1.xao)={vdd < 1.14 ? 0.048+0.004*tm : 0.074+0.004*tm} v(xdut.xint1.xbo)={vdd < 1.14 ? 0.058+0.003*tm : 0.085+0.004*tm} v(xdut.xint1.dp)={vdd < 1.14 ? 0.771-0.083*tm : vdd-0.249-0.081*tm} v(xdut.xint1.xpd)={vdd < 1.14 ? 0.988-0.005*tm : vdd-0.106-0.004*tm} v(xdut.xint1.xpo)={vdd < 1.14 ? 0.988-0.004*tm : vdd-0.107-0.001*tm}
.nodeset v(xdut.xint2.da)={vdd < 1.14 ? 0.061+0.081*tm : 0.029+0.078*tm} v(xdut.xint2.db)={vdd < 1.14 ? 0.066+0.081*tm : 0.032+0.079*tm} v(xdut.xint2.xad)={vdd < 1.14 ? 0.035+0.013*tm : 0.025+0.042*tm} v(xdut.xint2.xbd)={vdd < 1.14 ? 0.040+0.013*tm : 0.028+0.043*tm}
.nodeset v(xdut.xint2.xao)={vdd < 1.14 ? 0.048+0.004*tm : 0.074+0.004*tm} v(xdut.xint2.xbo)={vdd < 1.14 ? 0.058+0.003*tm : 0.085+0.004*tm} v(xdut.xint2.dp)={vdd < 1.14 ? 0.771-0.083*tm : vdd-0.249-0.081*tm} v(xdut.xint2.xpd)={vdd < 1.14 ? 0.988-0.005*tm : vdd-0.106-0.004*tm} v(xdut.xint2.xpo)={vdd < 1.14 ? 0.988-0.004*tm : vdd-0.107-0.001*tm}
.nodeset v(xdut.xint3.da)={vdd < 1.14 ? 0.060+0.081*tm : 0.029+0.078*tm} v(xdut.xint3.db)={vdd < 1.14 ? 0.067+0.081*tm : 0.032+0.079*tm} v(xdut.xint3.xad)={vdd < 1.14 ? 0.035+0.013*tm : 0.025+0.042*tm} v(xdut.xint3.xbd)={vdd < 1.14 ? 0.040+0.013*tm : 0.028+0.043*tm}
.nodeset v(xdut.xint3.xao)={vdd < 1.14 ? 0.048+0.004*tm : 0.074+0.004*tm} v(xdut.xint3.xbo)={vdd < 1.14 ? 0.058+0.003*tm : 0.085+0.004*tm} v(xdut.xint3.dp)={vdd < 1.14 ? 0.771-0.083*tm : vdd-0.249-0.081*tm} v(xdut.xint3.xpd)={vdd < 1.14 ? 0.988-0.005*tm : vdd-0.106-0.004*tm} v(xdut.xint3.xpo)={vdd < 1.14 ? 0.988-0.004*tm : vdd-0.107-0.001*tm}
.nodeset v(xdut.xint4.da)={vdd < 1.14 ? 0.061+0.081*tm : 0.029+0.078*tm} v(xdut.xint4.db)={vdd < 1.14 ? 0.066+0.081*tm : 0.032+0.079*tm} v(xdut.xint4.xad)={vdd < 1.14 ? 0.035+0.013*tm : 0.025+0.042*tm} v(xdut.xint4.xbd)={vdd < 1.14 ? 0.040+0.013*tm : 0.028+0.043*tm}
.nodeset v(xdut.xint4.xao)={vdd < 1.14 ? 0.048+0.004*tm : 0.074+0.004*tm} v(xdut.xint4.xbo)={vdd < 1.14 ? 0.058+0.003*tm : 0.085+0.004*tm} v(xdut.xint4.dp)={vdd < 1.14 ? 0.771-0.083*tm : vdd-0.249-0.081*tm} v(xdut.xint4.xpd)={vdd < 1.14 ? 0.988-0.005*tm : vdd-0.106-0.004*tm} v(xdut.xint4.xpo)={vdd < 1.14 ? 0.988-0.004*tm : vdd-0.107-0.001*tm}
.nodeset v(xdut.xint5.da)={vdd < 1.14 ? 0.061+0.081*tm : 0.029+0.078*tm} v(xdut.xint5.db)={vdd < 1.14 ? 0.066+0.081*tm : 0.032+0.079*tm} v(xdut.xint5.xad)={vdd < 1.14 ? 0.035+0.013*tm : 0.025+0.042*tm} v(xdut.xint5.xbd)={vdd < 1.14 ? 0.040+0.013*tm : 0.028+0.043*tm}
.nodeset v(xdut.xint5.xao)={vdd < 1.14 ? 0.048+0.004*tm : 0.074+0.004*tm} v(xdut.xint5.xbo)={vdd < 1.14 ? 0.058+0.003*tm : 0.085+0.004*tm} v(xdut.xint5.dp)={vdd < 1.14 ? 0.771-0.083*tm : vdd-0.249-0.081*tm} v(xdut.xint5.xpd)={vdd < 1.14 ? 0.988-0.005*tm : vdd-0.106-0.004*tm} v(xdut.xint5.xpo)={vdd < 1.14 ? 0.988-0.004*tm : vdd-0.107-0.001*tm}
.nodeset v(xdut.xint6.da)={vdd < 1.14 ? 0.061+0.081*tm : 0.029+0.078*tm} v(xdut.xint6.db)={vdd < 1.14 ? 0.066+0.081*tm : 0.032+0.079*tm} v(xdut.xint6.xad)={vdd < 1.14 ? 0.035+0.013*tm : 0.025+0.042*tm} v(xdut.xint6.xbd)={vdd < 1.14 ? 0.040+0.013*tm : 0.028+0.043*tm}
.nodeset v(xdut.xint6.xao)={vdd < 1.14 ? 0.048+0.004*tm : 0.074+0.004*tm} v(xdut.xint6.xbo)={vdd < 1.14 ? 0.058+0.003*tm : 0.085+0.004*tm} v(xdut.xint6.dp)={vdd < 1.14 ? 0.771-0.083*tm : vdd-0.249-0.081*tm} v(xdut.xint6.xpd)={vdd < 1.14 ? 0.988-0.005*tm : vdd-0.106-0.004*tm} v(xdut.xint6.xpo)={vdd < 1.14 ? 0.988-0.004*tm : vdd-0.107-0.001*tm}
.nodeset v(xdut.xint7.da)={vdd < 1.14 ? 0.061+0.081*tm : 0.029+0.078*tm} v(xdut.xint7.db)={vdd < 1.14 ? 0.066+0.081*tm : 0.032+0.079*tm} v(xdut.xint7.xad)={vdd < 1.14 ? 0.035+0.013*tm : 0.025+0.042*tm} v(xdut.xint7.xbd)={vdd < 1.14 ? 0.040+0.013*tm : 0.028+0.043*tm}
.nodeset v(xdut.xint7.xao)={vdd < 1.14 ? 0.048+0.004*tm : 0.074+0.004*tm} v(xdut.xint7.xbo)={vdd < 1.14 ? 0.058+0.003*tm : 0.085+0.004*tm} v(xdut.xint7.dp)={vdd < 1.14 ? 0.771-0.083*tm : vdd-0.249-0.081*tm} v(xdut.xint7.xpd)={vdd < 1.14 ? 0.988-0.005*tm : vdd-0.106-0.004*tm} v(xdut.xint7.xpo)={vdd < 1.14 ? 0.988-0.004*tm : vdd-0.107-0.001*tm}
.nodeset v(xdut.xga.da)={vdd < 1.14 ? 0.039+0.074*tm : 0.015+0.070*tm} v(xdut.xga.db)={vdd < 1.14 ? 0.043+0.075*tm : 0.017+0.070*tm} v(xdut.xga.xad)={vdd < 1.14 ? 0.026+0.018*tm : 0.013+0.040*tm} v(xdut.xga.xbd)={vdd < 1.14 ? 0.031+0.019*tm : 0.016+0.040*tm}
.nodeset v(xdut.xga.xao)={vdd < 1.14 ? 0.048+0.002*tm : 0.074+0.004*tm} v(xdut.xga.xbo)={vdd < 1.14 ? 0.058+0.001*tm : 0.085+0.004*tm} v(xdut.xga.dp)={vdd < 1.14 ? 0.794-0.076*tm : vdd-0.234-0.080*tm} v(xdut.xga.xpd)={vdd < 1.14 ? 0.988-0.001*tm : vdd-0.106-0.004*tm} v(xdut.xga.xpo)={vdd < 1.14 ? 0.987-0.001*tm : vdd-0.108-0.001*tm}
.nodeset v(xdut.xbuffer.xota.da)={vdd < 1.14 ? 0.192+0.129*tm : 0.142+0.110*tm} v(xdut.xbuffer.xota.db)={vdd < 1.14 ? 0.192+0.129*tm : 0.142+0.110*tm} v(xdut.xbuffer.xota.xad)={vdd < 1.14 ? 0.070+0.045*tm : 0.082+0.030*tm} v(xdut.xbuffer.xota.xbd)={vdd < 1.14 ? 0.070+0.045*tm : 0.082+0.030*tm}
.nodeset v(xdut.xbuffer.xota.xao)={vdd < 1.14 ? 0.074+0.043*tm : 0.089+0.015*tm} v(xdut.xbuffer.xota.xbo)={vdd < 1.14 ? 0.078+0.042*tm : 0.097+0.015*tm} v(xdut.xbuffer.xota.dp)={vdd < 1.14 ? 0.736-0.101*tm : vdd-0.276-0.110*tm}
