Golif op_check: operating points against the settled power-up state
* ------------------------------------------------------------------------------
* op_check.spice: operating point against the settled power-up state
* ------------------------------------------------------------------------------
.include ../netlist/golif_filter.spice
.param sel_g=0 sel_m=1 tm=0 vdd_start={vdd}
.include filter_fixture.spice

vsignal vin_source vcm_ref dc 0

* Every filter bench takes its operating point from the fixture's guesses,
* with a pseudo-transient as fallback. Here each state's operating point is
* compared with the end of a power-up transient from 0 V, which can't fall
* into a false state. The transients are long enough for the slowest
* corner: 2 s in normal mode and 0.3 s in test mode.
.control
set num_threads=1
save v(vout) v(xdut.x1) v(xdut.x2) v(xdut.x3) v(xdut.x4) v(xdut.x5) v(xdut.x6) v(xdut.x7) v(xdut.ga_out) v(iptat) v(xdut.xbias.gate)

* ---------------------------------------------------------------- Marr, normal mode
op
let op_marr = vector(11)
let op_marr[0] = v(vout)
let op_marr[1] = v(xdut.x1)
let op_marr[2] = v(xdut.x2)
let op_marr[3] = v(xdut.x3)
let op_marr[4] = v(xdut.x4)
let op_marr[5] = v(xdut.x5)
let op_marr[6] = v(xdut.x6)
let op_marr[7] = v(xdut.x7)
let op_marr[8] = v(xdut.ga_out)
let op_marr[9] = v(iptat)
let op_marr[10] = v(xdut.xbias.gate)
set op_plot_marr = $curplot

alterparam vdd_start=0
reset
tran 2m 2.0 1.9 2m
let last = length(time) - 1
let settled = vector(11)
let settled[0] = v(vout)[last]
let settled[1] = v(xdut.x1)[last]
let settled[2] = v(xdut.x2)[last]
let settled[3] = v(xdut.x3)[last]
let settled[4] = v(xdut.x4)[last]
let settled[5] = v(xdut.x5)[last]
let settled[6] = v(xdut.x6)[last]
let settled[7] = v(xdut.x7)[last]
let settled[8] = v(xdut.ga_out)[last]
let settled[9] = v(iptat)[last]
let settled[10] = v(xdut.xbias.gate)[last]
let error_marr_mv = 1e3*vecmax(abs(settled - {$op_plot_marr}.op_marr))
echo "error_marr_mv = $&error_marr_mv"
set marr_error = $&error_marr_mv

* ---------------------------------------------------------------- Marr, test mode
alterparam vdd_start={vdd}
alterparam tm=1
reset
op
let op_test = vector(11)
let op_test[0] = v(vout)
let op_test[1] = v(xdut.x1)
let op_test[2] = v(xdut.x2)
let op_test[3] = v(xdut.x3)
let op_test[4] = v(xdut.x4)
let op_test[5] = v(xdut.x5)
let op_test[6] = v(xdut.x6)
let op_test[7] = v(xdut.x7)
let op_test[8] = v(xdut.ga_out)
let op_test[9] = v(iptat)
let op_test[10] = v(xdut.xbias.gate)
set op_plot_test = $curplot

* Gear stops this power-up at 0 C with a time step too small on VCM, so it
* integrates by the trapezoidal rule. Only its end state is compared.
alterparam vdd_start=0
reset
option method=trap
tran 0.2m 0.3 0.25 0.2m
let last = length(time) - 1
let settled = vector(11)
let settled[0] = v(vout)[last]
let settled[1] = v(xdut.x1)[last]
let settled[2] = v(xdut.x2)[last]
let settled[3] = v(xdut.x3)[last]
let settled[4] = v(xdut.x4)[last]
let settled[5] = v(xdut.x5)[last]
let settled[6] = v(xdut.x6)[last]
let settled[7] = v(xdut.x7)[last]
let settled[8] = v(xdut.ga_out)[last]
let settled[9] = v(iptat)[last]
let settled[10] = v(xdut.xbias.gate)[last]
let error_test_mv = 1e3*vecmax(abs(settled - {$op_plot_test}.op_test))
echo "error_test_mv = $&error_test_mv"

let error_mv = $marr_error
if error_test_mv > error_mv
  let error_mv = error_test_mv
end
echo "error_mv = $&error_mv"
.endc
.end
