# Tests of the model bench's TRACK gains (scripts/model.tcl: model::bscale_r, model::bscale_gain,
# model::track_gains) against rtl/rufel_bscale.sv's fixed point, worked by hand: r = FINE_REF/kf
# in Q4.8, truncated, 4095 where FINE_REF/kf >= 16; each gain register (Q.20) times r with the
# 8 bits below dropped, clamped to 28 bits; both TRACK gains scaled (review finding R19).
# Prints "N passed, M failed"; exit 1 on any failure. No simulation.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root scripts model.tcl]
source [file join $here harness.tcl]

# ---------------------------------------------------------------- r (Q4.8)
check "r: FINE_REF 14 / kf 9 = 3584/9 = 398.2: R 398 (r 1.5547, above 1)" [expr {[model::bscale_r 14 9] == 398}]
check "r: FINE_REF 14 / kf 21 = 3584/21 = 170.7: R 170 (r 0.6641, below 1; truncated, not 171)" [expr {[model::bscale_r 14 21] == 170}]
check "r: FINE_REF 14 / kf 14: R 256 (r 1)" [expr {[model::bscale_r 14 14] == 256}]
check "r: 15 / 1 = 15: R 3840, not saturated" [expr {[model::bscale_r 15 1] == 3840}]
check "r: 255 / 16 = 15.94: R 4080, not saturated" [expr {[model::bscale_r 255 16] == 4080}]
check "r: 16 / 1 = 16: saturated at R 4095" [expr {[model::bscale_r 16 1] == 4095}]
check "r: 256 / 16 = 16: saturated at R 4095" [expr {[model::bscale_r 256 16] == 4095}]
check "r: 1023 / 1: saturated at R 4095" [expr {[model::bscale_r 1023 1] == 4095}]
check "r: kf 0 fails" [fails {model::bscale_r 14 0}]
check "r: FINE_REF 0 fails (no scaling is the caller's case)" [fails {model::bscale_r 0 9}]
check "r: kf 1024 (outside the 10-bit field) fails" [fails {model::bscale_r 14 1024}]
check "r: a fractional kf fails" [fails {model::bscale_r 14 9.5}]
check "r: a garbled FINE_REF fails" [fails {model::bscale_r x14 9}]

# ---------------------------------------------------------------- gains (Q.20 times Q4.8)
# TRK_BETA 0x0010000 = 65536 (1/16 code), TRK_ALPHA 0x0000800 = 2048 (1/512 code)
check "gain: 65536 * 398 / 256 = 101888" [expr {[model::bscale_gain 65536 398] == 101888}]
check "gain: 2048 * 398 / 256 = 3184" [expr {[model::bscale_gain 2048 398] == 3184}]
check "gain: 65536 * 170 / 256 = 43520" [expr {[model::bscale_gain 65536 170] == 43520}]
check "gain: 2048 * 170 / 256 = 1360" [expr {[model::bscale_gain 2048 170] == 1360}]
check "gain: 1000 * 398 / 256 = 1554.69: truncated to 1554" [expr {[model::bscale_gain 1000 398] == 1554}]
check "gain: 1000 * 170 / 256 = 664.06: truncated to 664" [expr {[model::bscale_gain 1000 170] == 664}]
check "gain: 255 * 1 / 256: 0" [expr {[model::bscale_gain 255 1] == 0}]
check "gain: 2^25 * 2047 / 256 = 268304384, under the clamp" [expr {[model::bscale_gain 33554432 2047] == 268304384}]
check "gain: 2^25 * 2048 / 256 = 2^28: clamped to 268435455" [expr {[model::bscale_gain 33554432 2048] == 268435455}]
check "gain: (2^28 - 1) * 4095: clamped to 268435455" [expr {[model::bscale_gain 268435455 4095] == 268435455}]
check "gain: a negative register fails" [fails {model::bscale_gain -1 256}]
check "gain: a register of 2^28 fails" [fails {model::bscale_gain 268435456 256}]
check "gain: R 4096 fails" [fails {model::bscale_gain 65536 4096}]
check "gain: a garbled register fails" [fails {model::bscale_gain 0x1g 256}]

# ---------------------------------------------------------------- track_gains
# A made-up DCO law: band b's period 250 - (5/3)*b ps at fine 128 (band 0 at 4.0 GHz, band 50
# at 6.0 GHz), 34.45 + 0.0252*b fs a code: the fine step counts kf = (f(0) - f(255))*16/fref
# = 9.0 at band 0 and 21.0 at band 50.
set law [dict create per_b0 250e-12 per_b1 [expr {-250e-12 / 150}] per_b2 0.0 \
             kper0 34.45e-15 kper1 0.0252e-15 f_ref 250e6]
set fitted [dict create dco $law]
set lo [model::track_gains $fitted 16.0]
set hi [model::track_gains $fitted 24.0]
check "track_gains: 4.0 GHz is band 0, kf 9" [expr {[dict get $lo band] == 0 && [dict get $lo kf] == 9}]
check "track_gains: 6.0 GHz is band 50, kf 21" [expr {[dict get $hi band] == 50 && [dict get $hi kf] == 21}]
check "track_gains: the registers at reset, 1/16 and 1/512 code" \
    [expr {[dict get $lo trk_beta] == 0.0625 && [dict get $lo trk_alpha] == 1.0 / 512}]
check "track_gains: kf 9: r 398/256, beta 101888/2^20, alpha 3184/2^20 (both scaled)" \
    [expr {[dict get $lo r_q8] == 398 && [dict get $lo r] == 398 / 256.0
           && [dict get $lo beta_trk] == 101888 / 1048576.0 && [dict get $lo alpha_trk] == 3184 / 1048576.0}]
check "track_gains: kf 21: r 170/256, beta 43520/2^20, alpha 1360/2^20 (both scaled)" \
    [expr {[dict get $hi r_q8] == 170 && [dict get $hi beta_trk] == 43520 / 1048576.0
           && [dict get $hi alpha_trk] == 1360 / 1048576.0}]
set model::FINE_REF 200
set sat [model::track_gains $fitted 16.0]
check "track_gains: FINE_REF 200 / kf 9 = 22.2, saturated: beta 65536*4095/256 = 1048320, alpha 32760 (over 2^20)" \
    [expr {[dict get $sat r_q8] == 4095 && [dict get $sat beta_trk] == 1048320 / 1048576.0
           && [dict get $sat alpha_trk] == 32760 / 1048576.0}]
set model::FINE_REF 0
set off [model::track_gains $fitted 16.0]
check "track_gains: FINE_REF 0 leaves both gains as written" \
    [expr {[dict get $off beta_trk] == 0.0625 && [dict get $off alpha_trk] == 1.0 / 512}]
set model::FINE_REF 14
check "track_gains: a law whose fine step counts 0 fails" \
    [fails {model::track_gains [dict create dco [dict replace $law kper0 0.0 kper1 0.0]] 16.0}]

# ---------------------------------------------------------------- the bandwidth with both gains
# kf 9 (r 1.55): the integral gain scaled too gives a higher bandwidth than TRK_ALPHA as written
dict with lo {
    set bw_both [meas::bandwidth $kdco $f0 $beta_trk $alpha_trk 0.716e-12 250e6]
    set bw_beta [meas::bandwidth $kdco $f0 $beta_trk $trk_alpha 0.716e-12 250e6]
    set bw_seen [meas::bandwidth $kdco $f0 $beta_trk $alpha_trk 1.2e-12 250e6]
}
check [format "bandwidth: r 1.55, alpha scaled: %.3f MHz, above %.3f MHz with alpha as written" \
           [expr {$bw_both / 1e6}] [expr {$bw_beta / 1e6}]] [expr {$bw_both > $bw_beta}]
check [format "bandwidth: at 1.2 ps %.3f MHz, below the 0.716 ps estimate's; the worse is the estimate's" [expr {$bw_seen / 1e6}]] \
    [expr {$bw_seen < $bw_both && [lindex [meas::worst [list lo $bw_both lo_seen $bw_seen]] 0] eq "lo"
           && [lindex [meas::worst [list lo_seen $bw_seen lo $bw_both]] 0] eq "lo"}]

puts "test_bscale: $passed passed, $failed failed"
if {$failed} { exit 1 }
