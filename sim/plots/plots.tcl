# SULCA datasheet curves
# Usage: tclsh sim/plots/plots.tcl RUN PLOTS OUT ?RECORDS?
# RUN is the folder that `signoff run signoff/sulca.toml` leaves (build/signoff/sulca),
# PLOTS holds the runs of `make plots`, OUT receives the PNG files, and RECORDS, when
# given, is the folder of `make model-linearity`, for the static INL and DNL.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib measure.tcl]
source [file join $root lib spectrum.tcl]

lassign $argv run plots out records
if {$out eq ""} {
    puts stderr "usage: tclsh sim/plots/plots.tcl RUN PLOTS OUT"
    exit 1
}

# Find one table of a run, or stop
proc table {args} {
    set path [file join {*}$args]
    if {![file isfile $path] || [file size $path] == 0} {
        error "plots: no table $path"
    }
    return $path
}

# Run gnuplot on a script
proc draw {name script} {
    global out
    set path [file join $out $name.png]
    puts "plots: writing $path"
    set header "set terminal pngcairo size 800,500 font 'DejaVu Sans,11'\nset output '$path'\nset grid\nset key top right\n"
    exec gnuplot << "$header$script" 2>@1
}

# Full-scale step at typical and at the slowest corner
proc step {} {
    global run
    set typical [table $run spec settle typical settle.dat]
    set slow [table $run spec settle slow_hot settle.dat]
    draw step "set title 'Full-scale step into 2 pF (extracted core)'
set xlabel 'time after the array edge (ns)'
set ylabel 'out (mV)'
set xrange \[-20:400\]
plot '$typical' skip 1 using ((\$1-0.7e-6)*1e9):(\$2*1e3) with lines lw 2 title 'typical', \\
     '$slow' skip 1 using ((\$1-0.7e-6)*1e9):(\$2*1e3) with lines lw 2 title 'slow\\_hot'"
}

# Settling tail of the rising step in LSB
proc tail {} {
    global run
    set lsb [expr {0.6 / 1024.0}]
    set lines {}
    foreach corner {typical slow_hot} {
        set path [table $run spec settle $corner settle.dat]
        set data [measure::read_table $path]
        set final [measure::value_at [measure::column $data time] [measure::column $data v(out)] 0.89e-6]
        lappend lines "'$path' skip 1 using ((\$1-0.7e-6)*1e9):((\$2-$final)/$lsb) with lines lw 2 title '[string map {_ \\_} $corner]'"
    }
    draw step_tail "set title 'Settling of the rising full-scale step (extracted core)'
set xlabel 'time after the array edge (ns)'
set ylabel 'out - final (LSB)'
set xrange \[0:60\]
set yrange \[-4:4\]
set arrow from 0,0.5 to 60,0.5 nohead dt 2
set arrow from 0,-0.5 to 60,-0.5 nohead dt 2
plot [join $lines {, }]"
}

# Output after a power-down release
proc wakeup {} {
    global run
    set typical [table $run spec wakeup typical wakeup.dat]
    set cold [table $run spec wakeup slow_cold wakeup.dat]
    draw wakeup "set title 'Wake-up at code 1023 (extracted core)'
set xlabel 'time (us)'
set ylabel 'out (mV)'
set y2label 'arst (V)'
set y2tics
set key top left
plot '$typical' skip 1 using (\$1*1e6):(\$2*1e3) with lines lw 2 title 'out, typical', \\
     '$cold' skip 1 using (\$1*1e6):(\$2*1e3) with lines lw 2 title 'out, slow\\_cold', \\
     '$typical' skip 1 using (\$1*1e6):4 axes x1y2 with lines dt 2 title 'arst, typical'"
}

# Output noise density of the chain
proc noise {} {
    global run
    set typical [table $run spec noise typical noise.dat]
    set hot [table $run spec noise slow_hot noise.dat]
    draw noise "set title 'Output noise density at code 512 (.noise, extracted core)'
set xlabel 'frequency (Hz)'
set ylabel 'noise (nV/sqrt(Hz))'
set logscale xy
set format x '10^{%L}'
plot '$typical' skip 1 using 1:(\$2*1e9) with lines lw 2 title 'typical', \\
     '$hot' skip 1 using 1:(\$2*1e9) with lines lw 2 title 'slow\\_hot'"
}

# Ripple at the output per volt on each rail
proc psrr {} {
    global plots
    set data [table $plots psrr spec psrr typical psrr.dat]
    draw psrr "set title 'Rail ripple at the output, code 512, typical (AC, extracted core)'
set xlabel 'frequency (Hz)'
set ylabel 'out / rail ripple (dB)'
set logscale x
set format x '10^{%L}'
set key bottom right
plot '$data' skip 1 using 1:2 with lines lw 2 title 'vdd12 (1.2 V rail)', \\
     '$data' skip 1 using 1:3 with lines lw 2 title 'vdd33 (3.3 V rail)'"
}

# Spectrum of the worst mismatch sample of the sfdr bench
proc sfdr_spectrum {} {
    global run out
    set cycles 205
    set worst {}
    foreach folder [lsort [glob -nocomplain -type d [file join $run spec sfdr typical_sample_*]]] {
        set samples [spectrum::read_record [table $folder tone$cycles.samples]]
        set figure [dict get [spectrum::sfdr $samples $cycles] sfdr_dbc]
        if {$worst eq {} || $figure < [lindex $worst 0]} {
            set worst [list $figure $folder $samples]
        }
    }
    if {$worst eq {}} {
        error "plots: no sfdr samples under $run"
    }
    lassign $worst figure folder samples

    set powers [spectrum::power $samples]
    set tone [lindex $powers $cycles]
    set path [file join $out sfdr_spectrum.dat]
    set channel [open $path w]
    set count [llength $samples]
    for {set bin 1} {$bin < [llength $powers]} {incr bin} {
        set level [expr {10.0 * log10(max([lindex $powers $bin], 1e-30) / $tone)}]
        puts $channel [format "%.6f %.3f" [expr {20.0 * $bin / $count}] $level]
    }
    close $channel
    set sample [lindex [split [file tail $folder] _] end]
    draw sfdr_spectrum "set title 'Model spectrum, -1 dBFS at 1.001 MHz, 4096 samples, worst of 10 (sample $sample, [format %.1f $figure] dBc)'
set xlabel 'frequency (MHz)'
set ylabel 'level (dBc)'
set yrange \[-140:10\]
set key off
plot '$path' using 1:2 with lines lw 1"
    file delete $path
}

# Static INL and DNL of the mismatch sample with the largest INL
proc linearity {} {
    global records
    set worst {}
    foreach path [glob -nocomplain [file join $records spec linearity typical_sample_* linearity.txt]] {
        set data [measure::read_table $path]
        set largest 0.0
        foreach value [measure::column $data inl_lsb] {
            set largest [expr {max($largest, abs($value))}]
        }
        if {$worst eq {} || $largest > [lindex $worst 0]} {
            set worst [list $largest $path]
        }
    }
    if {$worst eq {}} {
        error "plots: no linearity records under $records"
    }
    lassign $worst largest path
    set sample [lindex [split [file tail [file dirname $path]] _] end]
    draw inl_dnl "set title 'Model static linearity, worst INL of 30 mismatch samples (sample $sample)'
set xlabel 'code'
set ylabel 'error (LSB)'
set xrange \[0:1023\]
set yrange \[-0.8:0.8\]
set key bottom right
plot '$path' skip 1 using 1:4 with steps lw 1 title 'DNL', \\
     '$path' skip 1 using 1:3 with lines lw 2 title 'INL'"
}

file mkdir $out
if {[catch {
    step
    tail
    wakeup
    noise
    psrr
    sfdr_spectrum
    if {$records ne ""} linearity
} message]} {
    puts stderr $message
    exit 1
}
