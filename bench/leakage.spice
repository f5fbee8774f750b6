Golif numerator switch leakage against the g_a tail
* ------------------------------------------------------------------------------
* leakage.spice: numerator switch leakage against the g_a tail
* ------------------------------------------------------------------------------
.include ../netlist/golif_bias.spice
.include ../netlist/golif_numsw.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* g_a tail from the bias array
bptat iptat 0 i=8n*(temper+273.15)/300.15
rptat iptat 0 10G
cptat iptat 0 1p
vtm tm 0 0
xbias vdd vss iptat tm idle idle idle idle idle idle idle ta idle golif_bias
vidle idle 0 0.65
vta ta 0 0.65

* inputs
vcm vcm 0 0.40
vsource source 0 0.40
rsource source vin 100k

* selects: Marr, both low, Gaussian
vsel_m sel_m 0 pwl(0 0 10u 0 10.001u {vdd} 1m {vdd} 1.000001m 0)
vsel_g sel_g 0 pwl(0 0 1.05m 0 1.050001m {vdd})

* tap and g_a output ammeters
* GA_OUT steps by 1 mV at 2.1 ms to read the on resistance of S1.
vtap_g tap_g 0 0.40
vtap_m tap_m 0 0.40
vga_out ga_out 0 pwl(0 0.40 2.1m 0.40 2.11m 0.401)

xswitch vdd vss vin vcm sel_g sel_m ga_p ga_n ga_out tap_g tap_m golif_numsw

.control
set num_threads=1
save i(vtap_g) i(vtap_m) i(vga_out) i(vta)
tran 1u 3m

* leakage of each mode
* The on switch joins GA_OUT to its tap at equal voltages, so the pair's sum is
* what the array adds to that node.
let marr_off  = i(vtap_g)
let marr_on   = i(vtap_m) + i(vga_out)
let gauss_off = i(vtap_m)
let gauss_on  = i(vtap_g) + i(vga_out)
let current_ga = i(vga_out)
let tail = i(vta)

* A meas that fails leaves its value alone, so start each one at 1 A.
let m_marr_off = 1
let m_marr_on = 1
let m_gauss_off = 1
let m_gauss_on = 1
let m_ga_before = 1
let m_ga_after = 1
let m_tail = 1
meas tran m_marr_off  avg marr_off   from=0.5m to=1m
meas tran m_marr_on   avg marr_on    from=0.5m to=1m
meas tran m_gauss_off avg gauss_off  from=1.5m to=2m
meas tran m_gauss_on  avg gauss_on   from=1.5m to=2m
meas tran m_ga_before avg current_ga from=1.5m to=2m
meas tran m_ga_after  avg current_ga from=2.5m to=3m
meas tran m_tail      avg tail       from=0.5m to=2m

let leak = abs(m_marr_off)
if abs(m_marr_on) > leak
  let leak = abs(m_marr_on)
end
if abs(m_gauss_off) > leak
  let leak = abs(m_gauss_off)
end
if abs(m_gauss_on) > leak
  let leak = abs(m_gauss_on)
end
let step_current = abs(m_ga_after - m_ga_before)
if (leak >= 1) | (abs(m_tail) >= 1) | (abs(m_ga_after) >= 1)
  echo "leakage: a measurement failed"
else
  let leak_pa = leak * 1e12
  let tail_na = abs(m_tail) * 1e9
  let ratio_pct = 100 * leak / abs(m_tail)
  let r_on_kohm = 1e-3 / step_current / 1e3
  echo "tail_na = $&tail_na"
  echo "leak_pa = $&leak_pa"
  echo "ratio_pct = $&ratio_pct"
  echo "r_on_kohm = $&r_on_kohm"
end
.endc

.end
