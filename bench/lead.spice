Golif lead: phase lead of an integrating capacitor's series resistor
* ------------------------------------------------------------------------------
* lead.spice: phase lead of R_j in series with C_j, near f_c and near 16 f_c
* ------------------------------------------------------------------------------
* Each integrating capacitor C_j has R_j = tau_z / C_j in series, so every cell
* has the same zero, and one cell stands for all. This is cell 4 as
* netlist/golif_filter.spice draws it (golif/caps.py writes both). The fit
* takes these phase advances at each corner (golif/fit.py, CORNERS). The cell
* is copied by hand from the generated block, so it must follow make caps;
* R_j C_j is the same in every cell and every refit, so the figures move
* little: 0.33086 degrees at 20 Hz and typ with this cell, against 0.33209
* with the cell of the first refit, which golif/fit.py holds.
.param vdd=1.2

* cell 4: six 70 um units, one partial unit and its lead resistor
xr4   x4  ct4 0 rppd w=0.5u l=1884.37u
xc4_1 ct4 0 cap_cmim w=70u l=70u
xc4_2 ct4 0 cap_cmim w=70u l=70u
xc4_3 ct4 0 cap_cmim w=70u l=70u
xc4_4 ct4 0 cap_cmim w=70u l=70u
xc4_5 ct4 0 cap_cmim w=70u l=70u
xc4_6 ct4 0 cap_cmim w=70u l=70u
xc4_p ct4 0 cap_cmim w=50.650u l=50.650u

* AC current into the cell, with a DC path to 0.4 V
idrive 0 x4 dc 0 ac 1
rdc    x4 bias 1e15
vbias  bias 0 0.4

.control
set num_threads=1
* the phase advance is the impedance's phase above that of a pure capacitor
ac lin 1 20 20
let lead_deg_normal = 90 + cph(v(x4))*180/pi
let zero_hz = 20/tan(lead_deg_normal*pi/180)
echo "lead_deg_normal = $&lead_deg_normal"
echo "zero_hz = $&zero_hz"
ac lin 1 320 320
let lead_deg_test = 90 + cph(v(x4))*180/pi
echo "lead_deg_test = $&lead_deg_test"
.endc
.end
