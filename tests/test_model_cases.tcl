# Tests of scripts/model_cases.tcl's measurements and record on inputs with known answers
# (written here or in tests/cases/model_cases_*, not simulated).
# Run: tclsh tests/test_model_cases.tcl   (exit code 1 on any failure)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model.tcl]
source [file join $root scripts model_cases.tcl]
source [file join $root tests model harness.tcl]
set cases_dir [file join $here cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_model_cases_[pid]]
file mkdir $tmp

# ---- first_rise: the lock flag's first rise in (t0, t1] ----
set L {{0 0} {3000000 1} {3500000 0} {3600000 1}}
set r [cases::first_rise $L 12000 3400000]
check "first_rise: time from t0 (2988000 ps), held" [expr {[lindex $r 0] == 2988000 && [lindex $r 1] == 1}]
set r [cases::first_rise $L 12000 4000000]
check "first_rise: the first rise, not the last, and a fall marks it not held" \
    [expr {[lindex $r 0] == 2988000 && [lindex $r 1] == 0}]
set r [cases::first_rise $L 3550000 4000000]
check "first_rise: a rise after a fall before t0" [expr {[lindex $r 0] == 50000 && [lindex $r 1] == 1}]
check "first_rise: none before t1" [expr {[cases::first_rise $L 12000 2999999] eq {}}]
set r [cases::first_rise {{0 0} {1000 1}} 2000 9000]
check "first_rise: high already at t0 is no rise" [expr {$r eq {}}]
check "first_rise: an empty window fails" [fails {cases::first_rise $L 5000 5000}]

# ---- error_after_state: time error at the first reference edge after a STATUS read ----
set rec [dict create R {{0 5000 -1e30 1} {1 9000 9130 0} {2 13000 12950 1} {3 17000 17040 0}} D {} L {}]
# STATUS reads: BIAS (1) at 6000, ACQUIRE (3) at 9500, ACQUIRE with bit 4 set at 14000, TRACK
# (5) at 16000, LOST (7) at 18000, after the last reference edge
set rb [dict create S {{1 6000 1} {2 9500 3} {3 14000 0x13} {4 16000 5} {5 18000 7}} G {{1 6000 1.0}}]
set e [cases::error_after_state $rec $rb 3 0]
check "error_after_state: first read 9500 ps, edge 2: t_dtc - t_ref = -50 ps" \
    [expr {[lindex $e 0] == 9500 && [near [lindex $e 1] -50 1e-9]}]
set e [cases::error_after_state $rec $rb 3 9500]
check "error_after_state: after t0 only (read 14000, edge 3: +40 ps), state from bits 3:0" \
    [expr {[lindex $e 0] == 14000 && [near [lindex $e 1] 40 1e-9]}]
check "error_after_state: no such state" [expr {[cases::error_after_state $rec $rb 8 0] eq {}}]
check "error_after_state: no edge after the read" [expr {[cases::error_after_state $rec $rb 7 0] eq {}}]

# ---- peak: peak |error| over the last n reference edges ----
set R {}
for {set k 0} {$k < 10} {incr k} { lappend R [list $k [expr {1000 * $k}] [expr {1000 * $k + ($k == 0 ? 500 : 0)}] 0] }
set Ra $R; lset Ra 6 2 [expr {6000 - 7.5}]; lset Ra 9 2 [expr {9000 + 3.0}]
set Rb $R; lset Rb 6 2 [expr {6000 + 3.0}]; lset Rb 9 2 [expr {9000 - 7.5}]
lassign [cases::peak [dict create R $Ra] 5] pa ta
lassign [cases::peak [dict create R $Rb] 5] pb tb
check "peak: the larger magnitude, first in the window (7.5 ps) and last (7.5 ps)" \
    [expr {[near $pa 7.5 1e-9] && [near $pb 7.5 1e-9]}]
check "peak: window's first edge time (5000 ps), the 500 ps error before it left out" [expr {$ta == 5000}]
check "peak: fewer edges than the window fails" [fails {cases::peak [dict create R $Ra] 11}]

# ---- band_from_log: band code from the pins' measured levels ----
set fh [open [file join $cases_dir model_cases_band.txt]]; set blog [read $fh]; close $fh
check "band_from_log: 101101 is 45 (bit 0 the LSB)" [expr {[cases::band_from_log $blog mc_a 0.7] == 45}]
check "band_from_log: 010010 is 18" [expr {[cases::band_from_log $blog mc_e 0.7] == 18}]
check "band_from_log: a pin at vdd/2 fails" [fails {cases::band_from_log $blog mc_m 0.7}]
check "band_from_log: a nan fails" [fails {cases::band_from_log $blog mc_g 0.7}]
check "band_from_log: a missing bit fails" [fails {cases::band_from_log $blog mc_s 0.7}]
check "band_from_log: a missing name fails" [fails {cases::band_from_log $blog mc_x 0.7}]

# ---- read_results and misses ----
set rows [cases::read_results [file join $cases_dir model_cases_good.txt]]
check "read_results: 4 lines, comment skipped" [expr {[llength $rows] == 4}]
check "read_results: values" [expr {[dict get [lindex $rows 0] relock_us] eq "0.712" && [dict get [lindex $rows 2] band_cold] == 63}]
check "read_results: a not-run line" [expr {[dict exists [lindex $rows 3] not_run]}]
check "read_results: garbled fails" [fails {cases::read_results [file join $cases_dir model_cases_garbled.txt]}]
check "read_results: a line short of keys fails" [fails {cases::read_results [file join $cases_dir model_cases_short.txt]}]
check "read_results: a missing file fails" [fails {cases::read_results [file join $cases_dir no_such_file.txt]}]
check "misses: a met run has none" [expr {[cases::misses [lindex $rows 0]] eq {}}]
set m [cases::misses [lindex $rows 1]]
check "misses: cold 4.21 us over 4, no relock, peak 12.5 ps, window before lock (4 reasons)" \
    [expr {[llength $m] == 4 && [string match "cold start 4.210*" [lindex $m 0]] && [lindex $m 1] eq "no relock"}]
set m [cases::misses [lindex $rows 2]]
check "misses: band_fail alone (an R2 run has no relock)" [expr {$m eq "band_fail"}]
set r0 [lindex $rows 0]
check "misses: cold exactly 4.000 us meets; relock 1.001 us misses" \
    [expr {[cases::misses [dict replace $r0 cold_us 4.000]] eq {} && [llength [cases::misses [dict replace $r0 relock_us 1.001]]] == 1}]
check "misses: cal_fail" [expr {[cases::misses [dict replace $r0 cal_fail 1]] eq "cal_fail"}]
check "misses: no cold lock" [expr {[lindex [cases::misses [dict replace $r0 cold_us - cold_held 0]] 0] eq "no cold-start lock"}]

# ---- doc: the record from two corner folders (one not run) ----
file mkdir $tmp/tt $tmp/ss
file copy -force [file join $cases_dir model_cases_good.txt] $tmp/tt/cases.txt
set fh [open $tmp/tt/meta.txt w]; puts $fh "corner = tt\nchar_cpu_s = 390.0\nwall_s = 900\nbench = exit 0"; close $fh
set fh [open $tmp/ss/meta.txt w]; puts $fh "corner = ss\nchar_cpu_s = 0\nwall_s = 0\nbench = exit 1\nerror = cases: no header"; close $fh
set fh [open $tmp/meta.txt w]; puts $fh "commit = abc1234\ntree = clean\ncommand = make model-cases\ndate = 2026-01-01 00:00 UTC"; close $fh
cases::doc $tmp/out.md $tmp/meta.txt [list $tmp/tt $tmp/ss]
set fh [open $tmp/out.md]; set md [read $fh]; close $fh
check "doc: commit and command named" [expr {[string first "abc1234" $md] >= 0 && [string first "make model-cases" $md] >= 0}]
check "doc: the met run, the misses and both not-run entries listed" \
    [expr {[regexp {\| c1_p0 [^\n]*\| met \|} $md] && [regexp {\| c1_p1 [^\n]*MISS} $md]
           && [string first "- miss, tt r2_24: band_fail" $md] >= 0 && [string first "- not run, tt r2_16" $md] >= 0
           && [string first "- not run, ss: cases: no header" $md] >= 0}]
check "doc: CPU minutes a run (3 runs, 488.2 s: 8.1 min, 2.71 a run)" [expr {[string first "Runs: 3, 8.1 CPU minutes in the case runs (2.71 a run)" $md] >= 0}]
file mkdir $tmp/ff
cases::doc $tmp/out3.md $tmp/meta.txt [list $tmp/tt $tmp/ff]
set fh [open $tmp/out3.md]; set md3 [read $fh]; close $fh
check "doc: a corner folder without meta.txt is listed as not run to its end" \
    [expr {[string first "- not run, ff: did not run to its end" $md3] >= 0}]
check "doc: a missing meta file fails" [fails {cases::doc $tmp/out2.md $tmp/none.txt [list $tmp/tt]}]
check "doc: a meta lacking the commit fails" [fails {
    set fh [open $tmp/meta2.txt w]; puts $fh "tree = clean"; close $fh
    cases::doc $tmp/out2.md $tmp/meta2.txt [list $tmp/tt]}]

# ---- bench_summary: the signoff run's exit code, figures and unmet rows ----
file mkdir $tmp/b
set fh [open $tmp/b/bench.rc w]; puts $fh 1; close $fh
set fh [open $tmp/b/bench.log w]
puts $fh "model tt: fit_per_b0_ps=447.87, cold_lock_us=3.14 and 24 more"
puts $fh "row cold_lock, met on the schematic: 3.14 us (at most 4) at tt"
puts $fh "row jitter, not measured: 1 of 1 runs gave no value: at tt"
puts $fh "row spur, missed on the schematic: -30 dBc (at most -35) at tt"
close $fh
set fh [open $tmp/b/bench_figures.log w]
puts $fh "cold_lock_us = 3.140\nrelock_us = 0.712\nspur_track_peak_err_ps = 2.47\nspur_dbc = -30.00"
close $fh
set bs [cases::bench_summary $tmp/b]
check "bench_summary: exit, figures by exact name, a missing one named, unmet rows" \
    [expr {$bs eq "exit 1, cold_lock_us 3.140, relock_us 0.712, spur_dbc -30.00, no bandwidth_mhz; rows not met: jitter (not measured), spur (missed on the schematic)"}]
file delete $tmp/b/bench_figures.log
check "bench_summary: a missing file is said" [string match "no record of it*" [cases::bench_summary $tmp/b]]

# ---- R24 and R25 (review R24, R25): records, misses, channels, decks, the record ----
set rows [cases::read_results [file join $cases_dir model_cases_r2425.txt]]
check "read_results: R24 and R25 lines with fcw2 and g_lock" \
    [expr {[llength $rows] == 4 && [dict get [lindex $rows 0] g_lock] eq "1.00800" && [dict get [lindex $rows 2] fcw2] eq "16.8125"}]
set old [cases::read_results [file join $cases_dir model_cases_good.txt]]
check "read_results: a record made before R24 and R25 reads fcw2 and g_lock as -" \
    [expr {[dict get [lindex $old 0] fcw2] eq "-" && [dict get [lindex $old 0] g_lock] eq "-"}]
check "misses: R24 with g at lock 0.40 % off meets" [expr {[cases::misses [lindex $rows 0]] eq {}}]
set m [cases::misses [lindex $rows 1]]
check "misses: R24 with g at lock 1.50 % off misses, once ($m)" \
    [expr {[llength $m] == 1 && [string match "g at lock 1.50 % off*" [lindex $m 0]]}]
check "misses: R24 with g at lock 1.50 % below the right g misses too" \
    [expr {[llength [cases::misses [dict replace [lindex $rows 1] g_lock 0.98895]]] == 1}]
check "misses: R24 with no g at lock misses" \
    [expr {[cases::misses [dict replace [lindex $rows 0] g_lock -]] eq "{no g read at the lock flag}"}]
check "misses: R25 has no cold start to miss; a met relock meets" [expr {[cases::misses [lindex $rows 2]] eq {}}]
set m [cases::misses [lindex $rows 3]]
check "misses: R25 with no relock, band_fail, peak 900 ps before lock (4 reasons: $m)" \
    [expr {[llength $m] == 4 && [lindex $m 0] eq "no relock" && [lindex $m 1] eq "band_fail"}]
check "misses: R25 relock 1.2 us misses" \
    [expr {[cases::misses [dict replace [lindex $rows 2] relock_us 1.200]] eq "{relock 1.200 us > 1.0 us}"}]
# the R24 channels by a made-up law: Tc(b) = 250 - 3b ps, kT = 24 fs a code. 16 (250 ps): band
# 0, fine 128 + 0/24 = 128; 17 (235.29 ps): band 5 (235 ps), fine 140.2; 18 (222.22): band 9
# (223), fine 95.6; 19 (210.53): band 13 (211), fine 108.3; 20 (200): band 17 (199), fine 169.7;
# so 18 is the lowest fine code and 20 the highest
set law {per_b0 250e-12 per_b1 -3e-12 per_b2 0.0 kper0 24e-15 kper1 0.0 f_ref 5e9}
set ch [cases::r24_channels $law {16 17 18 19 20}]
check "r24_channels: 18 lowest (fine 95.59, band 9), 20 highest (fine 169.67, band 17) ($ch)" \
    [expr {[lindex $ch 0] == 18 && [near [lindex $ch 1] 95.59 0.01] && [lindex $ch 2] == 9
           && [lindex $ch 3] == 20 && [near [lindex $ch 4] 169.67 0.01] && [lindex $ch 5] == 17}]
check "r24_channels: one channel fails" [fails {cases::r24_channels $law {16}}]
check "selected: names and star patterns" \
    [expr {[cases::selected r25_lo_iu {r24_* r25_*}] && [cases::selected c1_p0 {c1_p0}] && ![cases::selected c1_p1 {c1_p0 r2_*}]}]
set t [cases::band_meas "x\nsave en\ntran 4e-12 1e-6 0 4e-12\nlet tend = 1" {mc_a 1e-7} mc_e]
check "band_meas: the pins saved, measured at a time and at the end (echo with \$&)" \
    [expr {[string first "save en bd0 bd1 bd2 bd3 bd4 bd5" $t] >= 0 && [string first "meas tran mc_a_bd5 find v(bd5) at=1.000000e-07" $t] >= 0
           && [string first {echo "mc_e_bd5 = $&mc_x"} $t] >= 0 && [string first "let mc_x = mc_v\[length(mc_v)-1\]" $t] >= 0}]
check "band_meas: a deck with no tran line fails" [fails {cases::band_meas "save en\n" {mc_a 1e-7}}]
file mkdir $tmp/r
file copy -force [file join $cases_dir model_cases_r2425.txt] $tmp/r/cases.txt
set fh [open $tmp/r/meta.txt w]; puts $fh "corner = tt\nchar_cpu_s = 390.0\nwall_s = 900\nbench = exit 0"; close $fh
cases::doc $tmp/out4.md $tmp/meta.txt [list $tmp/r]
set fh [open $tmp/out4.md]; set md4 [read $fh]; close $fh
check "doc: R25 rows show FCW start -> written, R24 rows g at lock in brackets, misses listed" \
    [expr {[regexp {\| r25_lo_iu \| 16.0 -> 16.8125 \|[^\n]*\| met \|} $md4] && [regexp {\| r24_top \| 22.0 \| f38 \|[^\n]*\| \(1.00800\) 1.00500 / 1.00401 \|} $md4]
           && [string first "- miss, tt r24_bot: g at lock 1.50 %" $md4] >= 0 && [string first "- miss, tt r25_hi_iu: no relock" $md4] >= 0}]

file delete -force $tmp
puts "model_cases tests: $passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
