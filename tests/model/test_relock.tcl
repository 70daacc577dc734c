# Tests of the model bench's relock row (scripts/model.tcl, review R18): the worst over the
# relock runs (model::relock_worst), each run's figure from its records (model::relock_figure)
# and the preset start's writes from a fitted law (model::preset_writes), with known answers
# and inputs that must fail. No simulation. Prints "N passed, M failed".
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts model.tcl]
source [file join $here harness.tcl]

# ---------------------------------------------------------------- the worst of the runs
# unequal figures, the largest first and last: the pick follows the value, not the order
check "relock_worst: the largest of 0.512 and 0.731 (in that order) is b's" \
    [expr {[model::relock_worst {a b} {a 0.512 b 0.731}] eq {b 0.731 {}}}]
check "relock_worst: the largest of 0.731 and 0.512 (in that order) is b's" \
    [expr {[model::relock_worst {b a} {b 0.731 a 0.512}] eq {b 0.731 {}}}]
check "relock_worst: three runs, the largest in the middle (0.4 1.25 0.9)" \
    [expr {[model::relock_worst {x y z} {x 0.4 y 1.25 z 0.9}] eq {y 1.25 {}}}]
# a run with no figure (did not lock): no worst, and the run named, whatever the others give
check "relock_worst: a run that did not lock leaves no figure and is named (it last)" \
    [expr {[model::relock_worst {a b} {a 0.512 b -}] eq {{} {} b}}]
check "relock_worst: a run that did not lock leaves no figure and is named (it first)" \
    [expr {[model::relock_worst {b a} {b - a 0.512}] eq {{} {} b}}]
check "relock_worst: two runs with none are both named" \
    [expr {[model::relock_worst {a b c} {a - b 0.3 c -}] eq {{} {} {a c}}}]
# missing, garbled or foreign figures fail
check "relock_worst: a run due with no figure fails" [fails {model::relock_worst {a b} {a 0.5}}]
check "relock_worst: a garbled figure fails" [fails {model::relock_worst {a b} {a 0.5 b 0.7us}}]
check "relock_worst: an empty figure fails" [fails {model::relock_worst {a b} {a 0.5 b {}}}]
check "relock_worst: a NaN figure fails" [fails {model::relock_worst {a b} {a 0.5 b nan}}]
check "relock_worst: a figure for a run not due fails" [fails {model::relock_worst {a} {a 0.5 c 0.7}}]
check "relock_worst: no runs fails" [fails {model::relock_worst {} {}}]
check "relock_worst: an odd figure list fails" [fails {model::relock_worst {a} {a}}]

# ---------------------------------------------------------------- one run's figure
# records (ps): the preset start's flag up at 0.1 us, the phase move at 1.8 us, the write at
# 1.9 us, the flag down at 2.0 us (the relock), up again at 2.6 us: 0.700 us
set good [dict create R {} D {} L {{100000 1} {2000000 0} {2600000 1}}]
check "relock_figure: the write at 1.9 us to the flag's rise at 2.6 us is 0.700 us" \
    [expr {[model::relock_figure $good 1800000 1900000 1] eq {0.700 {}}}]
check "relock_figure: the same run with no phase move (t_hold = the write) gives 0.700 us" \
    [expr {[lindex [model::relock_figure $good 1900000 1900000 1] 0] eq "0.700"}]
check "relock_figure: a run off its channels gives none" \
    [expr {[lindex [model::relock_figure $good 1800000 1900000 0] 0] eq "-"}]
set nopre [dict create R {} D {} L {{2600000 1}}]
check "relock_figure: the preset start's flag not up at the phase move gives none" \
    [expr {[lindex [model::relock_figure $nopre 1800000 1900000 1] 0] eq "-"
           && [string match "*not locked*" [lindex [model::relock_figure $nopre 1800000 1900000 1] 1]]}]
set late [dict create R {} D {} L {{100000 1} {1850000 0} {2600000 1}}]
check "relock_figure: the flag down at the phase move (before the write) gives none" \
    [expr {[lindex [model::relock_figure $late 1900000 1950000 1] 0] eq "-"}]
set never [dict create R {} D {} L {{100000 1} {2000000 0}}]
check "relock_figure: a relock whose flag never rises again gives none" \
    [expr {[lindex [model::relock_figure $never 1800000 1900000 1] 0] eq "-"}]
set fell [dict create R {} D {} L {{100000 1} {2000000 0} {2600000 1} {2800000 0}}]
check "relock_figure: a flag that rises and falls again gives none" \
    [expr {[lindex [model::relock_figure $fell 1800000 1900000 1] 0] eq "-"}]
set stay [dict create R {} D {} L {{100000 1}}]
check "relock_figure: a flag that never left its preset lock gives none (no relock seen)" \
    [expr {[lindex [model::relock_figure $stay 1800000 1900000 1] 0] eq "-"}]
check "relock_figure: a phase move after the write fails" [fails {model::relock_figure $good 1950000 1900000 1}]

# ---------------------------------------------------------------- the preset start's writes
# A made-up law: Tc(b) = 250 - 3b ps, kT = 24 fs a code (flat), DTC gain 0.99701. FCW 20.3125
# (5.078125 GHz, 196.923 ps): band 18 (196 ps, 5.102 GHz; 17 is 199 ps, 5.025 GHz), fine
# 128 + 0.923/0.024 = 166.46 -> 166; kf = (f(0) - f(255))*16/250 MHz = 10.20 -> 10;
# C_PRESET = 16*5.10204 GHz/250 MHz = 326.5 -> 327; SLOPE_PRESET = 16*(1/193 - 1/196 ps)/250 MHz
# = 5.08 -> 5; g = 1/0.99701 = 1.00300 -> 0x4031 (16433); FINE_CFG = 14 | 10 << 16; the
# preset's TRACK gains 1/2 and 1/128 code (Q.20: 0x80000, 0x2000), ACQ_CYCLES 0, CTRL 0x37.
set model::PL_TRK_BETA 0.5
set model::PL_TRK_ALPHA 0.0078125
set law {per_b0 250e-12 per_b1 -3e-12 per_b2 0.0 kper0 24e-15 kper1 0.0 f_ref 5e9}
set fitted [model::fitted_from $law {d0_ps 400 kg 0.99701 inl {0 0 0 0 0}} 0 25 8 0.7 1e-16]
set p [model::preset_writes $fitted 20.3125 16]
check "preset_writes: band 18, fine 166, kf 10 ([dict get $p band], [dict get $p fine], [dict get $p kf])" \
    [expr {[dict get $p band] == 18 && [dict get $p fine] == 166 && [dict get $p kf] == 10}]
check "preset_writes: C_PRESET 327, SLOPE_PRESET 5 ([dict get $p c_preset], [dict get $p slope_preset])" \
    [expr {[dict get $p c_preset] == 327 && [dict get $p slope_preset] == 5}]
set want [list 1 0x0f [expr {14 | (10 << 16)}] 8 0x0a 0 9 0x08 524288 10 0x09 8192 \
              11 0x02 [expr {20 * 65536 + 20480}] 12 0x03 18 13 0x04 [expr {166 << 20}] 14 0x05 16433 \
              15 0x18 [expr {327 | (5 << 16)}] 16 0x01 0x37]
check "preset_writes: FINE_CFG on edge 1, ACQ_CYCLES TRK_BETA TRK_ALPHA on 8..10, FCW BAND PRESET_INT G PRESET_LAW on 11..15, CTRL 0x37 on 16 ([dict get $p writes])" \
    [expr {[dict get $p writes] eq $want}]
check "preset_writes: kdco = kT*f^2 at band 18 (0.6247 MHz a code)" [near [dict get $p kdco] 624739.7 1.0]
check "preset_writes: a CTRL edge below 16 fails (FINE_CFG needs 13 edges before it)" [fails {model::preset_writes $fitted 20.3125 15}]
# a channel that needs a fine code past 255 at its nearest band: kT of 2 fs a code
set law2 [dict replace $law kper0 2e-15]
set fitted2 [model::fitted_from $law2 {d0_ps 400 kg 0.99701 inl {0 0 0 0 0}} 0 25 8 0.7 1e-16]
check "preset_writes: a fine code outside 0..255 fails" [fails {model::preset_writes $fitted2 20.3125 16}]
# the top band: Tc(b) = 250 - 3b ps puts 24.0 (6 GHz, 166.67 ps) at band 28; a law whose
# centres stop there (Tc(b) = 355 - 3b: band 63 at 166 ps) takes the slope from band 62:
# 16*(1/166 - 1/169 ps)/250 MHz = 6.84 -> 7
set law3 [dict replace $law per_b0 355e-12]
set fitted3 [model::fitted_from $law3 {d0_ps 400 kg 0.99701 inl {0 0 0 0 0}} 0 25 8 0.7 1e-16]
set p3 [model::preset_writes $fitted3 24.0 16]
check "preset_writes: at band 63 the slope from band 62 (band [dict get $p3 band], slope [dict get $p3 slope_preset])" \
    [expr {[dict get $p3 band] == 63 && [dict get $p3 slope_preset] == 7}]

# ---------------------------------------------------------------- the alignment gate
# e0 = -1910.13 ps (the DTC edge early), T = 196.92 ps, an edge at 200000 ps, the gate from
# 209100 ps: the first edge 200000 + 47*T = 209255.24 with its half period before it (less the
# ramp's 5 ps) after tmin: 209151.78 ps; width 1910.13 + T/4 = 1959.36 ps. A late edge (+500
# ps) needs 3500 + T/4 (a swapped sign would give 549); a width below 300 ps takes a period more.
lassign [model::align_gate -1910.13 196.92 200000 209100 4000] tg w
check [format "align_gate: start 209151.78 ps, width 1959.36 ps (%.2f, %.2f)" $tg $w] \
    [expr {[near $tg 209151.78 0.01] && [near $w 1959.36 0.01]}]
lassign [model::align_gate 500 196.92 200000 209100 4000] tg w
check [format "align_gate: an error of +500 ps takes 3549.23 ps (%.2f)" $w] [near $w 3549.23 0.01]
lassign [model::align_gate -100 196.92 200000 209100 4000] tg w
check [format "align_gate: an error of -100 ps takes 4149.23 ps, not 149.23 (%.2f)" $w] [near $w 4149.23 0.01]
lassign [model::align_gate 3990 196.92 200000 209100 4000] tg w
check [format "align_gate: an error of +3990 ps takes 4059.23 ps (%.2f)" $w] [near $w 4059.23 0.01]
lassign [model::align_gate 0 200.0 210000 209100 4000] tg w
check [format "align_gate: an edge after tmin: the gate half a period before the first edge after tmin + 5 + T/2 (209295 ps: %.2f)" $tg] \
    [near $tg 209295.0 0.01]
check "align_gate: a garbled error fails" [fails {model::align_gate x 196.92 200000 209100 4000}]

# the time errors over a window, unwrapped around the first: 1990, -1995 (+4000), 1985
set rec [dict create R {{10 40000 41990 0} {11 44000 42005 0} {12 48000 49985 0} {13 52000 52001 1}} D {} L {}]
set e [model::align_errors $rec 40000 48000 3 4000]
check "align_errors: 1990, -1995 and 1985 unwrap to 1990 2005 1985 ($e)" \
    [expr {[llength $e] == 3 && [near [lindex $e 0] 1990 1e-9] && [near [lindex $e 1] 2005 1e-9] && [near [lindex $e 2] 1985 1e-9]}]
check "align_errors: a window with another count of edges fails" [fails {model::align_errors $rec 40000 48000 4 4000}]
set rec2 [dict create R {{10 40000 -1e30 1} {11 44000 44005 0}} D {} L {}]
check "align_errors: an edge with no DTC edge beside it fails" [fails {model::align_errors $rec2 40000 44000 2 4000}]

# ---------------------------------------------------------------- the relock's states in STATUS
set sf [meas::status_fields 0x0A]
check "status: state 10 is ALIGN ([dict get $sf state_name])" [expr {[dict get $sf state_name] eq "ALIGN"}]
check "status: state 11 is no state and fails" [fails {meas::status_fields 0x0B}]

# ---------------------------------------------------------------- a relock run's deck
# One run (Icarus builds the writer, no simulation): preset start at 20.3125, gate {209000 ps
# 1500 ps}, phase 3/8 (1500 ps from 100 ps after edge W - 3), FCW 21.328125 on edge W = 16 +
# PL_LOCK_CYCLES. The writer's schedule: 10 preset writes, CTRL 0x35, the three gains back,
# the FCW; the stop after 2*64 + RELOCK_MARGIN edges of lock; the DCO's enable gated twice;
# the writer's dh on the core's dh input, the tie gone.
set run [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rufel_test_relock]
file delete -force $run
file mkdir $run
set W [expr {16 + $model::PL_LOCK_CYCLES}]
if {[catch {model::relock_decks $fitted $run [list relock_k3 [dict create fcw 20.3125 fcw2 21.328125 k 3 slow 0 gate {209000 1500}]]} rd]} {
    check "relock_decks builds a deck ($rd)" 0
} else {
    lassign $rd decks specs
    set text [lindex [dict get $decks relock_k3] 0]
    set wr [regexp -all -inline {\+wr\d+:[0-9]+:[0-9a-f]+:[0-9a-f]+} $text]
    set last [lindex $wr end]
    check "relock deck: 15 writes, the last FCW 21.328125 (0x00155400) on edge $W ($last)" \
        [expr {[llength $wr] == 15 && $last eq [format "+wr14:%d:02:00155400" $W]}]
    check "relock deck: CTRL 0x35 on edge 16 + PL_ALIGN_GATE + 2, after the held start's CTRL 0x37 on 16" \
        [expr {[lsearch $wr "+wr9:16:01:00000037"] >= 0 && [lsearch $wr [format "+wr10:%d:01:00000035" [expr {16 + $model::PL_ALIGN_GATE + 2}]]] >= 0}]
    check "relock deck: TRK_BETA and TRK_ALPHA back at their reset values (0x10000, 0x800) on edges W - 5, W - 4" \
        [expr {[lsearch $wr [format "+wr12:%d:08:00010000" [expr {$W - 5}]]] >= 0 && [lsearch $wr [format "+wr13:%d:09:00000800" [expr {$W - 4}]]] >= 0}]
    check "relock deck: the run stops after [expr {128 + $model::RELOCK_MARGIN}] edges of lock" \
        [expr {[string first "+stop_lock:[expr {128 + $model::RELOCK_MARGIN}]" $text] >= 0}]
    set th [expr {[model::edge_time [expr {$W - 3}]] * 1e-12 + 100e-12}]
    set want [format "vhold hold 0 pwl(0 0 %.6e 0 %.6e 1 %.6e 1 %.6e 0 %.6e 0 %.6e 1 %.6e 1 %.6e 0)" \
                  209e-9 209.01e-9 210.5e-9 210.51e-9 $th [expr {$th + 10e-12}] [expr {$th + 1500e-12}] [expr {$th + 1510e-12}]]
    check "relock deck: the enable gated for the alignment and for the phase move" [expr {[string first $want $text] >= 0}]
    check "relock deck: the writer's dh drives the core (d_dco_en d_dh d_lock), the tie is gone" \
        [expr {[string first "d_dco_en d_dh d_lock" $text] >= 0 && [string first "vdh_tie" $text] < 0 && [string first "d_dco_en d_bias_en" $text] < 0}]
    check "relock deck: the spec's t_hold is the phase move's start" [near [dict get $specs relock_k3 t_hold] [expr {$th * 1e12}] 1e-6]
}
check "relock_decks: a run lacking its gate fails" [fails {model::relock_decks $fitted $run [list x [dict create fcw 20.3125 fcw2 21.328125 k 0 slow 0]]}]
check "relock_decks: a phase of 8 fails" [fails {model::relock_decks $fitted $run [list x [dict create fcw 20.3125 fcw2 21.328125 k 8 slow 0 gate {209000 1500}]]}]
check "relock_decks: an FCW off the 16-bit grid fails" [fails {model::relock_decks $fitted $run [list x [dict create fcw 20.3125 fcw2 21.3281 k 0 slow 0 gate {209000 1500}]]}]
check "chan_n: two modulator periods at 21.328125 (128), 32 at an integer channel" \
    [expr {[model::chan_n 21.328125] == 128 && [model::chan_n 24.0] == 32}]

puts "test_relock: $passed passed, $failed failed"
if {$failed} { exit 1 }
