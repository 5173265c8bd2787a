# Spectrum tests
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib spectrum.tcl]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]
set pi [expr {acos(-1.0)}]

# Build a record from tones given as cycles, amplitude and phase
proc tones {count components {offset 0.0}} {
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set value $offset
        foreach {cycles amplitude phase} $components {
            set value [expr {$value + $amplitude * cos(2.0 * $::pi * $cycles * $index / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# Records
test record_reads_values {
    set values [spectrum::read_record [file join $cases spectrum_record_good.txt]]
    near [llength $values] 4 0
    near [lindex $values 1] 0.7995847584 1e-12
}
test record_missing_fails {
    fails {spectrum::read_record [file join $cases no_such_record.txt]} "no record"
}
test record_garbled_fails {
    fails {spectrum::read_record [file join $cases spectrum_record_garbled.txt]} "no number"
}
test record_short_row_fails {
    fails {spectrum::read_record [file join $cases spectrum_record_short_row.txt]} "fields"
}

# Transform
test fft_of_tone_lands_on_its_bin {
    set powers [spectrum::power [tones 64 {5 0.5 0.3} 0.25]]
    # a 0.5 V tone holds 0.125 V^2, the 0.25 V offset 0.0625 V^2
    near [lindex $powers 5] 0.125 1e-12
    near [lindex $powers 0] 0.0625 1e-12
    near [lindex $powers 6] 0.0 1e-12
}
test fft_nyquist_bin_is_one_sided {
    set samples {}
    for {set index 0} {$index < 16} {incr index} { lappend samples [expr {$index % 2 ? -0.5 : 0.5}] }
    near [lindex [spectrum::power $samples] 8] 0.25 1e-12
}
test fft_wrong_length_fails {
    fails {spectrum::fft [lrepeat 12 0.0] [lrepeat 12 0.0]} "not a power of two"
}

# SFDR
test sfdr_of_third_harmonic {
    # 1 V tone with 1 mV at its third harmonic, 60 dBc
    set result [spectrum::sfdr [tones 4096 {205 1.0 0.4 615 1e-3 1.1} 0.5] 205]
    near [dict get $result sfdr_dbc] 60.0 1e-6
    near [dict get $result spur_bin] 615 0
    near [dict get $result tone_amplitude] 1.0 1e-9
    near [dict get $result spur_amplitude] 1e-3 1e-12
}
test sfdr_worst_spur_below_tone {
    # 2 mV on bin 7 beats 1 mV on bin 100
    set result [spectrum::sfdr [tones 256 {41 1.0 0.0 7 2e-3 0.5 100 1e-3 0.2}] 41]
    near [dict get $result spur_bin] 7 0
    near [dict get $result sfdr_dbc] [expr {20.0 * log10(500.0)}] 1e-6
}
test sfdr_worst_spur_above_tone {
    set result [spectrum::sfdr [tones 256 {41 1.0 0.0 7 1e-3 0.5 100 2e-3 0.2}] 41]
    near [dict get $result spur_bin] 100 0
    near [dict get $result sfdr_dbc] [expr {20.0 * log10(500.0)}] 1e-6
}
test sfdr_spur_at_nyquist {
    # alternating 10 mV carries 1e-4 V^2 against 0.5 V^2 of the tone
    set samples [tones 256 {41 1.0 0.0 128 1e-2 0.0}]
    set result [spectrum::sfdr $samples 41]
    near [dict get $result spur_bin] 128 0
    near [dict get $result sfdr_dbc] [expr {10.0 * log10(0.5 / 1e-4)}] 1e-6
}
test sfdr_not_coherent_fails {
    fails {spectrum::sfdr [tones 4096 {205.5 1.0 0.0}] 205} "not coherent"
}
test sfdr_wrong_length_fails {
    fails {spectrum::sfdr [tones 4000 {205 1.0 0.0 615 1e-3 0.0}] 205} "power of two"
}
test sfdr_tone_off_its_bin_fails {
    fails {spectrum::sfdr [tones 256 {41 1e-3 0.0 60 1.0 0.0}] 41} "larger than the tone"
}
test sfdr_garbled_value_fails {
    set samples [tones 64 {5 1.0 0.0 9 1e-3 0.0}]
    lset samples 10 nan
    fails {spectrum::sfdr $samples 5} "no number"
}

finish
