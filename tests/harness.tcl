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

proc tool {name} {
    set found [auto_execok $name]
    if {$found eq ""} {
        error "$name is not on PATH"
    }
    return [lindex $found 0]
}

# a command's stdout and stderr, or an error holding them when it exits non-zero
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "[file tail [lindex $args 0]] failed: $output"
    }
    return $output
}

proc run_folder {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base "$name.[pid]"]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# the body runs in the folder, which is removed only when the body passes
proc in_folder {folder body} {
    set here [pwd]
    cd $folder
    set status [catch {uplevel 1 $body} message]
    cd $here
    if {$status == 1} {
        error "$message (files kept in $folder)"
    }
    file delete -force $folder
}
