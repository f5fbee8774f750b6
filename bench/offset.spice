Golif offset: output offset from power-up, Marr mode
* ------------------------------------------------------------------------------
* offset.spice: untrimmed output offset, Marr mode
* ------------------------------------------------------------------------------
.include ../netlist/golif_filter.spice
.param sel_g=0 sel_m=1 tm=0 vdd_start=0
.include filter_fixture.spice

vsignal vin_source vcm_ref dc 0

* Power-up from an operating point with the supply at 0 V; the output settles
* within 1 mV by 0.66 s at slow_cold, so the mean is taken from 0.85 s on.
.control
set num_threads=1
save v(vout) v(vcm_ref)
tran 1m 1.0 0 2m
meas tran vout_mean avg v(vout) from=0.85 to=1.0
let offset_mv = (vout_mean - 0.40)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
