namespace eval icarus {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc icarus::tool {name} {
    set found [auto_execok $name]
    if {$found eq ""} {
        error "$name is not on PATH"
    }
    return [lindex $found 0]
}

# the benches need the SystemVerilog of Icarus 13; the copy in /usr/bin is older
proc icarus::compiler {} {
    set iverilog [tool iverilog]
    if {[catch {exec $iverilog -V 2>@1} banner] || ![regexp {version (\d+)\.} $banner -> major] || $major < 13} {
        error "$iverilog is not Icarus 13 or newer: [lindex [split $banner \n] 0]"
    }
    return $iverilog
}

# $SIGNOFF_DIR under signoff, else a fresh folder under build/
proc icarus::run_folder {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build $name]
        file delete -force $folder
    }
    file mkdir $folder
    return $folder
}

# a path given on the command line is taken from the caller's folder, a default from the project's root
proc icarus::project_path {path} {
    variable root
    if {[file pathtype $path] eq "absolute"} {
        return $path
    }
    return [file normalize [file join $root $path]]
}

# Compiles the project files into folder/top.vvp. Any warning of -Wall is an error, because
# the benches compile clean.
proc icarus::compile {folder top sources {parameters {}}} {
    variable root
    set command [list [compiler] -g2012 -Wall -s $top -o [file join $folder $top.vvp]]
    dict for {name value} $parameters {
        lappend command -P$top.$name=$value
    }
    foreach source $sources {
        lappend command [file join $root $source]
    }
    if {[catch {exec {*}$command 2>@1} output] || [string trim $output] ne ""} {
        error "iverilog: [string trim $output]"
    }
    return [file join $folder $top.vvp]
}

# Runs vvp in folder and returns what it printed, also kept in folder/top.log.
proc icarus::simulate {folder vvp} {
    set log [file join $folder [file rootname [file tail $vvp]].log]
    set status [catch {exec -ignorestderr [tool vvp] -n $vvp >& $log} message]
    set channel [open $log]
    set output [read $channel]
    close $channel
    if {$status} {
        error "vvp failed ($message), see $log"
    }
    return $output
}

# A string parameter for -P, quoted as Verilog reads it.
proc icarus::string_value {text} {
    if {[regexp {["\\\s]} $text]} {
        error "can't pass \"$text\" as a Verilog string"
    }
    return "\"$text\""
}

# The lines of vvp output that start with prefix, without it. Any other line, or a missing
# or early $finish note, means that the simulation did not run as written.
proc icarus::own_lines {output prefix} {
    set lines {}
    set finished 0
    foreach line [split [string trimright $output \n] \n] {
        if {$finished} {
            error "output after \$finish: $line"
        } elseif {[string match "$prefix *" $line]} {
            lappend lines [string range $line [string length "$prefix "] end]
        } elseif {[regexp {^\S+:\d+: \$finish called at \d+ } $line]} {
            set finished 1
        } else {
            error "unexpected output: $line"
        }
    }
    if {!$finished} {
        error "the simulation did not reach \$finish"
    }
    return $lines
}
