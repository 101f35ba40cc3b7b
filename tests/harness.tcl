# Counting test cases. A suite sources this file, runs its cases and ends
# with harness::finish, whose last line tests/run.sh adds up.

namespace eval harness {
    variable passed 0
    variable failed 0
}

proc harness::case {name script} {
    variable passed
    variable failed
    if {[catch {uplevel 1 $script} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "PASS $name"
    }
}

# the script must fail with a message that matches the regular expression
proc harness::refused {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error was raised (expected /$pattern/)"
    }
    if {![regexp -- $pattern $message]} {
        error "the error '$message' does not match /$pattern/"
    }
    return $message
}

proc harness::equal {expected actual} {
    if {$expected ne $actual} {
        error "expected '$expected', got '$actual'"
    }
}

proc harness::near {expected actual tolerance} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "expected $expected within $tolerance, got '$actual'"
    }
}

# a bench run, as a dict of status, log and figures, must stop without a
# figure and say why
proc harness::stopped {result pattern} {
    if {[dict get $result status] == 0} {
        error "ngspice exited with 0"
    }
    if {[dict size [dict get $result figures]] > 0} {
        error "figures were printed: [dict get $result figures]"
    }
    if {![regexp -- $pattern [dict get $result log]]} {
        error "the log does not say /$pattern/"
    }
}

# runs a Tcl script as a command; returns its exit status and output
proc harness::run_script {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "$script could not be run: $output"
    }
    return [list [lindex $code 2] $output]
}

proc harness::finish {} {
    variable passed
    variable failed
    puts "$passed passed, $failed failed"
    return [expr {$failed > 0}]
}
