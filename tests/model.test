package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

set typical [file join $here cases model_parameters.svh]
set root [file join [file dirname [scratch {}]] model_[pid]]
set work [file join $root work]
file mkdir $root

# typical set with changes, in its own folder
proc parameter_set {name changes {dropped {}}} {
    set lines {}
    set found {}
    foreach line [split [string trimright [slurp $::typical] \n] \n] {
        if {![regexp {^localparam real (\w+)( \[33\])? = [^;]*;(.*)$} $line -> key size comment]} {
            error "$::typical: '$line' is not a parameter line"
        }
        if {$key in $dropped} {
            continue
        }
        if {[dict exists $changes $key]} {
            set value [dict get $changes $key]
            if {$size ne ""} {
                set value "'{[join $value {, }]}"
            }
            set line "localparam real $key$size = $value;$comment"
            lappend found $key
        }
        lappend lines $line
    }
    foreach key [dict keys $changes] {
        if {$key ni $found} {
            error "no parameter $key in $::typical"
        }
    }
    set folder [file join $::root $name]
    file mkdir $folder
    set path [file join $folder model_parameters.svh]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# scalars as numbers, curves as lists, and gm1 as the first-stage curve's slope at rest
proc parameter_values {path} {
    set values [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^localparam real (\w+) = ([^;]*);} $line -> key value]} {
            dict set values $key [expr {double($value)}]
        } elseif {[regexp {^localparam real (\w+) \[33\] = '\{([^\}]*)\};} $line -> key value]} {
            dict set values $key [lmap point [split $value ,] {expr {double([string trim $point])}}]
        }
    }
    set i1 [dict get $values i1]
    dict set values gm1 [expr {([lindex $i1 17] - [lindex $i1 15]) / 0.05}]
    return $values
}

# a straight curve on a grid of 33 points
proc straight {first step slope} {
    lmap k [lsearch -all [lrepeat 33 x] x] {expr {$slope * ($first + $k * $step)}}
}

proc model {parameters args} {
    run model_run.tcl -parameters $parameters -work $::work -- {*}$args
}

# settle.tcl options of the step bench's post
proc step_post {file} {
    set toml [slurp [file join [file dirname $::here] signoff track_hold.toml]]
    if {![regexp {\[\[bench\]\]\s*name = "step"\s*deck = "[^"]*"\s*post = "tclsh tools/settle.tcl ([^"]*)"} $toml -> options]} {
        error "signoff/track_hold.toml has no step bench whose post runs tools/settle.tcl"
    }
    set options [string map [list ' \"] $options]
    set index [lsearch -exact $options -file]
    if {$index < 0} {
        error "the step bench's post gives settle.tcl no -file"
    }
    lset options $index+1 $file
    return $options
}

# rows of a written file, header first
proc table {path} {
    lmap line [split [string trim [slurp $path]] \n] {regexp -all -inline {\S+} $line}
}

# DC at a given vout, c - vout and vid
proc dc_point {values out} {
    dict with values {
        set g2 [expr {max($g2_low / 10, $g2_low + ($g2_high - $g2_low) * ($out - 0.9) / 0.4)}]
        set vComp [expr {$c_offset + ($c_offset / $rd) * (1 + $gm6c / $gm6) / $g2c}]
        set ratio [expr {$gm6c / $gm6}]
        set gap [expr {($ratio * $g2 * ($out - 0.9) - $g2c * ($out - 0.9 - $vComp)) / ((1 + $ratio) / $rd + $g2c)}]
        set dn1 [expr {(-$g2 * ($out - 0.9) + $gap / $rd) / $gm6}]
        set vid [expr {-$g1 * $dn1 / $gm1}]
    }
    return [list $gap $vid]
}

# no charge steps, no slewing, no first-stage lag and matched stages, G2C twice G2 at every level
# take Rd away too, because Rd times vout's 2.6 pF (8 ns) lies next to the loop's 4.4 ns
# and splits it into about 8 and 3 ns, with which the hold step settles in 48 ns
set linear [parameter_set linear [list \
    q_b_0 0 q_b_1 0 q_b_2 0 q_br 0 q_out_p2_0 0 q_c_p2_0 0 \
    i1 [straight -0.4 0.025 1.3e-3] i6 [straight -0.32 0.02 -1.2e-3] i6c [straight -0.32 0.02 -2.4e-3] \
    g2_high 1.0e-5 rd 1e9 tau_first 20e-12]]

# 1 fC into plate B alone, Cs of 1 pF
set pedestal [parameter_set pedestal {q_b_1 0 q_b_2 0 q_br 0 q_out_p2_0 0 q_c_p2_0 0 q_b_0 1e-15 cs 1e-12}]

set levels [scratch "0.6\n1.2\n0.9\n"]

# the loop closes as p2 rises, T_P2 after clk falls, and a single pole takes tau ln(1000) to 0.1%
test model-1.1 {linear hold step settles in T_P2 + tau ln(1000), tau = Cc / (beta gm1), beta = Cs / (Cs + C_B)} -body {
    set wave [file join $root linear_step.txt]
    set made [model $linear +mode=step +out=$wave]
    set values [parameter_values $linear]
    dict with values {
        set beta [expr {$cs / ($cs + $c_b)}]
        set tau [expr {$cc / ($beta * $gm1)}]
        set expected [expr {1e9 * ($t_p2 + $tau * log(1000))}]
    }
    set result [run settle.tcl {*}[step_post $wave]]
    list [lindex $made 0] [expect $result start_ns 300.05 0.001] [expect $result settle_ns $expected [expr {0.15 * $expected}]]
} -result {0 ok ok}

test model-1.2 {other parameters in the same work folder build again} -body {
    model $linear +mode=step +out=[file join $root linear_step.txt]
    expect [model $pedestal +mode=levels +levels=$levels +out=[file join $root held.txt]] built 1 0
} -result ok

test model-1.3 {the same parameters reuse the build} -body {
    model $pedestal +mode=levels +levels=$levels +out=[file join $root held.txt]
    expect [model $pedestal +mode=levels +levels=$levels +out=[file join $root held.txt]] built 0 0
} -result ok

test model-2.1 {pedestal of 1 fC on 1 pF is -1 mV, less the finite-gain part} -body {
    set held [file join $root held.txt]
    set result [model $pedestal +mode=levels +levels=$levels +out=$held]
    set values [parameter_values $pedestal]
    set rows [table $held]
    set checks [list [lindex $result 0] [lindex $rows 0]]

    # plate B's charge is kept from p1a falling in track (vout at vref) to the end of the hold
    lassign [dc_point $values 0.5] -> trackVid
    foreach row [lrange $rows 1 end] level {0.6 1.2 0.9} {
        lassign $row sample signal value
        lassign [dc_point $values $level] -> holdVid
        dict with values {
            set expected [expr {-$q_b_0 / $cs + ($trackVid - $holdVid) * ($cs + $c_b) / $cs}]
        }
        lappend checks [expr {$signal == $level}] [expr {abs($value - $signal - $expected) < 0.1e-3 ? "ok" : "held $value at $level"}]
    }
    set checks
} -result {0 {sample v(signal) v(held)} 1 ok 1 ok 1 ok}

test model-2.2 {c sits at the DC offset from vout that the stage equations give} -body {
    set wave [file join $root pedestal_step.txt]
    set result [model $pedestal +mode=step +out=$wave]
    lassign [lindex [table $wave] end] time out c
    lassign [dc_point [parameter_values $pedestal] $out] gap
    list [lindex $result 0] [expr {abs(($c - $out) - $gap) < 0.02e-3 ? "ok" : "c - vout [expr {$c - $out}], expected $gap"}]
} -result {0 ok}

test model-2.3 {step file in the step bench's layout} -body {
    set wave [file join $root pedestal_step.txt]
    model $pedestal +mode=step +out=$wave
    set rows [table $wave]
    lassign [lindex $rows end] time
    list [lindex $rows 0] [llength $rows] [expr {abs($time - 650e-9) < 1e-15}] [lrange [lindex $rows 1] 3 3]
} -result {{time v(vout) v(c) v(clk)} 32502 1 1.80000000e+00}

test model-2.4 {held adc_top behind the ADC's switch matches held vout, the load rejoining at vref} -body {
    set plain [file join $root held.txt]
    set switched [file join $root held_adc.txt]
    model $pedestal +mode=levels +levels=$levels +out=$plain
    set result [model $pedestal +mode=levels +levels=$levels +out=$switched +adc=1]
    set checks [list [lindex $result 0]]
    foreach first [lrange [table $plain] 1 end] second [lrange [table $switched] 1 end] {
        lappend checks [expr {abs([lindex $first 2] - [lindex $second 2]) < 0.1e-3}]
    }
    set checks
} -result {0 1 1 1}

test model-2.5 {slow sine: one row a period, signal as p1a falls, held one pedestal below} -body {
    set wave [file join $root sine.txt]
    set result [model $pedestal +mode=sine +samples=16 +cycles=1 +amplitude=0.2 +out=$wave]
    set rows [table $wave]
    set checks [list [lindex $result 0] [lindex $rows 0] [llength $rows]]
    set tP1a [dict get [parameter_values $pedestal] t_p1a]
    foreach row [lrange $rows 1 end] {
        lassign $row sample signal value
        set t [expr {($sample + 16) * 200e-9 + 100e-9 + $tP1a}]
        set expected [expr {0.9 + 0.2 * sin(2 * acos(-1) / 16 * $t / 200e-9)}]
        lappend checks [expr {abs($signal - $expected) < 1e-7 && abs($value - $signal + 1e-3) < 3e-3}]
    }
    list [lrange $checks 0 2] [lsort -unique [lrange $checks 3 end]]
} -result {{0 {sample v(signal) v(held)} 17} 1}

# vin's own load in track: nearly none, 5 pF and 2.5 pF, on the pedestal set
proc vin_load_set {name farads} {
    parameter_set $name [list q_b_1 0 q_b_2 0 q_br 0 q_out_p2_0 0 q_c_p2_0 0 q_b_0 1e-15 cs 1e-12 \
        c_vin_track [lrepeat 33 [expr {$farads + 1e-15}]]]
}
set unloaded [vin_load_set unloaded 0]

# the lag that a load adds to the held samples of a slow sine, as the part of the difference
# along the signal's slope at p1a over whole cycles, since the lag's second-order part lies
# along the signal itself
proc added_lag {load source} {
    set plain [file join $::root unloaded_sine.txt]
    set heavy [file join $::root loaded_sine.txt]
    set arguments [list +mode=sine +samples=16 +cycles=1 +amplitude=0.2 +source=$source]
    model $::unloaded {*}$arguments +out=$plain
    set result [model $load {*}$arguments +out=$heavy]
    set tP1a [dict get [parameter_values $load] t_p1a]
    set omega [expr {2 * acos(-1) / (16 * 200e-9)}]
    set along 0.0
    set norm 0.0
    foreach first [lrange [table $plain] 1 end] second [lrange [table $heavy] 1 end] {
        set t [expr {([lindex $first 0] + 16) * 200e-9 + 100e-9 + $tP1a}]
        set slope [expr {0.2 * $omega * cos($omega * $t)}]
        set along [expr {$along + ([lindex $second 2] - [lindex $first 2]) * $slope}]
        set norm [expr {$norm + $slope * $slope}]
    }
    list [lindex $result 0] [expr {-$along / $norm}]
}

# vin lags the signal by the source times its whole load, so more load lags each sample by R
# times the added farads. Both loads leave under a thousandth of the step from the plates at the
# start of track by p1a, since what is left of that step would lag the samples further
proc lag_check {result expected} {
    lassign $result status lag
    list $status [expr {abs($lag - $expected) < 0.03 * $expected ? "ok" : "$lag s, expected $expected s"}]
}

test model-4.1 {5 pF of vin's track load through 1 kOhm lags each held sample by 5 ns} -body {
    lag_check [added_lag [vin_load_set loaded_5p 5e-12] 1000] 5e-9
} -result {0 ok}

test model-4.2 {half the load through twice the source lags it by the same 5 ns} -body {
    lag_check [added_lag [vin_load_set loaded_2p5 2.5e-12] 2000] 5e-9
} -result {0 ok}

test model-4.3 {a record read 5 ns before track, from 90 degrees and one period of warm-up} -body {
    set early [file join $root early.txt]
    set late [file join $root late.txt]
    set result [model $pedestal +mode=sine +samples=16 +cycles=1 +amplitude=0.2 +phase=90 +warmup=1 +before=5e-9 +out=$early]
    model $pedestal +mode=sine +samples=16 +cycles=1 +amplitude=0.2 +phase=90 +warmup=1 +out=$late
    set tP1a [dict get [parameter_values $pedestal] t_p1a]
    set checks [list [lindex $result 0] [llength [table $early]]]
    foreach row [lrange [table $early] 1 end] other [lrange [table $late] 1 end] {
        lassign $row sample signal value
        set t [expr {($sample + 1) * 200e-9 + 100e-9 + $tP1a}]
        set expected [expr {0.9 + 0.2 * cos(2 * acos(-1) / 16 * $t / 200e-9)}]
        lappend checks [expr {abs($signal - $expected) < 1e-7 && abs($value - [lindex $other 2]) < 0.1e-3}]
    }
    list [lrange $checks 0 1] [lsort -unique [lrange $checks 2 end]]
} -result {{0 17} 1}

test model-4.4 {parameters file without vin's track load does not build} -body {
    set short [parameter_set no_vin_load {} c_vin_track]
    failure [run model_run.tcl -parameters $short -work [file join $root no_vin_load_work] -- +mode=step +out=x] \
        {*could not build the model*c_vin_track*}
} -result ok

foreach {number plusargs message} {
    4.5 {+source=1k} {+source=1k is not a positive number}
    4.6 {+source=-1000} {+source=-1000 is not a positive number}
    4.7 {+phase=90deg} {+phase=90deg is not a number}
    4.8 {+warmup=0} {+warmup=0 is not a positive whole number}
    4.9 {+before=98e-9} {+before=98e-9 does not leave the read in hold after p2 rises}
} {
    test model-$number "sine plusarg that does not parse or fit: $plusargs" -body {
        failure [model $pedestal +mode=sine +samples=16 +cycles=1 +amplitude=0.2 {*}$plusargs +out=[file join $root bad.txt]] \
            "*$message"
    } -result ok
}

test model-4.10 {a read instant that the levels mode does not take} -body {
    failure [model $pedestal +mode=levels +levels=$levels +before=5e-9 +out=[file join $root bad.txt]] \
        {*unknown plusarg +before for +mode=levels}
} -result ok

test model-3.1 {missing parameters file} -body {
    failure [run model_run.tcl -parameters [file join $root none model_parameters.svh] -work $work -- +mode=step +out=x] \
        {*no parameters file*}
} -result ok

test model-3.2 {parameters file without the first-stage curve does not build} -body {
    set short [parameter_set short {} i1]
    failure [run model_run.tcl -parameters $short -work [file join $root short_work] -- +mode=step +out=x] \
        {*could not build the model*i1*}
} -result ok

test model-3.3 {parameters file by another name} -body {
    set other [scratch [slurp $typical]]
    failure [run model_run.tcl -parameters $other -work $work -- +mode=step +out=x] {*must be named model_parameters.svh*}
} -result ok

test model-3.4 {garbled level} -body {
    failure [model $pedestal +mode=levels +levels=[scratch "0.6\n1.2x\n0.9\n"] +out=[file join $root bad.txt]] \
        {*line 2: '1.2x' is not a finite number}
} -result ok

test model-3.5 {levels file with no level} -body {
    failure [model $pedestal +mode=levels +levels=[scratch "\n \n"] +out=[file join $root bad.txt]] {*holds no level}
} -result ok

test model-3.6 {missing levels file} -body {
    failure [model $pedestal +mode=levels +levels=[file join $root no_levels.txt] +out=[file join $root bad.txt]] \
        {*cannot read the levels file*}
} -result ok

test model-3.7 {plusarg of another mode} -body {
    failure [model $pedestal +mode=step +out=[file join $root bad.txt] +adc=1] {*unknown plusarg +adc for +mode=step}
} -result ok

test model-3.8 {misspelt plusarg} -body {
    failure [model $pedestal +mode=sine +sample=16 +samples=16 +cycles=1 +amplitude=0.2 +out=[file join $root bad.txt]] \
        {*unknown plusarg +sample for +mode=sine}
} -result ok

test model-3.9 {missing plusarg} -body {
    failure [model $pedestal +mode=sine +samples=16 +amplitude=0.2 +out=[file join $root bad.txt]] {*missing plusarg +cycles=*}
} -result ok

test model-3.10 {count that does not parse} -body {
    failure [model $pedestal +mode=sine +samples=16x +cycles=1 +amplitude=0.2 +out=[file join $root bad.txt]] \
        {*+samples=16x is not a positive whole number}
} -result ok

test model-3.11 {amplitude that does not parse} -body {
    failure [model $pedestal +mode=sine +samples=16 +cycles=1 +amplitude=0.2.1 +out=[file join $root bad.txt]] \
        {*+amplitude=0.2.1 is not a positive number}
} -result ok

test model-3.12 {unknown mode} -body {
    failure [model $pedestal +mode=ramp +out=[file join $root bad.txt]] {*+mode=ramp is not step, sine or levels}
} -result ok

test model-3.13 {output file that cannot be written} -body {
    failure [model $pedestal +mode=step +out=[file join $root no_folder step.txt]] {*cannot write the output file*}
} -result ok

test model-3.14 {plusargs without the -- before them} -body {
    failure [run model_run.tcl -parameters $pedestal -work $work +mode=step] {*give the plusargs after --*}
} -result ok

file delete -force $root
foreach path $scratchFiles {
    file delete $path
}
cleanupTests
