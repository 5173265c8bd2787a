# Bench figure tests
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
source [file join $root tests harness.tcl]

set pi [expr {acos(-1.0)}]
set lsb [expr {0.6 / 1024.0}]
set env(SIGNOFF_VDD) 1.2
set env(SIGNOFF_VDDH) 3.3
set env(SIGNOFF_TEMP) 25

# Make an empty scratch folder
proc scratch {name} {
    set folder [file join [pwd] build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Write a wrdata-style table
proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join $names {  }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.12e $value}] {  }]"
    }
    close $channel
}

# Run the figure script and return its figures as a dict
proc figures {bench folder} {
    set output [exec tclsh [file join $::root sim figures.tcl] $bench $folder]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Ideal output level of a code
proc ideal {code} {
    return [expr {0.2 + $code * 0.6 / 1024.0}]
}

# Function: levels follow the array edge, one code off the line
test function_finds_a_bowed_code {
    set folder [scratch function]
    set schedule [measure::read_codes [file join $::root sim stimuli function.vec]]
    # clock rising at 25 ns + k x 50 ns; each code reaches the array on the second edge after it
    set changes {}
    foreach {time code} $schedule {
        set edge [expr {ceil(($time - 25e-9) / 50e-9 + 1e-6) * 50e-9 + 25e-9}]
        if {$edge <= $time} { set edge [expr {$edge + 50e-9}] }
        lappend changes [expr {$edge + 50e-9}] $code
    }
    set rows {}
    for {set step 0} {$step <= 6700} {incr step} {
        set time [expr {$step * 1e-9}]
        set phase [expr {fmod($time - 25e-9 + 50e-9, 50e-9)}]
        set clock [expr {$phase < 25e-9 ? 1.2 : 0.0}]
        set code 0
        foreach {start value} $changes {
            if {$time >= $start} { set code $value }
        }
        set level [ideal $code]
        if {$code == 682} { set level [expr {$level + 1.5 * $::lsb}] }
        lappend rows [list $time $level $clock]
    }
    write_table [file join $folder function.dat] {time v(out) v(clk)} $rows
    set result [figures function $folder]
    near [dict get $result line_error_lsb] 1.5 0.01
    near [dict get $result level_error_mv] [expr {1.5e3 * $::lsb}] 0.01
    near [dict get $result code0_mv] 200.0 0.01
    near [dict get $result code1023_mv] [expr {1e3 * [ideal 1023]}] 0.01
}

# Carry DNL: one carry off by a known step
proc carry_table {path drive column carry step} {
    set starts [measure::open_codes [measure::read_drive [file join $::root sim stimuli $drive.vec]]]
    set rows {}
    for {set point 0} {$point <= 3650} {incr point} {
        set time [expr {$point * 1e-9}]
        set code 0
        foreach {start value} $starts {
            if {$time >= $start} { set code $value }
        }
        set level [ideal $code]
        if {$code >= $carry} { set level [expr {$level + $step * $::lsb}] }
        lappend rows [list $time $level]
    }
    write_table $path [list time $column] $rows
}
test dnl_reports_the_wide_carry {
    set folder [scratch dnl]
    carry_table [file join $folder dnl.dat] dnl v(out) 320 0.3
    set result [figures dnl $folder]
    near [dict get $result carry_dnl_lsb] 0.3 0.01
    near [dict get $result carry5_lsb] 0.3 0.01
    near [dict get $result carry6_lsb] 0.0 0.01
}
proc ends_table {path early late} {
    set starts [measure::open_codes [measure::read_drive [file join $::root sim stimuli dnl.vec]]]
    set rows {}
    for {set point 0} {$point <= 3650} {incr point} {
        set time [expr {$point * 1e-9}]
        set code 0
        foreach {start value} $starts {
            if {$time >= $start} { set code $value }
        }
        set level [ideal $code]
        if {$code == 0} { set level [expr {$level + $early}] }
        if {$code == 1023} { set level [expr {$level + $late}] }
        lappend rows [list $time $level]
    }
    write_table $path {time v(out)} $rows
}
test dnl_level_error_takes_the_worse_end {
    set folder [scratch dnl_ends]
    ends_table [file join $folder dnl.dat] 3e-3 -5e-3
    near [dict get [figures dnl $folder] level_error_mv] 5.0 0.001
    ends_table [file join $folder dnl.dat] -7e-3 2e-3
    near [dict get [figures dnl $folder] level_error_mv] 7.0 0.001
}
test dnl_level_error_of_ideal_levels_is_zero {
    set folder [scratch dnl_ideal]
    ends_table [file join $folder dnl.dat] 0.0 0.0
    near [dict get [figures dnl $folder] level_error_mv] 0.0 0.001
}
test carry_reads_the_top_plate {
    set folder [scratch carry]
    carry_table [file join $folder carry.dat] carry v(vtop) 640 -0.2
    set result [figures carry $folder]
    near [dict get $result carry_dnl_lsb] 0.2 0.01
    near [dict get $result carry10_lsb] -0.2 0.01
    near [dict get $result carry9_lsb] 0.0 0.01
}
test carry_without_top_plate_fails {
    set folder [scratch carry_output]
    carry_table [file join $folder carry.dat] carry v(out) 640 -0.2
    fails {figures carry $folder} "v(vtop)"
}

# Spur: a known tone in each code window
proc spur_table {folder early late} {
    set rows {}
    for {set step 0} {$step <= 47500} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set amplitude [expr {$time < 2.5e-6 ? $early : $late}]
        lappend rows [list $time [expr {0.5 + $amplitude * sin(2 * $::pi * 5e6 * $time)}]]
    }
    write_table [file join $folder spur12.dat] {time v(out)} $rows
}
test spur_takes_the_larger_window {
    set folder [scratch spur]
    spur_table $folder 0.2e-3 0.1e-3
    set result [figures spur12 $folder]
    near [dict get $result spur_mv] 0.2 0.002
    near [dict get $result spur_code1023_mv] 0.1 0.002
}

# Spur: tones of 2 uV and 1 uV on the code levels, in 5 ns steps with a short last one at 4.6 us
proc spur_grid_table {folder} {
    set rows {}
    set time 0.0
    while {$time < 4.6e-6} {
        set level [expr {$time < 2.5e-6 ? [ideal 512] : [ideal 1023]}]
        set amplitude [expr {$time < 2.5e-6 ? 2e-6 : 1e-6}]
        lappend rows [list $time [expr {$level + $amplitude * sin(2 * $::pi * 5e6 * $time)}]]
        set time [expr {$time + 5.0017e-9}]
    }
    lappend rows [list 4.6e-6 [expr {[ideal 1023] + 1e-6 * sin(2 * $::pi * 5e6 * 4.6e-6)}]]
    write_table [file join $folder spur12.dat] {time v(out)} $rows
}
test spur_ignores_the_level_on_an_uneven_grid {
    set folder [scratch spur_grid]
    spur_grid_table $folder
    set result [figures spur12 $folder]
    near [dict get $result spur_code512_mv] 0.002 0.00002
    near [dict get $result spur_code1023_mv] 0.001 0.00002
    near [dict get $result spur_mv] 0.002 0.00002
}

# Settle: exponential steps from each vector edge, rising and falling time constants
proc settle_table {folder rising falling {gain 1.0}} {
    set starts [measure::open_codes [measure::read_drive [file join $::root sim stimuli settle.vec]]]
    set rows {}
    for {set step 0} {$step <= 17500} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set level [ideal 0]
        set previous [ideal 0]
        foreach {start code} $starts {
            if {$time >= $start} {
                set target [expr {[ideal 0] + $gain * ([ideal $code] - [ideal 0])}]
                set tau [expr {$target > $previous ? $rising : $falling}]
                set level [expr {$target + ($previous - $target) * exp(-($time - $start) / $tau)}]
                set previous $target
            }
        }
        lappend rows [list $time $level 0.6]
    }
    write_table [file join $folder settle.dat] {time v(out) v(xdac.vref)} $rows
}
test settle_measures_from_the_vector_edge {
    set folder [scratch settle]
    settle_table $folder 3e-9 3e-9
    set result [figures settle $folder]
    # a full-scale step of 1023 LSB falls to 0.5 LSB after tau x ln(2046)
    near [dict get $result settle_ns] [expr {3.0 * log(2046.0)}] 0.2
    near [dict get $result mid_up_ns] [expr {3.0 * log(1024.0)}] 0.2
    # 20 % to 80 % of an exponential step takes tau x ln(4)
    near [dict get $result slew_v_per_us] [expr {0.6 * 1023 * $::lsb / (3e-3 * log(4.0))}] 0.5
}

# Power: constant rail currents and a logic report
proc power_table {folder} {
    set rows {}
    for {set step 0} {$step <= 135} {incr step} {
        lappend rows [list [expr {$step * 10e-9}] -1e-3 -0.5e-3]
    }
    write_table [file join $folder power.dat] {time i(vsupply12) i(vsupply33)} $rows
}
proc logic_report {folder text} {
    set channel [open [file join $folder logic_power.log] w]
    puts $channel $text
    close $channel
}
test power_weights_each_rail_by_its_supply {
    set folder [scratch power]
    power_table $folder
    logic_report $folder "Total 1.0e-5\nlogic_power_w = 2.5e-5"
    set result [figures power $folder]
    near [dict get $result active_mw] [expr {1.2 + 1.65 + 0.025}] 0.0001
    near [dict get $result logic_uw] 25.0 0.001
}
test power_fails_without_a_logic_report {
    set folder [scratch power]
    power_table $folder
    fails {figures power $folder} "no logic power report"
}
test power_fails_on_a_garbled_logic_report {
    set folder [scratch power]
    power_table $folder
    logic_report $folder "logic_power_w = 2.5e-5x"
    fails {figures power $folder} "not a positive number"
}
test power_fails_on_two_logic_figures {
    set folder [scratch power]
    power_table $folder
    logic_report $folder "logic_power_w = 2.5e-5\nlogic_power_w = 3.5e-5"
    fails {figures power $folder} "expected 1"
}

# Drift: a known ramp and known switch currents
test drift_reports_change_and_weighted_current {
    set folder [scratch drift]
    set rows {}
    for {set step 0} {$step <= 1100} {incr step} {
        set time [expr {$step * 10e-9}]
        # 0.3 mV in 10 us is 0.512 LSB; 8 pA, 16 pA and 64 pA weigh 8 + 2 + 1 pA
        lappend rows [list $time [expr {0.8 - 30.0 * $time}] [expr {0.8 - 30.0 * $time}] 8e-12 16e-12 64e-12]
    }
    write_table [file join $folder drift.dat] {time v(out) v(xdac.vtop) reset_vtop reset_va1 reset_va2} $rows
    set result [figures drift $folder]
    near [dict get $result drift_lsb] [expr {0.3e-3 / $::lsb}] 0.001
    near [dict get $result off_pa] 11.0 0.01
    near [dict get $result vtop_slope_v_per_s] -30.0 0.01
}

test drift_fails_on_a_dead_output {
    set folder [scratch drift_dead]
    set rows {}
    for {set step 0} {$step <= 1100} {incr step} {
        lappend rows [list [expr {$step * 10e-9}] 0.2 0.2 8e-12 16e-12 64e-12]
    }
    write_table [file join $folder drift.dat] {time v(out) v(xdac.vtop) reset_vtop reset_va1 reset_va2} $rows
    fails {figures drift $folder} "out at 0.60 us is 0.2 V"
}
test drift_fails_when_the_level_leaves_its_code {
    set folder [scratch drift_fall]
    set rows {}
    for {set step 0} {$step <= 1100} {incr step} {
        set time [expr {$step * 10e-9}]
        # falls 10 mV/us, so it leaves the 30 mV band before the end of the window
        lappend rows [list $time [expr {0.8 - 1e4 * $time}] 0.8 8e-12 16e-12 64e-12]
    }
    write_table [file join $folder drift.dat] {time v(out) v(xdac.vtop) reset_vtop reset_va1 reset_va2} $rows
    fails {figures drift $folder} "out at 10.60 us"
}

# Spur: the larger tone in the second window
test spur_takes_the_larger_window_when_late {
    set folder [scratch spur_late]
    spur_table $folder 0.1e-3 0.25e-3
    set result [figures spur12 $folder]
    near [dict get $result spur_mv] 0.25 0.002
    near [dict get $result spur_code512_mv] 0.1 0.002
}

test settle_takes_the_slower_direction {
    set folder [scratch settle_fall]
    settle_table $folder 2e-9 4e-9
    set result [figures settle $folder]
    near [dict get $result settle_ns] [expr {4.0 * log(2046.0)}] 0.2
    near [dict get $result rise_ns] [expr {2.0 * log(2046.0)}] 0.2
    near [dict get $result slew_v_per_us] [expr {0.6 * 1023 * $::lsb / (4e-3 * log(4.0))}] 0.5
    set folder [scratch settle_rise]
    settle_table $folder 4e-9 2e-9
    set result [figures settle $folder]
    near [dict get $result settle_ns] [expr {4.0 * log(2046.0)}] 0.2
    near [dict get $result fall_ns] [expr {2.0 * log(2046.0)}] 0.2
    near [dict get $result slew_v_per_us] [expr {0.6 * 1023 * $::lsb / (4e-3 * log(4.0))}] 0.5
}

test settle_fails_on_a_dead_output {
    set folder [scratch settle_dead]
    settle_table $folder 3e-9 3e-9 0.0
    fails {figures settle $folder} "settle step 0 to 1023"
}
test settle_fails_on_half_the_swing {
    set folder [scratch settle_half]
    settle_table $folder 3e-9 3e-9 0.5
    fails {figures settle $folder} "of its nominal"
}
test settle_passes_a_small_gain_error {
    set folder [scratch settle_gain]
    settle_table $folder 3e-9 3e-9 0.95
    set result [figures settle $folder]
    near [dict get $result settle_ns] [expr {3.0 * log(2046.0 * 0.95)}] 0.2
}

# Stability: the worse output loop in either position
proc loop_table {folder low_pole high_pole {low_scale 1.0} {high_scale 1.0}} {
    # each loop is scale x 60 MHz / (jf (1 + jf / pole)) and the reference loop has a far pole
    set rows {}
    for {set point 0} {$point <= 600} {incr point} {
        set f [expr {1e3 * pow(10, $point / 100.0)}]
        set row [list $f]
        foreach pole [list 1e12 $low_pole $high_pole] scale [list 1.0 $low_scale $high_scale] {
            set x [expr {$f / 60e6}]
            set y [expr {$f / $pole}]
            # 1 / (j x (1 + j y)) = (-y - j) / (x (1 + y^2))
            lappend row [expr {-$scale * $y / ($x * (1 + $y * $y))}] [expr {-$scale / ($x * (1 + $y * $y))}]
        }
        lappend rows $row
    }
    write_table [file join $folder loop.dat] {frequency ref_re ref_im low_re low_im high_re high_im} $rows
}
test stability_takes_the_worse_output_loop {
    # a second pole at fu gives 51.83 deg, one at 2 fu gives 65.5 deg
    set folder [scratch loop_low]
    loop_table $folder 60e6 120e6
    set result [figures stability $folder]
    near [dict get $result outbuf_pm_deg] 51.83 0.3
    near [dict get $result refbuf_pm_deg] 90.0 0.3
    set folder [scratch loop_high]
    loop_table $folder 120e6 60e6
    set result [figures stability $folder]
    near [dict get $result outbuf_pm_deg] 51.83 0.3
}

test stability_gain_at_each_end {
    # 60 MHz / 1 kHz is 95.56 dB, and a tenth of the loop is 20 dB less
    set folder [scratch loop_gain_low]
    loop_table $folder 120e6 120e6 0.1 1.0
    set result [figures stability $folder]
    near [dict get $result outbuf_gain_low_db] 75.56 0.05
    near [dict get $result outbuf_gain_high_db] 95.56 0.05
    set folder [scratch loop_gain_high]
    loop_table $folder 120e6 120e6 1.0 0.1
    set result [figures stability $folder]
    near [dict get $result outbuf_gain_low_db] 95.56 0.05
    near [dict get $result outbuf_gain_high_db] 75.56 0.05
}

# Start-up: the slower of the ramp and the release, on either sensed current
proc startup_table {folder ramp release} {
    set rows {}
    for {set step 0} {$step <= 7000} {incr step} {
        set time [expr {$step * 1e-9}]
        if {$time < 3e-6} {
            set current [expr {-10e-6 * (1 - exp(-$time / $ramp))}]
        } elseif {$time < 5e-6} {
            set current 0.0
        } else {
            set current [expr {-10e-6 * (1 - exp(-($time - 5e-6) / $release))}]
        }
        lappend rows [list $time $current $current]
    }
    write_table [file join $folder startup.dat] {time i(vsense_out) i(vsense_ref)} $rows
}
test startup_takes_the_slower_event {
    # 5 % of final after tau x ln(20)
    set folder [scratch startup_ramp]
    startup_table $folder 100e-9 50e-9
    near [dict get [figures startup $folder] start_us] [expr {0.1 * log(20.0)}] 0.003
    set folder [scratch startup_release]
    startup_table $folder 50e-9 100e-9
    near [dict get [figures startup $folder] start_us] [expr {0.1 * log(20.0)}] 0.003
}

# Wake-up: release at 0.5 us, reset open at 4.65 us, line reset, asleep again at 6.6 us
proc wakeup_table {folder early late {vref_tau 50e-9}} {
    set rows {}
    for {set step 0} {$step <= 750} {incr step} {
        set time [expr {$step * 10e-9}]
        if {$time < 4.65e-6} {
            set out 0.2
        } elseif {$time < 5.8e-6} {
            set out $early
        } else {
            set out $late
        }
        set arst [expr {$time < 4.65e-6 || ($time > 5.7e-6 && $time < 5.8e-6) || $time > 6.6e-6 ? 1.2 : 0.0}]
        set vbot [expr {$time < 5e-6 ? 0.2015 : 0.2}]
        set vref [expr {$time < 6.6e-6 ? 0.618 : 0.618 * exp(-($time - 6.6e-6) / $vref_tau)}]
        # 1 mA on vdd33 until 7.0 us, then 1 nA on vdd12 and 2 nA on vdd33
        set current12 -1e-9
        set current33 [expr {$time < 7.0e-6 ? -1e-3 : -2e-9}]
        lappend rows [list $time $out 0.0 $arst $vbot $vref $current12 $current33]
    }
    write_table [file join $folder wakeup.dat] {time v(out) v(clk) v(arst) v(xdac.vbot) v(xdac.vref) i(vsupply12) i(vsupply33)} $rows
}
test wakeup_compares_release_and_line_reset {
    set folder [scratch wakeup]
    wakeup_table $folder [expr {[ideal 1023] - 0.3 * $::lsb}] [ideal 1023]
    set result [figures wakeup $folder]
    near [dict get $result error_lsb] 0.3 0.001
    near [dict get $result vbot_error_mv] 1.5 0.001
    near [dict get $result sleep_ua] 0.003 1e-6
    wakeup_table $folder [ideal 1023] [expr {[ideal 1023] - 0.6 * $::lsb}]
    near [dict get [figures wakeup $folder] error_lsb] 0.6 0.001
}
test wakeup_fails_on_a_dead_output {
    set folder [scratch wakeup_dead]
    wakeup_table $folder 0.0 0.0
    fails {figures wakeup $folder} "out at 5.50 us is 0 V"
}
test wakeup_checks_each_sample {
    set folder [scratch wakeup_one]
    wakeup_table $folder 0.5 [ideal 1023]
    fails {figures wakeup $folder} "out at 5.50 us is 0.5 V"
    wakeup_table $folder [ideal 1023] 0.5
    fails {figures wakeup $folder} "out at 6.50 us is 0.5 V"
}
test wakeup_fails_before_vref_has_discharged {
    set folder [scratch wakeup_vref]
    wakeup_table $folder [ideal 1023] [ideal 1023] 1e-6
    fails {figures wakeup $folder} "VREF asleep"
}

# Sequencing, vdd33 first: rails, a current in each window, a gate dip and an out spike
proc seq33_table {folder {vdd12_early 0}} {
    set rows {}
    for {set step 0} {$step <= 3200} {incr step} {
        set time [expr {$step * 10e-9}]
        set vdd33 [expr {$time < 10e-6 ? 3.3 * $time / 10e-6 : 3.3}]
        set ramp_start [expr {$vdd12_early ? 17e-6 : 20e-6}]
        set vdd12 [expr {$time < $ramp_start ? 0.0 : min(1.2, 1.2 * ($time - $ramp_start) / 2e-6)}]
        # 10 uA while vdd33 ramps, 1 uA alone, 3 uA at 21 us, 0.5 uA asleep
        if {$time < 10e-6} {
            set current -10e-6
        } elseif {$time < 20e-6} {
            set current -1e-6
        } elseif {abs($time - 21e-6) < 5e-9} {
            set current -3e-6
        } elseif {$time < 22e-6} {
            set current -1e-6
        } else {
            set current -0.5e-6
        }
        set gate [expr {abs($time - 20.5e-6) < 5e-9 ? $vdd33 - 0.4 : $vdd33 - 0.1}]
        set out [expr {abs($time - 23e-6) < 5e-9 ? 5e-3 : 1e-3}]
        lappend rows [list $time $current $vdd33 $vdd12 $gate $out]
    }
    write_table [file join $folder seq33.dat] {time i(vsupply33) v(vdd33) v(vdd12) v(xdac.xcore.xreset_rg) v(out)} $rows
}
test seq33_reads_each_window {
    set folder [scratch seq33]
    seq33_table $folder
    set result [figures seq33 $folder]
    near [dict get $result off33_ua] 1.0 0.001
    near [dict get $result asleep33_ua] 0.5 0.001
    near [dict get $result ramp33_peak_ua] 3.0 0.001
    near [dict get $result reset_gate_drop_v] 0.4 0.001
    near [dict get $result out_peak_mv] 5.0 0.001
}
test seq33_fails_when_vdd12_is_not_at_0 {
    set folder [scratch seq33_early]
    seq33_table $folder 1
    fails {figures seq33 $folder} "vdd12 before its ramp"
}
test seq33_fails_without_the_reset_gate {
    set folder [scratch seq33_gate]
    write_table [file join $folder seq33.dat] {time i(vsupply33) v(vdd33) v(vdd12) v(out)} {{0 0 0 0 0} {32e-6 0 3.3 1.2 0}}
    fails {figures seq33 $folder} "no column v(xdac.xcore.xreset_rg)"
}

# Sequencing, vdd12 first: level after release against the level after the line reset
proc seq12_table {folder early late {asleep 1.2}} {
    set rows {}
    for {set step 0} {$step <= 1305} {incr step} {
        set time [expr {$step * 10e-9}]
        set vdd33 [expr {$time < 2.5e-6 ? 0.0 : min(3.3, 3.3 * ($time - 2.5e-6) / 3e-6)}]
        if {$time < 11e-6} {
            set out 0.0
        } elseif {$time < 12.4e-6} {
            set out $early
        } else {
            set out $late
        }
        set current [expr {$time < 7.2e-6 ? -2e-9 : -2e-3}]
        set arst [expr {$time < 11e-6 ? $asleep : 0.0}]
        set aen [expr {$time < 7.2e-6 ? 1.2 - $asleep : 1.2}]
        lappend rows [list $time $out $vdd33 $arst $aen $current]
    }
    write_table [file join $folder seq12.dat] {time v(out) v(vdd33) v(arst) v(aen) i(vsupply33)} $rows
}
test seq12_compares_release_and_line_reset {
    set folder [scratch seq12]
    seq12_table $folder [expr {[ideal 1023] - 0.3 * $::lsb}] [ideal 1023]
    set result [figures seq12 $folder]
    near [dict get $result error_lsb] 0.3 0.001
    near [dict get $result asleep33_ua] 0.002 1e-6
    seq12_table $folder [expr {[ideal 1023] + 0.7 * $::lsb}] [ideal 1023]
    near [dict get [figures seq12 $folder] error_lsb] 0.7 0.001
}
test seq12_fails_when_the_logic_never_sleeps {
    set folder [scratch seq12_awake]
    seq12_table $folder [ideal 1023] [ideal 1023] 0.0
    fails {figures seq12 $folder} "arst as vdd33 ramps is 0 V"
}
test seq12_fails_on_a_dead_output {
    set folder [scratch seq12_dead]
    seq12_table $folder 0.0 0.0
    fails {figures seq12 $folder} "out at 12.00 us is 0 V"
}

# Missing or unknown input
test figures_fail_without_a_table {
    set folder [scratch empty]
    fails {figures dnl $folder} "no table"
}
test figures_fail_on_an_unknown_bench {
    fails {figures nothing [scratch unknown]} "unknown bench"
}

finish
