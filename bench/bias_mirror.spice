Golif bias mirror array, normal and test mode
* ------------------------------------------------------------------------------
* bias_mirror.spice: bias array currents, test-mode ratio and compliance
* ------------------------------------------------------------------------------
.include ../netlist/golif_bias.spice

* supply
vdd vdd 0 {vdd}
vss vss 0 0

* PTAT reference with its source impedance
bptat ptat 0 i = 8n*(temper+273.15)/300.15
vptat iptat ptat 0
rptat iptat 0 10g
cptat iptat 0 1p

* test-mode input, 10 us edges through 10 kOhm
vtm tm_drive 0 pulse(0 {vdd} 100m 10u 10u 1 2)
rtm tm_drive tm 10k

* tail nodes held at 0.45 V
* The OTA's tail sits near 0.45 V at fast_hot in normal mode (ota bench,
* tail V_SD 0.874 V), where the gate-drain tunnelling of the units is largest.
* T1 steps to 0.55 and 0.80 V in each mode, then its V_SD ramps from 0.45 V
* to 0.02 V for the headroom figure.
vt1 t1 0 pwl(0 0.45 60m 0.45 60.01m 0.55 80m 0.55 80.01m 0.80 100m 0.80 100.01m 0.45
+ 160m 0.45 160.01m 0.55 180m 0.55 180.01m 0.80 200m 0.80 201m {vdd-0.45}
+ 210m {vdd-0.45} 260m {vdd-0.02})
vt2 t2 0 0.45
vt3 t3 0 0.45
vt4 t4 0 0.45
vt5 t5 0 0.45
vt6 t6 0 0.45
vt7 t7 0 0.45
vta ta 0 0.45
vtb tb 0 0.45

xdut vdd vss iptat tm t1 t2 t3 t4 t5 t6 t7 ta tb golif_bias

.control
set num_threads=1
save i(vt1) i(vt2) i(vt3) i(vt4) i(vt5) i(vt6) i(vt7) i(vta) i(vtb) i(vdd) i(vss) i(vptat) v(iptat) v(xdut.gate) v(xdut.ref_switched)
tran 50u 260m 0 200u

* settled windows
meas tran iptat_normal avg i(vptat) from=50m to=60m
meas tran iptat_test avg i(vptat) from=150m to=160m
meas tran vi_normal avg v(iptat) from=50m to=60m
meas tran vi_test avg v(iptat) from=150m to=160m
meas tran vsw_normal avg v(xdut.ref_switched) from=50m to=60m
meas tran idd_normal avg i(vdd) from=50m to=60m
meas tran idd_test avg i(vdd) from=150m to=160m
meas tran iss_normal avg i(vss) from=50m to=60m
meas tran iss_test avg i(vss) from=150m to=160m
meas tran t1_normal avg i(vt1) from=50m to=60m
meas tran t2_normal avg i(vt2) from=50m to=60m
meas tran t3_normal avg i(vt3) from=50m to=60m
meas tran t4_normal avg i(vt4) from=50m to=60m
meas tran t5_normal avg i(vt5) from=50m to=60m
meas tran t6_normal avg i(vt6) from=50m to=60m
meas tran t7_normal avg i(vt7) from=50m to=60m
meas tran ta_normal avg i(vta) from=50m to=60m
meas tran tb_normal avg i(vtb) from=50m to=60m
meas tran t1_test avg i(vt1) from=150m to=160m
meas tran t2_test avg i(vt2) from=150m to=160m
meas tran t3_test avg i(vt3) from=150m to=160m
meas tran t4_test avg i(vt4) from=150m to=160m
meas tran t5_test avg i(vt5) from=150m to=160m
meas tran t6_test avg i(vt6) from=150m to=160m
meas tran t7_test avg i(vt7) from=150m to=160m
meas tran ta_test avg i(vta) from=150m to=160m
meas tran tb_test avg i(vtb) from=150m to=160m
meas tran t1_low_normal avg i(vt1) from=75m to=80m
meas tran t1_high_normal avg i(vt1) from=95m to=100m
meas tran t1_low_test avg i(vt1) from=175m to=180m
meas tran t1_high_test avg i(vt1) from=195m to=200m

* settling check, 10 ms before each window
meas tran t1_early_normal avg i(vt1) from=40m to=45m
meas tran t1_early_test avg i(vt1) from=140m to=145m

* headroom, V_SD where the test-mode current is 1% low
let i_sat = 0.99*t1_test
meas tran t_knee when i(vt1)=i_sat fall=1 from=210m to=260m
let vsd_knee = 0.45 - 0.43*(t_knee - 210m)/50m
meas tran t1_150mv find i(vt1) at={210m + 50m*(0.45 - 0.15)/0.43}

* figures
let ratio = vector(9)
let ratio[0] = 100*(t1_test/t1_normal/16 - 1)
let ratio[1] = 100*(t2_test/t2_normal/16 - 1)
let ratio[2] = 100*(t3_test/t3_normal/16 - 1)
let ratio[3] = 100*(t4_test/t4_normal/16 - 1)
let ratio[4] = 100*(t5_test/t5_normal/16 - 1)
let ratio[5] = 100*(t6_test/t6_normal/16 - 1)
let ratio[6] = 100*(t7_test/t7_normal/16 - 1)
let ratio[7] = 100*(ta_test/ta_normal/16 - 1)
let ratio[8] = 100*(tb_test/tb_normal/16 - 1)
let ratio_worst = ratio[0]
let k = 1
while k < 9
  if abs(ratio[k]) > abs(ratio_worst)
    let ratio_worst = ratio[k]
  end
  let k = k + 1
end
let comp_normal = 100*(t1_low_normal/t1_high_normal - 1)
let comp_test = 100*(t1_low_test/t1_high_test - 1)
let comp_worst = comp_normal
if abs(comp_test) > abs(comp_normal)
  let comp_worst = comp_test
end

let i_t1_na_normal = 1e9*t1_normal
let i_t2_na_normal = 1e9*t2_normal
let i_t3_na_normal = 1e9*t3_normal
let i_t4_na_normal = 1e9*t4_normal
let i_t5_na_normal = 1e9*t5_normal
let i_t6_na_normal = 1e9*t6_normal
let i_t7_na_normal = 1e9*t7_normal
let i_ta_na_normal = 1e9*ta_normal
let i_tb_na_normal = 1e9*tb_normal
let i_t1_na_test = 1e9*t1_test
let i_t2_na_test = 1e9*t2_test
let i_t3_na_test = 1e9*t3_test
let i_t4_na_test = 1e9*t4_test
let i_t5_na_test = 1e9*t5_test
let i_t6_na_test = 1e9*t6_test
let i_t7_na_test = 1e9*t7_test
let i_ta_na_test = 1e9*ta_test
let i_tb_na_test = 1e9*tb_test
let i_ptat_na_normal = 1e9*iptat_normal
let i_ptat_na_test = 1e9*iptat_test
let v_iptat_normal = vi_normal
let v_iptat_test = vi_test
let leak_pct_normal = 100*(vi_normal/10g)/iptat_normal
let leak_pct_test = 100*(vi_test/10g)/iptat_test
let switch_drop_mv = 1e3*(vsw_normal - vi_normal)
let i_vdd_na_normal = -1e9*idd_normal
let i_vdd_na_test = -1e9*idd_test
let i_vss_na_normal = 1e9*iss_normal
let i_vss_na_test = 1e9*iss_test
let ratio_err_pct = ratio_worst
let ratio_err_abs_pct = abs(ratio_worst)
let compliance_pct_normal = comp_normal
let compliance_pct_test = comp_test
let compliance_pct = comp_worst
let vsd_headroom_mv = 1e3*vsd_knee
let sat_150mv_pct = 100*(t1_150mv/t1_test - 1)
let settle_ppm_normal = 1e6*(t1_normal/t1_early_normal - 1)
let settle_ppm_test = 1e6*(t1_test/t1_early_test - 1)

echo "i_ptat_na_normal = $&i_ptat_na_normal"
echo "i_ptat_na_test = $&i_ptat_na_test"
echo "i_t1_na_normal = $&i_t1_na_normal"
echo "i_t2_na_normal = $&i_t2_na_normal"
echo "i_t3_na_normal = $&i_t3_na_normal"
echo "i_t4_na_normal = $&i_t4_na_normal"
echo "i_t5_na_normal = $&i_t5_na_normal"
echo "i_t6_na_normal = $&i_t6_na_normal"
echo "i_t7_na_normal = $&i_t7_na_normal"
echo "i_ta_na_normal = $&i_ta_na_normal"
echo "i_tb_na_normal = $&i_tb_na_normal"
echo "i_t1_na_test = $&i_t1_na_test"
echo "i_t2_na_test = $&i_t2_na_test"
echo "i_t3_na_test = $&i_t3_na_test"
echo "i_t4_na_test = $&i_t4_na_test"
echo "i_t5_na_test = $&i_t5_na_test"
echo "i_t6_na_test = $&i_t6_na_test"
echo "i_t7_na_test = $&i_t7_na_test"
echo "i_ta_na_test = $&i_ta_na_test"
echo "i_tb_na_test = $&i_tb_na_test"
echo "ratio_err_pct = $&ratio_err_pct"
echo "ratio_err_abs_pct = $&ratio_err_abs_pct"
echo "compliance_pct_normal = $&compliance_pct_normal"
echo "compliance_pct_test = $&compliance_pct_test"
echo "compliance_pct = $&compliance_pct"
echo "v_iptat_normal = $&v_iptat_normal"
echo "v_iptat_test = $&v_iptat_test"
echo "leak_pct_normal = $&leak_pct_normal"
echo "leak_pct_test = $&leak_pct_test"
echo "switch_drop_mv = $&switch_drop_mv"
echo "i_vdd_na_normal = $&i_vdd_na_normal"
echo "i_vdd_na_test = $&i_vdd_na_test"
echo "i_vss_na_normal = $&i_vss_na_normal"
echo "i_vss_na_test = $&i_vss_na_test"
echo "vsd_headroom_mv = $&vsd_headroom_mv"
echo "sat_150mv_pct = $&sat_150mv_pct"
echo "settle_ppm_normal = $&settle_ppm_normal"
echo "settle_ppm_test = $&settle_ppm_test"
.endc
.end
