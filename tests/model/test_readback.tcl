# Tests of the model bench's register readback (model/model_cosim.sv, +rb:FILE) and of its
# insertion into a cold-start deck (model::with_readback): the writer with the whole logic under
# plain Icarus (tests/model/tb_model_cosim.sv), edges counted as the logic's clk_ref domain
# counts them (edge 1 the third rising clk_ref after rst_n: edge e at 18 + 4e ns). Known
# answers: a write on edge 1 lands (the logic's reset synchroniser swallowed a write on the
# raw edge 2, which lost the model bench's FCW), g follows a write of G (0x3000, 0.75) while
# the loop is stopped, STATUS leaves RESET for BIAS after a write of CTRL = run, and with no
# DCO count the band search ends in FAILED with band_fail; a swapped STATUS and RB_G, or an
# edge count one off, fails. Also the writer's stop flag (+stop_fail, +stop_lock),
# model::with_stop, model::check_log on stopped and finished runs (tests/cases/model_stop_*.txt,
# model_end_log.txt) and char::wait_op (tests/cases/model_op_*.txt).
# Prints "N passed, M failed".
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts model.tcl]
source [file join $here harness.tcl]

set run [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rufel_test_readback]
file delete -force $run
file mkdir $run
set vvp [model::build_writer $run tb_model_cosim [list [file join $here tb_model_cosim.sv]]]
set rbf [file join $run tb.rb]
exec vvp -n $vvp +wr0:3:05:00003000 +wr1:40:01:00000001 +rb:$rbf >& [file join $run tb.log]
set rb [meas::read_readback $rbf]

set G [dict get $rb G]
set S [dict get $rb S]
check "RB_G: the first read is the reset g, 1.0" [near [lindex $G 0 2] 1.0 1e-12]
set e075 ""
foreach x $G { if {[near [lindex $x 2] 0.75 1e-12]} { set e075 [lindex $x 0]; set t075 [lindex $x 1]; break } }
check "RB_G: g reads 0.75 after G = 0x3000 is written on edge 3 (read on edge $e075)" \
    [expr {$e075 ne "" && $e075 >= 4 && $e075 <= 6}]
check "RB_G: only the two values 1.0 and 0.75 are read" [expr {[llength $G] == 2}]
check "readback: a read's time is its edge's, 18 + 4e ns (edge $e075)" \
    [expr {$e075 ne "" && [near $t075 [expr {(18 + 4 * $e075) * 1000.0}] 1e-6]}]
set s0 [meas::status_fields [lindex $S 0 2]]
check "STATUS: RESET before the CTRL write" [expr {[dict get $s0 state] == 0 && [dict get $s0 lock] == 0}]
set e1 ""
foreach x $S { if {([lindex $x 2] & 15) == 1} { set e1 [lindex $x 0]; break } }
check "STATUS: BIAS read first on edge 43 (CTRL taken on edge 40, BIAS from edge 41, STATUS read on odd edges) ($e1)" \
    [expr {$e1 eq "43"}]
# jc is held at 0 (no DCO): every band counts below the target, so the search fails at an end band
set sl [meas::status_fields [lindex $S end 2]]
check "STATUS: with no DCO count the search ends in FAILED with band_fail (bit 6), not cal_fail (bit 7)" \
    [expr {[dict get $sl state] == 9 && [dict get $sl band_fail] == 1 && [dict get $sl cal_fail] == 0
           && [meas::ever_set $rb 6] && ![meas::ever_set $rb 7]}]
check "readback: no G read carries a STATUS value (bits above 16 never set)" \
    [expr {[llength [lsearch -all -not -exact [lmap x $G {expr {[lindex $x 2] <= 2.0}}] 1]] == 0}]

# a write on edge 1 lands: G = 0x3000 there, g reads 0.75 by edge 4
exec vvp -n $vvp +wr0:1:05:00003000 +rb:$rbf.1 >& [file join $run tb1.log]
set rb1 [meas::read_readback $rbf.1]
check "writer: a write of G on edge 1 (the logic's first live edge) lands: g 0.75 read by edge 4" \
    [expr {[near [meas::rb_at $rb1 G [expr {(18 + 4 * 4) * 1000.0}]] 0.75 1e-12]}]

# ---- the writer's stop flag: +stop_fail stops on the first STATUS read of FAILED (the band
# search's failure above), and says so; +stop_lock does not stop a run that never locks ----
exec vvp -n $vvp +wr0:3:05:00003000 +wr1:40:01:00000001 +rb:$rbf.s +stop_fail +stop_lock:4 >& [file join $run tbs.log]
set fh [open [file join $run tbs.log]]; set slog [read $fh]; close $fh
set rbs [meas::read_readback $rbf.s]
set ef ""
foreach x [dict get $rbs S] { if {([lindex $x 2] & 15) == 9} { set ef [lindex $x 0]; break } }
set stops [regexp -all -inline -line {^model_cosim stop: .*$} $slog]
check "stop: one stop line, on the edge of the first FAILED read ($ef): '[lindex $stops 0]'" \
    [expr {$ef ne "" && [llength $stops] == 1 && [string match "model_cosim stop: FAILED read at edge $ef, status *" [lindex $stops 0]]}]
exec vvp -n $vvp +wr0:3:05:00003000 +wr1:40:01:00000001 +stop_lock:4 >& [file join $run tbl.log]
set fh [open [file join $run tbl.log]]; set llog [read $fh]; close $fh
check "stop: +stop_lock alone does not stop a run whose lock flag never rises" \
    [expr {[string first "model_cosim stop" $llog] < 0}]
check "stop: a garbled +stop_lock stops the writer" \
    [expr {[catch {exec vvp -n $vvp +wr0:3:05:00003000 +stop_lock:0 2>@1} m] && [string match *garbled* $m]}]

# ---- with_stop: the stop plusargs go into the writer's card; a deck without the stop node fails ----
set sdeck [list "title\n.model core_m d_cosim simulation=\"x.so\" delay=5e-12 irreversible=3\n+ sim_args=\[\"+log:a.rec\"\]\n.model rufel_logic d_cosim simulation=\"ivlng\" delay=5e-12 irreversible=1\n+ sim_args=\[\"w.vvp\" \"+wr0:2:02:00140200\"\]\nsave stop\nstop when v(stop) > 0.35\n.end" a.rec]
set st [lindex [model::with_stop $sdeck 300 1] 0]
check "with_stop: +stop_lock:300 and +stop_fail end the writer's arguments" \
    [string match "*\"+wr0:2:02:00140200\" \"+stop_lock:300\" \"+stop_fail\"\]*" $st]
check "with_stop: the core's card is untouched" [string match "*sim_args=\\\[\"+log:a.rec\"\\\]*" $st]
check "with_stop: a deck without the stop node fails" \
    [fails {model::with_stop [list [string map {"stop when" "x"} [lindex $sdeck 0]] a.rec] 300 1}]

# ---- check_log on a run that its writer stopped (tests/cases/model_stop_*.txt) and one that
# ran to its end: where it ended and why; a stop without the writer's reason, on another
# node, or with no end time fails ----
set cases [file join $root tests cases]
lassign [model::check_log [file join $cases model_stop_log.txt]] tend why
check "check_log: a stopped run ends at 2.41302 us, FAILED read at edge 601 ($tend, '$why')" \
    [expr {[near $tend 2.41302e-6 1e-12] && $why eq "FAILED read at edge 601, status 006bf089"}]
lassign [model::check_log [file join $cases model_end_log.txt]] tend why
check "check_log: a run to its end ends at 5.525 us with no reason" [expr {[near $tend 5.525e-6 1e-12] && $why eq ""}]
check "check_log: a stop with no reason from the writer fails" [fails {model::check_log [file join $cases model_stop_noreason.txt]}]
check "check_log: a stop on another node fails" [fails {model::check_log [file join $cases model_stop_other.txt]}]
check "check_log: a stopped run with no end time fails" [fails {model::check_log [file join $cases model_stop_noend.txt]}]
set blk "x\n3 : condition met: stop  when v(stop) > 0.35\ndoAnalyses: pause requested\n\ntran simulation interrupted\ny"
set s1 [char::strip_stop $blk]
set s2 [char::strip_stop "doAnalyses: pause requested\n"]
check "char::finish's scan: the stop block goes, the rest stays" \
    [expr {[string first doAnalyses $s1] < 0 && [string first x $s1] == 0 && [string first doAnalyses $s2] >= 0}]

# ---- char::wait_op: a DTC run's operating point found, not found, or no log ----
check "wait_op: a log with the transient's initial solution is ok" [expr {[char::wait_op [file join $cases model_op_ok.txt] 2] eq "ok"}]
check "wait_op: a log where the operating point could not be simulated failed" \
    [expr {[char::wait_op [file join $cases model_op_failed.txt] 2] eq "failed"}]
check "wait_op: no log after two polls is unknown" [expr {[char::wait_op [file join $run none.log] 2] eq "unknown"}]

# ---- with_readback: the +rb argument goes into the writer's card, nowhere else ----
set deck [list "title\n.model core_m d_cosim simulation=\"x.so\" delay=5e-12 irreversible=3\n+ sim_args=\[\"+log:a.rec\"\]\n.model rufel_logic d_cosim simulation=\"ivlng\" delay=5e-12 irreversible=1\n+ sim_args=\[\"w.vvp\" \"+wr0:2:02:00140200\" \"+wr1:4:01:00000031\"\]\n.end" a.rec]
lassign [model::with_readback $deck $run cold] text log rbpath
check "with_readback: the readback file is the run's tag.rb" [expr {$rbpath eq [file join $run cold.rb]}]
check "with_readback: the writer's arguments end with +rb" \
    [string match "*\"+wr1:4:01:00000031\" \"+rb:[file join $run cold.rb]\"\]*" $text]
check "with_readback: the core's card is untouched" [string match "*sim_args=\\\[\"+log:a.rec\"\\\]*" $text]
check "with_readback: a deck with no writer fails" \
    [fails {model::with_readback [list "title\n.model rufel_logic d_cosim simulation=\"ivlng\"\n+ sim_args=\[\"w.vvp\"\]\n" a.rec] $run cold}]

# ---- the LMS clamps from the logic's package ----
lassign [model::g_clamps] gmin gmax
check [format "g_clamps: G_MIN 0.75 and G_MAX 1.35 from rtl/rufel_pkg.sv (%.5f, %.5f)" $gmin $gmax] \
    [expr {[near $gmin 0.75 1e-4] && [near $gmax 1.35 1e-4]}]
set fh [open [file join $run pkg_nomin.sv] w]; puts $fh "localparam logic \[15:0\] G_MAX_Q = 16'd22118;"; close $fh
check "g_clamps: a package without G_MIN_Q fails" [fails {model::g_clamps [file join $run pkg_nomin.sv]}]
set fh [open [file join $run pkg_swap.sv] w]
puts $fh "localparam logic \[15:0\] G_MIN_Q = 16'd22118;\nlocalparam logic \[15:0\] G_MAX_Q = 16'd12288;"
close $fh
check "g_clamps: G_MIN above G_MAX fails" [fails {model::g_clamps [file join $run pkg_swap.sv]}]

# ---- readback_figures: the printed figures of a known readback (tests/cases/model_rb_good.txt)
# with a DTC law of gain ratio 1.25 (right g 0.8) and the lock flag at 1000000 ps ----
proc printed {script} {
    set ::printed {}
    rename ::puts ::puts_real
    proc ::puts {args} { lappend ::printed [lindex $args end] }
    set bad [catch {uplevel 1 $script} msg]
    rename ::puts {}
    rename ::puts_real ::puts
    if {$bad} { error $msg }
    set d {}
    foreach l $::printed { if {[regexp {^(\w+) = (\S+)$} $l -> k v]} { dict set d $k $v } }
    return $d
}
set fit [dict create dtc [dict create kg 1.25]]
set good [file join $root tests cases model_rb_good.txt]
set d [printed {model::readback_figures cold $good $fit 1000000}]
check "readback_figures: g_right 1/1.25 = 0.8" [near [dict get $d cold_g_right] 0.8 1e-4]
check "readback_figures: g at the lock flag is the read before it, 0.875 (not the end's 0.75)" \
    [near [dict get $d cold_g_lock] 0.875 1e-4]
check "readback_figures: g at the end 0.75, 6.25 % below the right g" \
    [expr {[near [dict get $d cold_g_end] 0.75 1e-4] && [near [dict get $d cold_g_end_err_pct] -6.25 1e-3]}]
check "readback_figures: cal_fail 1, band_fail 0, state at the end 9 (FAILED)" \
    [expr {[dict get $d cold_cal_fail] == 1 && [dict get $d cold_band_fail] == 0 && [dict get $d cold_state_end] == 9}]
check "readback_figures: the right g 0.8 is inside the clamps" [expr {[dict get $d cold_g_right_in_clamps] == 1}]
set d [printed {model::readback_figures cold $good [dict create dtc [dict create kg 1.59]] ""}]
check "readback_figures: right g 0.63 is outside the clamps; no lock flag, no g at lock" \
    [expr {[dict get $d cold_g_right_in_clamps] == 0 && ![dict exists $d cold_g_lock]}]
check "readback_figures: a missing readback fails" \
    [fails {printed {model::readback_figures cold [file join $run none.rb] $fit ""}}]

# ---- channel_ok: the divider's mean ratio against the FCW written ----
set D {}; set n 0
foreach r {20 20 20 20 21 20 20 20 20 20} { lappend D [list $n 0]; incr n $r }
lappend D [list $n 0]
set cr [dict create D $D]
set d [printed {set ::ok [model::channel_ok cold $cr 20.1 10]}]
check "channel_ok: one carry in 10 intervals is FCW 20.1 (ratio_mean printed)" \
    [expr {$::ok == 1 && [near [dict get $d cold_ratio_mean] 20.1 1e-6]}]
printed {set ::ok [model::channel_ok cold $cr 20.0 10]}
check "channel_ok: the same edges are not FCW 20.0 (one carry off)" [expr {$::ok == 0}]
printed {set ::ok [model::channel_ok cold $cr 20.2 10]}
check "channel_ok: nor FCW 20.2 (one carry short)" [expr {$::ok == 0}]
check "channel_ok: too few edges fails" [fails {printed {model::channel_ok cold $cr 20.1 20}}]

puts "test_readback: $passed passed, $failed failed"
if {$failed} { exit 1 }
