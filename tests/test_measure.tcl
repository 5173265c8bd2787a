# Measurement tests
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
set pi [expr {acos(-1.0)}]

# Build a sampled waveform from an expression of t
proc waveform {start stop step expression} {
    set times {}
    set values {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set t [expr {$start + $index * $step}]
        lappend times $t
        lappend values [expr $expression]
    }
    return [list $times $values]
}

# Tables
test table_reads_columns {
    set table [measure::read_table [file join $cases table_good.dat]]
    near [lindex [measure::column $table v(out)] 2] 0.4 1e-12
    near [lindex [measure::column $table i(vdd)] 1] -2e-4 1e-12
}
test table_missing_file_fails {
    fails {measure::read_table [file join $cases no_such_table.dat]} "no table"
}
test table_garbled_number_fails {
    fails {measure::read_table [file join $cases table_garbled.dat]} "no number"
}
test table_short_row_fails {
    fails {measure::read_table [file join $cases table_short_row.dat]} "fields"
}
test table_empty_fails {
    fails {measure::read_table [file join $cases table_empty.dat]} "empty"
}
test table_unknown_column_fails {
    set table [measure::read_table [file join $cases table_good.dat]]
    fails {measure::column $table v(vtop)} "no column"
}

# Interpolation and averages
test value_at_ramp {
    lassign [waveform 0 10e-9 1e-9 {2.0 * $t / 1e-9}] times values
    near [measure::value_at $times $values 2.5e-9] 5.0 1e-9
}
test value_at_outside_fails {
    lassign [waveform 0 10e-9 1e-9 {$t}] times values
    fails {measure::value_at $times $values 11e-9} "outside"
}
test average_of_ramp_window {
    lassign [waveform 0 10e-9 0.7e-9 {3.0e9 * $t}] times values
    # 3 V/ns from 2 to 6 ns averages 12 V
    near [measure::average $times $values 2e-9 6e-9] 12.0 1e-6
}
test average_empty_window_fails {
    lassign [waveform 0 10e-9 1e-9 {$t}] times values
    fails {measure::average $times $values 5e-9 5e-9} "empty window"
}

# Peaks and live checks
test highest_inside_the_window {
    lassign [waveform 0 10e-9 1e-9 {sin($t / 1e-9)}] times values
    # sin peaks near 1.57 ns at 1.0; samples at 1 and 2 ns give 0.909
    near [measure::highest $times $values 0 3e-9] 0.9093 1e-4
    near [measure::highest $times $values 3e-9 9e-9] 0.9894 1e-4
}
test highest_takes_the_window_ends {
    lassign [waveform 0 10e-9 1e-9 {2.0 * $t / 1e-9}] times values
    near [measure::highest $times $values 2e-9 6.5e-9] 13.0 1e-9
    lassign [waveform 0 10e-9 1e-9 {20.0 - 2.0 * $t / 1e-9}] times values
    near [measure::highest $times $values 2.5e-9 6e-9] 15.0 1e-9
}
test highest_empty_window_fails {
    lassign [waveform 0 10e-9 1e-9 {$t}] times values
    fails {measure::highest $times $values 5e-9 4e-9} "empty window"
}
test check_level_passes_inside_the_band {
    measure::check_level "out" 0.79 0.7994 0.03
    measure::check_level "out" 0.82 0.7994 0.03
}
test check_level_fails_outside_the_band {
    fails {measure::check_level "out" 0.2 0.7994 0.03} "out is 0.2 V"
    fails {measure::check_level "out" 0.84 0.7994 0.03} "expected 0.7994 V"
}
test check_swing_passes_most_of_a_step {
    measure::check_swing "up" 0.2 0.78 0.6 0.9
    measure::check_swing "down" 0.8 0.25 -0.6 0.9
}
test check_swing_fails_a_dead_step {
    fails {measure::check_swing "up" 0.2 0.2 0.6 0.9} "up moves 0 V"
    fails {measure::check_swing "half" 0.2 0.5 0.6 0.9} "half moves 0.3 V"
}
test check_swing_fails_the_wrong_direction {
    fails {measure::check_swing "down" 0.2 0.8 -0.6 0.9} "down moves 0.6 V"
}
test check_swing_without_nominal_fails {
    fails {measure::check_swing "flat" 0.2 0.2 0.0 0.9} "no nominal swing"
}

# Settling time
test settle_rising_exponential {
    # tau 5 ns from an edge at 10 ns, band 1e-3 of a 1 V step: 5 ns x ln(1000)
    lassign [waveform 0 100e-9 0.01e-9 {$t < 10e-9 ? 0.0 : 1.0 - exp(-($t - 10e-9) / 5e-9)}] times values
    near [measure::settle_time $times $values 10e-9 1.0 1e-3] [expr {5e-9 * log(1000.0)}] 0.05e-9
}
test settle_falling_exponential {
    lassign [waveform 0 100e-9 0.01e-9 {$t < 10e-9 ? 1.0 : exp(-($t - 10e-9) / 10e-9)}] times values
    near [measure::settle_time $times $values 10e-9 0.0 1e-3] [expr {10e-9 * log(1000.0)}] 0.05e-9
}
test settle_counts_from_the_given_edge {
    lassign [waveform 0 100e-9 0.01e-9 {$t < 10e-9 ? 0.0 : 1.0 - exp(-($t - 10e-9) / 5e-9)}] times values
    near [measure::settle_time $times $values 5e-9 1.0 1e-3] [expr {5e-9 + 5e-9 * log(1000.0)}] 0.05e-9
}
test settle_takes_last_exit_of_ringing {
    # ringing decays as exp(-t/20 ns): last exit from 1e-2 near 20 ns x ln(100)
    lassign [waveform 0 300e-9 0.01e-9 {1.0 - exp(-$t / 20e-9) * cos(2 * 3.141592653589793 * 50e6 * $t)}] times values
    set settle [measure::settle_time $times $values 0 1.0 1e-2]
    within $settle 70e-9 [expr {20e-9 * log(100.0)}]
}
test settle_unsettled_end_fails {
    lassign [waveform 0 20e-9 0.01e-9 {1.0 - exp(-$t / 10e-9)}] times values
    fails {measure::settle_time $times $values 0 1.0 1e-3} "still outside"
}

# Slew rate
test slew_rising_ramp {
    # 0.6 V in 10 ns is 60 V/us
    lassign [waveform 0 50e-9 0.05e-9 {$t < 10e-9 ? 0.2 : ($t < 20e-9 ? 0.2 + 0.06e9 * ($t - 10e-9) : 0.8)}] times values
    near [measure::slew_rate $times $values 5e-9 0.2 0.8] 60e6 0.3e6
}
test slew_falling_ramp {
    lassign [waveform 0 50e-9 0.05e-9 {$t < 10e-9 ? 0.8 : ($t < 30e-9 ? 0.8 - 0.03e9 * ($t - 10e-9) : 0.2)}] times values
    near [measure::slew_rate $times $values 5e-9 0.8 0.2] 30e6 0.2e6
}
test slew_without_swing_fails {
    lassign [waveform 0 50e-9 1e-9 {0.5}] times values
    fails {measure::slew_rate $times $values 0 0.5 0.5} "no swing"
}

# Lock-in amplitude
test lockin_finds_small_tone {
    # 0.2 mV at 5 MHz beside 1 mV at 20 MHz and a DC level, uneven steps
    set times {}
    set values {}
    set t 0.0
    set index 0
    while {$t <= 2.3e-6} {
        lappend times $t
        lappend values [expr {0.5 + 2e-4 * sin(2 * $pi * 5e6 * $t + 0.3) + 1e-3 * sin(2 * $pi * 20e6 * $t)}]
        set t [expr {$t + ($index % 2 ? 0.3e-9 : 0.7e-9)}]
        incr index
    }
    near [measure::lockin $times $values 5e6 0.2e-6 10] 2e-4 1e-6
}
test lockin_other_frequency_is_small {
    lassign [waveform 0 2.2e-6 0.5e-9 {1e-3 * sin(2 * 3.141592653589793 * 1e6 * $t)}] times values
    near [measure::lockin $times $values 1e6 0.2e-6 2] 1e-3 5e-6
    near [measure::lockin $times $values 5e6 0.2e-6 10] 0.0 5e-6
}
test lockin_partial_period_fails {
    lassign [waveform 0 2e-6 1e-9 {$t}] times values
    fails {measure::lockin $times $values 1e6 0 1.5} "whole number"
}

# Loop margin
test loop_margin_two_poles {
    # T = fu / (jf (1 + jf/fu)) crosses unity at 0.786 fu with 51.83 deg
    set fu 60e6
    set frequencies {}
    set real {}
    set imaginary {}
    for {set decade 0.0} {$decade <= 4.0} {set decade [expr {$decade + 0.01}]} {
        set f [expr {1e5 * pow(10, $decade)}]
        set x [expr {$f / $fu}]
        # fu/(jf) = -j/x, times 1/(1+jx) = (1-jx)/(1+x^2)
        lappend frequencies $f
        lappend real [expr {-1.0 / (1 + $x * $x)}]
        lappend imaginary [expr {-1.0 / $x / (1 + $x * $x)}]
    }
    lassign [measure::loop_margin $frequencies $real $imaginary] unity margin
    near $unity [expr {$fu * sqrt((sqrt(5.0) - 1) / 2)}] 0.5e6
    near $margin 51.83 0.2
}
test loop_margin_without_crossing_fails {
    fails {measure::loop_margin {1 2 3} {0.5 0.4 0.3} {0 0 0}} "never falls"
}

test gain_db_single_pole {
    # 1000 / (1 + jf / 1 kHz) is 60 dB at DC and 3.01 dB less at its pole
    set frequencies {}
    set real {}
    set imaginary {}
    for {set point 0} {$point <= 40} {incr point} {
        set f [expr {10.0 * pow(10, $point / 10.0)}]
        set x [expr {$f / 1e3}]
        lappend frequencies $f
        lappend real [expr {1000.0 / (1 + $x * $x)}]
        lappend imaginary [expr {-1000.0 * $x / (1 + $x * $x)}]
    }
    near [measure::gain_db $frequencies $real $imaginary 1e3] 56.99 0.01
    near [measure::gain_db $frequencies $real $imaginary 1e5] 20.0 0.01
    near [measure::gain_db $frequencies $real $imaginary 12.0] 60.0 0.01
}
test gain_db_outside_the_table_fails {
    fails {measure::gain_db {1e3 1e4} {10 1} {0 0} 100} "outside"
}
test gain_db_mismatched_columns_fail {
    fails {measure::gain_db {1e3 1e4} {10 1} {0} 2e3} "mismatched"
}

# Carry DNL
proc ideal_levels {errors} {
    set levels [dict create 0 0.2 1023 [expr {0.2 + 1023 * 0.6 / 1024}]]
    for {set segment 1} {$segment <= 15} {incr segment} {
        set upper [expr {64 * $segment}]
        dict set levels [expr {$upper - 1}] [expr {0.2 + ($upper - 1) * 0.6 / 1024}]
        set extra 0.0
        if {[dict exists $errors $segment]} { set extra [dict get $errors $segment] }
        dict set levels $upper [expr {0.2 + ($upper + $extra) * 0.6 / 1024}]
    }
    return $levels
}
test carry_dnl_ideal_is_zero {
    near [lindex [measure::carry_dnl [ideal_levels {}]] 0] 0.0 1e-9
}
test carry_dnl_worst_late {
    near [lindex [measure::carry_dnl [ideal_levels {3 0.3 12 -0.4}]] 0] 0.4 1e-6
}
test carry_dnl_worst_early {
    near [lindex [measure::carry_dnl [ideal_levels {3 -0.4 12 0.3}]] 0] 0.4 1e-6
}
test carry_dnl_sign_of_each_carry {
    set errors [lindex [measure::carry_dnl [ideal_levels {5 0.25}]] 1]
    near [lindex $errors 4] 0.25 1e-6
    near [lindex $errors 5] 0.0 1e-6
}
test carry_dnl_missing_code_fails {
    set levels [ideal_levels {}]
    dict unset levels 640
    fails {measure::carry_dnl $levels} "no level for code 640"
}

# Endpoint and ideal errors
test endpoint_error_bow {
    # a level 1.5 LSB above the line at mid code
    set codes {0 512 1023}
    set lsb [expr {0.6 / 1024}]
    set levels [list 0.2 [expr {0.2 + 513.5 * $lsb}] [expr {0.2 + 1023 * $lsb}]]
    near [measure::endpoint_error $codes $levels] 1.5 1e-6
    near [measure::endpoint_error [lreverse $codes] [lreverse $levels]] 1.5 1e-6
}
test endpoint_error_ignores_gain_and_offset {
    set codes {0 100 700 1023}
    set levels {}
    foreach code $codes { lappend levels [expr {0.21 + $code * 0.95 * 0.6 / 1024}] }
    near [measure::endpoint_error $codes $levels] 0.0 1e-6
}
test ideal_error_counts_offset {
    near [measure::ideal_error {0 1023} {0.205 0.7984} 0.2 0.6] 0.005 1e-6
    near [measure::ideal_error {1023 0} {0.7934 0.201} 0.2 0.6] 0.006 1e-4
}
test report_rejects_text {
    fails {measure::report spur_mv abc} "not a number"
}

# Code schedules
test codes_read_in_order {
    set schedule [measure::read_codes [file join $cases codes_good.vec]]
    if {$schedule ne {0.0 0 100e-9 1023 200e-9 512 300e-9 1}} {
        error "got $schedule"
    }
}
test codes_bad_bit_fails {
    fails {measure::read_codes [file join $cases codes_bad_bit.vec]} "bad bit"
}
test codes_time_backwards_fails {
    fails {measure::read_codes [file join $cases codes_time_backwards.vec]} "bad time"
}
test codes_short_row_fails {
    fails {measure::read_codes [file join $cases codes_short_row.vec]} "expected 11"
}
test codes_missing_file_fails {
    fails {measure::read_codes [file join $cases no_such.vec]} "no vector file"
}

# Clock edges and settled levels
proc clock_wave {} {
    # rising edges at 25 ns + k x 50 ns with 0.2 ns edges
    set times {}
    set values {}
    for {set cycle 0} {$cycle < 10} {incr cycle} {
        set base [expr {$cycle * 50e-9}]
        foreach {offset value} {0 0 24.9e-9 0 25.1e-9 1.2 49.9e-9 1.2} {
            lappend times [expr {$base + $offset}]
            lappend values $value
        }
    }
    return [list $times $values]
}
test rising_edges_at_mid_swing {
    lassign [clock_wave] times values
    set edges [measure::rising_edges $times $values 0.6]
    near [lindex $edges 0] 25e-9 1e-12
    near [lindex $edges 3] 175e-9 1e-12
    if {[llength $edges] != 10} { error "got [llength $edges] edges" }
}
test array_edge_is_second_after_change {
    lassign [clock_wave] times values
    set edges [measure::rising_edges $times $values 0.6]
    near [measure::array_edge $edges 100e-9] 175e-9 1e-12
    near [measure::array_edge $edges 0.0] 75e-9 1e-12
}
test settled_levels_follow_schedule {
    lassign [clock_wave] times values
    set edges [measure::rising_edges $times $values 0.6]
    # output takes each code at its array edge and holds it
    set schedule {0.0 0 100e-9 1023 200e-9 512 300e-9 1}
    set out_times {0 175e-9 175.1e-9 275e-9 275.1e-9 375e-9 375.1e-9 499e-9}
    set out_values {0.2 0.2 0.8 0.8 0.5 0.5 0.21 0.21}
    set levels [measure::settled_levels $schedule $edges $out_times $out_values 1e-9]
    set codes {}
    set values {}
    foreach {code start level} $levels { lappend codes $code; lappend values $level }
    if {$codes ne {0 1023 512}} { error "codes $codes" }
    near [lindex $values 0] 0.2 1e-9
    near [lindex $values 1] 0.8 1e-9
    near [lindex $values 2] 0.5 1e-9
}

# Noise
test spectrum_rms_of_white_density {
    # 10 nV/rtHz from 1 kHz to 10 MHz is 31.62 uV
    set frequencies {}
    set density {}
    for {set point 0} {$point <= 400} {incr point} {
        lappend frequencies [expr {1e3 * pow(10, $point / 100.0)}]
        lappend density 10e-9
    }
    near [measure::spectrum_rms $frequencies $density 1e3 10e6] [expr {10e-9 * sqrt(10e6 - 1e3)}] 0.01e-6
}
test spectrum_rms_of_band_edge {
    # density 20 nV/rtHz up to 1 MHz and none above
    set frequencies {1e3 1e6 1.0001e6 10e6}
    set density {20e-9 20e-9 0 0}
    near [measure::spectrum_rms $frequencies $density 1e3 10e6] [expr {20e-9 * sqrt(1e6 - 1e3)}] 0.05e-6
}
test ktc_of_one_picofarad {
    near [measure::ktc_noise 300.0 1e-12] 64.36e-6 0.05e-6
    near [measure::ktc_noise 358.15 1.5e-12] 57.42e-6 0.05e-6
}
test ktc_rejects_zero_capacitance {
    fails {measure::ktc_noise 300.0 0} "positive"
}

# Decoded drive schedules
test drive_decodes_codes_and_reset {
    set schedule [measure::read_drive [file join $cases drive_good.vec]]
    # 0 in reset, 0, 2 units and 63, 2 units and 1
    if {$schedule ne {0 0 1 2e-07 0 0 3e-07 191 0 4e-07 129 0}} {
        error "got $schedule"
    }
    if {[measure::open_codes $schedule] ne {2e-07 0 3e-07 191 4e-07 129}} {
        error "open codes [measure::open_codes $schedule]"
    }
}
test drive_thermometer_gap_fails {
    fails {measure::read_drive [file join $cases drive_gap.vec]} "gap"
}
test drive_short_row_fails {
    fails {measure::read_drive [file join $cases drive_short_row.vec]} "expected 24"
}
test drive_code_file_is_refused {
    fails {measure::read_drive [file join $cases codes_good.vec]} "expected 24"
}
test levels_sample_before_next_start {
    set starts {100e-9 5 200e-9 6 300e-9 7}
    set times {0 199e-9 200.5e-9 299e-9 300.5e-9 400e-9}
    set values {0.1 0.1 0.2 0.2 0.3 0.3}
    set levels [measure::levels $starts $times $values 1e-9]
    if {[llength $levels] != 6} { error "got $levels" }
    near [lindex $levels 2] 0.1 1e-9
    near [lindex $levels 5] 0.2 1e-9
    if {[lindex $levels 3] != 6} { error "code [lindex $levels 3]" }
}

finish
