Golif impulse_marr: Marr impulse response from the small-signal response
* ------------------------------------------------------------------------------
* impulse_marr.spice: Marr impulse response
* ------------------------------------------------------------------------------
.include ../netlist/golif_filter.spice
.param sel_g=0 sel_m=1 tm=0 vdd_start={vdd}
.include filter_fixture.spice

vsignal vin_source vcm_ref dc 0 ac 1

* The impulse response is the inverse transform of this sweep: 0.25 Hz steps
* give a 4 s period, and |H| at 250 Hz is far below 1e-3 of its peak.
.control
set num_threads=1
save v(vout)
ac lin 1000 0.25 250
wrdata response_marr.txt v(vout)
.endc
.end
