set here [file dirname [file normalize [info script]]]
set tools [file join [file dirname $here] tools]
set scratchFiles {}

proc scratch {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    lappend ::scratchFiles $path
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# exit status, stdout and stderr of one tool run
proc run {script args} {
    set out [scratch {}]
    set err [scratch {}]
    if {[catch {exec [info nameofexecutable] [file join $::tools $script] {*}$args >$out 2>$err} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    } else {
        set status 0
    }
    return [list $status [slurp $out] [slurp $err]]
}

# wrdata layout: header of vector names, then rows
proc wave_lines {names formula times} {
    set lines [list [join [lmap name [list time {*}$names] {format " %-15s" $name}] ""]]
    foreach t $times {
        set row [format " %.8e " $t]
        foreach value [apply [list t $formula] $t] {
            append row [format " %.8e " $value]
        }
        lappend lines $row
    }
    return $lines
}

proc wave_file {names formula times} {
    scratch [join [wave_lines $names $formula $times] \n]\n
}

proc expect {result name expected tolerance} {
    lassign $result status output message
    if {[regexp -line "^$name = (\\S+)\$" $output -> value] && abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$name: expected $expected within $tolerance, status $status, got '$output$message'"
}

proc failure {result pattern} {
    lassign $result status output message
    if {$status == 1 && $output eq "" && [string match "error: $pattern" [string trim $message]]} {
        return ok
    }
    return "status $status, stdout '$output', stderr '$message'"
}

