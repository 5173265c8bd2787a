# SULCA logic power
# Usage: openroad -no_init -exit flow/logic_power.tcl, from the project root, after make flow

# Load the routed logic at the typical corner
set results build/flow/orfs/results/ihp-sg13g2/sulca_logic/base
foreach path [list $results/6_final.odb $results/6_final.spef] {
    if {![file readable $path]} {
        puts stderr "logic_power: no $path; run make flow"
        exit 1
    }
}
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Run at 20 MHz with every code bit toggling each cycle
create_clock -name clk -period 50 [get_ports clk]
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports code*] -activity 1.0

# Load each decoded pin with the switches that it drives
# The d input of one switch is about 4 fF, the gate area of its four input devices.
foreach {pins switches} {therm* 1 mid0 1 mid1 2 mid2 4 lsb0 1 lsb1 2 lsb2 4} {
    set_load [expr {0.004 * $switches}] [get_ports $pins]
}

report_power
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts "logic_power_w = $total"
