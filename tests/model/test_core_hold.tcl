# Test of the model core's divider hold (model/loop_core.v, its input dh: the logic's relock
# realignment): a rising DCO edge with dh high does not count, and the count is kept, so an
# interval that holds h such edges is its ratio + h DCO periods. One short ngspice deck (about
# 1 s): the Verilog-A DCO at band 29, fine 131 (196.9 ps by the law below), ratio 15, dh from a
# voltage through adc_bridge, high over two windows placed midway between DCO edges:
#   window 1  10 periods after div_r's falling edge of the cycle from edge 30: edges 33..42 held
#   window 2  3 periods over the edge that would end the next count (edge 70): edges 69..71 held
# Known answer, the divider intervals from edge 0: 15 15 25 18 15 (a count that went on
# through the hold gives 15 15 15 15 ..., a held edge counted twice or the hold's length
# halved gives neither 25 nor 18). Needs `make -C model`. Prints "N passed, M failed".
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts model_char.tcl]
source [file join $root scripts model_meas.tcl]
source [file join $here harness.tcl]

set run [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rufel_test_core_hold]
file mkdir $run
set fh [open [file join $run .spiceinit] w]; puts $fh "set num_threads=1"; close $fh
set VDD 0.7

# The DCO's rising edges as the core sees them (the probe run of this deck with +edges=1,
# 2026-12-21): E(n) = 160.32 + 196.8955*n ps. The windows' crossings (dh's 20 ps ramp at
# mid-swing, + the adc_bridge's 1 ps) midway between edges: 32|33 .. 42|43 and 68|69 .. 71|72.
set T 196.8955
set E0 160.32
proc edge_t {n} { global T E0; expr {$E0 + $T * $n} }
set win {}
foreach {a b} {32 42 68 71} {
    lappend win [expr {([edge_t $a] + [edge_t [expr {$a + 1}]]) / 2}] [expr {([edge_t $b] + [edge_t [expr {$b + 1}]]) / 2}]
}
# the PWL times: each crossing less 11 ps (10 ps to mid-ramp, 1 ps bridge)
set pts "0 0"
foreach {on off} $win {
    set t1 [expr {($on - 11) * 1e-12}]
    set t2 [expr {($off - 11) * 1e-12}]
    append pts [format " %.6e 0 %.6e %g %.6e %g %.6e 0" $t1 [expr {$t1 + 20e-12}] $VDD $t2 $VDD [expr {$t2 + 20e-12}]]
}

set rec [file join $run hold.rec]
file delete -force $rec
set deck "core hold test
vdd vdd 0 $VDD
ven en 0 pwl(0 0 0.1n 0 0.12n $VDD)
[code_src bd 29 6]
[code_src fn 131 8]
ndco vdd 0 en bd0 bd1 bd2 bd3 bd4 bd5 fn0 fn1 fn2 fn3 fn4 fn5 fn6 fn7 ck ckp cko dco_t
.model dco_t dco_va f_b0=3.3e9 r_band=1.015 kdco_ref=1e6 kexp=2
cck ck 0 0.3f
[code_src p 15 5]
vdh dh 0 pwl($pts)
vz z 0 0
.model m_adc adc_bridge in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12
ain \[dh ck p4 p3 p2 p1 p0 z z z z z z z z z z\] \[d_dh d_ck d_p4 d_p3 d_p2 d_p1 d_p0 d_s3 d_s2 d_s1 d_s0 d_f3 d_f2 d_f1 d_f0 d_en d_lock\] m_adc
acore \[d_dh d_ck d_p4 d_p3 d_p2 d_p1 d_p0 d_s3 d_s2 d_s1 d_s0 d_f3 d_f2 d_f1 d_f0 d_en d_lock\]
+ \[d_div d_dtc d_rck d_late j11 j10 j9 j8 j7 j6 j5 j4 j3 j2 j1 j0\] core_t
.model core_t d_cosim simulation=\"[file join $root model build loop_core.so]\" delay=5e-12 irreversible=3
+ sim_args=\[\"+tout_ps=5\" \"+tin_ps=3\" \"+log:$rec\"\]
.option method=trap
.control
pre_osdi [file join $root model build dco_va.osdi]
save en
tran 4e-12 18.5n 0 4e-12
.endc
.end"
set sp [file join $run hold.sp]
set fh [open $sp w]; puts $fh $deck; close $fh
set cmd "cd '$run' && SPICE_USERINIT_DIR='$run' timeout 300 ngspice -b '$sp' > '$run/hold.log' 2>&1"
if {[catch {exec sh -c $cmd} out]} {
    check "core hold deck runs (ngspice: $out)" 0
} elseif {[catch {
    set fh [open [file join $run hold.log]]; set log [read $fh]; close $fh
    foreach re {{(?mi)^\s*error\M} {impossible delay} {behind vtime} {(?i)\mfatal\M}} {
        if {[regexp $re $log hit]} { error "'$hit' in its log" }
    }
    meas::read_records $rec
} r]} {
    check "core hold deck runs ($r)" 0
} else {
    set d [dict get $r D]
    # the windows must lie at least 50 ps from every DCO edge as this run saw it (the
    # fitted times of the divider edges + tin, 3 ps): else the deck's edges have moved
    set ns [lmap x $d {lindex $x 0}]
    set ts [lmap x $d {expr {[lindex $x 1] + 3.0}}]
    lassign [char::lsq $ns $ts] a b
    set margin 1e9
    foreach w $win {
        set k [expr {round(($w - $a) / $b)}]
        foreach n [list [expr {$k - 1}] $k [expr {$k + 1}]] {
            set margin [expr {min($margin, abs($w - ($a + $b * $n)))}]
        }
    }
    check [format "core hold: the DCO's edges as in the probe run (period %.4f ps, edge 0 at %.2f ps; dh's crossings %.1f ps from the nearest edge, at least 50)" $b $a $margin] \
        [expr {abs($b - $T) < 0.05 && abs($a - $E0) < 1.0 && $margin >= 50}]
    set iv {}
    foreach p [lrange $ns 0 end-1] q [lrange $ns 1 end] { lappend iv [expr {$q - $p}] }
    check "core hold: intervals 15 15 25 18 15 (ratio 15, + 10 and + 3 held edges) ($iv)" \
        [expr {[lrange $iv 0 4] eq {15 15 25 18 15}}]
    check "core hold: divider edges at DCO edges 0 15 30 55 73 88 ([lrange $ns 0 5])" \
        [expr {[lrange $ns 0 5] eq {0 15 30 55 73 88}}]
}

puts "test_core_hold: $passed passed, $failed failed"
if {$failed} { exit 1 }
