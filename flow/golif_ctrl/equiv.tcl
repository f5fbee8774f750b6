# ------------------------------------------------------------------------------
# equiv.tcl: routed golif_ctrl netlist proven against its RTL
# ------------------------------------------------------------------------------
foreach name {GOLIF_RTL GOLIF_NETLIST GOLIF_LIBERTY} {
    if {![info exists ::env($name)]} {
        puts "error: $name is not set"
        exit 1
    }
}

# Both sides take synchronous resets, so the proof covers the clocked
# behaviour and not the instant of an asynchronous assertion.

# ---------------------------------------------------------------- RTL
yosys read_slang $::env(GOLIF_RTL)
yosys proc
yosys opt_clean
yosys async2sync
yosys splitnets
yosys rename golif_ctrl gold
yosys design -stash gold

# ---------------------------------------------------------------- routed netlist
yosys read_liberty -ignore_miss_func $::env(GOLIF_LIBERTY)
yosys read_verilog $::env(GOLIF_NETLIST)
yosys hierarchy -top golif_ctrl
yosys flatten
yosys proc
yosys opt_clean
yosys async2sync
yosys splitnets
yosys rename golif_ctrl gate
yosys design -stash gate

# ---------------------------------------------------------------- proof
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys equiv_simple -seq 5
yosys equiv_induct -seq 5
yosys equiv_status -assert
