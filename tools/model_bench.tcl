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

# settle.tcl's options as the step bench's post gives them, so both steps are measured alike
proc step_post_options {} {
    global root
    set toml [slurp [file join $root signoff track_hold.toml]]
    if {![regexp {\[\[bench\]\]\s*name = "step"\s*deck = "[^"]*"\s*post = "tclsh tools/settle.tcl ([^"]*)"} \
            $toml -> options]} {
        fail "signoff/track_hold.toml has no step bench whose post runs tools/settle.tcl"
    }
    set options [string map [list ' \"] $options]
    set index [lsearch -exact $options -file]
    if {$index < 0} {
        fail "the step bench's post gives settle.tcl no -file"
    }
    return [lreplace $options $index $index+1]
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
set levels [dict get $sampler r_s1,levels]
if {[llength $levels] != 33 || abs([lindex $levels 0] - 0.5) > 1e-9 || abs([lindex $levels end] - 1.3) > 1e-9} {
    fail "the switch sweeps must run 0.5 to 1.3 V in 33 points, got '$levels'"
}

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

# the transistor step, the step bench's own deck
set deck [slurp [file join $root benches step.sp]]
regsub -all -line {^\.include \.\./(build|spice)/.*$\n} $deck {} deck
regsub -line {^.*$} $deck "&\n.include header.spice\n.include cells.spice" deck
simulate step [localise $deck $form]
set settle_options [step_post_options]
set transistor [run_tool tclsh [file join $root tools settle.tcl] -file [file join $folder step.txt] {*}$settle_options]

# the model on the same step, then the near-Nyquist sine through the ADC's switch
set work [file join $folder model_build]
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
