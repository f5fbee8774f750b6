Golif ecg_record: synthetic ECG record through both modes from power-up
* ------------------------------------------------------------------------------
* ecg_record.spice: synthetic ECG record, both modes, from power-up
* ------------------------------------------------------------------------------
.include ../netlist/golif_filter.spice
.param sel_g=0 sel_m=1 tm=0 vdd_start={vdd}
.include filter_fixture.spice
.include ../tests/cases/ecg_record.pwl.spice

* The Marr sweep gives the scale of the ideal transform. Each mode then starts
* from power-up: the operating point is taken with the supply at 0 V, the
* supply ramps in 100 us, and the beat comes after 1.0 s.
.control
set num_threads=1
save v(vout)
ac dec 200 1 1k
let magnitude = vm(vout)
wrdata ac_marr.txt magnitude

alterparam vdd_start=0
reset
tran 0.5m 3.5 0 0.5m
wrdata ecg_record_marr.txt v(vout)

alterparam sel_m=0
alterparam sel_g=1
reset
tran 0.5m 3.5 0 0.5m
wrdata ecg_record_gauss.txt v(vout)
.endc
.end
