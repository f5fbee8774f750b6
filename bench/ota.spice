Golif OTA testbench: gm, inversion level, headroom, gain and range
* ------------------------------------------------------------------------------
* ota.spice: Golif OTA transconductance, headroom and gain testbench
* ------------------------------------------------------------------------------
.include ../netlist/golif_ota.spice
.include ../netlist/golif_buf.spice

* supplies and common mode
vdd5n  vdd5n  0 {vdd}
vdd5t  vdd5t  0 {vdd}
vdd2   vdd2   0 {vdd}
vdd20  vdd20  0 {vdd}
vcm    inn    0 dc 0.40 ac 0
vid    inp    inn dc 0 ac 0
vbias  vo     0 0.40

* tails
* Ideal PTAT sources with 10 GOhm across stand in for the bias array's PMOS outputs.
btail5n vdd5n t5n  i = 2.5n*(temper+273.15)/300.15
btail5t vdd5t t5t  i = 40n*(temper+273.15)/300.15
btail2  vdd2  t2   i = 1n*(temper+273.15)/300.15
btail20 vdd20 t20  i = 10n*(temper+273.15)/300.15
rtail5n vdd5n t5n  10g
rtail5t vdd5t t5t  10g
rtail2  vdd2  t2   10g
rtail20 vdd20 t20  10g
vst5n   t5n   p5n  0
vst5t   t5t   p5t  0
vst2    t2    p2   0
vst20   t20   p20  0

* devices under test
x5n vdd5n 0 inp inn o5n p5n golif_ota
x5t vdd5t 0 inp inn o5t p5t golif_ota
x2  vdd2  0 inp inn o2  p2  golif_ota
x20 vdd20 0 inp inn o20 p20 golif_buf_ota

* output ammeters and integrating capacitors
vo5n o5n vo 0
vo5t o5t vo 0
vo2  o2  vo 0
vo20 o20 vo 0
co5n o5n 0 100p
co5t o5t 0 100p
co2  o2  0 100p
co20 o20 0 100p

.control
set num_threads=1

* This bench holds the OTA between ideal tails, where the default operating
* point search converges and the filter's pseudo-transient does not.
optran 1 1 1 100n 10u 0
save all

* idle currents from a settled transient
tran 10m 2
let idle = length(time) - 1
let supply_na_normal = -i(vdd5n)[idle]*1e9
let supply_na_test = -i(vdd5t)[idle]*1e9
let tail_vsd_test = v(vdd5t)[idle] - v(t5t)[idle]
let tail_vsd_normal = v(vdd5n)[idle] - v(t5n)[idle]
echo "supply_na_normal = $&supply_na_normal"
echo "supply_na_test = $&supply_na_test"
echo "tail_vsd_test = $&tail_vsd_test"
echo "tail_vsd_normal = $&tail_vsd_normal"

* inversion level of the input pair, 194 nA a square (typ table, L = 5 um), W/L = 3
let ic_normal = i(vst5n)[idle]/2/(194n*3)
let ic_test = i(vst5t)[idle]/2/(194n*3)
echo "ic_normal = $&ic_normal"
echo "ic_test = $&ic_test"

* transconductance, tanh limit and output conductance
* Rows of 41 input steps from -20 to +20 mV, one row per output voltage 0.35, 0.40, 0.45 V.
dc vid -20m 20m 1m vbias 0.35 0.45 0.05
let mid = 41
let gm_ns_normal = (i(vo5n)[mid+21] - i(vo5n)[mid+19])/2m*1e9
let gm_ns_test = (i(vo5t)[mid+21] - i(vo5t)[mid+19])/2m*1e9
let gm_ns_2 = (i(vo2)[mid+21] - i(vo2)[mid+19])/2m*1e9
let gm_ns_20 = (i(vo20)[mid+21] - i(vo20)[mid+19])/2m*1e9
let gm_ratio = gm_ns_test/gm_ns_normal
echo "gm_ns_normal = $&gm_ns_normal"
echo "gm_ns_test = $&gm_ns_test"
echo "gm_ratio = $&gm_ratio"
echo "gm_ns_2 = $&gm_ns_2"
echo "gm_ns_20 = $&gm_ns_20"

let iout_na_plus20 = i(vo5n)[mid+40]*1e9
let iout_na_minus20 = i(vo5n)[mid]*1e9
let iout_na_zero = i(vo5n)[mid+20]*1e9
echo "iout_na_plus20 = $&iout_na_plus20"
echo "iout_na_minus20 = $&iout_na_minus20"
echo "iout_na_zero = $&iout_na_zero"

let gout_normal = -(i(vo5n)[2*mid+20] - i(vo5n)[20])/0.1
let gain_db_normal = 20*log10(abs(gm_ns_normal*1e-9/gout_normal))
let gm_ns_normal_low = (i(vo5n)[21] - i(vo5n)[19])/2m*1e9
let gm_ns_normal_high = (i(vo5n)[2*mid+21] - i(vo5n)[2*mid+19])/2m*1e9
echo "gain_db_normal = $&gain_db_normal"
let gout_2 = -(i(vo2)[2*mid+20] - i(vo2)[20])/0.1
let gain_db_2 = 20*log10(abs(gm_ns_2*1e-9/gout_2))
let gout_test = -(i(vo5t)[2*mid+20] - i(vo5t)[20])/0.1
let gain_db_test = 20*log10(abs(gm_ns_test*1e-9/gout_test))
echo "gain_db_2 = $&gain_db_2"
echo "gain_db_test = $&gain_db_test"
echo "gm_ns_normal_out_0v35 = $&gm_ns_normal_low"
echo "gm_ns_normal_out_0v45 = $&gm_ns_normal_high"

* offset referred to the input, normal mode
let offset_mv_normal = -iout_na_zero*1e-9/(gm_ns_normal*1e-9)*1e3
echo "offset_mv_normal = $&offset_mv_normal"

* ------------------------------------------------------------------------------
* AC transconductance from each input alone
* ------------------------------------------------------------------------------
* Near f_c in normal mode and near 16 f_c in test mode. The INN sweep drives
* vcm and cancels it on INP through vid, so that INP stays at AC ground. Each
* sweep's plot is named as it is made.
alter vid acmag=1
alter vcm acmag=0
ac lin 3 20 320
set from_inp = $curplot
alter vid acmag=1
alter @vid[acphase]=180
alter vcm acmag=1
ac lin 3 20 320
set from_inn = $curplot

* Gate tunnelling through the pair's gate-source overlap joins INP and INN
* through TAIL, a conductance of its own between the integrator's inputs. It is
* read from the real part of the current that vid drives into four OTAs.
let gin_ps = -real({$from_inp}.i(vid)[0])/4*1e12
echo "gin_ps = $&gin_ps"
let gm_inp_normal = {$from_inp}.i(vo5n)[0]
let gm_inn_normal = -{$from_inn}.i(vo5n)[0]
let gm_inp_test = {$from_inp}.i(vo5t)[2]
let gm_inn_test = -{$from_inn}.i(vo5t)[2]
let gm_ns_inp_normal = abs(gm_inp_normal)*1e9
let phase_inp_deg_2 = cph({$from_inp}.i(vo2)[0])*180/pi
echo "phase_inp_deg_2 = $&phase_inp_deg_2"
let gm_ns_inn_normal = abs(gm_inn_normal)*1e9
let gm_ns_inp_test = abs(gm_inp_test)*1e9
let gm_ns_inn_test = abs(gm_inn_test)*1e9
let phase_inp_deg_normal = cph(gm_inp_normal)*180/pi
let phase_inn_deg_normal = cph(gm_inn_normal)*180/pi
let phase_inp_deg_test = cph(gm_inp_test)*180/pi
let phase_inn_deg_test = cph(gm_inn_test)*180/pi
let imbalance_pct_normal = (gm_ns_inp_normal/gm_ns_inn_normal - 1)*100
let imbalance_pct_test = (gm_ns_inp_test/gm_ns_inn_test - 1)*100
echo "gm_ns_inp_normal = $&gm_ns_inp_normal"
echo "gm_ns_inn_normal = $&gm_ns_inn_normal"
echo "phase_inp_deg_normal = $&phase_inp_deg_normal"
echo "phase_inn_deg_normal = $&phase_inn_deg_normal"
echo "imbalance_pct_normal = $&imbalance_pct_normal"
echo "gm_ns_inp_test = $&gm_ns_inp_test"
echo "gm_ns_inn_test = $&gm_ns_inn_test"
echo "phase_inp_deg_test = $&phase_inp_deg_test"
echo "phase_inn_deg_test = $&phase_inn_deg_test"
echo "imbalance_pct_test = $&imbalance_pct_test"

* ------------------------------------------------------------------------------
* ratio devices, test mode against normal mode
* ------------------------------------------------------------------------------
* gm/I of the devices that set the split and mirror ratios, from the operating
* point of the 5-unit OTA in each mode. The composite NMOS devices are judged
* by their lower device, which holds the gate area.
op
let split_a_normal = @n.x5n.xmadl.nsg13_lv_nmos[gm]/@n.x5n.xmadl.nsg13_lv_nmos[ids]
let split_a_test = @n.x5t.xmadl.nsg13_lv_nmos[gm]/@n.x5t.xmadl.nsg13_lv_nmos[ids]
let turn_b_normal = @n.x5n.xmbdl.nsg13_lv_nmos[gm]/@n.x5n.xmbdl.nsg13_lv_nmos[ids]
let turn_b_test = @n.x5t.xmbdl.nsg13_lv_nmos[gm]/@n.x5t.xmbdl.nsg13_lv_nmos[ids]
let split_b_normal = @n.x5n.xmpd.nsg13_lv_pmos[gm]/@n.x5n.xmpd.nsg13_lv_pmos[ids]
let split_b_test = @n.x5t.xmpd.nsg13_lv_pmos[gm]/@n.x5t.xmpd.nsg13_lv_pmos[ids]
let gm_per_i_ratio_split_a = split_a_test/split_a_normal
let gm_per_i_ratio_turn_b = turn_b_test/turn_b_normal
let gm_per_i_ratio_split_b = split_b_test/split_b_normal
echo "gm_per_i_normal_split_a = $&split_a_normal"
echo "gm_per_i_ratio_split_a = $&gm_per_i_ratio_split_a"
echo "gm_per_i_ratio_turn_b = $&gm_per_i_ratio_turn_b"
echo "gm_per_i_ratio_split_b = $&gm_per_i_ratio_split_b"
let diode_a_mv_normal = v(x5n.da)*1e3
let diode_a_mv_test = v(x5t.da)*1e3
let diode_p_mv_normal = (v(vdd5n) - v(x5n.dp))*1e3
echo "diode_a_mv_normal = $&diode_a_mv_normal"
echo "diode_a_mv_test = $&diode_a_mv_test"
echo "diode_p_mv_normal = $&diode_p_mv_normal"
.endc
.end
