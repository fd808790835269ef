package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# wrdata layout, one held value a sample
proc record_lines {count formula} {
    set lines [list [format " %-15s %-15s" sample v(held)]]
    for {set n 0} {$n < $count} {incr n} {
        lappend lines [format " %.8e  %.12e " $n [apply [list n $formula] $n]]
    }
    return $lines
}

proc record {count formula} {
    scratch [join [record_lines $count $formula] \n]\n
}

# cosines given as bin, amplitude and phase, on the 0.9 V common level
proc tones {n count args} {
    set value 0.9
    foreach {bin size phase} $args {
        set value [expr {$value + $size * cos(2 * acos(-1) * $bin * $n / $count + $phase)}]
    }
    return $value
}

# amplitude of a line at a level relative to the 0.4 V tone
proc dbc {level} {
    expr {0.4 * 10 ** ($level / 20.0)}
}

# third harmonic of 255 in 512 folds to 253, the fifth to 251
set third [record 512 {tones $n 512 255 0.4 0.3 253 [dbc -70] 1.1}]
set clean [record 512 {tones $n 512 255 0.4 0.3}]

test sfdr-1.1 {third harmonic at -70 dBc} -body {
    set result [run sfdr.tcl -file $third -column v(held) -cycles 255]
    list [expect $result sfdr_db 70 0.01] \
        [expect $result spur_dbc -70 0.01] \
        [expect $result spur_bin 253 0] \
        [expect $result fundamental_v 0.4 1e-6]
} -result {ok ok ok ok}

test sfdr-1.2 {larger spur at the lower bin} -body {
    set record [record 512 {tones $n 512 255 0.4 0.3 251 [dbc -70] 2.0 253 [dbc -76] 1.1}]
    set result [run sfdr.tcl -file $record -column v(held) -cycles 255]
    list [expect $result sfdr_db 70 0.01] [expect $result spur_bin 251 0]
} -result {ok ok}

test sfdr-1.3 {larger spur at the higher bin} -body {
    set record [record 512 {tones $n 512 255 0.4 0.3 251 [dbc -76] 2.0 253 [dbc -70] 1.1}]
    set result [run sfdr.tcl -file $record -column v(held) -cycles 255]
    list [expect $result sfdr_db 70 0.01] [expect $result spur_bin 253 0]
} -result {ok ok}

# a cosine on the nyquist bin at phase 0 carries twice the power of one elsewhere
test sfdr-1.4 {spur on the nyquist bin} -body {
    set record [record 512 {tones $n 512 253 0.4 0.3 256 [dbc -70] 0.0}]
    set result [run sfdr.tcl -file $record -column v(held) -cycles 253]
    list [expect $result sfdr_db [expr {70 - 10 * log10(2)}] 0.01] [expect $result spur_bin 256 0]
} -result {ok ok}

# u + 0.01 u^3 on 0.4 V gives 0.40048 V at the tone and 160 uV at 3 x 251 - 512 = 241
test sfdr-1.5 {cubic distortion folds by itself} -body {
    set record [record 512 {
        set u [expr {0.4 * cos(2 * acos(-1) * 251 * $n / 512 + 0.5)}]
        expr {0.9 + $u + 0.01 * $u ** 3}
    }]
    set result [run sfdr.tcl -file $record -column v(held) -cycles 251]
    list [expect $result sfdr_db [expr {20 * log10(0.40048 / 160e-6)}] 0.01] \
        [expect $result spur_bin 241 0] \
        [expect $result fundamental_v 0.40048 1e-6]
} -result {ok ok ok}

test sfdr-1.6 {strong harmonics two bins from the tone are still coherent} -body {
    set record [record 512 {tones $n 512 255 0.4 0.3 253 [dbc -30] 1.1 251 [dbc -40] 2.0}]
    set result [run sfdr.tcl -file $record -column v(held) -cycles 255]
    list [expect $result sfdr_db 30 0.01] [expect $result spur_bin 253 0]
} -result {ok ok}

test sfdr-1.7 {figures in order} -body {
    set output [lindex [run sfdr.tcl -file $third -column v(held) -cycles 255] 1]
    lmap line [split [string trim $output] \n] {lindex $line 0}
} -result {sfdr_db fundamental_v spur_bin spur_dbc}

test sfdr-2.1 {record too short} -body {
    set record [record 32 {tones $n 32 15 0.4 0.3}]
    failure [run sfdr.tcl -file $record -column v(held) -cycles 15] "$record gives 32 samples, *power of two of at least 64"
} -result ok

test sfdr-2.2 {record not a power of two} -body {
    set record [record 500 {tones $n 500 249 0.4 0.3}]
    failure [run sfdr.tcl -file $record -column v(held) -cycles 249] "$record gives 500 samples, *power of two*"
} -result ok

test sfdr-2.3 {tone a tenth of a bin off} -body {
    set record [record 512 {tones $n 512 255.1 0.4 0.3}]
    failure [run sfdr.tcl -file $record -column v(held) -cycles 255] "$record is not coherent: bin 25\[46\] *"
} -result ok

test sfdr-2.4 {tone at another bin} -body {
    failure [run sfdr.tcl -file $clean -column v(held) -cycles 251] "*largest line is at bin 255, not at bin 251*"
} -result ok

test sfdr-2.5 {flat record has no tone} -body {
    set record [record 512 {expr {0.9}}]
    failure [run sfdr.tcl -file $record -column v(held) -cycles 255] "*bin 255 *numerical noise"
} -result ok

test sfdr-2.6 {garbled number} -body {
    set lines [record_lines 512 {tones $n 512 255 0.4 0.3}]
    lset lines 100 " 9.90000000e+01  0.9x"
    set record [scratch [join $lines \n]]
    failure [run sfdr.tcl -file $record -column v(held) -cycles 255] "$record line 101: '0.9x' is not a finite number"
} -result ok

test sfdr-2.7 {line cut short} -body {
    set lines [record_lines 512 {tones $n 512 255 0.4 0.3}]
    lset lines 100 " 9.90000000e+01"
    set record [scratch [join $lines \n]]
    failure [run sfdr.tcl -file $record -column v(held) -cycles 255] "$record line 101: expected 2 fields, found 1"
} -result ok

test sfdr-2.8 {missing file} -body {
    failure [run sfdr.tcl -file [file join $here cases no_such_record.txt] -column v(held) -cycles 255] "*no waveform file*no_such_record.txt"
} -result ok

test sfdr-2.9 {missing column} -body {
    failure [run sfdr.tcl -file $clean -column v(out) -cycles 255] "$clean: no column v(out)*"
} -result ok

test sfdr-2.10 {even cycles} -body {
    failure [run sfdr.tcl -file $clean -column v(held) -cycles 254] "*-cycles 254 is even, so not coprime*"
} -result ok

test sfdr-2.11 {cycles not below half the record} -body {
    failure [run sfdr.tcl -file $clean -column v(held) -cycles 257] "*-cycles 257 is not below half the 512 samples*"
} -result ok

test sfdr-2.12 {cycles not an integer} -body {
    failure [run sfdr.tcl -file $clean -column v(held) -cycles 255.0] "*-cycles must be a positive integer, got '255.0'"
} -result ok

test sfdr-2.13 {missing option} -body {
    failure [run sfdr.tcl -file $clean -column v(held)] "*missing option -cycles"
} -result ok

# a path for the spectrum that does not exist yet
proc spectrum_path {} {
    set path [scratch {}]
    file delete $path
    return $path
}

# the dBc column of one bin's row
proc spectrum_row {path bin} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "bin dbc"} {
        return "header '[lindex $lines 0]'"
    }
    set row [lindex $lines [expr {$bin + 1}]]
    if {[lindex $row 0] != $bin} {
        return "row '$row' for bin $bin"
    }
    return [lindex $row 1]
}

test sfdr-3.1 {spectrum rows at the tone and the spur} -body {
    set path [spectrum_path]
    set result [run sfdr.tcl -file $third -column v(held) -cycles 255 -spectrum $path]
    set rows [llength [split [string trim [slurp $path]] \n]]
    set tone [spectrum_row $path 255]
    set spur [spectrum_row $path 253]
    list [expect $result sfdr_db 70 0.01] $rows \
        [expr {abs($tone) <= 0.1 ? "ok" : $tone}] \
        [expr {abs($spur + 70) <= 0.1 ? "ok" : $spur}]
} -result {ok 258 ok ok}

test sfdr-3.2 {incoherent record writes no spectrum} -body {
    set path [spectrum_path]
    set record [record 512 {tones $n 512 255.1 0.4 0.3}]
    list [failure [run sfdr.tcl -file $record -column v(held) -cycles 255 -spectrum $path] "$record is not coherent: *"] \
        [file exists $path]
} -result {ok 0}

test sfdr-3.3 {garbled record writes no spectrum} -body {
    set path [spectrum_path]
    set lines [record_lines 512 {tones $n 512 255 0.4 0.3}]
    lset lines 100 " 9.90000000e+01  0.9x"
    set record [scratch [join $lines \n]]
    list [failure [run sfdr.tcl -file $record -column v(held) -cycles 255 -spectrum $path] "$record line 101: *"] \
        [file exists $path]
} -result {ok 0}

test sfdr-3.4 {spectrum that cannot be written} -body {
    set path [file join [spectrum_path] spectrum.txt]
    failure [run sfdr.tcl -file $clean -column v(held) -cycles 255 -spectrum $path] "cannot write the spectrum: *"
} -result ok

# held values from 300 ns, 100 ns of hold then 100 ns of track at vref
# the third harmonic of 31 in 64 folds to 93 - 64 = 29
proc held_wave {} {
    set lines [list [format " %-15s %-15s" time v(vout)]]
    lappend lines [format " %.8e  %.8e " 0.0 0.5]
    for {set k 0} {$k < 64} {incr k} {
        set start [expr {300e-9 + 200e-9 * $k}]
        set value [tones $k 64 31 0.4 0.3 29 [dbc -60] 1.1]
        foreach t [list $start [expr {$start + 99.9e-9}]] level [list $value $value] {
            lappend lines [format " %.8e  %.12e " $t $level]
        }
        foreach t [list [expr {$start + 100e-9}] [expr {$start + 199.9e-9}]] {
            lappend lines [format " %.8e  %.8e " $t 0.5]
        }
    }
    scratch [join $lines \n]\n
}

set wave [held_wave]

test sfdr-4.1 {held values read at the end of each hold} -body {
    set result [run sfdr.tcl -file $wave -column v(vout) -cycles 31 -first 395e-9 -period 200e-9 -count 64]
    list [expect $result sfdr_db 60 0.01] [expect $result spur_bin 29 0] [expect $result fundamental_v 0.4 1e-6]
} -result {ok ok ok}

test sfdr-4.2 {grid read in track finds no tone} -body {
    failure [run sfdr.tcl -file $wave -column v(vout) -cycles 31 -first 495e-9 -period 200e-9 -count 64] "*bin 31 *numerical noise"
} -result ok

test sfdr-4.3 {grid past the end of the wave} -body {
    failure [run sfdr.tcl -file $wave -column v(vout) -cycles 31 -first 595e-9 -period 200e-9 -count 64] "time 1.3195e-05 s is outside the data*"
} -result ok

test sfdr-4.4 {grid without its period} -body {
    failure [run sfdr.tcl -file $wave -column v(vout) -cycles 31 -first 395e-9 -count 64] "missing option -period"
} -result ok

test sfdr-4.5 {grid count not a power of two} -body {
    failure [run sfdr.tcl -file $wave -column v(vout) -cycles 31 -first 395e-9 -period 200e-9 -count 60] "$wave gives 60 samples, *power of two*"
} -result ok

foreach path $scratchFiles {
    file delete $path
}
cleanupTests
