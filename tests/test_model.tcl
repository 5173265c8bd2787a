# Model parameter tests
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim model model.tcl]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
set pi [expr {acos(-1.0)}]

# Multiply a real 3 x 3 matrix by a vector
proc apply_matrix {matrix vector} {
    lmap row $matrix {
        expr {[lindex $row 0] * [lindex $vector 0] + [lindex $row 1] * [lindex $vector 1] + [lindex $row 2] * [lindex $vector 2]}
    }
}

# A known network: node capacitance matrix, plate couplings and plate charges
# Every plate couples mainly to its own node and a little to the others.
proc known_network {} {
    set matrix {{1650e-15 -113.5e-15 -0.11e-15} {-113.5e-15 925e-15 -113.4e-15} {-0.11e-15 -113.4e-15 930e-15}}
    set couplings [dict create]
    set charges [dict create]
    set index 0
    foreach bit $network::bits {
        set node [network::node_of $bit]
        set size [expr {$node == 0 ? 1 : 1 << ([string index $bit end])}]
        set coupling [list 0.03e-15 0.02e-15 0.01e-15]
        lset coupling $node [expr {$size * (97.0e-15 + 0.05e-15 * $index)}]
        dict set couplings $bit $coupling
        dict set charges $bit [expr {$size * 110e-15}]
        incr index
    }
    return [dict create matrix $matrix couplings $couplings charges $charges]
}

# AC points that the core deck would give for a network, with 10 GOhm on each node
proc network_runs {known frequency} {
    set omega [expr {2.0 * $::pi * $frequency}]
    set admittance {}
    foreach row [dict get $known matrix] index {0 1 2} {
        set line {}
        foreach value $row column {0 1 2} {
            lappend line [list [expr {$index == $column ? 1e-10 : 0.0}] [expr {$omega * $value}]]
        }
        lappend admittance $line
    }
    set impedance [network::inverse $admittance]
    set columns {v(vtop) v(xcore.va1) v(xcore.va2)}
    set runs [dict create]
    foreach node $network::nodes index {0 1 2} {
        set point [dict create frequency [list $frequency 0.0] v(vref) {0.0 0.0} i(vref_probe) {0.0 0.0}]
        foreach column $columns row {0 1 2} {
            dict set point $column [lindex $impedance $row $index]
        }
        dict set runs $node $point
    }
    # VREF of 0.9 V with a small phase, a base run with a little leakage into every node
    set reference [list 0.9 -0.002]
    set base_current [list 0.0 [expr {$omega * 2e-15 * 0.9}]]
    set base [dict create frequency [list $frequency 0.0] v(vref) $reference i(vref_probe) $base_current]
    foreach column $columns { dict set base $column [network::mul $reference {1e-6 0.0}] }
    dict set runs base $base
    foreach bit $network::bits {
        set coupling [dict get [dict get $known couplings] $bit]
        set drive [lmap value $coupling { list [expr {$omega * $value}] 0.0 }]
        set point [dict create frequency [list $frequency 0.0] v(vref) $reference]
        foreach column $columns row {0 1 2} {
            set sum {0.0 0.0}
            foreach column_index {0 1 2} {
                set sum [network::add $sum [network::mul [lindex $impedance $row $column_index] [network::mul {0.0 1.0} [lindex $drive $column_index]]]]
            }
            dict set point $column [network::add [network::mul $sum $reference] [network::mul $reference {1e-6 0.0}]]
        }
        set current [list 0.0 [expr {$omega * [dict get [dict get $known charges] $bit]}]]
        dict set point i(vref_probe) [network::add [network::mul $current $reference] $base_current]
        dict set runs $bit $point
    }
    return $runs
}

# Complex algebra
test inverse_gives_identity {
    set matrix {{{2.0 1.0} {0.5 0.0} {0.0 -1.0}} {{1.0 0.0} {3.0 0.5} {0.2 0.0}} {{0.0 0.3} {1.0 0.0} {4.0 -2.0}}}
    set inverse [network::inverse $matrix]
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set sum {0.0 0.0}
            for {set k 0} {$k < 3} {incr k} {
                set sum [network::add $sum [network::mul [lindex $matrix $row $k] [lindex $inverse $k $column]]]
            }
            near [lindex $sum 0] [expr {$row == $column ? 1.0 : 0.0}] 1e-12
            near [lindex $sum 1] 0.0 1e-12
        }
    }
}
test inverse_of_singular_fails {
    fails {network::inverse [network::complex {{1 2 3} {2 4 6} {1 1 1}}]} "singular"
}

# AC points
test point_reads_complex_pairs {
    set point [network::read_point [file join $cases model_point_good.dat]]
    near [lindex [dict get $point v(vtop)] 0] 6.0734368001e-02 1e-15
    near [lindex [dict get $point v(vtop)] 1] -1.3968222320e-04 1e-15
    near [lindex [dict get $point frequency] 0] 1e5 1e-6
}
test point_missing_fails {
    fails {network::read_point [file join $cases no_such_point.dat]} "no AC result"
}
test point_garbled_fails {
    fails {network::read_point [file join $cases model_point_garbled.dat]} "no number"
}
test point_two_rows_fails {
    fails {network::read_point [file join $cases model_point_two_rows.dat]} "expected a header and one point"
}

# Network solution
test core_network_recovers_capacitances {
    set known [known_network]
    set core [network::solve_core [network_runs $known 1e5]]
    foreach row {0 1 2} {
        foreach column {0 1 2} {
            near [lindex [dict get $core matrix] $row $column] [lindex [dict get $known matrix] $row $column] 1e-20
        }
    }
    foreach bit {therm3 mid2 lsb0} {
        foreach value [dict get [dict get $core couplings] $bit] expected [dict get [dict get $known couplings] $bit] {
            near $value $expected 1e-20
        }
        near [dict get [dict get $core charges] $bit] [dict get [dict get $known charges] $bit] 1e-20
    }
}
test core_network_transfer_matches_inverse {
    set known [known_network]
    set core [network::solve_core [network_runs $known 1e5]]
    set response [network::real [network::inverse [network::complex [dict get $known matrix]]]]
    set expected [lindex [apply_matrix $response [dict get [dict get $known couplings] mid1]] 0]
    # the 10 GOhm holds move the real part by (G / omega C)^2, about 3e-8
    near [dict get [dict get $core transfers] mid1] $expected 1e-9
}
test array_parameters_keep_every_weight {
    set known [known_network]
    set core [network::solve_core [network_runs $known 1e5]]
    set array [network::array_parameters $core 5e-15]
    set loaded [dict get $known matrix]
    lset loaded 0 0 [expr {[lindex $loaded 0 0] + 5e-15}]
    set response [network::real [network::inverse [network::complex $loaded]]]
    set parameters [dict get $array parameters]
    foreach bit {therm0 therm14 mid0 mid2 lsb1} {
        set expected [lindex [apply_matrix $response [dict get [dict get $known couplings] $bit]] 0]
        near [dict get [dict get $array weights] $bit] $expected 1e-12
        # own coupling through the model's network gives the same weight
        near [expr {[dict get $parameters cap_$bit] * [lindex $response 0 [network::node_of $bit]]}] $expected 1e-12
    }
    near [dict get $parameters cap_att1] 113.5e-15 1e-20
    near [dict get $parameters cap_att2] 113.4e-15 1e-20
    near [dict get $parameters cap_cross] 0.11e-15 1e-20
    # the model's diagonal is the loaded matrix again
    set sum 0.0
    foreach bit $network::bits {
        if {[network::node_of $bit] == 0} { set sum [expr {$sum + [dict get $parameters cap_$bit]}] }
    }
    near [expr {[dict get $parameters cap_top] + $sum + 113.5e-15 + 0.11e-15}] [lindex $loaded 0 0] 1e-20
}

# Waveform fits
test tail_constant_of_exponential {
    set times {}
    set values {}
    for {set index 0} {$index <= 400} {incr index} {
        set t [expr {$index * 0.1e-9}]
        lappend times $t
        lappend values [expr {0.8 - 0.6 * exp(-$t / 2.0e-9)}]
    }
    near [network::tail_constant $times $values 0.0 0.8 10e-3 1e-3] 2.0e-9 0.01e-9
}
test tail_constant_bad_bands_fail {
    fails {network::tail_constant {0 1} {0 1} 0 1 1e-3 10e-3} "bands"
}
test dip_recovery_of_known_dip {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set t [expr {$index * 0.1e-9}]
        lappend times $t
        set dip [expr {$t < 20e-9 ? 0.0 : 5e-3 * exp(-($t - 20e-9) / 3e-9)}]
        lappend values [expr {0.62 - $dip}]
    }
    lassign [network::dip_recovery $times $values 20e-9 90e-9] dip recovery level
    near $dip 5e-3 1e-9
    near $recovery 3e-9 0.02e-9
    near $level 0.62 1e-12
}
test dip_recovery_without_dip_fails {
    fails {network::dip_recovery {0 1e-9 2e-9 3e-9} {0.6 0.6 0.61 0.62} 1.5e-9 3e-9} "no dip"
}

# Decoded pins and stimulus
test pins_of_codes {
    near [lindex [bench::pins 0] 0] 0 0
    if {[bench::pins 1023] ne {32767 7 7}} { error "code 1023 gave [bench::pins 1023]" }
    if {[bench::pins 64] ne {1 0 0}} { error "code 64 gave [bench::pins 64]" }
    if {[bench::pins 577] ne {511 0 1}} { error "code 577 gave [bench::pins 577]" }
}
test pins_out_of_range_fail {
    fails {bench::pins 1024} "outside"
}
test tone_is_coherent_at_minus_one_dbfs {
    set codes [bench::tone 4096 205 -1.0]
    set result [spectrum::sfdr $codes 205 -60.0]
    # amplitude in codes against 511.5 for full scale
    near [expr {20.0 * log10([dict get $result tone_amplitude] / 511.5)}] -1.0 0.01
}
test pin_events_follow_crossings {
    # aen rises at 1.5 ns, therm2 at 2.5 ns, lsb1 falls at 3.5 ns
    set table [dict create time {0 1e-9 2e-9 3e-9 4e-9}]
    foreach name [bench::pin_names] { dict set table v($name) {0 0 0 0 0} }
    dict set table v(arst) {1.2 1.2 1.2 1.2 1.2}
    dict set table v(aen) {0 0 1.2 1.2 1.2}
    dict set table v(therm2) {0 0 0 1.2 1.2}
    dict set table v(lsb1) {1.2 1.2 1.2 1.2 0}
    set rows [bench::pin_events $table 0.6]
    if {[llength $rows] != 4} { error "got [llength $rows] rows" }
    if {[lindex $rows 0] ne "drive 0.0000 0 1 0 0 2"} { error "first row [lindex $rows 0]" }
    if {[lindex $rows 1] ne "drive 1.5000 1 1 0 0 2"} { error "second row [lindex $rows 1]" }
    if {[lindex $rows 2] ne "drive 2.5000 1 1 4 0 2"} { error "third row [lindex $rows 2]" }
    if {[lindex $rows 3] ne "drive 3.5000 1 1 4 0 0"} { error "fourth row [lindex $rows 3]" }
}

# Agreement run: a table of the sequence at the decoded pins
# The output moves to each code's level 0.5 ns after its start, as the array would.
proc agree_table {levels {stop 1.9e-6}} {
    set starts [measure::open_codes [measure::read_drive [file join $::root sim stimuli agree.vec]]]
    set times {0.0}
    set out {0.2}
    foreach {start code} $starts {next -} [concat [lrange $starts 2 end] 2e-6 0] {
        set level [dict get $levels $code]
        foreach time [list [expr {$start + 0.5e-9}] [expr {$next - 0.2e-9}]] {
            if {$time > $stop} break
            lappend times $time
            lappend out $level
        }
    }
    lappend times $stop
    lappend out [lindex $out end]
    return [dict create time $times v(out) $out]
}

proc ideal_levels {} {
    set levels [dict create]
    for {set code 0} {$code < 1024} {incr code} { dict set levels $code [expr {0.2 + $code * 0.6 / 1024.0}] }
    return $levels
}

test agree_vectors_hold_the_function_codes {
    set function {}
    foreach {time code} [measure::read_codes [file join $root sim stimuli function.vec]] {
        if {$time >= 5.0e-6} { lappend function $code }
    }
    set agree {}
    foreach {time code} [lrange [measure::open_codes [measure::read_drive [file join $root sim stimuli agree.vec]]] 2 end] {
        lappend agree $code
    }
    if {$agree ne $function} { error "agree codes $agree, function codes $function" }
}
test agree_deck_saves_every_pin {
    set channel [open [file join $root sim model agree.spice] r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    foreach command {save wrdata} {
        if {![regexp -line "^$command (.*)\$" $text -> line]} { error "no $command line" }
        foreach name [concat out [bench::pin_names]] {
            if {[lsearch -exact $line v($name)] < 0} { error "$command lacks v($name)" }
        }
    }
}
test agree_levels_read_before_each_code {
    set schedule [measure::read_drive [file join $root sim stimuli agree.vec]]
    lassign [bench::agree_levels [agree_table [ideal_levels]] $schedule] codes levels samples
    if {[llength $codes] != 32} { error "got [llength $codes] codes" }
    if {[lrange $codes 0 3] ne {0 1023 512 0} || [lindex $codes end] ne 1022} { error "codes $codes" }
    foreach code $codes level $levels { near $level [expr {0.2 + $code * 0.6 / 1024.0}] 1e-12 }
    # code 0 from 0.3 us, 1023 from 0.35 us, each read 1 ns before the next
    near [lindex $samples 0] 0.349e-6 1e-15
    near [lindex $samples 1] 0.399e-6 1e-15
    near [lindex $samples end] 1.899e-6 1e-15
}
test agree_levels_short_run_fails {
    set schedule [measure::read_drive [file join $root sim stimuli agree.vec]]
    fails {bench::agree_levels [agree_table [ideal_levels] 1.5e-6] $schedule} "outside"
}
test agree_levels_without_output_fails {
    set schedule [measure::read_drive [file join $root sim stimuli agree.vec]]
    set table [agree_table [ideal_levels]]
    dict set table v(vtop) [dict get $table v(out)]
    dict unset table v(out)
    fails {bench::agree_levels $table $schedule} "no column v(out)"
}
test agree_levels_short_schedule_fails {
    set schedule {0 0 1 0.2e-6 0 0 0.3e-6 1023 0 0.35e-6 0 0}
    fails {bench::agree_levels [agree_table [ideal_levels]] $schedule} "expected 32"
}
test agree_missing_run_fails {
    fails {bench::compare [file join $root build tests no_such_agree]} "no table"
}
test pin_events_move_by_the_lead {
    set table [dict create time {0 1e-9 2e-9}]
    foreach name [bench::pin_names] { dict set table v($name) {0 0 0} }
    dict set table v(aen) {1.2 1.2 1.2}
    dict set table v(arst) {1.2 0 0}
    set rows [bench::pin_events $table 0.6 5000.0]
    if {[lindex $rows 0] ne "drive 0.0000 1 1 0 0 0"} { error "first row [lindex $rows 0]" }
    if {[lindex $rows 1] ne "drive 5000.5000 1 0 0 0 0"} { error "second row [lindex $rows 1]" }
}
test replay_keeps_time_order {
    set pins {{drive 0.0000 1 1 0 0 0} {drive 5200.0750 1 0 0 0 0} {drive 5350.0750 1 0 32767 7 7}}
    set rows [bench::replay $pins {0.349e-6 0.399e-6} 5000.0]
    set expected {{drive 0.0000 1 1 0 0 0} {drive 5200.0750 1 0 0 0 0} {sample 5349.0000} {drive 5350.0750 1 0 32767 7 7} {sample 5399.0000}}
    if {$rows ne $expected} { error "rows $rows" }
}
test differences_take_the_worst_either_way {
    set lsb [expr {0.6 / 1024.0}]
    # larger error first, then last, and of either sign
    set result [bench::differences {5 900 300} {0.3 0.7 0.5} [list [expr {0.3 - 0.25 * $lsb}] [expr {0.7 + 0.1 * $lsb}] [expr {0.5 + 0.05 * $lsb}]]]
    near [dict get $result worst] 0.25 1e-9
    near [dict get $result code] 5 0
    near [dict get $result mean] [expr {-0.1 / 3.0}] 1e-9
    set result [bench::differences {300 900 5} {0.5 0.7 0.3} [list [expr {0.5 + 0.05 * $lsb}] [expr {0.7 + 0.1 * $lsb}] [expr {0.3 + 0.25 * $lsb}]]]
    near [dict get $result worst] 0.25 1e-9
    near [dict get $result code] 5 0
    near [dict get $result mean] [expr {0.4 / 3.0}] 1e-9
}
test differences_of_unequal_counts_fail {
    fails {bench::differences {1 2} {0.3 0.4} {0.3}} "model levels"
}

finish
