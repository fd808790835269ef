source [file join [file dirname [file normalize [info script]]] waveform.tcl]

# radix 2, decimation in time
proc fft {values} {
    set count [llength $values]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }

    set real [lrepeat $count 0.0]
    set imaginary [lrepeat $count 0.0]
    for {set k 0} {$k < $count} {incr k} {
        set reversed 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | (($k >> $bit) & 1)}]
        }
        lset real $reversed [lindex $values $k]
    }

    for {set half 1} {$half < $count} {set half [expr {2 * $half}]} {
        set angle [expr {-acos(-1.0) / $half}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos($j * $angle)}]
            set wi [expr {sin($j * $angle)}]
            for {set a $j} {$a < $count} {incr a [expr {2 * $half}]} {
                set b [expr {$a + $half}]
                set br [lindex $real $b]
                set bi [lindex $imaginary $b]
                set tr [expr {$wr * $br - $wi * $bi}]
                set ti [expr {$wr * $bi + $wi * $br}]
                set ar [lindex $real $a]
                set ai [lindex $imaginary $a]
                lset real $a [expr {$ar + $tr}]
                lset imaginary $a [expr {$ai + $ti}]
                lset real $b [expr {$ar - $tr}]
                lset imaginary $b [expr {$ai - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# power of each line from dc to nyquist, in V^2
proc line_powers {values} {
    set count [llength $values]
    lassign [fft $values] real imaginary
    set powers {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set power [expr {([lindex $real $k] ** 2 + [lindex $imaginary $k] ** 2) / $count ** 2}]
        # dc and nyquist have no mirror image to fold in
        if {$k > 0 && $k < $count / 2} {
            set power [expr {2.0 * $power}]
        }
        lappend powers $power
    }
    return $powers
}

proc decibels {ratio} {
    expr {10.0 * log10($ratio)}
}

# bin and line power against the tone, header first
proc write_spectrum {path powers fundamental} {
    if {[catch {open $path w} channel]} {
        error "cannot write the spectrum: $channel"
    }
    puts $channel "bin dbc"
    set bin 0
    foreach power $powers {
        # log10 of an exactly empty line has no value, so it reads -300 dBc
        puts $channel [format "%d %.4f" $bin [decibels [expr {max($power, 1e-30 * $fundamental) / $fundamental}]]]
        incr bin
    }
    close $channel
}

proc sfdr {arguments} {
    set options [waveform::options $arguments {
        -file {} -column {} -cycles {} -spectrum {} -first {} -period {} -count {}
    }]
    waveform::require $options -file -column -cycles
    set cycles [dict get $options -cycles]
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "-cycles must be a positive integer, got '$cycles'"
    }

    # odd is the same as coprime with a power of two
    if {$cycles % 2 == 0} {
        error "-cycles $cycles is even, so not coprime with a power-of-two record"
    }

    # a time wave read on a grid of instants, or one held value a row
    set path [dict get $options -file]
    set wave [waveform::load $path]
    if {[catch {waveform::column $wave [dict get $options -column]} values]} {
        error "$path: $values"
    }
    set grid [expr {[dict get $options -first] ne "" || [dict get $options -period] ne "" || [dict get $options -count] ne ""}]
    if {$grid} {
        set options [dict set options -times {}]
        set times [waveform::scale $wave]
        set values [lmap t [waveform::sample_times $options] {waveform::at $times $values $t}]
    }
    set count [llength $values]
    if {$count < 64 || ($count & ($count - 1))} {
        error "$path gives $count samples, the FFT needs a power of two of at least 64"
    }
    if {$cycles >= $count / 2} {
        error "-cycles $cycles is not below half the $count samples of $path"
    }

    set powers [line_powers $values]
    set fundamental [lindex $powers $cycles]
    set amplitude [expr {sqrt(2.0 * $fundamental)}]

    # largest spur, first one on a tie
    set spur 0
    set spurPower -1.0
    for {set k 1} {$k < [llength $powers]} {incr k} {
        if {$k != $cycles && [lindex $powers $k] > $spurPower} {
            set spur $k
            set spurPower [lindex $powers $k]
        }
    }

    # lines below 1e-9 of the record's peak are rounding, not signal
    set peak [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
    if {sqrt(2.0 * max($fundamental, $spurPower)) <= 1e-9 * $peak} {
        error [format "%s: the line at bin %d is %.3g V, at or below numerical noise" $path $cycles $amplitude]
    }
    if {$spurPower >= $fundamental} {
        error "$path: the largest line is at bin $spur, not at bin $cycles of the stated tone"
    }

    # a tone d bins off M puts about d squared of its power into a neighbour bin
    # and less into any other, so -80 dBc there allows 1e-4 bin of frequency error
    # and holds leakage 15 dB under the 66 dB SFDR limit at every spur bin. A tenth
    # of a bin gives -16 to -20 dBc, and low harmonics fold 2 or more bins from M.
    set leakageLimit 1e-8
    foreach neighbour [list [expr {$cycles - 1}] [expr {$cycles + 1}]] {
        if {$neighbour == 0} {
            continue
        }
        set share [expr {[lindex $powers $neighbour] / $fundamental}]
        if {$share > $leakageLimit} {
            error [format "%s is not coherent: bin %d holds %.1f dBc of the tone at bin %d, above %.0f dBc" \
                    $path $neighbour [decibels $share] $cycles [decibels $leakageLimit]]
        }
    }

    set range [decibels [expr {$fundamental / $spurPower}]]

    # a range the report refuses leaves no spectrum behind
    set spectrum [dict get $options -spectrum]
    if {$spectrum ne "" && [waveform::finite $range]} {
        write_spectrum $spectrum $powers $fundamental
    }
    return [list sfdr_db $range fundamental_v $amplitude \
            spur_bin $spur spur_dbc [expr {-$range}]]
}

waveform::main {sfdr $argv}
