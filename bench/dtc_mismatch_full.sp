RUFEL dtc_mismatch full run: every code 0..128 of one seed through pg, transistors, 4 GHz, ratio @NRAT@
* scripts/dtc_mismatch.tcl (full) writes, after this title line, the corner's header with the
* seed's option, the cells, and the DTC bench's circuit (bench/dtc.sp, mm = 1, full = 1) with
* its code function over 0..128: event e >= 3 takes code 97*(e - 3 + k0) mod 129 (97 and 129
* are coprime: 129 events take every code once, with large jumps), k0 = @FIRST@, so that the
* sweep can run in pieces, and the ratio is @NRAT@ (the body's nrat line set so): 8 periods
* from in_dtc to the next div_r, where the bench's 16 leaves 4 (1 ns), which a slow seed's
* edge overruns at ss (the bench's seed 3, 2026-12-22: about 1.15 ns at code 54). The same
* text as the bench's draws deck but for these lines and
* this control section, so the devices draw the same delvtrand (printed first and checked).
* Delay of an event as on the DTC bench: dtc_out's rising crossing of vdd/2 less the clock
* edge that raised div_r, less 12 clock periods. Writes dtc_full.txt (code delay_ps); a run
* that stops short or an edge missing or out of its cycle fails (exit 1, "dtc_mismatch_full:"
* lines).
.control
@PRINTS@
let vh = vddc/2
let tdco = 250e-12
let nrat = @NRAT@
let nev = @NEV@
let tstop = (n0c + 1 + nrat*nev + 7)*tdco
tran 2.5e-12 $&tstop 0 2.5e-12
* dtc_out kept (build folder only) so that a measurement can be rerun without the transient
write full.raw v(dtc_out)
let tend = 0
let tend = time[length(time)-1]
if tend < tstop - tdco
  echo "dtc_mismatch_full: the run stopped at $&tend s of $&tstop s"
  quit 1
end
echo "# code delay_ps (4 GHz, seed @SEED@, events 3..$&nev, k0 = @FIRST@)" > dtc_full.txt
let e = 3
while e <= nev
  let tr = (n0c + 1 + nrat*(e-1))*tdco
  let tw = tr + 10*tdco
  let tnext = tr + nrat*tdco
  let tx = -1
  meas tran tx when v(dtc_out)=$&vh rise=1 td=$&tw
  if tx < tw
    echo "dtc_mismatch_full: event $&e: no DTC edge"
    quit 1
  end
  if tx > tnext
    echo "dtc_mismatch_full: event $&e: the DTC edge left its own cycle"
    quit 1
  end
  let k = 97*(e - 3 + @FIRST@)
  let cc = k - 129*floor(k/129)
  let dd = (tx - tr - 12*tdco)*1e12
  echo "$&cc $&dd" >> dtc_full.txt
  let e = e + 1
end
quit 0
.endc
.end
