# Tests of scripts/reach.tcl on made-up DCO tables with known answers (tests/cases/reach_*.txt:
# fine 0 at A + S*band GHz, fine 255 0.2 GHz lower), on a 50 MHz grid of channels, with no
# relock span (-span none) unless a case says otherwise.
# Run: tclsh tests/test_reach.tcl   (exit code 1 on any failure)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts reach.tcl]
set cases [file join $here cases]

set fails 0
proc check {name cond} {
    global fails
    if {$cond} { puts "ok   $name" } else { puts "FAIL $name"; incr fails }
}
# a figure of an item's line ("f_ghz F band B fine N channel C"): key f_ghz, band, fine
proc fig {r item key} { return [dict get [dict get $r $item] $key] }
proc near {a b tol} { return [expr {abs($a - $b) <= $tol}] }
# fine 128 of a band whose fine 0 is h and fine 255 is l, 1/f linear in the code
proc f128 {h l} { return [expr {1.0 / (1.0 / $h + 128 / 255.0 * (1.0 / $l - 1.0 / $h))}] }

# the printed lines of one corner, as a dict item -> words after it
proc run {name log} {
    set out {}
    set ch [open "|tclsh [file join $::root scripts reach.tcl] -grid 50 -span none table $name=$log 2>@1"]
    set t [read $ch]
    close $ch
    foreach l [split [string trim $t] \n] {
        set w [split $l]
        if {[lindex $w 0] ne "reach" || [lindex $w 1] ne $name} { error "unexpected line: $l" }
        dict set out [lindex $w 2] [lrange $w 3 end]
    }
    return $out
}

# 1. Linear bands 2.0 + 0.1*b: 6.0 GHz lies in band 41 at fine 128 (5.998 GHz). The binary
#    search's first trial, band 32 at fine 128 (5.098 GHz), is slow for channels above it
#    within its 4-cycle resolution (125 MHz), so the second trial, band 48 at fine 128
#    (6.698 GHz), is the highest point: above the tracking band's fine 0 (41: 6.1 GHz, or 42
#    after ALIGN's move: 6.2 GHz). A factor of 2 in the count or fine 0 and 255 swapped moves it.
set r [run lin [file join $cases reach_lin.txt]]
set s48 [f128 6.8 6.6]
check "lin: the highest point is the second trial, band 48 at fine 128" \
    [expr {[fig $r sar band] == 48 && [fig $r sar fine] == 128 && [near [fig $r sar f_ghz] $s48 1e-4]}]
check "lin: divider_ghz = fcnt_ghz = that point ($s48)" \
    [expr {[near [dict get $r divider_ghz] $s48 1e-4] && [near [dict get $r fcnt_ghz] $s48 1e-4]}]
check "lin: band_max 48" [expr {[dict get $r band_max] == 48}]
check "lin: bias is band 32 at fine 128" \
    [expr {[fig $r bias band] == 32 && [near [fig $r bias f_ghz] [f128 5.2 5.0] 1e-4]}]
check "lin: tracking at most band 41's fine 0, 6.1 GHz" \
    [expr {[fig $r track band] == 41 && [fig $r track fine] == 0 && [near [fig $r track f_ghz] 6.1 1e-6]}]
check "lin: ALIGN's move to band 42 reaches its fine 0, 6.2 GHz" \
    [expr {[fig $r align band] == 42 && [near [fig $r align f_ghz] 6.2 1e-6]}]
check "lin: no end band is counted" [expr {[dict get $r end] eq "none"}]

# 2. Bands 2.3 + 0.06*b: band 63 at fine 128 is 5.978 GHz, below 6.0, so the search counts
#    band 63 at fine 0 (6.08 GHz), the highest point; the other order from case 1 (here the
#    end band and tracking are highest, there a trial).
set r [run top [file join $cases reach_top.txt]]
check "top: the end band's fine 0, 6.08 GHz, is the highest point" \
    [expr {[fig $r end band] == 63 && [fig $r end fine] == 0 && [near [dict get $r divider_ghz] 6.08 1e-6]}]
check "top: the highest trial is band 63 at fine 128, below it" \
    [expr {[near [fig $r sar f_ghz] [f128 6.08 5.88] 1e-4] && [fig $r sar f_ghz] < 6.08}]
check "top: band_max 63" [expr {[dict get $r band_max] == 63}]

# 2b. A bend (tests/cases/reach_bend.txt): 0.05 GHz a band up to band 41 (4.05 GHz), then
#    0.2 GHz a band, fine ranges of 2 MHz. A cold start at 4.0 GHz brackets on a pair 0.05 GHz
#    apart (slope 3 or 4 counts), so a relock to 5.0 GHz and above predicts band 40 +
#    (16*FCW - 256)/slope, past 63: clamped to 63, counted at fine 128 (8.449 GHz), the
#    highest point; its neighbour 62 is fast too and is taken, ALIGN moves it to 61 at most
#    once, and a self-started relock from 62 counts 62 again (8.249 GHz). The relock's sign
#    swapped would predict below band 40 and the highest point would be a search trial.
set r [run bend [file join $cases reach_bend.txt]]
set s63 [f128 8.45 8.448]
check "bend: a relock from the low end counts band 63 at fine 128 ($s63)" \
    [expr {[fig $r relock band] == 63 && [fig $r relock fine] == 128 && [near [fig $r relock f_ghz] $s63 1e-4]}]
check "bend: that is the highest point, band_max 63" \
    [expr {[near [dict get $r divider_ghz] $s63 1e-4] && [dict get $r band_max] == 63}]
check "bend: ALIGN tracks at most band 62's fine 0 (8.25 GHz)" \
    [expr {[fig $r align band] == 62 && [near [fig $r align f_ghz] 8.25 1e-6]}]
check "bend: a self-started relock counts band 62 at fine 128 at most" \
    [expr {[fig $r self band] == 62 && [near [fig $r self f_ghz] [f128 8.25 8.248] 1e-4]}]

# 2b'. The bend with a relock span of 8 bands: the predictions past 63 are 23 bands and more
#    away, so those relocks run the binary search; a relock predicts at most 8 bands from a
#    band in use (51 at most for 6.0 GHz, 56 after a wrong relock and ALIGN's move), so band
#    63 is never counted (at most 60): the highest point the emulation finds, band 57 at fine
#    128 (7.249 GHz), is kept as a regression answer.
set ch [open "|tclsh [file join $root scripts reach.tcl] -grid 50 -span 8 table bend=[file join $cases reach_bend.txt] 2>@1"]
set t [read $ch]; close $ch
set r {}
foreach l [split [string trim $t] \n] { set w [split $l]; dict set r [lindex $w 2] [lrange $w 3 end] }
check "bend, span 8: no band past 60 is counted; the highest point band 57 at fine 128" \
    [expr {[fig $r relock band] == 57 && [fig $r relock fine] == 128 && [near [dict get $r divider_ghz] [f128 7.25 7.248] 1e-4] && [dict get $r band_max] == 57 && [dict get $r rel_span] == 8}]

# 2c. Aliasing (tests/cases/reach_alias.txt): the bend's lower bands, then 0.4 GHz a band with
#    fine ranges of 0.2 GHz, so band 63 is 12.85 GHz at fine 0 and 12.75 at fine 128. A relock
#    from the low end predicts past 63 and counts band 63 at fine 128 over 12 GHz: the logic
#    reads 25.5 - 24 steps a cycle, slow, so it counts band 63's fine 0 (also aliased, slow),
#    fails and holds band 63, whose fine 0 (12.85 GHz) is the highest point. Counted without
#    the modulo the relock would stop at band 63's fine 128 (12.75 GHz).
set r [run alias [file join $cases reach_alias.txt]]
check "alias: an aliased relock count reaches band 63's fine 0 (12.85 GHz)" \
    [expr {[fig $r relock band] == 63 && [fig $r relock fine] == 0 && [near [fig $r relock f_ghz] 12.85 1e-6] && [near [dict get $r divider_ghz] 12.85 1e-6]}]

# 2d. bound: the highest band whose fine 0 is at most F, and whether it keeps the band the top
#    channel needs (lin: band 41 for 6.0 GHz, its fine 0 6.1 GHz).
set b1 [exec tclsh [file join $root scripts reach.tcl] bound lin=[file join $cases reach_lin.txt] 6.15]
set b2 [exec tclsh [file join $root scripts reach.tcl] bound lin=[file join $cases reach_lin.txt] 6.05]
check "bound 6.15 GHz: band 41, which keeps the top channel's band 41" [regexp { band 41 fine0_ghz 6\.1000 top_channel_bands 41 kept$} $b1]
check "bound 6.05 GHz: band 40, which cuts it" [regexp { band 40 fine0_ghz 6\.0000 top_channel_bands 41 CUT$} $b2]

# 3. Inputs that must fail: a missing point, a garbled point, a failed bench point, no
#    fine-law error, no file, a bad argument.
foreach {what f} {missing reach_missing.txt garbled reach_garbled.txt failed reach_failed.txt noerr reach_noerr.txt absent reach_absent.txt} {
    set rc [catch {exec tclsh [file join $root scripts reach.tcl] -grid 50 -span none table x=[file join $cases $f] 2>@1} msg]
    check "$what input fails ([string range [lindex [split $msg \n] 0] 0 70])" [expr {$rc != 0}]
}
check "a bad argument fails" [catch {exec tclsh [file join $root scripts reach.tcl] -grid 50 -span none table [file join $cases reach_lin.txt]}]
# fine 0 and 255 swapped: fine 255 not slower
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_reach_[pid].log]
set fh [open [file join $cases reach_lin.txt]]; set t [read $fh]; close $fh
set t [string map {"fine 0 f_ghz" "fine X f_ghz" "fine 255 f_ghz" "fine 0 f_ghz"} $t]
set t [string map {"fine X f_ghz" "fine 255 f_ghz"} $t]
set fh [open $tmp w]; puts -nonewline $fh $t; close $fh
check "fine 0 and 255 swapped fails" [catch {exec tclsh [file join $root scripts reach.tcl] -grid 50 -span none table x=$tmp 2>@1}]

# 4. check: a deck's top clocks against the reach times the margin, low at one corner and
#    high at the other, in both orders.
set lin_ok [expr {$s48 * 1.1e9 * 1.01}]
set lin_lo [expr {$s48 * 1.1e9 * 0.99}]
set top_ok [expr {6.08 * 1.1e9 * 1.01}]
set top_lo [expr {6.08 * 1.1e9 * 0.99}]
foreach {what flin ftop want} [list "lin low, top high" $lin_lo $top_ok 1 "lin high, top low" $lin_ok $top_lo 1 \
                                   "both high" $lin_ok $top_ok 0] {
    set fh [open $tmp.divider.sp w]
    puts $fh ".param ftop_lin = $flin\n.param ftop_top = $ftop"
    close $fh
    set rc [catch {exec tclsh [file join $root scripts reach.tcl] -grid 50 -span none check $tmp.divider.sp 1.1 lin=[file join $cases reach_lin.txt] top=[file join $cases reach_top.txt] 2>@1} msg]
    check "check, $what: [expr {$want ? {fails} : {passes}}]" [expr {($rc != 0) == $want}]
}
set fh [open $tmp.divider.sp w]; puts $fh ".param ftop_lin = 8e9"; close $fh
check "check: a deck without a corner's top clock fails" \
    [catch {exec tclsh [file join $root scripts reach.tcl] -grid 50 -span none check $tmp.divider.sp 1.1 lin=[file join $cases reach_lin.txt] top=[file join $cases reach_top.txt] 2>@1}]
file delete $tmp $tmp.divider.sp

puts "test_reach: $fails failed"
exit [expr {$fails > 0}]
