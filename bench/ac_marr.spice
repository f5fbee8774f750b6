Golif ac_marr: Marr-mode centre frequency
* ------------------------------------------------------------------------------
* ac_marr.spice: Marr-mode centre frequency from an AC sweep
* ------------------------------------------------------------------------------
.include ../netlist/golif_filter.spice
.param sel_g=0 sel_m=1 tm=0 vdd_start={vdd}
.include filter_fixture.spice

vsignal vin_source vcm_ref dc 0 ac 1

.control
set num_threads=1
save v(vout)
ac dec 200 1 1k
let magnitude = vm(vout)
wrdata ac_marr.txt magnitude
.endc
.end
