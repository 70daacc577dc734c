# Test of the model's numerics in the loop bench's comparison: the phase step of the behavioural
# loop (model::phase_step, scripts/model.tcl, as scripts/loop.tcl step 4 calls it) from typed-in
# typical numbers (tests/cases/model_phase_step_tt.txt), run twice from the same start with the
# DTC gain kg moved by 1e-6. That moves each DTC edge by about 3e-5 ps, so the two error
# courses must agree to femtoseconds (bound 0.01 ps); a DCO whose frequency followed the
# solver's step pattern moved the fifth edge by 0.4 ps here (review finding R16). Also: the
# course starts at the step, the set-up put the DCO within 5 ppm of its period, and a garbled
# or short case file fails. Then the first cycles (review finding R17): the reset's release in
# a deck, the least-squares DCO period, the divider cycles of a 3-cycle transistor run at tt
# (tests/cases/phase_align_tr_tt.txt: its edge 0 in cycle 8) and the model from its start
# (tests/cases/model_phase_step_tt3.txt) aimed at that cycle and as before: the cycle of each
# compared edge, the ratios and codes against the logic's equations, and model::phase_match,
# which must fail on another cycle, ratio or code. Needs `make -C model`. Prints "N passed, M
# failed".
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts dco_fit.tcl]
source [file join $root scripts model.tcl]
source [file join $here harness.tcl]

set run [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rufel_test_phase_step]
file delete -force $run
file mkdir $run

# A case file: "name value ..." a line, # comments; every name below must be there, once (but
# dtc_point, three or more), each value a number.
proc read_case {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    set c [dict create dtc_point {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set vals [lassign $line name]
        if {![llength $vals]} { error "case: '$line' has no value" }
        foreach v $vals {
            if {![string is double -strict $v] || [string match -nocase *n* $v]} { error "case: '$line': '$v' is not a number" }
        }
        if {$name eq "dtc_point"} {
            if {[llength $vals] != 2} { error "case: '$line' is not a code and a delay" }
            dict lappend c dtc_point $vals
            continue
        }
        if {[dict exists $c $name]} { error "case: $name twice" }
        dict set c $name $vals
    }
    foreach k {band dco_run0 dco_run1 fref tdtc_ps div_ps bbpd_skew_ps bbpd_late_ps vdd cwire
               fcw integrator g acq_beta acq_alpha acq_cycles step_ps cycles} {
        if {![dict exists $c $k]} { error "case: no $k in $path" }
    }
    if {[llength [dict get $c dtc_point]] < 3} { error "case: fewer than three DTC points in $path" }
    return $c
}

check "case reader: a value that is no number fails" \
    [fails {read_case [file join $root tests cases model_phase_step_garbled.txt]}]
check "case reader: a file without its cycles fails" \
    [fails {read_case [file join $root tests cases model_phase_step_short.txt]}]

set c [read_case [file join $root tests cases model_phase_step_tt.txt]]
dict with c {
    set law [dco_fit::law $band {*}$dco_run0 {*}$dco_run1 $fref]
    set dtc [char::fit_dtc $dtc_point [expr {$tdtc_ps * 1e-12}]]
    set fitted [model::fitted_from $law $dtc $bbpd_skew_ps $bbpd_late_ps $div_ps $vdd $cwire]
    set start [dict create band $band fcw $fcw g $g acq_beta $acq_beta acq_alpha $acq_alpha \
                   acq_cycles $acq_cycles]
    set tdco [expr {4e-9 / $fcw}]
}

# the two runs: the fitted kg, then kg*(1 + 1e-6)
set courses {}; set cpu 0.0; set ppm {}
foreach tag {a b} scale {1.0 1.000001} {
    set f2 $fitted
    dict set f2 dtc kg [expr {[dict get $fitted dtc kg] * $scale}]
    if {[catch {model::phase_step $f2 $start [dict get $c integrator] $tdco [dict get $c step_ps] \
                    [dict get $c cycles] [file join $run $tag]} e]} {
        check "phase step run $tag ($e)" 0
        set courses {}
        break
    }
    lappend courses $e
    set cpu [expr {$cpu + [dict get $model::last_phase_step cpu_s]}]
    lappend ppm [dict get $model::last_phase_step dco_err_ppm]
}
if {[llength $courses] == 2} {
    lassign $courses ea eb
    set n [expr {[dict get $c cycles] + 1}]
    check "both courses have [dict get $c cycles] + 1 reference edges" \
        [expr {[llength $ea] == $n && [llength $eb] == $n}]
    check [format "the course starts at the step, %.1f ps (%.4f ps)" [dict get $c step_ps] [lindex $ea 0]] \
        [near [lindex $ea 0] [dict get $c step_ps] 0.01]
    set lo [tcl::mathfunc::min {*}$ea]
    check [format "the loop pulls the error down from the step (least %.2f ps)" $lo] \
        [expr {$lo < [dict get $c step_ps] - 3.0}]
    check [format "the DCO's set-up period within 5 ppm of tdco (%s ppm)" [join [lmap p $ppm {format %.2f $p}] ", "]] \
        [expr {abs([lindex $ppm 0]) <= 5 && abs([lindex $ppm 1]) <= 5}]
    set worst 0.0; set at 0
    for {set k 0} {$k < [llength $ea]} {incr k} {
        set d [expr {abs([lindex $ea $k] - [lindex $eb $k])}]
        if {$d > $worst} { set worst $d; set at $k }
    }
    puts "course a (ps): [join [lmap x $ea {format %.4f $x}] { }]"
    puts "course b (ps): [join [lmap x $eb {format %.4f $x}] { }]"
    check [format "kg moved by 1e-6 moves the course by at most 0.01 ps (%.5f ps at edge %d)" $worst $at] \
        [expr {$worst <= 0.01}]
}

# ---- the first cycles: the same divider cycle, ratios and codes as the transistor run ----
# (review finding R17: the model's course parted from the transistors' in the first cycles;
# the model had aimed its edge 0 two divider cycles before the transistor run's, in another
# modulator state with other DTC codes)

# the logic's reset release in a deck: bench/model.sp's 2.0 -> 2.02 ns ramp crosses vdd/2 at
# 2.01 ns; typed-in sources
set fh [open [file join $root bench model.sp]]; set msp [read $fh]; close $fh
check "rst_release: bench/model.sp's reset is released at 2.010 ns" [near [model::rst_release $msp 0.7] 2.01e-9 1e-15]
check "rst_release: 0 -> vdd from 1 to 1.1 ns crosses at 1.05 ns" \
    [near [model::rst_release "x\nvrst r 0 pwl(0 0 1n 0 1.1n {vdd})\ny" 0.8] 1.05e-9 1e-15]
check "rst_release: the last rise of two (3.0 ns, not 1.0 ns)" \
    [near [model::rst_release "vrst r 0 pwl(0 0 1n {vdd} 2n {vdd} 2.5n 0 2.99n 0 3.01n {vdd})" 0.7] 3.0e-9 1e-15]
check "rst_release: a source that never rises fails" [fails {model::rst_release "vrst r 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)" 0.7}]
check "rst_release: no reset source fails" [fails {model::rst_release "vdd vdd 0 0.7" 0.7}]
check "rst_release: a garbled time fails" [fails {model::rst_release "vrst r 0 pwl(0 0 1x 0 1.1n {vdd})" 0.7}]
check "rst_release: a value that is neither 0 nor {vdd} fails" [fails {model::rst_release "vrst r 0 pwl(0 0 1n 0 1.1n {vss})" 0.7}]

# the mean period by the least-squares line: 200 ps edges with +-0.4 ps alternating (the
# interpolation scatter of a transistor run), 100 edges, the first 0.4 ps late and the last
# 0.4 ps early or the other way round: the line gives 200.000 ps both ways, the first and last
# alone 199.992 and 200.008 ps (the line within 0.0005 ps)
foreach sg {1 -1} {
    set ed {}
    for {set k 0} {$k < 100} {incr k} { lappend ed [expr {1e-9 + $k * 200e-12 + $sg * (($k % 2) ? -0.4e-12 : 0.4e-12)}] }
    set pl [model::period_lsq $ed 0 1 40]
    set pe [expr {([lindex $ed end] - [lindex $ed 0]) / 99}]
    check [format "period_lsq: 200 ps edges scattered +-0.4 ps give 200.000 ps within 0.0005 (%.5f; first and last %.4f)" [expr {$pl * 1e12}] [expr {$pe * 1e12}]] \
        [expr {[near $pl 200e-12 0.0005e-12] && [near $pe [expr {200e-12 - $sg * 0.8e-12 / 99}] 1e-18]}]
}
set ed {}
for {set k 0} {$k < 50} {incr k} { lappend ed [expr {$k * 197e-12}] }
check "period_lsq: only the edges in the window (the second half of 197 ps edges, 197 ps)" \
    [near [model::period_lsq [concat $ed [lmap t $ed { expr {10e-9 + $t * 2} }]] 0 9.9e-9 40] 197e-12 1e-18]
check "period_lsq: fewer edges than asked fail" [fails {model::period_lsq $ed 0 5e-9 40}]

# the model's cycles from its records (D lines typed in, tests/cases/phase_clog_*.txt): t_rise
# is E0's time plus d_div; a garbled record, a skipped cycle, a cycle without its D line, no
# file, or a falling edge (E0 + 2 periods + d_div) within 50 ps of the reset fail
set drec [dict create D {{128 25345.6079} {149 29480.9872} {169 33419.2527}} R {} L {}]
set pc [model::phase_cycles $drec [file join $root tests cases phase_clog_good.txt] 11.25 2010.0 196.923e-12]
check "phase_cycles: three cycles 7 8 9, ratios 21 20 20, codes 32 120 80" \
    [expr {[lmap c $pc { dict get $c fall }] eq {7 8 9} && [lmap c $pc { dict get $c p }] eq {21 20 20}
           && [lmap c $pc { dict get $c c }] eq {32 120 80}}]
check "phase_cycles: cycle 8's div_r rise at 29492.237 ps (E0 + d_div), its DTC edge at 32318.868" \
    [expr {[near [dict get [lindex $pc 1] t_rise] 29492.2372 1e-6] && [near [dict get [lindex $pc 1] t_dtc] 32318.8678 1e-6]}]
check "phase_cycles: a garbled record fails" [fails {model::phase_cycles $drec [file join $root tests cases phase_clog_garbled.txt] 11.25 2010.0 196.923e-12}]
check "phase_cycles: a skipped cycle fails" [fails {model::phase_cycles $drec [file join $root tests cases phase_clog_gap.txt] 11.25 2010.0 196.923e-12}]
check "phase_cycles: a cycle without its divider record fails" \
    [fails {model::phase_cycles [dict create D [lrange [dict get $drec D] 0 1]] [file join $root tests cases phase_clog_good.txt] 11.25 2010.0 196.923e-12}]
check "phase_cycles: no code record fails" [fails {model::phase_cycles $drec [file join $run none.clog] 11.25 2010.0 196.923e-12}]
check "phase_cycles: a falling edge 20 ps after the reset fails" \
    [fails {model::phase_cycles $drec [file join $root tests cases phase_clog_good.txt] 11.25 [expr {25345.6079 + 2 * 196.923 + 11.25 - 20}] 196.923e-12}]
check "phase_cycles: ... and 20 ps before it" \
    [fails {model::phase_cycles $drec [file join $root tests cases phase_clog_good.txt] 11.25 [expr {25345.6079 + 2 * 196.923 + 11.25 + 20}] 196.923e-12}]

# the transistor run's cycles (tests/cases/phase_align_tr_tt.txt)
proc read_tr {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    set c [dict create rise {} ratio {} fall {} dtc {} edge {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set v [lassign $line name]
        foreach x $v { if {![string is double -strict $x]} { error "case: '$line'" } }
        switch -- $name {
            rst  { dict set c rst [expr {[lindex $v 0] * 1e-12}] }
            rise { dict lappend c rise [expr {[lindex $v 0] * 1e-12}]; dict lappend c ratio [lindex $v 1] }
            fall - dtc { dict lappend c $name [expr {[lindex $v 0] * 1e-12}] }
            edge { dict lappend c edge [lindex $v 0] }
            default { error "case: '$line'" }
        }
    }
    return $c
}
set trc [read_tr [file join $root tests cases phase_align_tr_tt.txt]]
dict with trc {
    set tcyc [model::tr_cycles $rise $fall $ratio $dtc $rst]
    set tfalls [lmap e $edge { model::cycle_of $tcyc $e }]
    check "tr_cycles: the transistor run's compared edges are in divider cycles 8 9 10 11 ($tfalls)" [expr {$tfalls eq {8 9 10 11}}]
    check "tr_cycles: 11 cycles, numbered 1..11 (a falling edge after the reset in each)" \
        [expr {[lmap c $tcyc { dict get $c fall }] eq {1 2 3 4 5 6 7 8 9 10 11}}]
    check "tr_cycles: ratio 21 in cycles 7 and 10 alone" \
        [expr {[lmap c $tcyc { expr {[dict get $c p] == 21 ? [dict get $c fall] : [continue]} }] eq {7 10}}]
    # the reset released after the first falling edge (1 ns): every cycle one less, edge 0 in 7
    set t2 [model::tr_cycles $rise $fall $ratio $dtc 1e-9]
    check "tr_cycles: a reset 1 ns later counts edge 0 in cycle 7" [expr {[model::cycle_of $t2 [lindex $edge 0]] == 7}]
    check "tr_cycles: a reset within 50 ps of a falling edge fails" [fails {model::tr_cycles $rise $fall $ratio $dtc 740e-12}]
    check "tr_cycles: a ratio list one short fails" [fails {model::tr_cycles $rise $fall [lrange $ratio 1 end] $dtc $rst}]
    check "tr_cycles: a cycle with two DTC edges fails" [fails {model::tr_cycles $rise $fall $ratio [lsort -real [concat $dtc 30e-9]] $rst}]
    check "tr_cycles: a cycle with no falling edge fails" [fails {model::tr_cycles $rise [lreplace $fall 8 8] $ratio $dtc $rst}]
    check "cycle_of: a time on no DTC edge fails" [fails {model::cycle_of $tcyc 29436.0}]
}

# the model from that run's start (tests/cases/model_phase_step_tt3.txt), aimed at its cycle 8,
# and as before (the first DTC edge after 22 ns)
set c3 [read_case [file join $root tests cases model_phase_step_tt3.txt]]
dict with c3 {
    set law3 [dco_fit::law $band {*}$dco_run0 {*}$dco_run1 $fref]
    set fitted3 [model::fitted_from $law3 [char::fit_dtc $dtc_point [expr {$tdtc_ps * 1e-12}]] \
                     $bbpd_skew_ps $bbpd_late_ps $div_ps $vdd $cwire]
    set start3 [dict create band $band fcw $fcw g $g acq_beta $acq_beta acq_alpha $acq_alpha acq_cycles $acq_cycles]
}
check "phase_step: an aim before the modulator's first step (2) fails" \
    [fails {model::phase_step $fitted3 $start3 158 [expr {4e-9 / 20.3125}] 5.64 3 [file join $run bad] 2}]
check "deck: ref_after and ref_fall together fail" \
    [fails {model::deck $fitted3 [file join $run x.vvp] [dict create tstop 1n log [file join $run x.rec] ref_after_ps 22000 ref_fall 8]}]
set runs3 {}
foreach tag {aim8 old} aim {8 ""} {
    if {[catch {model::phase_step $fitted3 $start3 [dict get $c3 integrator] [expr {4e-9 / 20.3125}] \
                    [dict get $c3 step_ps] [dict get $c3 cycles] [file join $run $tag] $aim} e]} {
        check "phase step run $tag ($e)" 0
        continue
    }
    dict set runs3 $tag [dict create errors $e cycles [dict get $model::last_phase_step cycles] falls [dict get $model::last_phase_step falls]]
}
if {[dict size $runs3] == 2} {
    set m8 [dict get $runs3 aim8]
    set mo [dict get $runs3 old]
    puts "aimed at cycle 8 (ps): [join [lmap x [dict get $m8 errors] {format %.3f $x}] { }]"
    puts "as before (ps):        [join [lmap x [dict get $mo errors] {format %.3f $x}] { }]"
    check "phase_step aimed at 8: its compared edges are in cycles 8 9 10 11 ([dict get $m8 falls])" [expr {[dict get $m8 falls] eq {8 9 10 11}}]
    check "phase_step as before: its edge 0 is in cycle 6 ([dict get $mo falls]), two before the transistor run's" \
        [expr {[dict get $mo falls] eq {6 7 8 9}}]
    # the logic's equations (rtl/rufel_divctl.sv, g = 1, FCW fraction 5/16): MASH step j on
    # falling edge j + 2 leaves acc(j) = 5j/16 mod 1 and carry c(j); cycle F's ratio is
    # 20 + c(F - 3), its DTC code 88 + 128*(1/2 - acc(F - 4)) = 152 - 8*(5(F - 4) mod 16),
    # 88 before the first step reaches it
    set bad {}
    foreach cy [dict get $m8 cycles] {
        set f [dict get $cy fall]
        if {$f < 5} continue
        set j [expr {$f - 3}]
        set pw [expr {20 + (5 * $j) / 16 - (5 * ($j - 1)) / 16}]
        set cw [expr {152 - 8 * ((5 * ($f - 4)) % 16)}]
        if {[dict get $cy p] != $pw || [dict get $cy c] != $cw} { lappend bad "$f: ratio [dict get $cy p] code [dict get $cy c], not $pw $cw" }
    }
    check "the model's cycles 5.. carry the ratios and codes of the logic's equations ($bad)" [expr {![llength $bad]}]
    set al [model::phase_match $tcyc $tfalls [dict get $m8 cycles] [dict get $m8 falls]]
    check "phase_match: aimed at 8, codes 120 80 40 128 ([dict get $al codes]), ratios 20 20 21 20" \
        [expr {[dict get $al codes] eq {120 80 40 128} && [dict get $al ratios] eq {20 20 21 20}}]
    check [format "phase_match: each cycle's DTC delay within 1 ps of the mean difference (%s)" \
               [join [lmap d [dict get $al delay_diff_ps] {format %.2f $d}] { }]] \
        [expr {[tcl::mathfunc::max {*}[lmap d [dict get $al delay_diff_ps] { expr {abs($d)} }]] < 1.0}]
    check "phase_match: the model as before (cycles 6..9) fails" \
        [fails {model::phase_match $tcyc $tfalls [dict get $mo cycles] [dict get $mo falls]}]
    # a model cycle with another ratio; one with its DTC edge 16 ps later (12 ps off the mean
    # of four: fails) or 12 ps later (9 ps: passes)
    proc shifted {cycles f key d} {
        lmap c $cycles { expr {[dict get $c fall] == $f ? [dict set c $key [expr {[dict get $c $key] + $d}]] : $c} }
    }
    check "phase_match: a ratio 21 for 20 in cycle 9 fails" [fails {model::phase_match $tcyc $tfalls [shifted [dict get $m8 cycles] 9 p 1] [dict get $m8 falls]}]
    check "phase_match: a ratio 20 for 21 in cycle 7, before edge 0, fails" [fails {model::phase_match $tcyc $tfalls [shifted [dict get $m8 cycles] 7 p -1] [dict get $m8 falls]}]
    check "phase_match: a DTC edge 16 ps late in cycle 9 fails" [fails {model::phase_match $tcyc $tfalls [shifted [dict get $m8 cycles] 9 t_dtc 16] [dict get $m8 falls]}]
    check "phase_match: a DTC edge 16 ps early in cycle 9 fails" [fails {model::phase_match $tcyc $tfalls [shifted [dict get $m8 cycles] 9 t_dtc -16] [dict get $m8 falls]}]
    check "phase_match: a DTC edge 12 ps late in cycle 9 passes" [expr {![fails {model::phase_match $tcyc $tfalls [shifted [dict get $m8 cycles] 9 t_dtc 12] [dict get $m8 falls]}]}]
    check "phase_match: the transistor run's edges in cycles 8 9 11 12 fail" [fails {model::phase_match $tcyc {8 9 11 12} [dict get $m8 cycles] [dict get $m8 falls]}]
    check "phase_match: a transistor run without cycle 11 fails" [fails {model::phase_match [lrange $tcyc 0 end-1] $tfalls [dict get $m8 cycles] [dict get $m8 falls]}]
}

puts [format "phase step CPU (both runs, ngspice): %.1f s" $cpu]

puts "test_phase_step: $passed passed, $failed failed"
if {$failed} { exit 1 }
