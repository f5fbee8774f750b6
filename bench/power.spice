Golif power: supply power, normal mode, Marr, no signal
* ------------------------------------------------------------------------------
* power.spice: supply power, normal mode, Marr, no signal
* ------------------------------------------------------------------------------
.include ../netlist/golif_filter.spice
.param sel_g=0 sel_m=1 tm=0 vdd_start={vdd}
.include filter_fixture.spice

vsignal vin_source vcm_ref dc 0

.control
set num_threads=1
save i(vdd) v(vdd)
tran 1m 60m 0 1m
let supply_power = -i(vdd)*v(vdd)
meas tran supply_w avg supply_power from=30m to=60m
let supply_nw = supply_w*1e9
echo "supply_nw = $&supply_nw"
.endc
.end
