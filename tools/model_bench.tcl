source [file join [file dirname [file normalize [info script]]] waveform.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "error: model: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; this bench runs as a signoff command"
    }
    return $::env($name)
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# the drawn core is flattened by extraction, so its inner nets lose their dots
proc probe_names {netlist} {
    set text [slurp $netlist]
    if {[regexp -line {^\.subckt comp_stage\s} $text]} {
        return schematic
    }
    set start [string first "\n.subckt amp_core " "\n$text"]
    if {$start < 0} {
        fail "$netlist holds no subcircuit amp_core"
    }
    set end [string first "\n.ends" $text $start]
    set body [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    if {![regexp {\sxcomp_c\s} $body]} {
        fail "$netlist: amp_core has neither comp_stage nor the extracted net xcomp_c"
    }
    return extracted
}

proc localise {text form} {
    global header netlist root
    regsub -all -line {^\.include header\.spice$} $text ".include $header" text
    regsub -all -line {^\.include cells\.spice$} $text ".include $netlist" text
    regsub -all -line {^\.include fixture\.spice$} $text ".include [file join $root benches fixture.spice]" text
    if {$form eq "extracted"} {
        regsub -all {\m(xcore|xrep)\.(xcomp|xota)\.} $text {\1.\2_} text
    }
    return $text
}

proc subcircuits {text} {
    set names {}
    foreach {line name} [regexp -all -inline -line -nocase {^\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# a bench's own deck for the run folder: the cells come from signoff's netlist, as signoff
# drops a deck's own copies of them, and every other include from the project
proc localise_bench {name form} {
    global root netlist
    set cells [subcircuits [slurp $netlist]]
    set lines {}
    foreach line [split [slurp [file join $root benches $name.sp]] \n] {
        if {[regexp {^\.include\s+(\.\./\S+)\s*$} $line -> path]} {
            set path [file normalize [file join $root benches $path]]
            set copies 0
            foreach subcircuit [subcircuits [slurp $path]] {
                if {$subcircuit in $cells} {
                    incr copies
                }
            }
            if {$copies} {
                continue
            }
            set line ".include $path"
        }
        lappend lines $line
    }
    set lines [linsert $lines 1 ".include header.spice" ".include cells.spice"]
    return [localise [join $lines \n] $form]
}

# one ngspice run in the run folder; its figures and curves
proc simulate {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    spit $deck $text
    set status [catch {exec ngspice -b $deck >$log 2>@1} message]
    set output [slurp $log]
    if {$status} {
        fail "ngspice failed on $name ($message), see $log"
    }
    # ngspice goes on after a failed analysis or expression, and prints the error mid-line
    # after a sweep's progress, so look for it anywhere
    foreach line [split $output \n] {
        if {[regexp {^error:|Error:|simulation\(s\) aborted|doAnalyses|[Tt]imestep too small} $line]} {
            fail "$name: [string trim $line], see $log"
        }
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> key value]} {
            if {![string is double -strict $value]} {
                fail "$name printed $key = $value, not a number"
            }
            dict set figures $key $value
        } elseif {[regexp {^curve (\S+) (\S+) (.*)$} $line -> key kind values]} {
            set values [regexp -all -inline {\S+} $values]
            foreach value $values {
                if {![string is double -strict $value]} {
                    fail "$name printed a curve $key $kind with '$value'"
                }
            }
            dict set figures $key,$kind $values
        }
    }
    return $figures
}

proc need {figures keys source} {
    foreach key $keys {
        if {![dict exists $figures $key]} {
            fail "$source printed no $key"
        }
    }
}

# exact quadratic through three points about 0.9 V
proc quadratic {levels values} {
    if {[llength $levels] != 3 || [llength $values] != 3} {
        fail "a quadratic needs three points, got levels '$levels' and values '$values'"
    }
    lassign [lmap level $levels {expr {$level - 0.9}}] x0 x1 x2
    lassign $values y0 y1 y2
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set a2 [expr {($d12 - $d01) / ($x2 - $x0)}]
    set a1 [expr {$d01 - $a2 * ($x0 + $x1)}]
    set a0 [expr {$y0 - $a1 * $x0 - $a2 * $x0 * $x0}]
    return [list $a0 $a1 $a2]
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc series {x y} {
    expr {$x * $y / ($x + $y)}
}

# one parameter a line of the model's parameter file
proc parameter {name value note} {
    global lines
    if {![string is double -strict $value]} {
        fail "parameter $name is '$value', not a number"
    }
    lappend lines [format "localparam real %-10s = %.6e;  // %s" $name $value $note]
}

# a curve on the model's grid of 33 points, one line
proc curve {name values note} {
    global lines
    if {[llength $values] != 33} {
        fail "curve $name has [llength $values] points, not 33"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            fail "curve $name holds '$value', not a number"
        }
    }
    lappend lines [format "localparam real %s \[33\] = '{%s};  // %s" $name \
        [join [lmap value $values {format %.6e $value}] ", "] $note]
}

# a tool's options as a bench's post gives them, less -file, so that the model's record is
# measured as the transistors' is
proc post_options {toml bench tool} {
    set pattern [format {\[\[bench\]\]\s*name = "%s"\s*deck = "[^"]*"\s*post = "tclsh tools/%s ([^"]*)"} \
        $bench [string map {. \\.} $tool]]
    if {![regexp $pattern $toml -> options]} {
        fail "the configuration has no $bench bench whose post runs tools/$tool"
    }
    set options [string map [list ' \"] $options]
    set index [lsearch -exact $options -file]
    if {$index < 0} {
        fail "the $bench bench's post gives $tool no -file"
    }
    return [lreplace $options $index $index+1]
}

# a SPICE number with its scale suffix, failing as the bench fails
proc spice_number {text} {
    if {[catch {waveform::spice_number $text} value]} {
        fail $value
    }
    return $value
}

# the sine bench's stimulus as plusargs of the model's sine mode, read from its deck and post
proc sine_plusargs {deck options} {
    if {![regexp -line {^vsignal\s+signal\s+0\s+sin\(([^)]*)\)\s*$} $deck -> fields]
            || [llength [set fields [regexp -all -inline {\S+} $fields]]] != 6} {
        fail "the sine deck has no vsignal sin(offset amplitude frequency delay damping phase)"
    }
    lassign [lmap field $fields {spice_number $field}] offset amplitude frequency delay damping phase
    if {![regexp -line {^vclock\s+clock_source\s+0\s+pulse\(([^)]*)\)\s*$} $deck -> clock]
            || [llength [set clock [regexp -all -inline {\S+} $clock]]] != 7} {
        fail "the sine deck has no vclock pulse of seven fields"
    }
    if {![regexp -line {^\.param source_resistance = (\S+)$} $deck -> source]} {
        fail "the sine deck sets no .param source_resistance"
    }
    set source [spice_number $source]
    foreach name {-cycles -first -period -count} {
        if {![dict exists $options $name]} {
            fail "the sine bench's post gives sfdr.tcl no $name"
        }
    }
    set cycles [dict get $options -cycles]
    set count [dict get $options -count]
    set period [spice_number [dict get $options -period]]
    set first [spice_number [dict get $options -first]]

    # the model's bench clock: track first, hold from 100 ns, 200 ns a period, sine about 0.9 V
    set checks [list \
        "offset 0.9 V" [expr {abs($offset - 0.9) < 1e-9}] \
        "no delay or damping" [expr {$delay == 0 && $damping == 0}] \
        "a clock high first" [expr {[lindex $clock 0] eq "{vdd}" && [lindex $clock 1] eq "0"}] \
        "the first hold at 100 ns" [expr {abs([spice_number [lindex $clock 2]] - 100e-9) < 1e-15}] \
        "a 200 ns clock" [expr {abs([spice_number [lindex $clock 6]] - 200e-9) < 1e-15}] \
        "a 200 ns read period" [expr {abs($period - 200e-9) < 1e-15}] \
        "the tone at cycles over count" [expr {abs($frequency * $count * $period / $cycles - 1) < 1e-9}]]
    set warm [expr {int($first / $period)}]
    set before [format %.6g [expr {($warm + 1) * $period - $first}]]
    lappend checks "its first read in a hold" [expr {$warm >= 1 && $before > 0 && $before < $period / 2}]
    foreach {what held} $checks {
        if {!$held} {
            fail "the sine bench's record does not have $what, which the model's sine mode assumes"
        }
    }
    return [list +samples=$count +cycles=$cycles +amplitude=$amplitude +phase=$phase +warmup=$warm \
        +before=$before +source=$source]
}

# vin's own load in track: the whole load less the plates that the model reaches through S1 and S1r
proc vin_track_load {levels farads plates} {
    set load {}
    foreach level $levels value $farads {
        if {$value - $plates <= 0} {
            fail [format "vin's track load at %.3f V is %.4g F, not above the %.4g F of the plates" $level $value $plates]
        }
        lappend load [expr {$value - $plates}]
    }
    return $load
}

proc run_tool {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        fail "[lindex $args 1] failed: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# the procedures alone when sourced
if {[info script] ne $::argv0} {
    return
}

# with -record the bench runs the sine bench's record on the transistors and on the model in
# place of the step and the model's own sine, as a bench of its own, so that a circuit which
# spoils that record leaves the settling rows their figures
if {$argv eq {}} {
    set run_record 0
} elseif {$argv eq {-record}} {
    set run_record 1
} else {
    fail "unknown arguments '$argv': the bench takes none, or -record"
}

set folder [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]
set vdd [environment SIGNOFF_VDD]
foreach tool {ngspice verilator} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set form [probe_names $netlist]

set toml [slurp [file join $root signoff track_hold.toml]]
if {$run_record} {
    set sfdr_options [post_options $toml sine sfdr.tcl]
    set plusargs [sine_plusargs [slurp [file join $root benches sine.sp]] $sfdr_options]
}
cd $folder

# block simulations
set core [simulate core [localise [slurp [file join $root benches model core.sp]] $form]]
need $core {g1 c1 cc rz gm6 g2_low g2_high c_out gm6c g2c c_comp rd c_offset c_in
    tau_first out_hold comp_hold i1,amperes i6,amperes i6c,amperes} core
set sampler [simulate sampler [localise [slurp [file join $root benches model sampler.sp]] $form]]
need $sampler {cs c_a csr c_ar c_br r_s2 r_s2r c_load r_s1,levels r_s1,ohms r_s1r,ohms r_s3,ohms r_s3r,ohms} sampler
set steps [simulate charges_b [localise [slurp [file join $root benches model charges_b.sp]] $form]]
need $steps {dv_b,levels dv_b,volts dv_br,volts} charges_b
set edges [simulate charges_p2 [localise [slurp [file join $root benches model charges_p2.sp]] $form]]
need $edges {q_out_p2,levels q_out_p2,coulombs q_c_p2,coulombs hold_delays,seconds track_delays,seconds} charges_p2
set load [simulate vin [localise [slurp [file join $root benches model vin.sp]] $form]]
need $load {vin_track,levels vin_track,farads vin_hold,levels vin_hold,farads} vin

# plate capacitances from the two decks: plate b is the core's inn load less cs in series
# with the open plate a; the plates in hold take the closed switches' channels with them
set cs [dict get $sampler cs]
set csr [dict get $sampler csr]
set c_br [dict get $sampler c_br]
set c_b [expr {[dict get $core c_in] - [series $cs [dict get $sampler c_a]]}]
set c_a [expr {[dict get $core out_hold] - [dict get $core c_out] - [series $cs $c_b]}]
set c_ar [expr {[dict get $core comp_hold] - [dict get $core c_comp] - [series $csr $c_br]}]
foreach {name value} [list c_b $c_b c_a $c_a c_ar $c_ar] {
    if {$value <= 0} {
        fail "the plate capacitance $name comes out at $value F"
    }
}
foreach {levels source} [list [dict get $sampler r_s1,levels] "the switch sweeps" [dict get $load vin_track,levels] \
        "vin's track sweep" [dict get $load vin_hold,levels] "vin's hold sweep"] {
    if {[llength $levels] != 33 || abs([lindex $levels 0] - 0.5) > 1e-9 || abs([lindex $levels end] - 1.3) > 1e-9} {
        fail "$source must run 0.5 to 1.3 V in 33 points, got '$levels'"
    }
}

set c_vin_track [vin_track_load [dict get $load vin_track,levels] [dict get $load vin_track,farads] \
    [expr {$cs + $c_a + $csr + $c_ar}]]

# parameters, one a line
set lines {}
parameter vdd $vdd "supply of corner $corner"
curve i1 [dict get $core i1,amperes] "first-stage current out of n1 at vid -0.4 to 0.4 V from rest, core"
curve i6 [dict get $core i6,amperes] "output stage current into vout at n1 -0.32 to 0.32 V from rest, core"
curve i6c [dict get $core i6c,amperes] "comp stage current into c at n1 -0.32 to 0.32 V from rest, core"
foreach {name note} {
    g1 "conductance at n1, core" c1 "n1 to ground without Cc, core"
    cc "Cc, core" rz "Rz, core" gm6 "output stage transconductance at rest, core"
    g2_low "vout conductance at 0.9 V without Rd, core" g2_high "vout conductance at 1.3 V without Rd, core"
    c_out "vout's own capacitance, core"
    gm6c "comp stage transconductance at rest, core" g2c "c conductance without Rd and Cc, core"
    c_comp "c's own capacitance without Cc, core"
    rd "Rd, core" c_offset "c minus vout at rest, core"
    tau_first "lag of the first stage's current at 30 MHz, core"
} {
    parameter $name [dict get $core $name] $note
}
parameter cs $cs "Cs, sampler"
parameter c_a $c_a "plate A to ground with S3 closed, core and sampler"
parameter c_b $c_b "plate B to ground, core and sampler"
parameter csr $csr "replica Cs, sampler"
parameter c_ar $c_ar "replica plate A to ground with S3r closed, core and sampler"
parameter c_br $c_br "replica plate B to ground, sampler"
foreach {switch note} {r_s1 S1 r_s1r S1r r_s3 S3 r_s3r S3r} {
    curve $switch [dict get $sampler $switch,ohms] "$note at 0.5 to 1.3 V, sampler"
}
curve c_vin_track $c_vin_track "vin's load in track at 0.5 to 1.3 V less Cs, C_A and the replica's, vin"
curve c_vin_hold [dict get $load vin_hold,farads] "vin's load in hold at 0.5 to 1.3 V, vin"
parameter r_s2 [dict get $sampler r_s2] "S2 at the track level, sampler"
parameter r_s2r [dict get $sampler r_s2r] "S2r at the track level, sampler"
set charges_b [lmap step [dict get $steps dv_b,volts] {expr {$step * ($c_b + $cs)}}]
set index 0
foreach value [quadratic [dict get $steps dv_b,levels] $charges_b] {
    parameter q_b_$index $value "charge into plate B as S2 opens, term $index about 0.9 V, charges_b"
    incr index
}
parameter q_br [expr {[mean [dict get $steps dv_br,volts]] * ($c_br + $csr)}] "charge into replica plate B as S2r opens, charges_b"
foreach {name key} {q_out_p2 q_out_p2,coulombs q_c_p2 q_c_p2,coulombs} {
    set index 0
    foreach value [quadratic [dict get $edges q_out_p2,levels] [dict get $edges $key]] {
        parameter ${name}_$index $value "charge into [expr {$name eq {q_out_p2} ? {vout} : {c}}] as p2 closes, term $index about 0.9 V, charges_p2"
        incr index
    }
}
parameter c_load [dict get $sampler c_load] "the ADC's capacitor, sampler"
set hold [dict get $edges hold_delays,seconds]
set track [dict get $edges track_delays,seconds]
if {[llength $hold] != 9 || [llength $track] != 6} {
    fail "charges_p2 gave [llength $hold] hold and [llength $track] track delays, not 9 and 6"
}
foreach {name offset note} {t_p1a 0 "clk fall to p1a fall" t_p1 1 "clk fall to p1 fall" t_p2 2 "clk fall to p2 rise"} {
    parameter $name [mean [lmap {a b c} $hold {lindex [list $a $b $c] $offset}]] "$note, charges_p2"
}
foreach {name offset note} {t_p2_fall 0 "clk rise to p2 fall" t_p1_rise 1 "clk rise to p1 rise"} {
    parameter $name [mean [lmap {a b c} $track {lindex [list $a $b $c] $offset}]] "$note, charges_p2"
}
set parameters [file join $folder model_parameters.svh]
spit $parameters "[join $lines \n]\n"

# the sine bench's record on the transistors and on the model
set work [file join $folder model_build]
if {$run_record} {
    simulate sine [localise_bench sine $form]
    set record [run_tool tclsh [file join $root tools sfdr.tcl] -file [file join $folder sine.txt] {*}$sfdr_options]
    run_tool tclsh [file join $root tools model_run.tcl] -parameters $parameters -work $work -- \
        +mode=sine {*}$plusargs +out=[file join $folder model_record.txt]
    set record_model [run_tool tclsh [file join $root tools sfdr.tcl] -file [file join $folder model_record.txt] \
        -column v(held) -cycles [dict get $sfdr_options -cycles]]
    need $record sfdr_db "sfdr.tcl on the transistor sine"
    need $record_model sfdr_db "sfdr.tcl on the model's sine record"
    set measured [dict get $record sfdr_db]
    set modelled [dict get $record_model sfdr_db]
    puts [format "transistor_sine_sfdr_db = %.2f" $measured]
    puts [format "sine_sfdr_db = %.2f" $modelled]
    puts [format "sine_agreement_db = %.2f" [expr {abs($modelled - $measured)}]]
    exit 0
}

# the transistor step, the step bench's own deck
simulate step [localise_bench step $form]
set settle_options [post_options $toml step settle.tcl]
set transistor [run_tool tclsh [file join $root tools settle.tcl] -file [file join $folder step.txt] {*}$settle_options]

# the model on the same step, then the near-Nyquist sine through the ADC's switch
run_tool tclsh [file join $root tools model_run.tcl] -parameters $parameters -work $work -- \
    +mode=step +out=[file join $folder model_step.txt]
set model [run_tool tclsh [file join $root tools settle.tcl] -file [file join $folder model_step.txt] {*}$settle_options]
set samples 512
set cycles 255
run_tool tclsh [file join $root tools model_run.tcl] -parameters $parameters -work $work -- \
    +mode=sine +samples=$samples +cycles=$cycles +amplitude=0.4 +adc=1 +out=[file join $folder model_sine.txt]
set spectrum [run_tool tclsh [file join $root tools sfdr.tcl] -file [file join $folder model_sine.txt] \
    -column v(held) -cycles $cycles]

need $transistor settle_ns "settle.tcl on the transistor step"
need $model settle_ns "settle.tcl on the model step"
need $spectrum {sfdr_db spur_dbc} "sfdr.tcl on the model sine"
set reference [dict get $transistor settle_ns]
set predicted [dict get $model settle_ns]
if {$reference <= 0} {
    fail "the transistor step settles in $reference ns"
}

puts [format "transistor_settle_ns = %.3f" $reference]
puts [format "settle_ns = %.3f" $predicted]
puts [format "settle_error_pct = %.3f" [expr {100.0 * abs($predicted - $reference) / $reference}]]
puts [format "overshoot_pct = %.5f" [dict get $model overshoot_pct]]
puts [format "sfdr_db = %.2f" [dict get $spectrum sfdr_db]]
puts [format "spur_dbc = %.2f" [dict get $spectrum spur_dbc]]
