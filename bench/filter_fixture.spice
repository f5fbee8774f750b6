* ------------------------------------------------------------------------------
* filter_fixture.spice: supplies, references and load of the filter
* ------------------------------------------------------------------------------

* supply and references
vdd    vdd     0       dc {vdd} pwl(0 {vdd_start} 100u {vdd})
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
vselg  sel_g_drive 0   {sel_g*vdd}
rselg  sel_g_drive sel_g 1k
vselm  sel_m_drive 0   {sel_m*vdd}
rselm  sel_m_drive sel_m 1k
vtm    tm_drive    0   {tm*vdd}
rtm    tm_drive    tm  1k

* input through the electrode front end's source resistance
rsource vin_source vin 100k

* filter and its load
xdut   vdd 0 vin vcm iptat sel_g sel_m tm vout golif_filter
cload  vout    0       2p

* The operating point of these nA loops often needs source stepping, and from a
* cold guess it can settle on a false state with every node near 0.15 V.
.nodeset v(xdut.x1)=0.4 v(xdut.x2)=0.4 v(xdut.x3)=0.4 v(xdut.x4)=0.4 v(xdut.x5)=0.4
.nodeset v(xdut.x6)=0.4 v(xdut.x7)=0.4 v(xdut.ga_out)=0.4 v(vout)=0.4
