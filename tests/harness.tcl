# Test harness
namespace eval harness {
    variable passed 0
    variable failed 0
    variable misses {}
}

# Run one named test body
proc test {name body} {
    if {[catch {uplevel 1 $body} message]} {
        incr harness::failed
        puts "FAIL $name: $message"
    } else {
        incr harness::passed
        puts "pass $name"
    }
}

# Check a value against an expected one
proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

# Check a value inside a range
proc within {value low high} {
    if {$value < $low || $value > $high} {
        error "got $value, expected $low to $high"
    }
}

# Expect a script to raise an error with a given text
proc fails {script text} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected an error with '$text', got none"
    }
    if {[string first $text $message] < 0} {
        error "expected an error with '$text', got '$message'"
    }
}

# Print the closing count and exit
proc finish {} {
    puts "$harness::passed passed, $harness::failed failed"
    exit [expr {$harness::failed > 0}]
}
