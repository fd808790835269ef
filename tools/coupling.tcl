source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# logical lines: continuations joined, comments and blank lines dropped
proc spice_lines {path} {
    set lines {}
    set number 0
    foreach line [split [waveform::slurp $path] \n] {
        incr number
        set line [string trim [regsub {[;$].*} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path line $number: continuation with nothing before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

proc coupling {arguments} {
    set options [waveform::options $arguments {-file {} -net {} -subckt {} -reference {}}]
    waveform::require $options -file -net
    set path [dict get $options -file]
    set net [string tolower [dict get $options -net]]
    set subckt [string tolower [dict get $options -subckt]]
    if {![file isfile $path]} {
        error "no netlist file $path"
    }

    set inside [expr {$subckt eq ""}]
    set found_subckt 0
    set seen 0
    set total 0.0
    set sums [dict create]
    foreach entry [spice_lines $path] {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        set head [lindex $fields 0]
        if {$head eq ".subckt" && $subckt ne ""} {
            set inside [expr {[lindex $fields 1] eq $subckt}]
            incr found_subckt $inside
            continue
        }
        if {$head eq ".ends" && $subckt ne ""} {
            set inside 0
            continue
        }
        if {!$inside || [string index $head 0] ne "c"} continue

        # name, two nodes, value, then optional parameters such as m=2
        if {[llength $fields] < 4} {
            error "$path line $number: capacitor without two nodes and a value: $line"
        }
        lassign $fields name first second text
        if {[catch {waveform::spice_number $text} value]} {
            error "$path line $number: cannot read the value '$text' of $name"
        }
        set multiplier 1.0
        foreach parameter [lrange $fields 4 end] {
            if {[regexp {^m=(.+)$} $parameter -> count]} {
                if {[catch {waveform::spice_number $count} multiplier]} {
                    error "$path line $number: cannot read the multiplier '$count' of $name"
                }
            }
        }
        if {$first eq $net && $second ne $net} {
            set other $second
        } elseif {$second eq $net && $first ne $net} {
            set other $first
        } else {
            continue
        }
        set seen 1
        set value [expr {$value * $multiplier}]
        if {![dict exists $sums $other]} {
            dict set sums $other 0.0
        }
        dict set sums $other [expr {[dict get $sums $other] + $value}]
        set total [expr {$total + $value}]
    }

    if {$subckt ne "" && !$found_subckt} {
        error "$path has no subcircuit $subckt"
    }
    if {!$seen} {
        error "net $net has no capacitor to another net in $path"
    }

    # largest first, in femtofarads
    set figures {}
    foreach {other value} [lsort -stride 2 -index 1 -real -decreasing $sums] {
        lappend figures ${other}_ff [expr {1e15 * $value}]
    }
    lappend figures total_ff [expr {1e15 * $total}]
    if {[dict get $options -reference] ne ""} {
        set reference [waveform::number $options -reference]
        if {$reference <= 0} {
            error "-reference must be a positive capacitance, got $reference"
        }
        lappend figures total_pct [expr {100.0 * $total / $reference}]
    }
    return $figures
}

waveform::main {coupling $argv}
