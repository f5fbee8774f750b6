Golif tails: integrator tail currents in the whole filter
* ------------------------------------------------------------------------------
* tails.spice: integrator tail currents in the whole filter
* ------------------------------------------------------------------------------
.include ../netlist/golif_filter.spice
.param sel_g=0 sel_m=1 tm=0 vdd_start={vdd}
.include filter_fixture.spice

vsignal vin_source vcm_ref dc 0

* A tail is the sum of its input pair's drain currents, taken after 40 ms; the
* post step picks the smallest.
.control
set num_threads=1
save @n.xdut.xint1.xmpa.nsg13_lv_pmos[ids] @n.xdut.xint1.xmpb.nsg13_lv_pmos[ids] @n.xdut.xint2.xmpa.nsg13_lv_pmos[ids] @n.xdut.xint2.xmpb.nsg13_lv_pmos[ids] @n.xdut.xint3.xmpa.nsg13_lv_pmos[ids] @n.xdut.xint3.xmpb.nsg13_lv_pmos[ids] @n.xdut.xint4.xmpa.nsg13_lv_pmos[ids] @n.xdut.xint4.xmpb.nsg13_lv_pmos[ids] @n.xdut.xint5.xmpa.nsg13_lv_pmos[ids] @n.xdut.xint5.xmpb.nsg13_lv_pmos[ids] @n.xdut.xint6.xmpa.nsg13_lv_pmos[ids] @n.xdut.xint6.xmpb.nsg13_lv_pmos[ids] @n.xdut.xint7.xmpa.nsg13_lv_pmos[ids] @n.xdut.xint7.xmpb.nsg13_lv_pmos[ids]
tran 1m 40m 0 1m
let last = length(time) - 1
let tail1 = (@n.xdut.xint1.xmpa.nsg13_lv_pmos[ids][last] + @n.xdut.xint1.xmpb.nsg13_lv_pmos[ids][last])*1e9
let tail2 = (@n.xdut.xint2.xmpa.nsg13_lv_pmos[ids][last] + @n.xdut.xint2.xmpb.nsg13_lv_pmos[ids][last])*1e9
let tail3 = (@n.xdut.xint3.xmpa.nsg13_lv_pmos[ids][last] + @n.xdut.xint3.xmpb.nsg13_lv_pmos[ids][last])*1e9
let tail4 = (@n.xdut.xint4.xmpa.nsg13_lv_pmos[ids][last] + @n.xdut.xint4.xmpb.nsg13_lv_pmos[ids][last])*1e9
let tail5 = (@n.xdut.xint5.xmpa.nsg13_lv_pmos[ids][last] + @n.xdut.xint5.xmpb.nsg13_lv_pmos[ids][last])*1e9
let tail6 = (@n.xdut.xint6.xmpa.nsg13_lv_pmos[ids][last] + @n.xdut.xint6.xmpb.nsg13_lv_pmos[ids][last])*1e9
let tail7 = (@n.xdut.xint7.xmpa.nsg13_lv_pmos[ids][last] + @n.xdut.xint7.xmpb.nsg13_lv_pmos[ids][last])*1e9
echo "tail1_na = $&tail1"
echo "tail2_na = $&tail2"
echo "tail3_na = $&tail3"
echo "tail4_na = $&tail4"
echo "tail5_na = $&tail5"
echo "tail6_na = $&tail6"
echo "tail7_na = $&tail7"
.endc
.end
