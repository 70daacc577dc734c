# Loop bench (signoff bench `loop`): the closed loop at this corner, in the specification's
# two-run form, since the whole transistor loop costs over an hour a corner here (README, CPU).
#
#   tclsh scripts/loop.tcl ?-cycles 10? ?-settle 1? ?-chgtol_ff 1e-14?
#        under signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER,
#        SIGNOFF_VDD, SIGNOFF_CWIRE)
#
# -cycles and -settle 0 (no settling run) give a shorter run of the same decks while designing;
# such a run prints no lock figure and exits 1.
#
# 1. The transistor DCO at this corner (scripts/dco_fit.tcl): the band and fine code of the
#    channel, and Hz per fine LSB there. They preset both runs and fit the settling run's
#    behavioural oscillator.
# 2. The settling run (scripts/loop_settle.tcl, started alongside 3): behavioural oscillator,
#    divider and precharge generator fitted at this corner, the DTC, its bias and the detector
#    as transistors, the logic co-simulated; from preset codes with a +40 ps phase error, about
#    80 reference cycles. It gives lock_err_ps (peak |time error| at the detector over the last
#    32 reference cycles), settle_ns and init_err_ps.
# 3. The transistor run: every analog block as transistors (rufel_analog, every logic bit
#    through a codebuf, the fine code through codedrv), the logic co-simulated, in one ngspice run (bench/loop.sp). Its
#    lead-in (reference off, the preset codes: fine = the preset, an integer code) runs the
#    chain from power-up and stops at TLEAD; scripts/loopmeas.tcl (`place`) then measures the
#    DCO's period in the loop and the DTC edges so far, and sets the reference, in the same
#    run: its period FCW times that DCO period (the loop starts with no frequency error; the
#    channel is the DCO's in-loop frequency at the preset code, within about 0.3 % of the
#    nominal one) and its first edge TR_ERR before the next DTC edge, predicted from the last
#    one; the run resumes and goes on for TR_CYCLES reference cycles. Figures: the start error
#    (tr_init_err_ps, within START_TOL of TR_ERR), the peak |error| over the cycles (tr_err_ps,
#    at most the lock limit), the count (tr_count_errors: divider intervals that differ from
#    the ratio that the logic gave), the sign of each decision (tr_sign_errors: against the
#    sign of the measured error, on errors of SIGN_MARGIN or more), the direction of the
#    fine code's moves (tr_dir_errors: every update of the code at the logic's pins against the
#    loop filter's law from the decisions read at the detector, loopmeas::pi_law, and each
#    move of two codes or more at the pins and in the DCO's period, loopmeas::fine_moves),
#    power_mw (analog supply over the cycles) and the CPU a point.
# 4. The model against the transistor run (after both runs): scripts/model.tcl's behavioural
#    loop (model::phase_step) run from the transistor run's start (band, FCW, gains,
#    integrator, the DCO period of the lead-in, the measured start error): agree_pct, the
#    largest difference of the two error courses over the edges before either comes within one
#    proportional step of zero, as a percentage of that step (loopmeas::agreement, R17).
#    Its fitted numbers (model::fitted_from) come from this bench's own transistor runs at this
#    corner, each measuring what the comparison needs and nothing more: the DCO's law at the
#    channel's band from step 1's two runs (dco_fit::law: the period and Hz a code there; the
#    model's DCO then runs at 4 ns times the transistor DCO's least-squares period over the
#    run's reference period, so that both start with the same frequency error, and aims its edge
#    0 at the transistor run's divider cycle, model::phase_match checking the cycles, ratios and
#    codes of every compared edge); the DTC's law (char::fit_dtc) and the
#    divider's retiming delay from the settling run's precharge-generator deck (bench/loop_pg.sp:
#    the transistor pg, DTC and bias at the channel's period, codes 0, 175 and 88, measured as
#    the model bench's DTC deck measures them); the detector's threshold and delay from the
#    model bench's detector deck (bench/model_bbpd.sp, char::deck), run before the transistor
#    run. The model bench's DCO decks (every band) are not needed here and are not run.
# The runs in two lanes, at most two ngspice processes at once: step 1, then the settling run
# (its pg deck, set-up and run) beside the bias's operating point, the buffer-delay deck, the
# detector's deck and the transistor run; step 4 after both (about 3 s of CPU).
# CPU (signoff sim of this bench, 2026-12-21, the machine shared by 7 to 9 processes on 8
# cores; /usr/bin/time, tr_proc_cpu_s, settle_proc_cpu_s): tt 53.4 CPU minutes in 33.6 wall
# minutes (transistor run 1,553 s, settling process 1,578 s: pg deck 379, one set-up about 90,
# its run 1,103); ss 55.1 in 33.4 (1,543 s and 1,681 s: pg deck 515); ff stops at the
# buffer-delay deck after 46 s. Every figure of the CI run of commit 3d12bf2 came out the same
# at tt and ss but agree_pct (16.2 -> 18.7 at tt, 57.1 -> 71.5 at ss) and the fits it rests on.
# The two runs go on side by side; the first failure of either ends the bench (the other is
# stopped) with exit 1 and no lock figure: any simulation error, a missing file, a loop that
# lost its edges, a start off its aim, a peak error over the lock limit, a count error, a
# wrong-sign decision, a wrong-direction move, fewer than MIN_JUDGED sign-judged decisions or
# MIN_MOVES judged DCO moves, or an update not judged. A model comparison that fails ends it
# with exit 1 too.

set root [pwd]
source [file join $root scripts edges.tcl]
source [file join $root scripts loopmeas.tcl]
source [file join $root scripts dco_fit.tcl]
source [file join $root scripts loop_beh.tcl]
# settle::dtc_points_from (the pg deck's DTC points); model::phase_step, model::fitted_from,
# char::deck, char::run_decks, char::fit_dtc, char::value
source [file join $root scripts loop_settle.tcl]
source [file join $root scripts model.tcl]

proc need_env {name} {
    if {![info exists ::env($name)]} { error "loop: $name is not set: run this bench through signoff" }
    return $::env($name)
}
set header  [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set dir     [need_env SIGNOFF_DIR]
set corner  [need_env SIGNOFF_CORNER]
set vdd     [need_env SIGNOFF_VDD]
need_env SIGNOFF_CWIRE

# ---- the channel and the runs ----
set FCW        20.3125       ;# 5.078125 GHz: a fractional channel (acc steps of 5/16)
set FREF       250e6
set TREF       4e-9
set TR_CYCLES  10            ;# the transistor run: ten reference cycles
set TR_ERR     7e-12         ;# its phase step: the reference leads the DTC edge by this
set START_TOL  1e-12         ;# the start error must be within this of TR_ERR
set LOCK_LIMIT 10e-12        ;# the specification's lock limit: the peak |error| over the cycles
set TEN        1e-12         ;# the chip enable: the oscillator runs from power-up, the bias is preset
set TRST       0.3e-9        ;# the logic's reset is released
set TLEAD      27e-9         ;# the lead-in: at tt the modulator's first code reaches the DTC
                             ;# edge at 21.7 ns and the first whole interval, the one
                             ;# loopmeas::place checks, ends at 25.7 ns
set SIGN_MARGIN 3e-12        ;# decisions on errors smaller than this are not judged by sign
set MIN_JUDGED 5             ;# sign-judged decisions the transistor run must show
set MIN_MOVES  1             ;# judged DCO moves (fine-code moves of two codes or more)
set FIRST_UPDATE 2           ;# the logic's first PI update: on its third reference edge
                             ;# (rtl/rufel_cosim.sv, LOAD = 0), index 2 from the first
set LATE_LEAD  50e-12        ;# late is read this long before the reference edge that samples it
set FN_SETTLE  0.3e-9        ;# the fine code and the DCO are read this long after that edge
set TR_STEP    3.9e-12       ;# the transistor run's maximum step: 50 steps a DCO cycle at
                             ;# 5.08 GHz. With the logic's card at 1 ps, 4 and 3.987 ps had
                             ;# stopped ngspice at reference edges, and at 3.9 ps the logic
                             ;# was rewound; with 5 ps and irreversible = 1 (write_deck) the
                             ;# tt run went through with none
# The charge tolerance of the truncation-error control, in the buffer-delay deck, the
# transistor run and the settling run alike. ngspice's default, 1e-14 C, is above every node
# charge of this kit (a fF at 0.7 V holds 7e-16 C), so the step never shrinks at an edge: every
# step is TR_STEP. At tt and ss the runs go through at the default (CI runs since commit
# 478bbc0), which they keep. At ff (-40 C) they do not: outside CI, 2026-12-21, at 3.9 ps,
#   - the buffer-delay deck without ref_clk's own wire stopped ("timestep too small", trouble at
#     ref_in) 31 ps after its reference edge, as the StrongARM regenerated; with 1e-16, the gear
#     method, itl4 = 100, gmin, rshunt, abstol or vntol up to 3e-5 it stopped
#     there too; 1e-17 and 1e-18 went through (28.74 / 28.60 ps; 28.63 at a 0.25 ps step), as
#     did vntol = 1e-4 (28.98 ps) and, with ref_clk's wire (R21), the default (29.33 ps);
#   - the transistor run's lead-in (reference off) stopped in the ring at 13.2 ns at the
#     default, and at 10.8 ns with vntol = 1e-4; with 1e-17 it went through in 27 wall minutes
#     (2.6 times tt's points; tt's lead-in 8.8 minutes on the same machine), and with 1e-18 it
#     had not ended after 39.6 CPU minutes: the ten cycles after it would take the run to
#     about 80 minutes, beyond CI's budget;
#   - KLU (tried at tt: the lead-in in 0.95 of the time, and it needs a resistor on the
#     reference's two control nodes for the .ic) did not change that.
# The settling run at ff with 1e-17 and the ACQUIRE gains scaled by the logic (FINE_CFG below;
# registers 1.5 and 3/32 then, applied 2.625 and 0.164 codes) meets the lock limit: 4.98 ps over
# the last 32 of 80 cycles, settled in 76 ns (outside CI, 2026-12-21). So the
# bench keeps the default at ff and stops before its runs (below, after cd; signoff/pending,
# lock_corners: three attempts in doc/failures.md); tclsh scripts/loop.tcl -chgtol_ff 1e-17
# runs it with the cure.
array set TR_CHGTOL {tt 1e-14 ss 1e-14 ff 1e-14}
# band to start the search from at each corner: the band that step 1 found for the channel in
# the CI run of commit 3d12bf2 (46, 60, 19), so that its first two runs are the band's own
# (from 45, 58, 18 it took two and four runs more; the search and its result are the same)
array set BAND_GUESS {tt 46 ss 60 ff 19}
# the logic's gains (fine codes a decision, as the registers hold them; register formats in
# rtl/rufel_pkg.sv). The logic scales them by FINE_REF/kf (below), so the edge moves the same
# in time a decision at every corner, and the code moves less where the fine step is larger:
# at ss (kf 25, r 0.5586) 1.5 and 3/32 became 0.838 codes, a flipped decision moved the code by
# 1.73 codes, under the two codes from which a move is judged in the DCO's period
# (loopmeas::fine_moves), and the ss run judged none (MIN_MOVES; signoff sim of this bench,
# 2026-12-21). 2.25 and 9/64 (the same ratio, 16) give 1.26 codes at ss (a flip 2.6 codes),
# 2.09 at tt (kf 15) and 3.94 at ff (kf 8).
set G          1.0
set ACQ_BETA   2.25
set ACQ_ALPHA  [expr {9.0 / 64}]
set ACQ_CYCLES 1000          ;# ACQUIRE all through these short runs
# FINE_CFG (rtl/rufel_pkg.sv): the preset start scales the ACQUIRE gains as a cold start would
# (rtl/rufel_bscale.sv), by r = FINE_REF/kf in Q4.8, scaled up no further than ACQ_BETA_MAX and
# ACQ_ALPHA_MAX (64 and 8 codes, read from rtl/rufel_pkg.sv; these gains are far below them).
# FINE_REF is the model's (model::FINE_REF, 14: the typical DCO's kf at the band of 5.0 GHz,
# where the gains were set); kf (FINE_CFG's KF_PRESET) is the count this corner's DCO gives at
# the channel's band, from step 1's fitted law (compile_logic). The gains the logic then
# applies, ACQ_BETA_APPLIED and ACQ_ALPHA_APPLIED (fine codes, exact: the Q.20 integers over
# 2^20, logic_scaled), and ACQ_KF are set by compile_logic, after step 1; the filter-law check
# (tr_figures) and the model comparison read them.
set FINE_REF   $model::FINE_REF
set fh [open [file join $root rtl rufel_pkg.sv]]; set pkg_text [read $fh]; close $fh
foreach acq_bound {ACQ_BETA_MAX ACQ_ALPHA_MAX} {
    if {![regexp "$acq_bound\\s*=\\s*28'h(\[0-9A-Fa-f_\]+);" $pkg_text -> acq_hex]} {
        error "loop: no $acq_bound in rtl/rufel_pkg.sv"
    }
    set $acq_bound [scan [string map {_ ""} $acq_hex] %x]   ;# Q.20 integers
}

array set OPT [list -cycles 10 -settle 1 -chgtol_ff $TR_CHGTOL(ff)]
if {[llength $argv] % 2} { error "loop: options come in pairs" }
foreach {k v} $argv {
    if {![info exists OPT($k)]} { error "loop: unknown option $k" }
    if {$k eq "-chgtol_ff"} {
        if {![string is double -strict $v] || $v <= 0} { error "loop: $k '$v' is not a charge" }
    } elseif {![string is integer -strict $v] || $v < 0} { error "loop: $k '$v' is not a count" }
    set OPT($k) $v
}
set TR_CHGTOL(ff) $OPT(-chgtol_ff)
set TR_CYCLES $OPT(-cycles)
if {$TR_CYCLES < 3} { error "loop: -cycles $TR_CYCLES: at least 3" }

proc q {value frac bits} {
    # fixed point: round(value * 2^frac), checked to fit the register
    set v [expr {wide(round($value * (wide(1) << $frac)))}]
    if {$v < 0 || $v >= (wide(1) << $bits)} { error "loop: $value does not fit Q.$frac in $bits bits" }
    return $v
}

# A gain register x (its Q.20 integer, 28 bits) as rtl/rufel_bscale.sv applies it: r =
# FINE_REF/kf as its restoring division gives it (R = floor(256*FINE_REF/kf), Q4.8; 4095 where
# FINE_REF/kf >= 16), times x with the 8 bits below dropped, clamped to 2^28 - 1, and no higher
# than max(x, xmax) (xmax: ACQ_BETA_MAX or ACQ_ALPHA_MAX for the ACQUIRE gains, 2^28 - 1 for
# TRACK's); FINE_REF or kf 0: x as written.
proc logic_scaled {x fine_ref kf xmax} {
    foreach {v name hi} [list $x register 268435455 $fine_ref FINE_REF 1023 $kf kf 1023 $xmax bound 268435455] {
        if {![string is integer -strict $v] || $v < 0 || $v > $hi} { error "loop: the $name '$v' is not an integer in 0..$hi" }
    }
    if {$fine_ref == 0 || $kf == 0} { return $x }
    set R [expr {256 * $fine_ref >= 4096 * $kf ? 4095 : (256 * $fine_ref) / $kf}]
    expr {min((wide($x) * $R) >> 8, 268435455, max($x, $xmax))}
}

# The logic's image through rtl/Makefile's vvp recipe (loopbeh::build_logic), in a folder of its
# own for each run: the preset codes, gains and CTRL register, and FINE_CFG = FINE_REF
# | kf << 16 (the header's FINE_CFG). kf: the count the channel's band gives at this corner,
# (f(fine 0) - f(fine 255)) * 16 / 250 MHz rounded (model::preset_kf), from step 1's two runs at
# fine c0 and c1 through the law that step 4 fits (dco_fit::law: the period linear in the code),
# so that the model's phase step, which takes kf from the same law, applies the same gains.
# Sets ACQ_KF, ACQ_BETA_APPLIED and ACQ_ALPHA_APPLIED (the header's FINE_CFG) and prints them.
proc compile_logic {run ctrl band fine} {
    global FCW G ACQ_BETA ACQ_ALPHA ACQ_CYCLES FINE_REF ACQ_BETA_MAX ACQ_ALPHA_MAX c0 f0 c1 f1 ftarget
    global ACQ_KF ACQ_BETA_APPLIED ACQ_ALPHA_APPLIED
    set ACQ_KF [model::preset_kf [dco_fit::law $band $c0 $f0 $c1 $f1 $ftarget] $band]
    set ACQ_BETA_APPLIED [expr {[logic_scaled [q $ACQ_BETA 20 32] $FINE_REF $ACQ_KF $ACQ_BETA_MAX] / 1048576.0}]
    set ACQ_ALPHA_APPLIED [expr {[logic_scaled [q $ACQ_ALPHA 20 32] $FINE_REF $ACQ_KF $ACQ_ALPHA_MAX] / 1048576.0}]
    puts "logic_fine_ref = $FINE_REF"
    puts "logic_kf = $ACQ_KF"
    puts [format "acq_beta_applied = %.7f" $ACQ_BETA_APPLIED]
    puts [format "acq_alpha_applied = %.7f" $ACQ_ALPHA_APPLIED]
    loopbeh::build_logic $run [list CTRL $ctrl \
        FCW [q $FCW 16 32] BAND $band PRESET_INT [q $fine 20 32] G [q $G 14 32] \
        ACQ_BETA [q $ACQ_BETA 20 32] ACQ_ALPHA [q $ACQ_ALPHA 20 32] ACQ_CYCLES $ACQ_CYCLES \
        FINE_CFG [expr {$FINE_REF | ($ACQ_KF << 16)}]]
}

# The preset voltages of the bias: the current reference's operating point at this corner (its
# decoupled gate line settles in tens of ns from power-up, the sequencer's BIAS state).
proc iref_ic {} {
    global header netlist dir
    set nodes {vbp a b r y x1 x enb s1 s2 s3 s4}
    set path [file join $dir iref_op.sp]
    set fh [open $path w]
    puts $fh "RUFEL loop: the bias's operating point\n.include \"$header\"\n.include \"$netlist\""
    puts $fh ".param mm=0\nVdd vdd 0 {vdd}\nVen en 0 {vdd}\nXiref vdd 0 en vbp iref\nCl vbp 0 {cwire}"
    puts $fh ".control\nop"
    foreach n $nodes {
        puts $fh "print [expr {$n eq "vbp" ? "v(vbp)" : "v(xiref.$n)"}]"
    }
    puts $fh ".endc\n.end"
    close $fh
    set log [file join $dir iref_op.log]
    catch {exec ngspice -b $path > $log 2>@1}
    set fh [open $log r]; set text [read $fh]; close $fh
    # the supply too: under uic a node without .ic starts at 0 V, and the decoupling capacitor
    # from vdd to vbp would then kick vbp above the supply as vdd steps up
    global vdd
    set lines [list ".ic v(vdd)=$vdd"]
    foreach n $nodes {
        set probe [expr {$n eq "vbp" ? "v\\(vbp\\)" : "v\\(xiref\\.$n\\)"}]
        if {![regexp "(?m)^$probe\\s*=\\s*(\\S+)" $text -> v] || ![string is double -strict $v]} {
            error "iref_ic: no operating point for $n in $log"
        }
        lappend lines [expr {$n eq "vbp" ? ".ic v(xana.vbp)=$v" : ".ic v(xana.xiref.$n)=$v"}]
    }
    return $lines
}

# The transistor run's deck: bench/loop.sp after the lines this script writes (header, netlist,
# level files, parameters, preset voltages, the logic's card), its @...@ fields filled.
# The logic's card: a delay longer than the largest step and irreversible = 1, as in the
# settling run (model/beh_cores.sp says why): the logic is advanced last over each step and
# never cuts one short, which at 4 ps steps stopped ngspice at reference edges with 1 ps.
proc write_deck {path vvp tlead tend tmax place} {
    global root header netlist TEN TRST vdd IREF_IC
    set fh [open [file join $root bench loop.sp] r]; set body [read $fh]; close $fh
    foreach key {@TLEAD@ @TEND@ @TMAX@ @VDD@ @PLACE@} {
        if {[string first $key $body] < 0} { error "loop: bench/loop.sp has no $key to fill" }
    }
    set body [string map [list @TLEAD@ $tlead @TEND@ $tend @VDD@ $vdd @TMAX@ $tmax @PLACE@ $place] $body]
    set lines [split $body \n]
    set out [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    foreach level {divider fcnt pg rufel_analog} {
        lappend out ".include \"[file join $root analog $level.sp]\""
    }
    lappend out ".param ten=$TEN trst=$TRST" {*}$IREF_IC ".option chgtol=$::TR_CHGTOL($::corner)"
    lappend out ".model rufel_logic d_cosim simulation=\"ivlng\" delay=5p irreversible=1 sim_args=\[\"$vvp\"\]"
    set fh [open $path w]
    puts $fh [join [concat $out [lrange $lines 1 end]] \n]
    close $fh
}

# The detector's reference buffer delay: the source's mid-swing rising edge to ref_clk's, in a
# short deck of the detector alone with the loop deck's reference source and next-stage loads
# (ref_clk's and late's own wire too, as analog/rufel_analog.sp gives them)
# and the same maximum step and charge tolerance (its second edge, 4 ns after the supplies are
# up). At ff with the default charge tolerance it stopped at 5.531 ns, 31 ps after that edge,
# as the StrongARM regenerated inside one 3.9 ps step; with 1e-18 (-chgtol_ff) the steps there
# shrink to 0.3 to 1.8 ps and the delay is 28.60 ps against 28.63 ps at a 0.25 ps maximum step.
proc tbuf_measure {tmax} {
    global header netlist dir vdd
    set path [file join $dir tbuf.sp]
    set fh [open $path w]
    puts $fh "RUFEL loop: the detector's reference buffer delay\n.include \"$header\"\n.include \"$netlist\""
    puts $fh ".param mm=0
Vdd vdd 0 pwl(0 0 100p {vdd})
Vdl vdl 0 pwl(0 0 100p {vdd})
Bref refs 0 V = time < 0.5n ? 0 : {vdd}/2*(1 + tanh(12*sin(2*3.141592653589793*250e6*(time - 1.5n))))
Rref refs ref_in 50
* dtc_out low through the DTC's output inverter pair
Nd1n d1 vdd 0 0 nmos_rvt l=20n nfin=2
Nd1p d1 vdd vdl vdl pmos_rvt l=20n nfin=2
Nd2n dtc_out d1 0 0 nmos_rvt l=20n nfin=4
Nd2p dtc_out d1 vdl vdl pmos_rvt l=20n nfin=4
Cd1 d1 0 {cwire}
Cdtc dtc_out 0 {cwire}
Xbbpd vdd 0 ref_in dtc_out ref_clk late bbpd
Nc1n ckr ref_clk 0 0 nmos_rvt l=20n nfin=8
Nc1p ckr ref_clk vdl vdl pmos_rvt l=20n nfin=8
Cclk ref_clk 0 {2f*cscale}
Cckr ckr 0 {cwire}
Nl1n lts late 0 0 nmos_rvt l=20n nfin=2
Nl1p lts late vdl vdl pmos_rvt l=20n nfin=2
Clate late 0 {0.5f*cscale}
Clts lts 0 {cwire}
Cwclk ref_clk 0 {cwire}
Cwlate late 0 {cwire}
.option chgtol=$::TR_CHGTOL($::corner)
.tran 1p 6n 0 $tmax uic
.meas tran tbuf_rc when v(ref_clk)='vdd/2' rise=2
.end"
    close $fh
    set log [file join $dir tbuf.log]
    catch {exec ngspice -b $path > $log 2>@1}
    set fh [open $log r]; set text [read $fh]; close $fh
    if {[regexp {(?m)^\s*(Error|ERROR|Fatal).*|Timestep too small|aborted} $text line]} {
        error "loop: the buffer-delay run failed ($log): $line"
    }
    if {![regexp {tbuf_rc\s*=\s*([0-9.eE+-]+)} $text -> t] || ![string is double -strict $t]} {
        error "loop: the buffer-delay run gave no ref_clk edge ($log)"
    }
    set tb [expr {$t - 5.5e-9}]
    if {$tb <= 0 || $tb > 100e-12} { error "loop: a reference buffer delay of [expr {$tb * 1e12}] ps" }
    return $tb
}

# Every process below pid (its children, theirs, ...), pid first.
proc proc_tree {pid} {
    set all [list $pid]
    if {![catch {exec pgrep -P $pid} kids]} {
        foreach k [split [string trim $kids] \n] { lappend all {*}[proc_tree $k] }
    }
    return $all
}

# Stop a run this script started, with everything it started.
proc stop_run {name} {
    global RUN
    if {![info exists RUN($name,pid)] || [info exists RUN($name,status)]} return
    set pids [proc_tree $RUN($name,pid)]
    catch {exec kill -TERM {*}$pids}
    set RUN($name,status) stopped
}

# The first failure ends the bench: stop whatever runs, say why, exit 1.
proc fail {msg} {
    stop_run settle
    stop_run tr
    puts "loop: $msg"
    exit 1
}

# A run in the background, its output to a file (no pipe: a pipe's end inherited by the other
# run's processes would hold its end-of-file back until they end); RUN(name,status) is set when
# it ends: ok, or the exit status.
proc start_run {name cmd log} {
    global RUN
    set rc "$log.rc"
    file delete -force $rc
    set RUN($name,log) $log
    set RUN($name,rc) $rc
    set q [join [lmap w $cmd {format '%s' $w}] { }]
    # `times` after the run: its second line is the CPU (user, system) of the run's processes
    set RUN($name,pid) [exec sh -c "$q > '$log' 2>&1; s=\$?; times > '$log.times'; echo \$s > '$rc.tmp'; mv '$rc.tmp' '$rc'" &]
}
# The CPU seconds (user + system) of a run that ended, from its `times` file; fails if garbled.
proc run_cpu {name} {
    global RUN
    set fh [open "$RUN($name,log).times"]; set lines [split [string trim [read $fh]] \n]; close $fh
    if {[llength $lines] != 2 || ![regexp {^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        error "loop: can't read the CPU time of the $name run"
    }
    expr {60 * $um + $us + 60 * $sm + $ss}
}
# The CPU seconds of this script and every child it has waited for (/proc/self/stat: utime,
# stime, cutime, cstime in clock ticks of 1/100 s).
proc own_cpu {} {
    set fh [open /proc/self/stat]; set s [read $fh]; close $fh
    set f [split [string trim [string range $s [expr {[string last ")" $s] + 2}] end]] " "]
    expr {([lindex $f 11] + [lindex $f 12] + [lindex $f 13] + [lindex $f 14]) / 100.0}
}
proc poll_runs {} {
    global RUN
    foreach name {settle tr} {
        if {![info exists RUN($name,pid)] || [info exists RUN($name,status)]} continue
        if {[file exists $RUN($name,rc)]} {
            set fh [open $RUN($name,rc)]; set code [string trim [read $fh]]; close $fh
            set RUN($name,status) [expr {$code eq "0" ? "ok" : "exit status $code"}]
        }
    }
    after 2000 poll_runs
}
proc run_output {name} {
    global RUN
    set fh [open $RUN($name,log)]; set text [read $fh]; close $fh
    return $text
}

cd $dir
set T_START [clock seconds]

# At ff with the default tolerance the runs stop in the ring and at the detector (TR_CHGTOL's
# comment); with ref_clk's wire the buffer-delay deck goes through there, and the bench then
# spent about 40 core-minutes of CI on a pg deck, a set-up and a lead-in that stop (the CI run
# of commit 980317b). So it stops here and says so; -chgtol_ff 1e-17 runs it (about 80 minutes
# for the transistor run; signoff/pending, lock_corners).
if {$corner eq "ff" && $TR_CHGTOL(ff) >= 1e-14} {
    fail "at ff the transistor deck stops at ngspice's default charge tolerance (the ring in the lead-in, the detector at a reference edge), and with 1e-17 the transistor run takes about 80 minutes, beyond CI's budget: no ff run here (tclsh scripts/loop.tcl -chgtol_ff 1e-17 runs it; doc/failures.md, Transistor run)"
}

# ---- 1: the DCO at this corner ----
set ftarget [expr {$FCW * $FREF}]
if {[catch {dco_fit::preset $ftarget $BAND_GUESS($corner)} fit]} { fail $fit }
lassign $fit band fine kdco f0 c0 f1 c1
puts "dco_band = $band"
puts "dco_fine = [format %.3f $fine]"
puts "kdco_mhz = [format %.4f [expr {$kdco / 1e6}]]"

# ---- 2: the settling run, alongside ----
# with the transistor run's gain registers (the logic scales both runs' alike by its kf)
set f_preset [expr {$f0 - $kdco * ($fine - $c0)}]
if {$OPT(-settle)} {
    start_run settle [list tclsh [file join $root scripts loop_settle.tcl] -band $band -fine $fine \
                          -f0 $f_preset -kdco $kdco -chgtol $TR_CHGTOL($corner) \
                          -g $G -acq_beta $ACQ_BETA -acq_alpha $ACQ_ALPHA] [file join $dir settle.out]
}

# ---- 3: the transistor run ----
# The preset fine code: the fitted one rounded, so that the integrator starts on a whole code
# (dither residue 0) and the DCO's period in the lead-in is the loop's at its start.
set fine_tr [expr {int(round($fine))}]
if {[catch {
    set IREF_IC [iref_ic]
    set tbuf [tbuf_measure $TR_STEP]
    set vvp [compile_logic [file join $dir loop_rtl] 5 $band $fine_tr]
    # the detector's threshold and delay for the model comparison (step 4): the model bench's
    # detector deck at this corner, in this lane before the transistor run
    set mdir [file join $dir model_char]
    file mkdir $mdir
    set blog [dict get [char::run_decks $mdir [list bbpd [char::deck model_bbpd.sp $header $netlist {}]] 1] bbpd]
    set bbpd_skew [char::value $blog bbpd_skew_ps]
    set bbpd_late [char::value $blog bbpd_late_ps]
} msg]} { fail $msg }
puts "tr_fine = $fine_tr"
puts "tr_tbuf_ps = [format %.2f [expr {$tbuf * 1e12}]]"
# the end of the transient: the placed first edge comes at most 1.3 reference periods after
# the lead-in (loopmeas::place), the period within 1 % of 4 ns; place.cir's tend, 0.15 of a
# period after the last reference edge, ends the measurements (ngspice stops at one `stop`
# only: a second one set after the lead-in did not stop it here, so the transient runs to this)
set tend [expr {$TLEAD + ($TR_CYCLES + 1.5) * $TREF * 1.01}]
set place "tclsh [file join $root scripts loopmeas.tcl] place lead.dat place.cir fcw=$FCW aim=$TR_ERR tbuf=$tbuf tlead=$TLEAD vdd=$vdd cycles=$TR_CYCLES"
write_deck [file join $dir loop.sp] $vvp $TLEAD $tend $TR_STEP $place
foreach f {place.cir lead.dat loop_edges.dat loop_count.dat loop_fn.dat} { file delete -force [file join $dir $f] }
start_run tr [list ngspice -b [file join $dir loop.sp]] [file join $dir loop.log]

# The transistor run's figures, from its files; any failure is an error.
proc tr_figures {} {
    global dir vdd TR_CYCLES TR_ERR START_TOL LOCK_LIMIT SIGN_MARGIN MIN_JUDGED MIN_MOVES
    global LATE_LEAD FN_SETTLE corner FIRST_UPDATE fine_tr ACQ_ALPHA_APPLIED ACQ_BETA_APPLIED
    set log [file join $dir loop.log]
    set fh [open $log r]; set text [read $fh]; close $fh
    foreach pattern {{FATAL} {(?m)^\s*Error.*} {(?m)^ERROR.*} {simulation\(s\) aborted}
                     {Timestep too small} {(?m)^Fatal.*} {loop_place_failed} {no such vector}} {
        if {[regexp $pattern $text line]} { error "ngspice failed ($log): [string range $line 0 120]" }
    }
    # the placement that ngspice sourced (its log says so), read at full precision
    if {![regexp {(?m)^loop_placed: } $text]} { error "the run did not place its reference ($log)" }
    set fh [open [file join $dir place.cir] r]; set pl [read $fh]; close $fh
    if {![regexp {(?m)^let tr0_ns = (\S+)$} $pl -> tr0] || ![regexp {(?m)^let trp_ns = (\S+)$} $pl -> trp]
        || ![string is double -strict $tr0] || ![string is double -strict $trp]} {
        error "can't read the placement in [file join $dir place.cir]"
    }
    if {![regexp {(?m)^loop_done} $text]} { error "the run did not finish its measurements ($log)" }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> cpu]} { error "no CPU time in $log" }
    if {![regexp {Transient timepoints = (\d+)} $text -> points]} { error "no point count in $log" }
    if {![regexp {loop_power_mw\s*=\s*([0-9.eE+-]+)} $text -> power]} { error "no power in $log" }
    set tref [expr {$trp * 1e-9}]
    set half [expr {$vdd / 2.0}]
    puts "tr_fref_mhz = [format %.4f [expr {1e-6 / $tref}]]"
    # the reference edges of the run: from a quarter period before the first to the last
    set d [edges::read_wrdata [file join $dir loop_edges.dat] 2]
    set tfirst [lindex [loopmeas::rises [dict get $d time] [dict get $d col1] $half [expr {$tr0 * 1e-9}]] 0]
    if {$tfirst eq ""} { error "the run gave no reference edge" }
    set pairs [loopmeas::edge_errors [file join $dir loop_edges.dat] $half $tref \
                   [expr {$tfirst - $tref / 4}] [expr {$tfirst + ($TR_CYCLES + 0.1) * $tref}]]
    if {[llength $pairs] != $TR_CYCLES + 1} {
        error "the run compared [llength $pairs] reference edges, not [expr {$TR_CYCLES + 1}]"
    }
    set fh [open [file join $dir tr_errors.txt] w]
    puts $fh "# transistor run, corner $corner: reference edge from the first one (ns), time error t_dtc - t_ref (ps)"
    foreach p $pairs {
        puts $fh [format "%.4f %.3f" [expr {([lindex $p 0] - $tfirst) * 1e9}] [expr {[lindex $p 1] * 1e12}]]
    }
    close $fh
    set e0 [lindex $pairs 0 1]
    set peak [edges::peak_last $pairs [llength $pairs]]
    # for the model's comparison: the errors (ps), the start, the DCO's in-loop period
    global TR_RESULT FCW
    set TR_RESULT [dict create errors_ps [lmap p $pairs {expr {1e12 * [lindex $p 1]}}] \
                       step_ps [expr {1e12 * $e0}] tdco [expr {$tref / $FCW}]]
    set c [edges::read_wrdata [file join $dir loop_count.dat] 8]
    set ct [dict get $c time]
    # counts from the divider edge before the first reference edge (those before it are the
    # divider's start from power-up, before any loop action)
    lassign [loopmeas::count_errors $ct [dict get $c col1] [dict get $c col2] \
                 [list [dict get $c col3] [dict get $c col4] [dict get $c col5] [dict get $c col6] [dict get $c col7]] \
                 $half [expr {$tfirst - $tref}]] counted count_err notes
    foreach n $notes { puts "count: $n" }
    set dec [loopmeas::decisions $pairs $ct [dict get $c col8] $half $LATE_LEAD]
    lassign [loopmeas::sign_errors $pairs $dec $SIGN_MARGIN] judged sign_err
    set f [edges::read_wrdata [file join $dir loop_fn.dat] 8]
    set bits {}
    for {set b 1} {$b <= 8} {incr b} { lappend bits [dict get $f col$b] }
    set dco [loopmeas::rises $ct [dict get $c col1] $half [expr {$tfirst - $tref}]]
    lassign [loopmeas::fine_moves $pairs $dec [dict get $f time] $bits $dco $half $LATE_LEAD $FN_SETTLE] \
        moves dir_code dir_dco notes
    foreach n $notes { puts "direction: $n" }
    # every update against the loop filter's law (ACQUIRE gains all through these cycles, as
    # the logic applies them: compile_logic)
    lassign [loopmeas::pi_law $pairs $dec [dict get $f time] $bits $half $LATE_LEAD $FN_SETTLE \
                 $fine_tr $ACQ_ALPHA_APPLIED $ACQ_BETA_APPLIED $FIRST_UPDATE] law_judged law_wrong notes
    foreach n $notes { puts "law: $n" }
    puts "tr_init_err_ps = [format %.2f [expr {1e12 * $e0}]]"
    puts "tr_err_ps = [format %.2f [expr {1e12 * $peak}]]"
    puts "tr_last_err_ps = [format %.2f [expr {1e12 * [lindex $pairs end 1]}]]"
    puts "tr_errors_ps = [join [lmap p $pairs {format %.2f [expr {1e12 * [lindex $p 1]}]}] { }]"
    puts "tr_decisions = [join $dec {}]"
    puts "tr_count_errors = $count_err"
    puts "tr_counted = $counted"
    puts "tr_sign_errors = $sign_err"
    puts "tr_sign_judged = $judged"
    set dir_err [expr {$dir_code + $dir_dco + $law_wrong}]
    puts "tr_dir_errors = $dir_err"
    puts "tr_law_errors = $law_wrong"
    puts "tr_law_judged = $law_judged"
    puts "tr_dir_code_errors = $dir_code"
    puts "tr_dir_dco_errors = $dir_dco"
    puts "tr_moves_judged = $moves"
    puts "power_mw = [format %.3f $power]"
    # co-simulation rewinds (settle::rewinds): the logic's card is set so that there are none
    puts "tr_cosim_rewinds = [expr {[regexp -all {XSPICE time is behind vtime} $text] + [regexp -all {output scheduled with impossible delay} $text]}]"
    puts "tr_points = $points"
    puts "tr_cpu_s = $cpu"
    puts "tr_proc_cpu_s = [format %.1f [run_cpu tr]]"
    puts "ms_per_point = [format %.2f [expr {1e3 * $cpu / $points}]]"
    flush stdout
    if {abs($e0 - $TR_ERR) > $START_TOL} {
        error [format "the run started %.2f ps off its aimed %.2f ps (more than %.1f ps)" \
                   [expr {1e12 * ($e0 - $TR_ERR)}] [expr {1e12 * $TR_ERR}] [expr {1e12 * $START_TOL}]]
    }
    if {$peak > $LOCK_LIMIT} {
        error [format "the error reached %.2f ps in the ten cycles, over the %.0f ps lock limit" [expr {1e12 * $peak}] [expr {1e12 * $LOCK_LIMIT}]]
    }
    if {$counted < 5} { error "only $counted divider intervals were counted" }
    if {$count_err > 0 || $sign_err > 0 || $dir_err > 0} {
        error "the transistor run showed $count_err count errors, $sign_err wrong signs and $dir_err wrong-direction moves"
    }
    if {$judged < $MIN_JUDGED || $moves < $MIN_MOVES || $law_judged != $TR_CYCLES + 1 - $FIRST_UPDATE} {
        error "the transistor run judged $judged decisions by sign (at least $MIN_JUDGED needed), $moves DCO moves (at least $MIN_MOVES) and $law_judged updates (of [expr {$TR_CYCLES + 1 - $FIRST_UPDATE}])"
    }
}

# ---- wait: the first failure of either run ends the bench ----
poll_runs
set tr_done 0
while {1} {
    if {!$tr_done && [info exists RUN(tr,status)]} {
        set tr_done 1
        if {$RUN(tr,status) ne "ok"} { fail "the transistor run failed ($RUN(tr,status)); see [file join $dir loop.log]" }
        if {[catch tr_figures msg]} { fail "$msg: no lock figure" }
    }
    if {$OPT(-settle) && [info exists RUN(settle,status)] && $RUN(settle,status) ne "ok"} {
        puts -nonewline [run_output settle]
        fail "the settling run failed ($RUN(settle,status))"
    }
    if {$tr_done && (!$OPT(-settle) || [info exists RUN(settle,status)])} break
    vwait RUN
}

# ---- 2, collected: the settling run's figures ----
if {!$OPT(-settle) || $TR_CYCLES != 10} {
    puts "loop: a shortened run (-cycles $TR_CYCLES -settle $OPT(-settle)): no lock figure"
    exit 1
}
set out [run_output settle]
puts -nonewline $out
if {[catch {run_cpu settle} c]} { fail $c }
puts "settle_proc_cpu_s = [format %.1f $c]"
if {![regexp {settle_lock_err_ps\s*=\s*([0-9.eE+-]+)} $out -> lock_err]} { fail "the settling run printed no lock error" }
puts "lock_err_ps = $lock_err"
flush stdout

# ---- 4: the model against the transistor run, on the same phase step ----
# The model's behavioural loop (scripts/model.tcl, model::phase_step) started as the
# transistor run was: the same band, FCW, gains and integrator (the preset fine code), its DCO
# scaled to the transistor DCO's period in the lead-in against the reference's (the same
# frequency error), the same start error, and edge 0 on the DTC edge of the same divider cycle
# (the same modulator state and DTC codes; checked, model::phase_match, with the figures
# align_*). Its fitted numbers from this bench's runs at this corner (header, step 4). agree_pct: the
# largest difference of the two error courses over their slew to zero as a percentage of that
# step (at the end, below).
if {[catch {
    set cwire [need_env SIGNOFF_CWIRE]
    set t0 [clock seconds]
    # the DTC law: the settling run's pg deck (bench/loop_pg.sp), which ended without error
    set fh [open [file join $dir settle pg_delays.log]]; set pglog [read $fh]; close $fh
    set dpts [settle::dtc_points_from $pglog $settle::PG_CODES [expr {$TREF / $FCW}]]
    set dtc [char::fit_dtc [dict get $dpts points] [dict get $dpts tck]]
    # the DCO law at the channel's band: step 1's runs at fine codes c0 and c1
    set law [dco_fit::law $band $c0 $f0 $c1 $f1 $ftarget]
    set fitted [model::fitted_from $law $dtc $bbpd_skew $bbpd_late [dict get $dpts div_ps] $vdd $cwire]
    foreach p [dict get $dpts points] {
        puts [format "dtc_point: code %d delay %.2f ps" {*}$p]
    }
    puts "# DCO law (transistor DCO, this corner, band $band alone, step 1's runs at fine $c0 and $c1): f(fine) = 1/(Tc + kT*(fine - 128))"
    puts [format "fit_dco_tc_ps = %.4f" [expr {[dict get $law per_b0] * 1e12}]]
    puts [format "fit_dco_kt_fs = %.5f" [expr {[dict get $law kper0] * 1e15}]]
    puts [format "fit_kdco_mhz = %.4f" [expr {[char::dco_kdco $law $band] / 1e6}]]
    puts "# DTC law (transistor pg, DTC and bias, this corner, the channel's period: the settling run's pg deck): D(c) = d0 - kg*c*Tdco/128 + inl(c), from E12"
    puts [format "fit_dtc_d0_ps = %.2f" [dict get $dtc d0_ps]]
    puts [format "fit_dtc_kg = %.5f" [dict get $dtc kg]]
    puts [format "fit_dtc_step_ps = %.4f" [dict get $dtc step_ps]]
    puts [format "fit_dtc_inl_pp_ps = %.3f" [dict get $dtc inl_pp_ps]]
    puts "# inl at codes 0 44 88 132 175 (ps): [lmap v [dict get $dtc inl] {format %.3f $v}]"
    puts [format "fit_bbpd_skew_ps = %.3f" $bbpd_skew]
    puts [format "fit_bbpd_late_ps = %.2f" $bbpd_late]
    puts [format "fit_div_ps = %.2f" [dict get $dpts div_ps]]
    puts [format "char_bbpd_cpu_s = %.1f" $char::cpu_of(bbpd)]
    set start [dict create band $band fcw $FCW g $G acq_beta $ACQ_BETA acq_alpha $ACQ_ALPHA \
                   acq_cycles $ACQ_CYCLES]
    # The divider cycle of the transistor run's edge 0, counted as the logic's clk_div domain
    # counts them: its div_r falling edges from the reset's release (rst_n through vdd/2 at
    # TRST + 10 ps). That count is the modulator's state on the edge (rtl/rufel_cosim.sv: the
    # MASH's first step on the third), so the model, whose divider and reset start otherwise,
    # aims its edge 0 at the same cycle, not at a time (model::phase_step, aim). Its cycles:
    # loop_count.dat (ck_div div_r p0..p4 late) and loop_edges.dat (ref_clk dtc_out), the
    # whole run; the compared edges paired as tr_figures pairs them (from the first reference
    # edge after tr0), which must give its errors again.
    set half [expr {$vdd / 2.0}]
    set cd [edges::read_wrdata [file join $dir loop_count.dat] 8]
    set ct [dict get $cd time]
    set drise [edges::crossings $ct [dict get $cd col2] $half rise]
    set pbits [list [dict get $cd col7] [dict get $cd col6] [dict get $cd col5] [dict get $cd col4] [dict get $cd col3]]
    set ratios [lmap t $drise { loopmeas::code_at $ct $pbits $half $t }]
    set ed [edges::read_wrdata [file join $dir loop_edges.dat] 2]
    set dtc_tr [edges::crossings [dict get $ed time] [dict get $ed col2] $half rise]
    set tr_cyc [model::tr_cycles $drise [edges::crossings $ct [dict get $cd col2] $half fall] \
                    $ratios $dtc_tr [expr {$TRST + 10e-12}]]
    set fh [open [file join $dir place.cir]]; set pl [read $fh]; close $fh
    if {![regexp {(?m)^let tr0_ns = (\S+)$} $pl -> tr0] || ![string is double -strict $tr0]} { error "no tr0_ns in place.cir" }
    if {![regexp {(?m)^let trp_ns = (\S+)$} $pl -> trp] || ![string is double -strict $trp]} { error "no trp_ns in place.cir" }
    set trp [expr {$trp * 1e-9}]
    set tfirst [lindex [loopmeas::rises [dict get $ed time] [dict get $ed col1] $half [expr {$tr0 * 1e-9}]] 0]
    if {$tfirst eq ""} { error "no reference edge after tr0" }
    set pairs [loopmeas::edge_errors [file join $dir loop_edges.dat] $half $trp \
                   [expr {$tfirst - $trp / 4}] [expr {$tfirst + ($TR_CYCLES + 0.1) * $trp}]]
    set tr_falls {}
    if {[llength $pairs] != [llength [dict get $TR_RESULT errors_ps]]} { error "the compared edges paired again are [llength $pairs], not the transistor run's [llength [dict get $TR_RESULT errors_ps]]" }
    foreach p $pairs e [dict get $TR_RESULT errors_ps] {
        if {abs(1e12 * [lindex $p 1] - $e) > 1e-3} { error "the compared edges paired again differ from the transistor run's figures" }
        lappend tr_falls [model::cycle_of $tr_cyc [expr {1e12 * ([lindex $p 0] + [lindex $p 1])}]]
    }
    set aim [lindex $tr_falls 0]
    if {$aim < 3} { error "the transistor run's edge 0 is in divider cycle $aim, before the modulator's first step" }
    # The model's reference is 250 MHz and its DCO period tdco_m: the transistor run's
    # reference period trp over its DCO's period is the model's 4 ns over tdco_m, so both start
    # with the same frequency error. The transistor DCO's period: a least-squares line through
    # its ck_div edges from TLEAD - 10 ns to the reference's start (tr0 less a quarter period),
    # at the preset code (model::period_lsq). The placement's period, from the first and last
    # edge of the last 10 ns, carried their interpolation error as a frequency error of the
    # reference (36 ppm in the signoff sim at tt of 2026-12-21); since it takes a least-squares
    # line too (loopmeas::mean_period) the two agree within a ppm (tr_ref_freq_err_ppm -0.2 and
    # 0.7 at tt and ss in the CI run of commit 980317b), and the frequency error is kept equal
    # in any case. The time axes are 0.27 % apart at tt (model_tdco_ps against
    # tr_dco_period_ps).
    set tdco_tr [model::period_lsq [edges::crossings $ct [dict get $cd col1] $half rise] \
                     [expr {$TLEAD - 10e-9}] [expr {$tr0 * 1e-9 - $trp / 4}] 40]
    set tdco_m [expr {$TREF * $tdco_tr / $trp}]
    set merr [model::phase_step $fitted $start $fine_tr $tdco_m \
                  [dict get $TR_RESULT step_ps] $TR_CYCLES [file join $dir model_step] $aim]
    set fh [open [file join $dir model_errors.txt] w]
    puts $fh "# model from the transistor run's start, corner $corner: reference edge, time error (ps)"
    set k 0
    foreach e $merr { puts $fh [format "%d %.3f" $k $e]; incr k }
    close $fh
    # both courses on the same cycles, ratios and codes (model::phase_match), else no figure
    set align [model::phase_match $tr_cyc $tr_falls [dict get $model::last_phase_step cycles] \
                   [dict get $model::last_phase_step falls]]
} msg]} { fail "the model comparison failed: $msg" }
puts [format "tr_dco_period_ps = %.5f" [expr {$tdco_tr * 1e12}]]
puts [format "tr_ref_freq_err_ppm = %.1f" [expr {($trp / ($FCW * $tdco_tr) - 1) * 1e6}]]
puts [format "model_tdco_ps = %.5f" [expr {$tdco_m * 1e12}]]
puts "align_cycle = $aim"
puts "align_tr_cycles = [join $tr_falls { }]"
puts "align_ratios = [join [dict get $align ratios] { }]"
puts "align_model_codes = [join [dict get $align codes] { }]"
puts [format "align_delay_mean_ps = %.2f" [dict get $align delay_mean_ps]]
puts "align_delay_diff_ps = [join [lmap d [dict get $align delay_diff_ps] {format %.2f $d}] { }]"
puts "model_errors_ps = [join [lmap e $merr {format %.2f $e}] { }]"
puts "model_step_cpu_s = [format %.1f [dict get $model::last_phase_step cpu_s]]"
puts "model_dco_err_ppm = [format %.1f [dict get $model::last_phase_step dco_err_ppm]]"
puts "model_compare_wall_s = [expr {[clock seconds] - $t0}]"
puts "loop_wall_s = [expr {[clock seconds] - $T_START}]"
puts "loop_cpu_s = [format %.1f [own_cpu]]"
# agree_pct (review finding R17, loopmeas::agreement): the largest course difference over the
# slewing edges, those before either course comes within one proportional step p of zero, as a
# share of the step; no figure (exit 1) unless both courses cross zero, at most one edge apart,
# with at least 3 slewing edges. p (ps) = the ACQUIRE proportional gain as the logic applies it
# (ACQ_BETA_APPLIED: ACQ_BETA times FINE_REF/kf with the logic's truncations, compile_logic)
# * step 1's kdco * TREF / (FCW * FREF).
set pstep [expr {$ACQ_BETA_APPLIED * $kdco * $TREF / ($FCW * $FREF) * 1e12}]
puts "agree_pstep_ps = [format %.3f $pstep]"
if {[catch {loopmeas::agreement [dict get $TR_RESULT errors_ps] $merr [dict get $TR_RESULT step_ps] $pstep} agree]} {
    fail "the model comparison failed: $agree"
}
puts "agree_edges = [dict get $agree edges]"
puts "agree_cross_tr_edge = [dict get $agree cross_tr]"
puts "agree_cross_model_edge = [dict get $agree cross_model]"
puts "agree_worst_edge = [dict get $agree worst_edge]"
puts "agree_pct = [format %.1f [dict get $agree pct]]"
