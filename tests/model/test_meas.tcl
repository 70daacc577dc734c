# Tests of the model bench's measurements and fits (scripts/model_meas.tcl, model_char.tcl):
# signals with known answers, tight enough to catch a factor of 2 or a swapped sign; a worst
# picked from unequal values in both orders; missing or garbled inputs that must fail.
# Prints "N passed, M failed"; exit 1 on any failure. No simulation.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts model_char.tcl]
source [file join $root scripts model_meas.tcl]
source [file join $here harness.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1)}]

# ---------------------------------------------------------------- records
set rec [meas::read_records [file join $cases model_rec_good.txt]]
check "records: 3 R, 3 D, 2 L" [expr {[llength [dict get $rec R]] == 3 && [llength [dict get $rec D]] == 3
                                      && [llength [dict get $rec L]] == 2}]
set e [meas::errors $rec]
check "errors: t_dtc - t_ref = 10.5, 8.25, -5 ps (sign: DTC after the reference is positive)" \
    [expr {[near [lindex $e 0] 10.5 1e-9] && [near [lindex $e 1] 8.25 1e-9] && [near [lindex $e 2] -5 1e-9]}]
foreach f {model_rec_short.txt model_rec_nan.txt model_rec_unknown.txt model_rec_empty.txt missing.txt} {
    check "records: $f fails" [fails {meas::read_records [file join $cases $f]}]
}
check "errors: a missing reference edge fails" \
    [fails {meas::errors [meas::read_records [file join $cases model_rec_gap.txt]]}]

# ---------------------------------------------------------------- lock time
set r [dict create L {{0 0} {1500 1} {1700 0} {2500 1}}]
check "lock: the last rise that stays high, 2500 - 1000 ps" [near [meas::lock_time $r 1000] 1500 1e-9]
check "lock: a flag that fell again fails" [fails {meas::lock_time [dict create L {{0 0} {1500 1} {1700 0}}] 1000}]
check "lock: a flag that never rose fails" [fails {meas::lock_time [dict create L {{0 0}}] 1000}]
check "lock: a rise before t0 that stays high fails (no rise after t0)" \
    [fails {meas::lock_time [dict create L {{0 0} {500 1}}] 1000}]

# ---------------------------------------------------------------- lock window
# 10 reference edges 4000 ps apart (errors 20, -15, 3, -2.5, 1, -1, 0.5, 2, -3, 1.5 ps) and 11
# divider edges; a window of two periods of 3 cycles is the last 6 reference edges and the
# last 7 divider edges.
set R {}; set D {}
set errs {20 -15 3 -2.5 1 -1 0.5 2 -3 1.5}
for {set k 0} {$k < 10} {incr k} {
    lappend R [list $k [expr {1000 + 4000 * $k}] [expr {1000 + 4000 * $k + [lindex $errs $k]}] 0]
}
for {set k 0} {$k < 11} {incr k} { lappend D [list [expr {20 * $k}] [expr {900 + 4000 * $k}]] }
set wr [dict create R $R D $D L {}]
lassign [meas::lock_window $wr 2 3 0] wd wpk wlo whi
check "lock window: the last 7 divider edges (from edge 80 at 16900 ps)" \
    [expr {[llength $wd] == 7 && [lindex $wd 0 0] == 80 && [near [lindex $wd 0 1] 16900 1e-9]}]
check [format "lock window: peak |error| of the last 6 reference edges, 3 ps (%.2f)" $wpk] [near $wpk 3 1e-9]
check [format "lock window: least and greatest error of the last 6, -3 and 2 ps (%.2f, %.2f)" $wlo $whi] \
    [expr {[near $wlo -3 1e-9] && [near $whi 2 1e-9]}]
lassign [meas::lock_window $wr 3 3 0] wd9 wpk9
check [format "lock window: three periods reach back to edge 1 (-15 ps): peak 15 ps (%.2f)" $wpk9] [near $wpk9 15 1e-9]
check "lock window: a window that starts before t_from fails" [fails {meas::lock_window $wr 2 3 20000}]
check "lock window: a window that starts after t_from passes" [expr {![fails {meas::lock_window $wr 2 3 16000}]}]
check "lock window: too few edges fails" [fails {meas::lock_window $wr 4 3 0}]

# ---------------------------------------------------------------- spur
# DCO at 5 GHz, FCW 20 + 1/128: divider edges every ~20 DCO cycles; time error
# x_k = A1*sin(2*pi*k/128) + A3*cos(2*pi*3k/128) + a frequency error. Known:
# dBc = 20*log10(pi*f0*A).
proc synth {A1 A3 ppm} {
    set T [expr {1 / 5e9 * (1 + $ppm * 1e-6)}]
    set D {}
    set n 0
    set pi [expr {acos(-1)}]
    for {set k 0} {$k < 512} {incr k} {
        set x [expr {$A1 * sin(2 * $pi * $k / 128.0) + $A3 * cos(2 * $pi * 3 * $k / 128.0)}]
        lappend D [list $n [expr {($n * $T + $x) * 1e12}]]
        incr n [expr {($k % 128) == 0 ? 21 : 20}]
    }
    dict create D $D
}
set exp1 [expr {20 * log10($pi * 5e9 * 0.5e-12)}]
lassign [meas::spur [synth 0.5e-12 0 30] [expr {20 + 1.0 / 128}] 250e6] w fw s1
check [format "spur: 0.5 ps at fm gives %.2f dBc (%.2f expected)" $s1 $exp1] [near $s1 $exp1 0.2]
check "spur: worst is the fundamental at 1.953 MHz" [expr {[near $w $s1 1e-9] && [near $fw 1953125 1]}]
lassign [meas::spur [synth 1.0e-12 0 0] [expr {20 + 1.0 / 128}] 250e6] w2
check [format "spur: twice the amplitude, +6.02 dB (%.2f)" [expr {$w2 - $w}]] [near [expr {$w2 - $w}] 6.02 0.1]
lassign [meas::spur [synth 0.2e-12 0.4e-12 0] [expr {20 + 1.0 / 128}] 250e6] w3 f3 s13
check [format "spur: the larger third harmonic is the worst (%.2f dBc at %.3f MHz)" $w3 [expr {$f3 / 1e6}]] \
    [expr {[near $w3 [expr {20 * log10($pi * 5e9 * 0.4e-12)}] 0.2] && [near $f3 [expr {3 * 1953125}] 1]}]
lassign [meas::spur [synth 0.4e-12 0.2e-12 0] [expr {20 + 1.0 / 128}] 250e6] w4 f4
check "spur: the other order, the fundamental is the worst" [near $f4 1953125 1]
lassign [meas::spur [synth 0 0 50] [expr {20 + 1.0 / 128}] 250e6] w5
check [format "spur: a frequency error alone is no spur (%.1f dBc)" $w5] [expr {$w5 < -100}]
check "spur: an integer channel fails" [fails {meas::spur [synth 0.5e-12 0 0] 20.0 250e6}]
check "spur: fewer edges than a modulator period fail" \
    [fails {meas::spur [dict create D [lrange [dict get [synth 0 0 0] D] 0 100]] [expr {20 + 1.0 / 128}] 250e6}]

# ---------------------------------------------------------------- bandwidth
# Loop gain G = Kbb*kt*beta = 0.01, proportional only: |L| ~ G/(w*Tref) at low frequency, so
# the -3 dB point is near G*fref/(2*pi) = 397.9 kHz (404 kHz with the discrete loop).
set sig 1e-12; set f0 5e9
set kd [expr {0.01 / (sqrt(2 / $pi) / $sig / (250e6 * $f0))}]
set bw [meas::bandwidth $kd $f0 1.0 0 $sig 250e6]
check [format "bandwidth: G = 0.01 gives %.1f kHz (397.9 kHz, within 3 %%)" [expr {$bw / 1e3}]] \
    [near $bw 397887 12000]
set bw2 [meas::bandwidth $kd $f0 1.0 0 [expr {2 * $sig}] 250e6]
check [format "bandwidth: twice the jitter, half the bandwidth (%.3f)" [expr {$bw2 / $bw}]] [near [expr {$bw2 / $bw}] 0.5 0.02]
set bw3 [meas::bandwidth [expr {2 * $kd}] $f0 1.0 0 $sig 250e6]
check [format "bandwidth: twice the Hz a code, twice the bandwidth (%.3f)" [expr {$bw3 / $bw}]] [near [expr {$bw3 / $bw}] 2.0 0.08]
check "bandwidth: a negative gain fails" [fails {meas::bandwidth $kd $f0 -1.0 0 $sig 250e6}]
check "bandwidth: a missing jitter fails" [fails {meas::bandwidth $kd $f0 1.0 0 "" 250e6}]

# ---------------------------------------------------------------- worst
check "worst: {a 3.1 b 4.2} picks b" [expr {[meas::worst {a 3.1 b 4.2}] eq {b 4.2}}]
check "worst: {b 4.2 a 3.1} picks b" [expr {[meas::worst {b 4.2 a 3.1}] eq {b 4.2}}]
check "worst: negative values, the larger (-2 over -5)" [expr {[meas::worst {x -5 y -2}] eq {y -2}}]
check "worst: an empty list fails" [fails {meas::worst {}}]
check "worst: a garbled value fails" [fails {meas::worst {a 3.1 b x}}]

# ---------------------------------------------------------------- fits
lassign [char::lsq2 {0 1 2 3 4} {1 2 5 10 17}] a b c
check "lsq2: y = 1 + x^2" [expr {[near $a 1 1e-9] && [near $b 0 1e-9] && [near $c 1 1e-9]}]
# DTC at Tdco = 200 ps: D = 660 - 1.1*c*1.5625 + bow; the bow 0.3 ps at code 88 (0 at the ends)
set pts {}
foreach cc {0 88 175} bow {0 0.3 0} { lappend pts [list $cc [expr {660 - 1.1 * $cc * 1.5625 + $bow}]] }
set f [char::fit_dtc $pts 200e-12]
check [format "fit_dtc: kg = 1.1 within 0.2 %% (%.4f)" [dict get $f kg]] [near [dict get $f kg] 1.1 0.0022]
check [format "fit_dtc: INL pp 0.3 ps (%.3f)" [dict get $f inl_pp_ps]] [near [dict get $f inl_pp_ps] 0.3 0.01]
set inl [dict get $f inl]
check "fit_dtc: the bow peaks at code 88, its ends below (sign kept)" \
    [expr {[lindex $inl 2] > [lindex $inl 0] && [lindex $inl 2] > [lindex $inl 4] && [lindex $inl 2] > 0}]
check "fit_dtc: a delay that rises with the code fails" \
    [fails {char::fit_dtc {{0 400} {88 500} {175 600}} 200e-12}]
check "fit_dtc: without code 175 fails" [fails {char::fit_dtc {{0 660} {44 600} {88 560}} 200e-12}]
# DCO period law: Tc = 400 ps - 4 ps*b + 0.02 ps*b^2, kT = 0.035 ps - 0.0001 ps*b a code
proc dco_true {b f} {
    expr {1.0 / ((400 - 4.0 * $b + 0.02 * $b * $b) * 1e-12 + (0.035 - 0.0001 * $b) * 1e-12 * ($f - 128))}
}
set pts {}
foreach b {10 30 50} { lappend pts [list $b 128 [dco_true $b 128]] [list $b 176 [dco_true $b 176]] }
set law [char::fit_dco $pts 5e9]
check [format "fit_dco: per_b1 -4 ps a band (%.5f)" [expr {[dict get $law per_b1] * 1e12}]] \
    [near [dict get $law per_b1] -4e-12 1e-16]
check [format "fit_dco: kper0 0.035 ps, kper1 -0.0001 ps (%.5f %.6f)" [expr {[dict get $law kper0] * 1e12}] [expr {[dict get $law kper1] * 1e12}]] \
    [expr {[near [dict get $law kper0] 0.035e-12 1e-17] && [near [dict get $law kper1] -0.0001e-12 1e-18]}]
check "fit_dco: the law's frequency at band 40 fine 60 within 10 ppm" \
    [near [char::dco_f $law 40 60] [dco_true 40 60] [expr {1e-5 * [dco_true 40 60]}]]
set kd [char::dco_kdco $law 30]
set kd_true [expr {([dco_true 30 127] - [dco_true 30 129]) / 2}]
check [format "fit_dco: Hz a code at band 30, %.4f MHz (%.4f), positive: a higher code is slower" [expr {$kd / 1e6}] [expr {$kd_true / 1e6}]] \
    [expr {$kd > 0 && [near $kd $kd_true [expr {0.002 * $kd_true}]]}]
check "fit_dco: a fine code that raises the frequency fails" \
    [fails {char::fit_dco {{10 128 4e9} {30 128 5e9} {30 176 5.1e9}} 5e9}]
check "fit_dco: one band's centre alone fails" [fails {char::fit_dco {{30 128 5e9} {30 176 4.9e9}} 5e9}]
check "points: a garbled printed line fails" [fails {char::points "dco_point = 3 128 nan" dco_point}]
check "value: a missing figure fails" [fails {char::value "x = 1" bbpd_skew_ps}]

# ---------------------------------------------------------------- register readback
# model_rb_good.txt: g 1.0 (0x4000) read at 25000 ps, 0.875 (0x3800) at 400000, 0.75 (0x3000)
# at 1200000; STATUS 0 (RESET), 1 (BIAS), 4 (CALIBRATE), 0x89 (FAILED with cal_fail) at
# 1204000, then 9 (FAILED, cal_fail gone) at 1604000.
set rb [meas::read_readback [file join $cases model_rb_good.txt]]
check "readback: 5 STATUS and 3 RB_G reads" [expr {[llength [dict get $rb S]] == 5 && [llength [dict get $rb G]] == 3}]
check "readback: RB_G 0x4000 is g 1.0, 0x3800 0.875, 0x3000 0.75 (Q2.14)" \
    [expr {[near [lindex [dict get $rb G] 0 2] 1.0 1e-12] && [near [lindex [dict get $rb G] 1 2] 0.875 1e-12]
           && [near [lindex [dict get $rb G] 2 2] 0.75 1e-12]}]
check "rb_at: g just before the second read is the first (1.0)" [near [meas::rb_at $rb G 399999] 1.0 1e-12]
check "rb_at: g at the second read's time is the second (0.875)" [near [meas::rb_at $rb G 400000] 0.875 1e-12]
check "rb_at: g after the last read is the last (0.75)" [near [meas::rb_at $rb G 5e6] 0.75 1e-12]
check "rb_at: nothing read by then fails" [fails {meas::rb_at $rb G 24999}]
check "rb_at: STATUS at 1300000 ps is 0x89" [expr {[meas::rb_at $rb S 1300000] == 0x89}]
set sf [meas::status_fields 0x89]
check "status: 0x89 is FAILED (9) with cal_fail, no band_fail, no lock" \
    [expr {[dict get $sf state] == 9 && [dict get $sf state_name] eq "FAILED" && [dict get $sf cal_fail] == 1
           && [dict get $sf band_fail] == 0 && [dict get $sf lock] == 0}]
set sf [meas::status_fields 0x49]
check "status: 0x49 is band_fail, not cal_fail (bits 6 and 7 apart)" \
    [expr {[dict get $sf band_fail] == 1 && [dict get $sf cal_fail] == 0}]
set sf [meas::status_fields 0x16]
check "status: 0x16 is LOCKED (6) with lock" \
    [expr {[dict get $sf state] == 6 && [dict get $sf state_name] eq "LOCKED" && [dict get $sf lock] == 1}]
check "status: state 12 is no state and fails" [fails {meas::status_fields 0x0C}]
check "ever_set: cal_fail (bit 7) read once, later cleared, counts" [expr {[meas::ever_set $rb 7] == 1}]
check "ever_set: band_fail (bit 6) never read" [expr {[meas::ever_set $rb 6] == 0}]
check [format "g_right: kg 1.59 needs g 0.62893 (%.5f)" [meas::g_right 1.59]] [near [meas::g_right 1.59] 0.628931 1e-6]
check "g_right: kg 0.5 needs g 2 (not 0.5)" [near [meas::g_right 0.5] 2.0 1e-12]
check "g_right: kg 0 fails" [fails {meas::g_right 0}]
check "g_right: a negative kg fails" [fails {meas::g_right -1.2}]
check "g_right: a garbled kg fails" [fails {meas::g_right x1}]
# the divider's mean ratio: 11 edges, ratios 20 x 9 and one 21 (FCW 20.1 over 10 intervals)
set D {}; set n 0
foreach r {20 20 20 20 21 20 20 20 20 20} { lappend D [list $n 0]; incr n $r }
lappend D [list $n 0]
check [format "mean_ratio: one carry in 10 intervals is 20.1 (%.4f)" [meas::mean_ratio [dict create D $D] 10]] \
    [near [meas::mean_ratio [dict create D $D] 10] 20.1 1e-12]
check "mean_ratio: the last 5 intervals hold no carry: 20.0" [near [meas::mean_ratio [dict create D $D] 5] 20.0 1e-12]
check "mean_ratio: the last 6 intervals hold the carry: 20.1667" [near [meas::mean_ratio [dict create D $D] 6] [expr {121 / 6.0}] 1e-12]
check "mean_ratio: a window longer than the record fails" [fails {meas::mean_ratio [dict create D $D] 11}]
check "mean_ratio: a zero window fails" [fails {meas::mean_ratio [dict create D $D] 0}]
# the DCO's end frequency: the same counts, the first 5 intervals at 5.0 GHz, the last 5 at
# 5.5 GHz (t in ps): the first 5 hold 101 cycles (20200 ps), the last 5 hold 100
# (18181.818 ps)
set D {}; set n 0; set t 1000.0; set k 0
foreach r {20 20 20 20 21 20 20 20 20 20} {
    lappend D [list $n $t]
    incr n $r
    set t [expr {$t + $r * 1e12 / ($k < 5 ? 5.0e9 : 5.5e9)}]
    incr k
}
lappend D [list $n $t]
set fe5 [meas::end_freq [dict create D $D] 5]
set fe10 [meas::end_freq [dict create D $D] 10]
check [format "end_freq: the last 5 intervals at 5.5 GHz (%.6g Hz)" $fe5] [near $fe5 5.5e9 1]
check [format "end_freq: all 10, 201 cycles in 38381.818 ps, 5.23685 GHz (%.6g Hz)" $fe10] \
    [near $fe10 [expr {201 / ((101 / 5.0e9) + (100 / 5.5e9))}] 1]
check "end_freq: a window longer than the record fails" [fails {meas::end_freq [dict create D $D] 11}]
check "end_freq: a zero window fails" [fails {meas::end_freq [dict create D $D] 0}]
check "end_freq: a garbled window fails" [fails {meas::end_freq [dict create D $D] 2.5}]
check "end_freq: divider edges whose time does not advance fail" \
    [fails {meas::end_freq [dict create D {{0 1000.0} {20 1000.0}}] 1}]
check "end_freq: divider edges whose count does not advance fail" \
    [fails {meas::end_freq [dict create D {{20 1000.0} {20 5000.0}}] 1}]
check "mash_period: 20 + 1/128 repeats every 128 cycles" [expr {[meas::mash_period [expr {20 + 1.0 / 128}]] == 128}]
check "mash_period: 21.328125 (21 + 21/64) every 64, not 1/frac = 3" [expr {[meas::mash_period 21.328125] == 64}]
check "mash_period: 20.5 every 2" [expr {[meas::mash_period 20.5] == 2}]
check "mash_period: an integer channel fails" [fails {meas::mash_period 20.0}]
check "mash_period: a fraction off the 16-bit grid fails" [fails {meas::mash_period 20.1}]
foreach f {model_rb_nog.txt model_rb_garbled.txt model_rb_nan.txt model_rb_order.txt model_rb_wide.txt
           model_rb_kind.txt model_rb_empty.txt missing.txt} {
    check "readback: $f fails" [fails {meas::read_readback [file join $cases $f]}]
}

puts "test_meas: $passed passed, $failed failed"
if {$failed} { exit 1 }
