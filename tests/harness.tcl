namespace eval harness {
    variable passed 0
    variable failed 0
}

proc test {name body} {
    if {[catch {uplevel #0 $body} message]} {
        incr harness::failed
        puts "FAIL $name: $message"
    } else {
        incr harness::passed
        puts "ok $name"
    }
}

proc expect_error {script {pattern *}} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: [string trim $script]"
    }
    if {![string match $pattern $message]} {
        error "error \"$message\" does not match \"$pattern\""
    }
}

proc near {actual expected tolerance} {
    if {![string is double -strict $actual] || !(abs($actual - $expected) <= $tolerance)} {
        error "got $actual, expected $expected within $tolerance"
    }
}

proc same {actual expected} {
    if {$actual ne $expected} {
        error "got \"$actual\", expected \"$expected\""
    }
}
