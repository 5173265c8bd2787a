# Timing at each corner
# The stock report gives one worst slack over both corners, so each corner's
# setup and hold paths are reported here under their own heading, together with
# the pin timing of the datasheet.

# Start an empty report
proc new_report {name} {
    set path [file join $::env(REPORTS_DIR) $name]
    close [open $path w]
    return $path
}

# Append a heading and the output of a report command
proc add_section {path heading script} {
    set channel [open $path a]
    puts $channel $heading
    close $channel
    sta::redirect_file_append_begin $path
    catch {uplevel 1 $script} message options
    sta::redirect_file_end
    return -options $options $message
}

# Worst slack of every path group
set slack [new_report 6_corner_slack.rpt]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        add_section $slack "corner $corner $check" {
            report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4
        }
    }
}
puts "wrote $slack"

# Slack of the paths from the code pins
set code [new_report 6_code_slack.rpt]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        add_section $code "corner $corner $check" {
            report_checks -from [get_ports code*] -path_delay $delay -scenes $corner \
                -format slack_only -digits 4
        }
    }
}
puts "wrote $code"

# Longest and shortest delay from clk to ready
set ready [new_report 6_ready_delay.rpt]
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        add_section $ready "corner $corner $delay" {
            report_checks -to [get_ports ready] -path_delay $delay -scenes $corner \
                -format end -digits 4
        }
    }
}
puts "wrote $ready"

# Insertion delay from clk to the flops
set latency [new_report 6_clock_latency.rpt]
foreach corner $::env(CORNERS) {
    add_section $latency "corner $corner" {
        report_clock_latency -clocks [get_clocks clk] -scenes $corner -digits 4
    }
}
puts "wrote $latency"
