Golif bias follower loop gain at IPTAT, both modes, 1 pF and 10 pF pin
* ------------------------------------------------------------------------------
* bias_loop.spice: bias follower loop gain at the IPTAT pin
* ------------------------------------------------------------------------------
.include ../netlist/golif_bias.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* PTAT source on the pin side of the break
bptat pin 0 i=8n*(temper+273.15)/300.15
rptat pin 0 10G
cptat pin 0 {cpin}

* array, tails held at 0.65 V
btm tm 0 v = v(vdd)*{tm}
xbias vdd vss iptat tm idle idle idle idle idle idle idle idle idle golif_bias
vidle idle 0 0.65

* loop opened at IPTAT by Middlebrook's double injection
* vinj and iinj are both zero at DC, so the loop keeps its operating point.
vinj iptat pin dc 0 ac 0
iinj 0 iptat dc 0 ac 0

.param tm=0 cpin=1p

.control
set num_threads=1
save v(iptat) v(pin) i(vinj)

let pm_case = vector(4)
let ugf_case = vector(4)
let case = 0

foreach mode 0 1
  foreach pin_cap 1p 10p
    alterparam tm = $mode
    alterparam cpin = $pin_cap
    reset

    * voltage run, then current run
    * Each sweep's plot is named as it is made, because an operating point can
    * add plots of its own.
    alter vinj acmag=1
    alter iinj acmag=0
    ac dec 40 10m 100meg
    set voltage_run = $curplot
    alter vinj acmag=0
    alter iinj acmag=1
    ac dec 40 10m 100meg
    set current_run = $curplot

    * Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
    let voltage_gain = -{$voltage_run}.v(pin) / {$voltage_run}.v(iptat)
    let current_gain = i(vinj) / (1 - i(vinj))
    let loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    let loop_db = db(loop)
    let loop_deg = cph(loop) * 180 / pi
    let ugf = 0
    let phase_first = 0
    let last = 0
    let phase_last = 0
    meas ac ugf when loop_db=0 fall=1
    meas ac phase_first find loop_deg at=ugf
    meas ac last when loop_db=0 fall=LAST
    meas ac phase_last find loop_deg at=last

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
