RUFEL logic co-simulation smoke deck: rufel_cosim in its preset form (LOAD = 0) under Icarus
* Run from the folder that holds rufel_cosim_preset.vvp (rtl/Makefile, target cosim-preset),
* built with iverilog -P rufel_cosim.LOAD=0 and the presets FCW 20.3125, band 17, integrator
* 100.0, g 1.2, ACQUIRE integral gain 1 code (CTRL at its default, run + preset; ACQUIRE
* proportional gain 0.75 code, written by PRESET_SMOKE in rtl/Makefile). The circuit is rufel_cosim_net.inc:
* rising ref_clk edges at 1 + 4k ns, falling div_r edges about 2.34 + 4.0625k ns, rst_n up
* at 10 ns, late 0 up to 60 ns. Counting edges from the first after rst_n rises (ref_clk
* 13, 17, 21 ns; div_r falling 10.47, 14.53, 18.59, 22.65 ns), the wrapper's header puts
* the first PI update on ref_clk edge 3 (21 ns) and the first MASH step on div_r falling
* edge 3 (18.59 ns). Checks, each sampled about 1 ns after an edge:
*   12 ns (in reset): bd 17, fn 100, ratio 20, code 88, dco_en 0
*   20 ns (after ref edge 2): fn 100, dco_en 0
*   22 ns (after ref edge 3, late 0): fn 101 = floor(100 + 1 + 0.75), dco_en 1
*   18.3 ns (before div edge 3): code 88; 19.6 ns: code 116 = floor(88 + 28.8) (acc 0.3125,
*   the code of the acc the step leaves, the default latencies; residue 0.8); 23.6 ns: code
*   69 = floor(88 - 19.2 + 0.8) (acc 0.625)
*   then fn rises under late = 0, falls by 20 under late = 1, rises by 20 after; ratio
*   takes 20 and 21; fcnt_en, lock, irq stay 0.
* Prints each figure as "name = value" and "failures = N".
*   .model rufel_logic d_cosim simulation="ivlng" delay=10p sim_args=["rufel_cosim_preset.vvp"]

.model rufel_logic d_cosim simulation="ivlng" delay=10p sim_args=["rufel_cosim_preset.vvp"]

.include rufel_cosim_net.inc

.control
set num_threads=1
tran 5p 420n
let vd = 0.7
let fn = (128*v(fn7) + 64*v(fn6) + 32*v(fn5) + 16*v(fn4) + 8*v(fn3) + 4*v(fn2) + 2*v(fn1) + v(fn0)) / vd
let bd = (32*v(bd5) + 16*v(bd4) + 8*v(bd3) + 4*v(bd2) + 2*v(bd1) + v(bd0)) / vd
let ratio = (16*v(p4) + 8*v(p3) + 4*v(p2) + 2*v(p1) + v(p0)) / vd
let code = (128*v(s3) + 64*v(s2) + 32*v(s1) + 16*v(s0) + 8*v(df3) + 4*v(df2) + 2*v(df1) + v(df0)) / vd
let dcoen = v(dco_en) / vd
let flags = (v(fcnt_en) + v(lock) + v(irq)) / vd
meas tran p_bd_rst find bd at=12n
meas tran p_fn_rst find fn at=12n
meas tran p_ratio_rst find ratio at=12n
meas tran p_code_rst find code at=12n
meas tran p_dco_rst find dcoen at=12n
meas tran p_fn_e2 find fn at=20n
meas tran p_dco_e2 find dcoen at=20n
meas tran p_fn_e3 find fn at=22n
meas tran p_dco_e3 find dcoen at=22n
meas tran p_code_d2 find code at=18.3n
meas tran p_code_d3 find code at=19.6n
meas tran p_code_d4 find code at=23.6n
meas tran p_fn_early1 find fn at=58n
meas tran p_fn_late find fn at=198n
meas tran p_fn_early2 find fn at=418n
meas tran p_ratio_min min ratio from=30n to=400n
meas tran p_ratio_max max ratio from=30n to=400n
meas tran p_flags_max max flags from=12n to=420n
let nfail = 0
if p_bd_rst <> 17 | p_fn_rst <> 100 | p_ratio_rst <> 20 | p_code_rst <> 88 | p_dco_rst <> 0
  echo FAIL: in reset the outputs are not band 17, fn 100, ratio 20, code 88, dco_en 0
  let nfail = nfail + 1
end
if p_fn_e2 <> 100 | p_dco_e2 <> 0
  echo FAIL: after ref_clk edge 2 fn is not still 100 or dco_en is not 0
  let nfail = nfail + 1
end
if p_fn_e3 <> 101 | p_dco_e3 <> 1
  echo FAIL: ref_clk edge 3 is not the first PI update (fn 101) with dco_en 1
  let nfail = nfail + 1
end
* (within 0.01: the sum of the bits over vdd gives 115.99999999999999 for 116)
if abs(p_code_d2 - 88) > 0.01 | abs(p_code_d3 - 116) > 0.01 | abs(p_code_d4 - 69) > 0.01
  echo FAIL: the DTC code does not follow the MASH from div_r falling edge 3 (88, 116, 69)
  let nfail = nfail + 1
end
if p_fn_early1 < 105
  echo FAIL: fn did not rise under late = 0 after the start
  let nfail = nfail + 1
end
if p_fn_late > p_fn_early1 - 20 | p_fn_early2 < p_fn_late + 20
  echo FAIL: fn did not fall by 20 under late = 1 and rise by 20 after
  let nfail = nfail + 1
end
if p_ratio_min <> 20 | p_ratio_max <> 21
  echo FAIL: ratio does not take 20 and 21
  let nfail = nfail + 1
end
if p_flags_max > 0.01
  echo FAIL: fcnt_en, lock or irq not 0
  let nfail = nfail + 1
end
echo "failures = $&nfail"
.endc
.end
