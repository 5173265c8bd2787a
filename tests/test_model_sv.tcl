# Real-number model tests
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]

set folder [file join $root build tests model_sv]
file delete -force $folder
file mkdir $folder
set vvp [file join $folder model.vvp]

# Write a parameter file from a dict
proc write_parameters {name parameters} {
    set path [file join $::folder $name.params]
    set channel [open $path w]
    dict for {key value} $parameters { puts $channel "$key $value" }
    close $channel
    return $path
}

# An exactly binary array: 100 fF units, Catt = 800/7 fF and no parasitics, so g = 1
proc ideal {} {
    set parameters [dict create cap_att1 [expr {800e-15 / 7}] cap_att2 [expr {800e-15 / 7}] cap_cross 0 \
        cap_top 0 cap_va1 0 cap_va2 100e-15 vref 0.6 vbot_tap [expr {1.0 / 3.0}] pedestal -1e-3 \
        ref_dip 0 ref_wake_tau 10e-9 buf_gain 1 buf_offset 0]
    for {set unit 0} {$unit < 15} {incr unit} {
        dict set parameters cap_therm$unit 100e-15
        dict set parameters plate_therm$unit 0
    }
    foreach group {mid lsb} {
        foreach bit {0 1 2} {
            dict set parameters cap_$group$bit [expr {100e-15 * (1 << $bit)}]
            dict set parameters plate_$group$bit 0
        }
    }
    return $parameters
}

# Run the model on stimulus rows and return its samples
proc run {name parameters rows} {
    set stimulus [file join $::folder $name.stimulus]
    set channel [open $stimulus w]
    puts $channel [join $rows \n]
    close $channel
    set samples [file join $::folder $name.samples]
    file delete $samples
    exec vvp -n $::vvp +sulca_params=$parameters +stimulus=$stimulus +samples=$samples
    set channel [open $samples r]
    set values [lmap line [split [string trim [read $channel]] \n] { lindex $line 1 }]
    close $channel
    return $values
}

# Rows that wake the model, open the reset and hold each code 500 ns
proc hold_codes {codes} {
    set rows {"drive 100 1 1 0 0 0" "drive 4100 1 0 0 0 0"}
    set time 4200.0
    foreach code $codes {
        lappend rows [format "drive %.1f 1 0 %d %d %d" $time [expr {(1 << ($code >> 6)) - 1}] [expr {($code >> 3) & 7}] [expr {$code & 7}]]
        set time [expr {$time + 500.0}]
        lappend rows [format "sample %.1f" [expr {$time - 0.01}]]
    }
    return $rows
}

puts "compiling the model"
exec iverilog -g2012 -Wall -o $vvp [file join $root model sulca_model.sv] [file join $root model sulca_model_tb.sv]

test ideal_array_levels {
    set levels [run ideal [write_parameters ideal [ideal]] [hold_codes {0 1 8 64 511 512 1023}]]
    foreach code {0 1 8 64 511 512 1023} level $levels {
        near $level [expr {0.2 - 1e-3 + 0.6 * $code / 1024.0}] 1e-8
    }
}
test buffer_table_adds_its_offset {
    set parameters [ideal]
    dict set parameters buf_points 2
    dict set parameters buf_in0 0.0
    dict set parameters buf_out0 0.01
    dict set parameters buf_in1 1.0
    dict set parameters buf_out1 1.02
    set levels [run table [write_parameters table $parameters] [hold_codes {0 1023}]]
    set vtop [expr {0.2 - 1e-3 + 0.6 * 1023 / 1024.0}]
    near [lindex $levels 1] [expr {0.01 + 1.01 * $vtop}] 1e-8
}
test weaker_third_thermometer_unit {
    set parameters [ideal]
    dict set parameters cap_therm2 99e-15
    set levels [run weaker [write_parameters weaker $parameters] [hold_codes {128 192}]]
    # the total falls by 1 fF, and unit 2 weighs 99/1599 of VREF
    set step [expr {[lindex $levels 1] - [lindex $levels 0]}]
    near $step [expr {0.6 * 99.0 / 1599.0}] 1e-8
}
test reference_dip_after_midscale_step {
    set parameters [ideal]
    dict set parameters ref_dip 1e10
    dict set parameters ref_tau 5e-9
    dict set parameters buf_tau 0.01e-9
    dict set parameters buf_slew_rise 1e12
    dict set parameters buf_slew_fall 1e12
    set rows [list "drive 100 1 1 0 0 0" "drive 4100 1 0 0 0 0" "drive 4200 1 0 255 0 0" "sample 4205" "sample 4399"]
    lassign [run dip [write_parameters dip $parameters] $rows] early late
    # 0.24 pC from VREF makes a 2.4 mV dip, and vtop sees half of it, 1/e of that after 5 ns.
    # The model ticks every 0.5 ns below 10 mV of error, so the sample can be 0.5 ns old.
    near $late [expr {0.2 - 1e-3 + 0.3}] 1e-8
    near [expr {$late - $early}] [expr {0.5 * 2.4e-3 / exp(1.0)}] 0.06e-3
}
test asleep_output_is_ground {
    set rows [list "drive 100 0 1 0 0 0" "drive 200 0 1 32767 7 7" "sample 300"]
    near [lindex [run asleep [write_parameters asleep [ideal]] $rows] 0] 0.0 0.0
}
test unknown_parameter_fails {
    set parameters [ideal]
    dict set parameters cap_thermal 1e-15
    fails {run unknown [write_parameters unknown $parameters] [hold_codes {0}]} "names no parameter"
}
test garbled_parameter_fails {
    set path [file join $folder garbled.params]
    set channel [open $path w]
    puts $channel "cap_att1 1e-13 7"
    close $channel
    fails {run garbled $path [hold_codes {0}]} "is not 'name value'"
}
test missing_parameter_file_fails {
    fails {run missing [file join $folder no_such.params] [hold_codes {0}]} "cannot open"
}

finish
