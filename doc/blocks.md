# RUFEL block contract

What every block, bench and the logic agree on. The plan's text is in the architecture; this page
fixes the polarities and the timing that the blocks share, so that each block can be designed
and tested alone and still close the loop.

## Files

| where | what |
|---|---|
| `analog/NAME.sp` | one block a file: `.subckt NAME` with the ports below, hand-written, sizing reasons beside the devices |
| `bench/NAME.sp` | plain ngspice decks (title line, `.include` of the blocks, figures printed as `name = number`) |
| `scripts/*.tcl` | command benches and make targets |
| `rtl/*.sv` | the logic, synthesisable SystemVerilog |
| `model/` | the behavioural loop: Verilog-A DCO, behavioural blocks |
| `tests/` | the project's own short tests; `tests/cases/` its own inputs |

Leaf blocks (cells of the sign-off configuration, transistors only): dco, div23, tspc_dff, dtc,
iref, bbpd, outbuf, codebuf. Levels (transistors and leaf instances): divider, fcnt, pg,
rufel_analog. A level file never `.include`s another block: the deck includes every file it needs
once, leaves first.

## Devices and parameters

- ASAP7 BSIM-CMG through OSDI: device lines start with `N`, models `nmos_rvt`, `pmos_rvt`
  (`_lvt`, `_slvt` where speed needs it), `l=20n` (minimum) or `l=40n` (twice minimum, for flicker
  and matching where speed allows), width by `nfin=`; `m=` only for scaled copies of one device.
- Every transistor carries `delvtrand={mm*agauss(0,sigvt,1)}`. `mm` is a global parameter that
  every deck defines (`.param mm=0`); the mismatch bench sets it to 1.
- Every local net of a block carries `C... net vss {cwire}`; ideal resistors are `{R*rscale}`,
  ideal capacitors `{C*cscale}`. cwire, rscale, cscale, sigvt and vdd come from the corner
  (signoff's header); a deck that runs alone defines defaults first (`.param vdd=0.7
  cwire=0.15f rscale=1 cscale=1 sigvt=0.015 mm=0`).
- Decks: `set num_threads=1`, trap, a maximum step of 1 ps where the kit needs it; read the log:
  ASAP7 can abort with exit code 0.

## Polarities

- dco: a higher band code bd[5:0] raises the frequency; a higher fine code fn[7:0] adds
  capacitance and lowers it. en = 1 runs the ring; en = 0 stops it with ck_* low.
- `late` = 1 when the reference edge comes before the DTC edge (the DCO is slow: lower fn).
- DTC code = 16*s + f (s = s[3:0] in 0..10, f = df[3:0] in 0..15); a higher code shortens the
  delay: Tdtc = tau_th/8 - code*Tdco/128.
- Divider ratio = p[4:0], 15..25 in the loop (the chain counts 8..31).

## Timing between the clock domains

- div_r: the divider's output, retimed by a DCO-clocked flop, so its rising edge is one DCO edge.
  It is high for at least 2 DCO cycles and low for at least 4.
- The logic's div_r domain (`clk_div`) changes ratio, s and df on the FALLING edge of div_r.
  The analog side samples them on the RISING edge of div_r, so they are steady for most of a
  divider cycle around the sampling edge.
- divider: the ratio sampled on rising edge k of div_r sets the number of DCO cycles from edge
  k to edge k+1 (no cycle of pipeline, measured by the divider bench: latency_cycles = 0).
- pg: s and df sampled on rising edge k of div_r set the DTC code of edge k+1. pg samples div_r
  on the falling edge of ck_pg (so a skew of up to about a quarter DCO period between ck_div and
  ck_pg does no harm) and retimes pch_e, pch and in_dtc by one ck_pg flop each, so in_dtc leaves
  12 DCO cycles after the DCO edge that raised div_r edge k+1, and dtc_out rises Tdtc plus about
  0.14 ns after in_dtc: div_r's edge to dtc_out is 12*Tdco + 0.14 ns + Tdtc (at 4 GHz, code 0:
  about 3.65 ns at tt, 3.77 ns at ss; the DTC bench prints latency_ns).
- pg and dtc ports (SPICE order): pg vdd vss ck_pg div_r s0..s3 df0..df3 pch_e pch in_dtc th0..th14
  xing rst clr; dtc vdd vss vbp pch_e pch in_dtc th0..th14 dtc_out rst clr xing. xing (dtc to pg)
  is the DTC's internal crossing; rst (pg to dtc) is set by xing two inverters later and cleared
  half a DCO period after the next div_r edge, and empties the DTC capacitor meanwhile; clr (pg to
  dtc) is tap 4, which ends the dtc_out level.
- The logic therefore runs the modulator ahead. With N[j] the count of DCO cycles that ends on
  edge j (so edge j comes early by acc[j]*Tdco), ratio N[j] and code[j] are both presented after
  the falling edge of edge j-2. These are parameters of rufel_logic, and its defaults are this
  IP's: RATIO_LAT = 0 (the divider above, latency 0) and CODE_LAT = 1 (pg). A divider with one
  cycle of pipeline would take RATIO_LAT = 1, and its ratio would then leave one step before the
  code.
- Reference domain (`clk_ref` = ref_clk from the bbpd's buffer): `late` is retimed on the falling
  edge of ref_clk in the bbpd; the logic samples it on the rising edge and updates fn, bd there.
- dtc_out is a level for the detector: it rises at the DTC edge and stays high for about half a
  reference period (it falls at tap 4 of the next div_r cycle), so that a StrongARM sampling it at
  ref_clk reads the right sign for any phase within about +-2 ns, not only for edges close by.
  The level is a latch in dtc, set by xing and cleared by clr; the capacitor's own reset (rst)
  is separate and self-timed from xing.
