Golif output buffer loop gain with its 2 pF load
* ------------------------------------------------------------------------------
* buffer_loop.spice: output buffer loop gain with its load
* ------------------------------------------------------------------------------
.include ../netlist/golif_bias.spice
.include ../netlist/golif_buf.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* buffer tail from the bias array
bptat iptat 0 i=8n*(temper+273.15)/300.15
rptat iptat 0 10G
cptat iptat 0 1p
btm tm 0 v = v(vdd)*{tm}
xbias vdd vss iptat tm idle idle idle idle idle idle idle idle tail golif_bias
vidle idle 0 0.65

* input
vsource source 0 0.40
rsource source in 100k

* buffer, loop opened by Middlebrook's double injection at INN
* vinj and iinj are both zero at DC, so the follower keeps its operating point.
xota vdd vss in inn out tail golif_buf_ota
vinj inn out dc 0 ac 0
iinj 0 inn dc 0 ac 0
cload out 0 2p

* lead network, as in golif_buf.spice
xrlead out lead vss rhigh    w=0.5u l=618u
xclead lead vss     cap_cmim w=73u l=73u

.param tm=0

* Operating-point guesses
* The settled values of the filter fixture, normal (tm = 0) and test mode
* (tm = 1), at slow_cold below 1.14 V and at typ otherwise. Without them each of
* the four sweeps fell back to the 2 s pseudo-transient, 16 minutes a corner.
.nodeset v(out)=0.4 v(inn)=0.4 v(in)=0.4 v(lead)=0.4
.nodeset v(iptat)={vdd < 1.14 ? 0.401-0.208*tm : 0.673-0.230*tm} v(xbias.gate)={vdd < 1.14 ? 0.809-0.080*tm : vdd-0.197-0.088*tm}
.nodeset v(xbias.ref_switched)={vdd < 1.14 ? 0.401+0.679*tm : 0.673+tm*(vdd-0.673)}
.nodeset v(xbias.t1_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm} v(xbias.t2_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm} v(xbias.t3_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm} v(xbias.t4_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm} v(xbias.t5_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm} v(xbias.t6_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm} v(xbias.t7_drain)={vdd < 1.14 ? 0.736-0.005*tm : 0.922-0.122*tm}
.nodeset v(xbias.ta_drain)={vdd < 1.14 ? 0.734-0.029*tm : 0.919-0.122*tm}
.nodeset v(xbias.tb_drain)={vdd < 1.14 ? 0.739+0.013*tm : 0.925-0.122*tm} v(tail)={vdd < 1.14 ? 0.670+0.080*tm : 0.596+0.088*tm}
.nodeset v(xota.da)={vdd < 1.14 ? 0.192+0.129*tm : 0.142+0.110*tm} v(xota.db)={vdd < 1.14 ? 0.192+0.129*tm : 0.142+0.110*tm}
.nodeset v(xota.xad)={vdd < 1.14 ? 0.070+0.045*tm : 0.082+0.030*tm} v(xota.xbd)={vdd < 1.14 ? 0.070+0.045*tm : 0.082+0.030*tm}
.nodeset v(xota.xao)={vdd < 1.14 ? 0.074+0.043*tm : 0.089+0.015*tm} v(xota.xbo)={vdd < 1.14 ? 0.078+0.042*tm : 0.097+0.015*tm}
.nodeset v(xota.dp)={vdd < 1.14 ? 0.736-0.101*tm : vdd-0.276-0.110*tm}

.control
set num_threads=1
save v(out) v(inn) i(vinj) v(vdd)

* normal mode: voltage run, then current run
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 0.1 10meg
set voltage_normal = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 0.1 10meg
set current_normal = $curplot

* test mode, TM at the supply
* The mode is changed by parameter and reset, and each sweep's plot is named
* as it is made, because an operating point can add plots of its own.
alterparam tm=1
reset
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 0.1 10meg
set voltage_test = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 0.1 10meg
set current_test = $curplot

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
* The R-C network on the output can flatten the test-mode gain near 0 dB, so the margin is
* also read at the last crossing and the worse of the two is kept.
setplot $current_normal
let voltage_gain = -{$voltage_normal}.v(out) / {$voltage_normal}.v(inn)
let current_gain = i(vinj) / (1 - i(vinj))
let loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let ugf_hz_normal = 0
let phase_normal = 0
let last_normal = 0
let phase_last_normal = 0
meas ac ugf_hz_normal when loop_db=0 fall=1
meas ac phase_normal find loop_deg at=ugf_hz_normal
meas ac last_normal when loop_db=0 fall=LAST
meas ac phase_last_normal find loop_deg at=last_normal
let pm_normal = 180 + phase_normal
if phase_last_normal < phase_normal
  let pm_normal = 180 + phase_last_normal
end

setplot $current_test
let voltage_gain = -{$voltage_test}.v(out) / {$voltage_test}.v(inn)
let current_gain = i(vinj) / (1 - i(vinj))
let loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
let ugf_hz_test = 0
let phase_test = 0
let last_test = 0
let phase_last_test = 0
meas ac ugf_hz_test when loop_db=0 fall=1
meas ac phase_test find loop_deg at=ugf_hz_test
meas ac last_test when loop_db=0 fall=LAST
meas ac phase_last_test find loop_deg at=last_test
let pm_test = 180 + phase_test
if phase_last_test < phase_test
  let pm_test = 180 + phase_last_test
end

* report, from the last plot
let ugf_normal = {$current_normal}.ugf_hz_normal
let pm_normal = {$current_normal}.pm_normal
if (ugf_normal <= 0) | (ugf_hz_test <= 0)
  echo "buffer_loop: no unity-gain crossing found"
else
  let pm_deg = pm_normal
  if pm_test < pm_deg
    let pm_deg = pm_test
  end
  echo "pm_deg_normal = $&pm_normal"
  echo "pm_deg_test = $&pm_test"
  echo "pm_deg = $&pm_deg"
end
.endc

.end
