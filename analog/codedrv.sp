* codedrv: the driver of one DCO fine-code bit, an inverter pair sized to the bit's own load so
* that every fine bit reaches the DAC after the same delay (review R13: a carry such as
* 128 -> 127 must switch all bits together, or the code passes through 255 or 0 on its way).
* out = in, like codebuf, whose place it takes on fn0..fn7.
*
* Load of fine bit k (analog/dco.sp): 3 stages x 2^k unit switches of one NMOS fin, plus the
* net's own {cwire} (about 5 fin gates). Each stage of the pair works at a fan-out of about 4
* (load fins over the next stage's N + P input fins), so every bit's delay is two FO4 stages:
*   bit     load (fin gates)   n2 (fins, N = P)   n1        fan-out 2 / fan-out 1
*   fn7     384 + 5             49                 12        3.9 / 4.1
*   fn6     192 + 5             25                  6        3.9 / 4.2
*   fn5      96 + 5             13                  3        3.9 / 4.3
*   fn4      48 + 5              7                  2        3.8 / 3.5
*   fn3      24 + 5              4                  1        3.6 / 4.0
*   fn2      12 + 5              2                  1        4.2 / 2.0
*   fn1       6 + 5              1                  1        5.5 / 1.0
*   fn0       3 + 5              1                  1        4.0 / 1.0
* The three lowest bits run faster (fan-out 1 or 2 in their first stage): 7 codes of weight, so
* a lead of 5 ps moves the edge about 7 x 5 ps x 3e-4 (Hz a code over f at ss) = 0.01 ps
* (estimate, not run bit by bit).
* A rising bit goes through a falling first stage and a rising second one, a falling bit the
* other way round, so each path holds one rise and one fall: the N/P strength ratio, which
* moves over the corners, cancels between the carry's rising and falling bits.
* Run (bench/dco_carry.sp, drv = 1 against drv = 0, 2026-12-21): fn7 reaches its pin 1.7, -0.9
* and 3.5 ps after fn0 at tt, ss and ff, against 64.8, 80.7 and 55.9 ps with one codebuf a bit.
* Devices rvt, as codebuf, 20 nm. The first stage's input (2 n1 fins, up to 24 for fn7, about
* 1.5 fF) is the logic's load on that bit: the logic's output cell must be sized to it.
.subckt codedrv vdd vss in out n1=1 n2=1
* first stage: n1 fins, sized to n2 at a fan-out of about 4
Nan mid in vss vss nmos_rvt l=20n nfin={n1} delvtrand={mm*agauss(0,sigvt,1)}
Nap mid in vdd vdd pmos_rvt l=20n nfin={n1} delvtrand={mm*agauss(0,sigvt,1)}
* second stage: n2 fins, sized to the bit's switch fins at a fan-out of about 4
Nbn out mid vss vss nmos_rvt l=20n nfin={n2} delvtrand={mm*agauss(0,sigvt,1)}
Nbp out mid vdd vdd pmos_rvt l=20n nfin={n2} delvtrand={mm*agauss(0,sigvt,1)}
Cw_mid mid vss {cwire}
.ends codedrv
