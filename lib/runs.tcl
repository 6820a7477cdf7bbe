namespace eval runs {}

# Runs the shell commands of a queue of tag and command pairs, at most jobs at a time, and calls
# done with the tag and the exit status of each command as it ends.
proc runs::pool {queue jobs done} {
    set running {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < 2 * $jobs && [llength $queue]} {
            set queue [lassign $queue tag command]
            set channel [open [list |sh -c $command] r]
            fconfigure $channel -blocking 0
            lappend running $channel $tag
        }
        after 200
        set still {}
        foreach {channel tag} $running {
            read $channel
            if {![eof $channel]} {
                lappend still $channel $tag
                continue
            }
            fconfigure $channel -blocking 1
            set status [catch {close $channel}]
            {*}$done $tag $status
        }
        set running $still
    }
}
