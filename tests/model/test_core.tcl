# Tests of the model bench's core (model/loop_core.v) with the Verilog-A DCO, in short ngspice
# decks at the model deck's step (4 ps, bound at the clock's rising crossings): the divider's
# latency 0, the DTC's delay law with its sign and INL, and the detector's decision and
# threshold. Each is held to its equation tightly enough to catch a factor of 2, a swapped sign
# or a pipeline one step off. Needs `make -C model`. Prints "N passed, M failed".
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts model_char.tcl]
source [file join $root scripts model_meas.tcl]
source [file join $here harness.tcl]

set run [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rufel_test_core]
file mkdir $run
set fh [open [file join $run .spiceinit] w]; puts $fh "set num_threads=1"; close $fh

# DC or PWL levels for a code on nodes name0.., 0.7 V logic.
proc code_v {name n steps} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set pts "0 [expr {(([lindex $steps 1] >> $i) & 1) * 0.7}]"
        foreach {t v} [lrange $steps 2 end] {
            set prev [lindex [split $pts] end]
            append pts " $t $prev [expr {$t + 20e-12}] [expr {(($v >> $i) & 1) * 0.7}]"
        }
        lappend out "v$name$i $name$i 0 pwl($pts)"
    }
    join $out \n
}

# One deck: DCO at band 29, fine 131 (5.08 GHz by the law below), the core's inputs from
# voltages through adc_bridge; plusargs extra; runs to tstop; returns the records.
proc core_run {tag p_steps code_steps args tstop} {
    global root run
    set rec [file join $run $tag.rec]
    file delete -force $rec
    set sa [join [lmap a [concat {+tout_ps=5 +tin_ps=3 +d0=400 +kg=1 +d_div=30 +tref=4000} $args [list +log:$rec]] {format {"%s"} $a}] " "]
    set t "core test $tag
.param vdd=0.7
vdd vdd 0 0.7
ven en 0 pwl(0 0 0.1n 0 0.12n 0.7)
[code_v bd 6 {0 29}]
[code_v fn 8 {0 131}]
ndco vdd 0 en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 ck ckp cko dco_t
.model dco_t dco_va f_b0=3.3e9 r_band=1.015 kdco_ref=1e6 kexp=2
cck ck 0 0.3f
[code_v p 5 $p_steps]
[code_v s 4 [concat {*}[lmap {t v} $code_steps {list $t [expr {$v >> 4}]}]]]
[code_v f 4 [concat {*}[lmap {t v} $code_steps {list $t [expr {$v & 15}]}]]]
vz z 0 0
.model m_adc adc_bridge in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12
ain \[z ck p4 p3 p2 p1 p0 s3 s2 s1 s0 f3 f2 f1 f0 z z\] \[d_dh d_ck d_p4 d_p3 d_p2 d_p1 d_p0 d_s3 d_s2 d_s1 d_s0 d_f3 d_f2 d_f1 d_f0 d_en d_lock\] m_adc
acore \[d_dh d_ck d_p4 d_p3 d_p2 d_p1 d_p0 d_s3 d_s2 d_s1 d_s0 d_f3 d_f2 d_f1 d_f0 d_en d_lock\]
+ \[d_div d_dtc d_rck d_late j11 j10 j9 j8 j7 j6 j5 j4 j3 j2 j1 j0\] core_t
.model core_t d_cosim simulation=\"[file join $root model build loop_core.so]\" delay=5e-12 irreversible=3
+ sim_args=\[$sa\]
.option method=trap
.control
pre_osdi [file join $root model build dco_va.osdi]
save en
tran 4e-12 $tstop 0 4e-12
.endc
.end"
    set sp [file join $run $tag.sp]
    set fh [open $sp w]; puts $fh $t; close $fh
    set cmd "cd '$run' && SPICE_USERINIT_DIR='$run' timeout 600 ngspice -b '$sp' > '$run/$tag.log' 2>&1"
    if {[catch {exec sh -c $cmd} out]} { error "core test $tag: ngspice failed: $out" }
    set fh [open [file join $run $tag.log]]; set log [read $fh]; close $fh
    foreach re {{(?mi)^\s*error\M} {impossible delay} {behind vtime} {(?i)\mfatal\M}} {
        if {[regexp $re $log hit]} { error "core test $tag: '$hit' in its log" }
    }
    meas::read_records $rec
}

# the DCO period from the divider records (s)
proc period_of {rec} {
    set d [lrange [dict get $rec D] 2 end]
    lassign [char::lsq [lmap x $d {lindex $x 0}] [lmap x $d {lindex $x 1}]] - T
    expr {$T * 1e-12}
}

# ---------------------------------------------------------------- divider, latency 0
# p = 15 until 10.5 ns, then 25. div_r edges at DCO edges 0, 15, 30, 45, ... (T = 196.9 ps:
# edge 45 at 9.02 ns samples 15, edge 60 at 11.97 ns samples 25): intervals 15 15 15 15 25 25.
if {[catch {core_run div {0 15 10.5e-9 25} {0 88} {} 23n} rec]} {
    check "core divider deck runs ($rec)" 0
} else {
    set n [lmap x [dict get $rec D] {lindex $x 0}]
    set iv {}
    foreach a [lrange $n 0 end-1] b [lrange $n 1 end] { lappend iv [expr {$b - $a}] }
    check "core divider: intervals 15 15 15 15 25 25 ($iv)" [expr {[lrange $iv 0 5] eq {15 15 15 15 25 25}}]
    set T [period_of $rec]
    check [format "core DCO: period 196.92 ps by the law at 4 ps steps (%.3f ps)" [expr {$T * 1e12}]] \
        [near $T 196.92e-12 0.05e-12]
}

# ---------------------------------------------------------------- DTC law, sign, INL
# Ratio 20. Code 0 until 9 ns, then 175, then 88 from 17 ns, with inl2 = +1 ps (code 88).
# The code sampled on div_r edge k is used on edge k+1; the DTC edge of divider edge E0 comes
# at E12 + 400 - c*T/128 + inl(c). The reference: edge 0 10 ps before the first DTC edge
# after 20 ns, then every 4 ns (the DTC edges come every 20 T = 3.938 ns, so the error falls
# by 61.6 ps a cycle: late = 1, 1, 0 ...).
if {[catch {core_run dtc {0 20} {0 0 9.0e-9 175 17.0e-9 88} {+inl2=1.0 +nref=3 +ref_after=20000 +ref_lead=10} 36n} rec]} {
    check "core DTC deck runs ($rec)" 0
} else {
    set T [expr {[period_of $rec] * 1e12}]
    set d [dict get $rec D]
    set worst 0.0; set seen {}
    # each R record's DTC edge against the law for the divider edge 12 periods... before it
    foreach r [dict get $rec R] {
        lassign $r k tr td
        # the divider edge E0 of this DTC edge: the last one at least 12 T before it
        set e0 ""; set ie 0; set i 0
        foreach x $d { if {[lindex $x 1] < $td - 12 * $T} { set e0 [lindex $x 1]; set ie $i }; incr i }
        # its code: sampled on the divider edge before E0
        set tprev [lindex $d $ie-1 1]
        set c [expr {$tprev < 9000 ? 0 : ($tprev < 17000 ? 175 : 88)}]
        set inl [expr {$c == 88 ? 1.0 : 0.0}]
        set want [expr {$e0 + 12 * $T + 400 - $c * $T / 128 + $inl}]
        if {abs($td - $want) > $worst} { set worst [expr {abs($td - $want)}] }
        lappend seen $c
    }
    check [format "core DTC: E12 + 400 - c*T/128 + inl within 0.25 ps (worst %.3f ps, codes %s)" $worst $seen] \
        [expr {$worst < 0.25 && [llength $seen] == 3}]
    set e [meas::errors $rec]
    check [format "core: the first reference edge 10 ps before its DTC edge (%.3f ps)" [lindex $e 0]] \
        [near [lindex $e 0] 10 0.01]
    set lt [lmap r [dict get $rec R] {lindex $r 3}]
    check "core detector: late = 1 for +10 ps, then its sign follows the error ($lt, [lmap x $e {format %.1f $x}])" \
        [expr {[lindex $lt 0] == 1 && [lindex $lt 1] == ([lindex $e 1] > 0) && [lindex $lt 2] == ([lindex $e 2] > 0)}]
}

# ---------------------------------------------------------------- detector threshold
# The same start with ref_lead 3 ps and the threshold at +5 ps (dtc_out after the reference):
# 3 < 5, so late = 0; with ref_lead 7 ps, late = 1.
foreach lead {3 7} want {0 1} {
    if {[catch {core_run thr$lead {0 20} {0 88} [list +skew=5 +nref=1 +ref_after=20000 +ref_lead=$lead] 26n} rec]} {
        check "core threshold deck runs ($rec)" 0
        continue
    }
    set r [lindex [dict get $rec R] 0]
    check "core detector: error $lead ps against a threshold of 5 ps gives late = $want" [expr {[lindex $r 3] == $want}]
}

puts "test_core: $passed passed, $failed failed"
if {$failed} { exit 1 }
