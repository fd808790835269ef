package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc terms {args} {
    set values [dict merge {
        hold_onoise_v 80e-6 track_onoise_v 60e-6 beta 1 cs_f 1e-12 temp_c 85
    } $args]
    set text ""
    dict for {name value} $values {
        append text "$name = $value\n"
    }
    scratch $text
}

proc ktc {beta} {
    expr {1e6 * sqrt(1.380649e-23 * (85 + 273.15) / ($beta * 1e-12))}
}

test noise_sum-1.1 {known terms at 85 C} -body {
    set result [run noise_sum.tcl -file [terms]]
    list [expect $result ktc_uv [ktc 1] 1e-3] \
        [expect $result hold_uv 80 1e-3] \
        [expect $result track_uv 60 1e-3] \
        [expect $result out_noise_uv [expr {sqrt([ktc 1]**2 + 80**2 + 60**2)}] 1e-3]
} -result {ok ok ok ok}

test noise_sum-1.2 {beta 0.5 doubles the track term} -body {
    set result [run noise_sum.tcl -file [terms beta 0.5]]
    list [expect $result ktc_uv [ktc 0.5] 1e-3] \
        [expect $result hold_uv 80 1e-3] \
        [expect $result track_uv 120 1e-3] \
        [expect $result out_noise_uv [expr {sqrt([ktc 0.5]**2 + 80**2 + 120**2)}] 1e-3]
} -result {ok ok ok ok}

test noise_sum-1.3 {temperature enters in kelvin} -body {
    expect [run noise_sum.tcl -file [terms temp_c -40]] ktc_uv [expr {1e6 * sqrt(1.380649e-23 * 233.15 / 1e-12)}] 1e-3
} -result ok

test noise_sum-1.4 {blank lines and extra figures are passed over} -body {
    set path [terms]
    set channel [open $path a]
    puts $channel "\ngain_db = 70"
    close $channel
    expect [run noise_sum.tcl -file $path] hold_uv 80 1e-3
} -result ok

test noise_sum-2.1 {missing file} -body {
    failure [run noise_sum.tcl -file [file join $here cases no_such_terms.txt]] {*no noise terms file*}
} -result ok

test noise_sum-2.2 {missing key} -body {
    set path [scratch "hold_onoise_v = 80e-6\ntrack_onoise_v = 60e-6\nbeta = 1\ntemp_c = 85\n"]
    failure [run noise_sum.tcl -file $path] {*has no cs_f*}
} -result ok

test noise_sum-2.3 {duplicated key} -body {
    set path [terms]
    set channel [open $path a]
    puts $channel "beta = 0.9"
    close $channel
    failure [run noise_sum.tcl -file $path] {*line 6 gives beta a second time*}
} -result ok

test noise_sum-2.4 {value that is not a number} -body {
    failure [run noise_sum.tcl -file [terms cs_f 1p]] {*cs_f = '1p' is not a finite number*}
} -result ok

test noise_sum-2.5 {line without an equals sign} -body {
    set path [terms]
    set channel [open $path a]
    puts $channel "beta 0.9"
    close $channel
    failure [run noise_sum.tcl -file $path] {*line 6 is not 'name = value'*}
} -result ok

test noise_sum-2.6 {beta of zero} -body {
    failure [run noise_sum.tcl -file [terms beta 0]] {*beta must lie in (0, 1]*}
} -result ok

test noise_sum-2.7 {beta above one} -body {
    failure [run noise_sum.tcl -file [terms beta 1.5]] {*beta must lie in (0, 1]*}
} -result ok

test noise_sum-2.8 {negative noise} -body {
    failure [run noise_sum.tcl -file [terms hold_onoise_v -80e-6]] {*hold_onoise_v must not be negative*}
} -result ok

test noise_sum-2.9 {missing option} -body {
    failure [run noise_sum.tcl] {*missing option -file*}
} -result ok

foreach path $scratchFiles {
    file delete $path
}
cleanupTests
