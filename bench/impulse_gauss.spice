Golif impulse_gauss: Gaussian impulse response from the small-signal response
* ------------------------------------------------------------------------------
* impulse_gauss.spice: Gaussian impulse response
* ------------------------------------------------------------------------------
.include ../netlist/golif_filter.spice
.param sel_g=0 sel_m=1 tm=0 vdd_start={vdd}
.include filter_fixture.spice

vsignal vin_source vcm_ref dc 0 ac 1

* The Marr sweep sets the wavelet's scale; the Gaussian sweep gives the impulse
* response by its inverse transform (0.25 Hz steps, 4 s period). The mode is
* changed by parameter and reset, because an operating point found after an
* alter of the select sources can land on a false state.
.control
set num_threads=1
save v(vout)
ac lin 1000 0.25 250
wrdata response_marr.txt v(vout)

alterparam sel_m=0
alterparam sel_g=1
reset
ac lin 1000 0.25 250
wrdata response_gauss.txt v(vout)
.endc
.end
