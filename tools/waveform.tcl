package provide waveform 1.0

namespace eval waveform {}

proc waveform::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    # expr refuses NaN as an operand, so a catch screens it out
    if {[catch {expr {abs(double($value))}} magnitude]} {
        return 0
    }
    return [expr {$magnitude < Inf}]
}

# option parsing

proc waveform::options {arguments defaults} {
    if {[llength $arguments] % 2} {
        error "options come in pairs, got: $arguments"
    }
    set result $defaults
    set given {}
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option $name, expected one of [join [dict keys $defaults] {, }]"
        }
        if {$name in $given} {
            error "option $name given twice"
        }
        lappend given $name
        dict set result $name $value
    }
    return $result
}

proc waveform::require {options args} {
    foreach name $args {
        if {[dict get $options $name] eq ""} {
            error "missing option $name"
        }
    }
}

proc waveform::number {options name} {
    set value [dict get $options $name]
    if {![finite $value]} {
        error "option $name needs a finite number, got '$value'"
    }
    return [expr {double($value)}]
}

# a SPICE number with its scale suffix, milli apart from mega
proc waveform::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> value suffix]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# reading

proc waveform::slurp {path} {
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [::read $channel]
    close $channel
    return $text
}

proc waveform::load {path} {
    if {![file isfile $path]} {
        error "no waveform file $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot read $path: $channel"
    }
    set text [::read $channel]
    close $channel

    set names {}
    set rows 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        if {![llength $names]} {
            foreach field $fields {
                if {[string is double -strict $field]} {
                    error "$path line $number is not a header of vector names (write it with wr_vecnames set)"
                }
            }
            if {[llength $fields] < 2} {
                error "$path line $number names no vector after the scale"
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "$path line $number names a vector twice"
            }
            set names $fields
            set columns [lrepeat [llength $names] {}]
            continue
        }

        if {[llength $fields] != [llength $names]} {
            error "$path line $number: expected [llength $names] fields, found [llength $fields]"
        }
        set index 0
        foreach field $fields {
            if {![finite $field]} {
                error "$path line $number: '$field' is not a finite number"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
        set time [lindex $fields 0]
        if {$rows && $time < $previous} {
            error "$path line $number: [lindex $names 0] goes backwards"
        }
        set previous $time
        incr rows
    }

    if {![llength $names]} {
        error "$path is empty"
    }
    if {$rows < 2} {
        error "$path holds $rows data rows, at least 2 are needed"
    }
    set wave [dict create]
    foreach name $names column $columns {
        dict set wave $name $column
    }
    return $wave
}

proc waveform::scale {wave} {
    return [lindex $wave 1]
}

proc waveform::column {wave name} {
    if {![dict exists $wave $name]} {
        error "no column $name, the file has [join [lrange [dict keys $wave] 1 end] {, }]"
    }
    return [dict get $wave $name]
}

# interpolation

# last index whose time is at or before t
proc waveform::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {[lindex $times $high] <= $t} {
        return $high
    }
    return $low
}

proc waveform::inside {times t} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} {
        error [format "time %g s is outside the data (%g to %g s)" $t $first $last]
    }
}

proc waveform::at {times values t} {
    inside $times $t
    set index [locate $times $t]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# sample instants, listed or on a grid
proc waveform::sample_times {options} {
    set listed [expr {[dict get $options -times] ne ""}]
    set grid 0
    foreach name {-first -period -count} {
        if {[dict get $options $name] ne ""} {
            set grid 1
        }
    }
    if {$listed == $grid} {
        error "give either -times or all of -first, -period and -count"
    }

    if {$listed} {
        set times {}
        foreach t [dict get $options -times] {
            if {![finite $t]} {
                error "-times holds '$t', not a finite number"
            }
            lappend times [expr {double($t)}]
        }
        return $times
    }

    require $options -first -period -count
    set first [number $options -first]
    set period [number $options -period]
    set count [dict get $options -count]
    if {![string is integer -strict $count] || $count < 1} {
        error "-count must be a positive integer, got '$count'"
    }
    if {$period <= 0} {
        error "-period must be positive, got $period"
    }
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {$first + $k * $period}]
    }
    return $times
}

# check a window and count the samples in it
proc waveform::window {times from to {minimum 0}} {
    if {$to <= $from} {
        error "window end $to s is not after its start $from s"
    }
    inside $times $from
    inside $times $to
    set count [expr {[locate $times $to] - [locate $times $from]}]
    if {[lindex $times [locate $times $from]] == $from} {
        incr count
    }
    if {$count < $minimum} {
        error "too few points: $count samples in $from to $to s, at least $minimum needed"
    }
    return $count
}

# the piecewise-linear wave over a window, ends interpolated
proc waveform::segment {times values from to {minimum 0}} {
    window $times $from $to $minimum
    set pieceTimes [list $from]
    set pieceValues [list [at $times $values $from]]
    for {set index [expr {[locate $times $from] + 1}]} {[lindex $times $index] < $to} {incr index} {
        lappend pieceTimes [lindex $times $index]
        lappend pieceValues [lindex $values $index]
    }
    lappend pieceTimes $to
    lappend pieceValues [at $times $values $to]
    return [list $pieceTimes $pieceValues]
}

proc waveform::resample {times values from to count} {
    window $times $from $to
    if {$count < 2} {
        error "resampling needs at least 2 points, asked for $count"
    }
    set step [expr {($to - $from) / ($count - 1)}]
    set index [locate $times $from]
    set last [expr {[llength $times] - 1}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k == $count - 1 ? $to : $from + $k * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] <= $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$t1 > $t0} {
            lappend result [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        } else {
            lappend result $v1
        }
    }
    return $result
}

# figures and failure

proc waveform::report {figures} {
    foreach {name value} $figures {
        if {![finite $value]} {
            error "$name came out as '$value', not a finite number"
        }
    }
    foreach {name value} $figures {
        if {[string is entier -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

# run a script body that returns name value pairs, print them all or none
proc waveform::main {body} {
    if {[catch {report [uplevel #0 $body]} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
