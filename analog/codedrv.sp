* codedrv: the driver of one line of the DCO's fine DAC, an inverter pair sized to the line's
* own load so that every line reaches the DAC after the same delay (review R13: a carry such as
* 128 -> 127 must switch all lines together, or the code passes through a far code on its way).
* out = in, like codebuf. Since review R20 its input is a line of fdec (analog/fdec.sp, the
* decoder's retiming flops: f0..f3 binary, u0..u14 thermometer), one codedrv a line.
*
* Load of a line (analog/dco.sp): 3 stages x its units' switches of one NMOS fin (2^k units
* for f_k, 16 for each u_k), plus the net's own {cwire} (about 5 fin gates). Each stage of the
* pair works at a fan-out of about 4 (load fins over the next stage's N + P input fins), so
* every line's delay is two FO4 stages:
*   line    load (fin gates)   n2 (fins, N = P)   n1        fan-out 2 / fan-out 1
*   u0..u14  48 + 5             7                  2        3.8 / 3.5
*   f3       24 + 5             4                  1        3.6 / 4.0
*   f2       12 + 5             2                  1        4.2 / 2.0
*   f1        6 + 5             1                  1        5.5 / 1.0
*   f0        3 + 5             1                  1        4.0 / 1.0
* (the sizes of the former binary bits fn4 and fn3..fn0, whose loads these lines have). The
* three lowest lines run faster (fan-out 1 or 2 in their first stage): 7 codes of weight, so
* a lead of 5 ps moves the edge about 7 x 5 ps x 3e-4 (Hz a code over f at ss) = 0.01 ps
* (estimate, not run line by line).
* A rising line goes through a falling first stage and a rising second one, a falling line the
* other way round, so each path holds one rise and one fall: the N/P strength ratio, which
* moves over the corners, cancels between the carry's rising and falling lines.
* Run with the binary DAC (bench/dco_carry.sp, 2026-12-21): fn7 (n1 12, n2 49) reached its pin
* 1.7, -0.9 and 3.5 ps after fn0 at tt, ss and ff, against 64.8, 80.7 and 55.9 ps with one
* codebuf a bit. Segmented, through fdec: u7 reaches its pin +0.38 / -1.28 / +1.48 ps after f0
* on 128 -> 127 at tt / ss / ff (skew_u7_f0_ps, signoff sim of bench dco_carry, 2026-12-22).
* Devices rvt, as codebuf, 20 nm. The first stage's input (2 n1 fins, 4 for a u line, about
* 0.3 fF) is the load of fdec's flop output.
.subckt codedrv vdd vss in out n1=1 n2=1
* first stage: n1 fins, sized to n2 at a fan-out of about 4
Nan mid in vss vss nmos_rvt l=20n nfin={n1} delvtrand={mm*agauss(0,sigvt,1)}
Nap mid in vdd vdd pmos_rvt l=20n nfin={n1} delvtrand={mm*agauss(0,sigvt,1)}
* second stage: n2 fins, sized to the bit's switch fins at a fan-out of about 4
Nbn out mid vss vss nmos_rvt l=20n nfin={n2} delvtrand={mm*agauss(0,sigvt,1)}
Nbp out mid vdd vdd pmos_rvt l=20n nfin={n2} delvtrand={mm*agauss(0,sigvt,1)}
Cw_mid mid vss {cwire}
.ends codedrv
