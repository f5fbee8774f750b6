Golif bias follower loop gain at IPTAT, both modes, 1 pF and 10 pF pin
* ------------------------------------------------------------------------------
* bias_loop.spice: bias follower loop gain at the IPTAT pin
* ------------------------------------------------------------------------------
.include ../netlist/golif_bias.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* PTAT source with its impedance
bptat iptat 0 i=8n*(temper+273.15)/300.15
rptat iptat 0 10G
cptat iptat 0 {cpin}

* array, tails held at 0.45 V as in bias_mirror
btm tm 0 v = v(vdd)*{tm}
xbias vdd vss iptat tm idle idle idle idle idle idle idle idle idle golif_bias
vidle idle 0 0.45

* loop at IPTAT by Blackman's relation, T = Z_open / Z_closed - 1
* The follower, its capacitor and the reference units close the loop inside the
* array, so no branch at a port carries it and a series injection at IPTAT reads
* zero. Z_closed is IPTAT's impedance as built, and Z_open the same with the gate
* line held at AC ground by cgate, which carries no DC current and so keeps the
* operating point. Every path of the loop passes through the gate line.
iinj 0 iptat dc 0 ac 1
cgate xbias.gate 0 {cgate}

.param tm=0 cpin=1p cgate=1e-18

.control
set num_threads=1
save v(iptat)

let pm_case = vector(4)
let ugf_case = vector(4)
let case = 0

foreach mode 0 1
  foreach pin_cap 1p 10p

    * closed, then opened at the gate line
    * Each sweep's plot is named as it is made, because an operating point can
    * add plots of its own.
    alterparam tm = $mode
    alterparam cpin = $pin_cap
    alterparam cgate = 1e-18
    reset
    ac dec 40 10m 100meg
    set closed_run = $curplot
    alterparam cgate = 1
    reset
    ac dec 40 10m 100meg
    set open_run = $curplot

    let loop = v(iptat) / {$closed_run}.v(iptat) - 1
    let loop_db = db(loop)
    let loop_deg = cph(loop) * 180 / pi
    let ugf = 0
    let phase_first = 0
    let ugf_last = 0
    let phase_last = 0
    meas ac ugf when loop_db=0 fall=1
    meas ac phase_first find loop_deg at=ugf
    meas ac ugf_last when loop_db=0 fall=LAST
    meas ac phase_last find loop_deg at=ugf_last

    * worse of the first and last crossing
    let pm = 180 + phase_first
    if phase_last < phase_first
      let pm = 180 + phase_last
    end
    if ugf <= 0
      let pm = -999
    end
    let const.pm_case[const.case] = pm
    let const.ugf_case[const.case] = ugf
    let const.case = const.case + 1
  end
end

* report
setplot const
let pm_deg_normal_1p = pm_case[0]
let pm_deg_normal_10p = pm_case[1]
let pm_deg_test_1p = pm_case[2]
let pm_deg_test_10p = pm_case[3]
let ugf_hz_normal_1p = ugf_case[0]
let ugf_hz_normal_10p = ugf_case[1]
let ugf_hz_test_1p = ugf_case[2]
let ugf_hz_test_10p = ugf_case[3]
let pm_deg = pm_case[0]
let k = 1
while k < 4
  if pm_case[k] < pm_deg
    let pm_deg = pm_case[k]
  end
  let k = k + 1
end
if pm_deg < -900
  echo "bias_loop: no unity-gain crossing found"
else
  echo "pm_deg_normal_1p = $&pm_deg_normal_1p"
  echo "pm_deg_normal_10p = $&pm_deg_normal_10p"
  echo "pm_deg_test_1p = $&pm_deg_test_1p"
  echo "pm_deg_test_10p = $&pm_deg_test_10p"
  echo "ugf_hz_normal_1p = $&ugf_hz_normal_1p"
  echo "ugf_hz_normal_10p = $&ugf_hz_normal_10p"
  echo "ugf_hz_test_1p = $&ugf_hz_test_1p"
  echo "ugf_hz_test_10p = $&ugf_hz_test_10p"
  echo "pm_deg = $&pm_deg"
end
.endc

.end
