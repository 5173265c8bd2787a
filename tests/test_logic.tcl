# Logic bench runner tests
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sim logic run.tcl]
source [file join $root tests harness.tcl]

set cases [file join $root tests cases]

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Make an empty scratch folder
proc scratch {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

test "count read from the bench output" {
    near [logic::count [case_text logic_output_good.log] failures 3] 3 0
}

test "count must match the exit status" {
    fails { logic::count [case_text logic_output_good.log] failures 0 } "exited with status 0"
}

test "count above 255 matches a status of 255" {
    near [logic::count "failures = 300\n" failures 255] 300 0
}

test "missing count fails" {
    fails { logic::count [case_text logic_output_none.log] failures 0 } "no 'failures = N' line"
}

test "second count fails" {
    fails { logic::count [case_text logic_output_twice.log] failures 0 } "more than one"
}

test "garbled count fails" {
    fails { logic::count [case_text logic_output_garbled.log] failures 0 } "is not a count"
}

test "other counts are not taken" {
    fails { logic::count [case_text logic_output_good.log] unknown_outputs 0 } "no 'unknown_outputs = N' line"
}

test "bench compiled and run to its count" {
    set folder [scratch logic_count_two]
    set vvp [file join $folder bench.vvp]
    logic::compile $vvp logic_count_two {tests/cases/logic_count_two.sv}
    near [logic::simulate $vvp failures [file join $folder bench.log]] 2 0
}

test "bench stopping after its count fails" {
    set folder [scratch logic_fatal]
    set vvp [file join $folder bench.vvp]
    logic::compile $vvp logic_fatal {tests/cases/logic_fatal.sv}
    fails { logic::simulate $vvp failures [file join $folder bench.log] } "exited with status 1"
}

test "compile error fails" {
    set folder [scratch logic_broken]
    fails { logic::compile [file join $folder bench.vvp] logic_broken {tests/cases/logic_broken.sv} } "compile of logic_broken failed"
}

finish
