source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# every "name = value" line of one run's logs
proc run_figures {folder} {
    set figures [dict create]
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file isfile $path]} {
            continue
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
                dict lappend figures $name $value
            }
        }
    }
    return $figures
}

# one cell of the table and, where it holds no figure, the reason
proc cell {figures folder name} {
    if {![file isdirectory $folder]} {
        return [list "no run" "no run folder $folder"]
    }
    if {![dict exists $figures $name]} {
        return [list missing "$name is not printed in $folder"]
    }
    set values [lsort -unique [dict get $figures $name]]
    if {[llength $values] > 1} {
        return [list ambiguous "$name is printed with the values [join $values {, }] in $folder"]
    }
    set value [lindex $values 0]
    if {![waveform::finite $value]} {
        return [list garbled "$name = '$value' in $folder is not a finite number"]
    }
    return [list [format %.6g $value] ""]
}

proc crossings_table {arguments} {
    set options [waveform::options $arguments {-runs {} -corners {} -figures {} -out {}}]
    waveform::require $options -runs -corners -figures -out
    set runs [dict get $options -runs]
    set corners [dict get $options -corners]
    if {![file isdirectory $runs]} {
        error "no run folder $runs"
    }

    # figures grouped by bench, in the order given
    set benches [dict create]
    foreach figure [dict get $options -figures] {
        if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z_][A-Za-z0-9_]*)$} $figure -> bench name]} {
            error "figure '$figure' is not BENCH.NAME"
        }
        dict lappend benches $bench $name
    }

    set problems {}
    set lines {}
    dict for {bench names} $benches {
        set rows [list [list $bench {*}$corners]]
        set loaded [dict create]
        foreach corner $corners {
            set folder [file join $runs $bench $corner]
            dict set loaded $corner [run_figures $folder]
        }
        foreach name $names {
            set row [list $name]
            foreach corner $corners {
                set folder [file join $runs $bench $corner]
                lassign [cell [dict get $loaded $corner] $folder $name] text problem
                lappend row $text
                if {$problem ne ""} {
                    lappend problems $problem
                }
            }
            lappend rows $row
        }

        # columns as wide as their longest entry
        set widths {}
        foreach row $rows {
            set index 0
            foreach entry $row {
                set width [string length $entry]
                if {$index >= [llength $widths]} {
                    lappend widths $width
                } elseif {$width > [lindex $widths $index]} {
                    lset widths $index $width
                }
                incr index
            }
        }
        foreach row $rows {
            set text ""
            foreach entry $row width $widths {
                append text [format "%-*s  " $width $entry]
            }
            lappend lines [string trimright $text]
        }
        lappend lines ""
    }

    set channel [open [dict get $options -out] w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    if {[llength $problems]} {
        error "[llength $problems] entries of the table hold no figure:\n[join $problems \n]"
    }
    return {}
}

if {[catch {crossings_table $argv} message]} {
    puts stderr "error: $message"
    exit 1
}
