# Project tests
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Run each test file and add up its closing count
foreach file [lsort [glob -directory $here test_*.tcl]] {
    puts "running [file tail $file]"
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> file_passed file_failed]} {
        puts "[file tail $file] gave no closing count"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed $file_failed
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
