# Flow report tests
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# Convert a case netlist and return the exit status, the output and the deck
proc convert {netlist args} {
    set folder [file join [pwd] build tests flow]
    file mkdir $folder
    set out [file join $folder [file rootname $netlist].spice]
    file delete $out
    set status [catch {exec tclsh [file join $::root flow cells_spice.tcl] [case $netlist] \
        [case flow_cells.spice] $out {*}$args 2>@1} output]
    set deck ""
    if {[file exists $out]} {
        set channel [open $out r]
        set deck [read $channel]
        close $channel
    }
    return [list $status $output $deck]
}

# Router violations
test "route: last count of the router stands" {
    near [reports::route_violations [case flow_route.log]] 2 0
}

test "route: a log without a count fails" {
    fails {reports::route_violations [case flow_route_none.log]} "no violation count"
}

test "route: a garbled count fails" {
    fails {reports::route_violations [case flow_route_garbled.log]} "not a count"
}

test "route: a missing log fails" {
    fails {reports::route_violations [case flow_route_missing.log]} "no report"
}

# Slack at each corner
test "slack: worst path group of each corner, in either order" {
    set slacks [reports::corner_slacks [case flow_slack.rpt]]
    near [dict get $slacks {slow setup}] 12.5 1e-9
    near [dict get $slacks {fast setup}] 15.0271 1e-9
    near [dict get $slacks {slow hold}] 0.15 1e-9
    near [dict get $slacks {fast hold}] -0.04 1e-9
}

test "slack: worst corner is slow for setup and fast for hold" {
    set slacks [reports::corner_slacks [case flow_slack.rpt]]
    near [reports::worst_slack $slacks setup {slow fast}] 12.5 1e-9
    near [reports::worst_slack $slacks hold {slow fast}] -0.04 1e-9
    near [reports::worst_slack $slacks setup {fast slow}] 12.5 1e-9
    near [reports::worst_slack $slacks hold {fast slow}] -0.04 1e-9
}

test "slack: a missing corner section fails" {
    set slacks [reports::corner_slacks [case flow_slack_no_section.rpt]]
    near [reports::worst_slack $slacks setup {slow fast}] 12.5 1e-9
    fails {reports::worst_slack $slacks hold {slow fast}} "no hold slack at corner fast"
}

test "slack: a section without a path group fails" {
    fails {reports::corner_slacks [case flow_slack_empty.rpt]} "no path group under slow hold"
}

test "slack: a garbled slack fails" {
    fails {reports::corner_slacks [case flow_slack_garbled.rpt]} "not a number"
}

test "slack: a missing report fails" {
    fails {reports::corner_slacks [case flow_slack_missing.rpt]} "no report"
}

# Slack of the code pins
test "code: setup and hold of code at each corner" {
    set slacks [reports::corner_slacks [case flow_code_slack.rpt]]
    near [reports::worst_slack $slacks setup slow] 18.652 1e-9
    near [reports::worst_slack $slacks hold slow] 0.8112 1e-9
    near [reports::worst_slack $slacks setup fast] 19.4288 1e-9
    near [reports::worst_slack $slacks hold fast] 0.3623 1e-9
}

# Delay from clk to ready
test "ready: actual delay of each corner and bound" {
    set delays [reports::port_delays [case flow_ready_delay.rpt] ready]
    near [dict get $delays {slow max}] 1.5687 1e-9
    near [dict get $delays {slow min}] 1.3192 1e-9
    near [dict get $delays {fast max}] 0.6351 1e-9
    near [dict get $delays {fast min}] 0.5354 1e-9
}

test "ready: a port without a row fails" {
    fails {reports::port_delays [case flow_ready_delay.rpt] aen} "no row of aen under slow max"
}

test "ready: a section without a path fails" {
    fails {reports::port_delays [case flow_ready_delay_no_path.rpt] ready} "no row of ready under fast min"
}

test "ready: two rows under one heading fail" {
    fails {reports::port_delays [case flow_ready_delay_twice.rpt] ready} "two rows of ready under slow max"
}

test "ready: a garbled delay fails" {
    fails {reports::port_delays [case flow_ready_delay_garbled.rpt] ready} "not a number"
}

test "ready: a missing report fails" {
    fails {reports::port_delays [case flow_ready_delay_missing.rpt] ready} "no report"
}

# Clock insertion delay
test "latency: rise table of each corner, whichever table comes first" {
    set latencies [reports::clock_latencies [case flow_clock_latency.rpt]]
    near [dict get $latencies {slow min}] 0.8571 1e-9
    near [dict get $latencies {slow max}] 1.0509 1e-9
    near [dict get $latencies {fast min}] 0.3457 1e-9
    near [dict get $latencies {fast max}] 0.4371 1e-9
}

test "latency: a corner without a rise table fails" {
    fails {reports::clock_latencies [case flow_clock_latency_no_rise.rpt]} "no rise latency under corner fast"
}

test "latency: a report without a corner heading fails" {
    fails {reports::clock_latencies [case flow_route.log]} "no corner heading"
}

test "latency: a garbled latency fails" {
    fails {reports::clock_latencies [case flow_clock_latency_garbled.rpt]} "not a pair of numbers"
}

test "latency: a missing report fails" {
    fails {reports::clock_latencies [case flow_clock_latency_missing.rpt]} "no report"
}

# Cells of the routed design
test "cells: decap, fill and clock gate counts" {
    near [reports::count_cells [case flow_final.def] sg13g2_decap_*] 2 0
    near [reports::count_cells [case flow_final.def] sg13g2_fill_*] 2 0
    near [reports::count_cells [case flow_final.def] sg13g2_lgcp_*] 1 0
    near [reports::count_cells [case flow_final.def] *] 7 0
}

test "cells: a count that disagrees with the list fails" {
    fails {reports::count_cells [case flow_final_short.def] *} "declares 8 components and lists 7"
}

test "cells: a design without components fails" {
    fails {reports::count_cells [case flow_final_no_components.def] *} "no COMPONENTS section"
}

# Netlist to SPICE
test "netlist: buses expand, fill cells stay" {
    lassign [convert flow_netlist.v] status output deck
    if {$status} { error $output }
    if {![regexp -line {^\.subckt sulca_logic_cells vdd12 vss ready clk code0 code1 therm0 therm1 therm2$} $deck]} {
        error "wrong subcircuit line in $deck"
    }
    if {![regexp -line {^xFILLER_0_2 vdd12 vss sg13g2_fill_2$} $deck]} {
        error "fill cell missing"
    }
    if {![regexp -line {^x_012_ therm2 code_q1 vdd12 vss sg13g2_inv_1$} $deck]} {
        error "inverter _012_ wired wrongly"
    }
    if {![string match "*8 cells*2 of them without devices*" $output]} {
        error "wrong summary '$output'"
    }
}

test "netlist: a given port order is kept" {
    lassign [convert flow_netlist.v routed clk code0 code1 therm0 therm1 therm2 ready] status output deck
    if {$status} { error $output }
    if {![regexp -line {^\.subckt routed vdd12 vss clk code0 code1 therm0 therm1 therm2 ready$} $deck]} {
        error "wrong subcircuit line in $deck"
    }
}

test "netlist: a port order that misses a port fails" {
    lassign [convert flow_netlist.v routed clk code0 therm0 therm1 therm2 ready] status output deck
    if {!$status || ![string match "*differ from the order given*" $output]} {
        error "expected a port mismatch, got '$output'"
    }
}

test "netlist: assign, unknown cell and name clash fail" {
    foreach {netlist text} {
        flow_netlist_assign.v "has no cell to carry it"
        flow_netlist_unknown.v "sg13g2_fill_8 is not in"
        flow_netlist_clash.v "both map to node clknet_0_clk"
    } {
        lassign [convert $netlist] status output deck
        if {!$status || [string first $text $output] < 0} {
            error "$netlist: expected '$text', got '$output'"
        }
    }
}

finish
