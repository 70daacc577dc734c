# Model cases C1 and R2 at every corner

Generated; do not edit. Command: `make model-cases MC_FROM=/tmp/h4/from (tt, ss; ff: its header was not in MC_FROM, so that corner failed, then tclsh scripts/model_cases.tcl run ff build/model-cases/ff 'r2_16 r2_24' for the two R2 runs alone, for lack of time)` (scripts/model_cases.tcl),
on commit d00ad59 (uncommitted changes: Makefile model/model_cosim.sv scripts/model.tcl scripts/model_meas.tcl tests/model/Makefile tests/model/test_meas.tcl scripts/model_cases.tcl tests/cases/model_cases_band.txt tests/cases/model_cases_garbled.txt tests/cases/model_cases_good.txt tests/cases/model_cases_short.txt tests/cases/model_rb_empty.txt tests/cases/model_rb_garbled.txt tests/cases/model_rb_good.txt tests/cases/model_rb_kind.txt tests/cases/model_rb_nan.txt tests/cases/model_rb_nog.txt tests/cases/model_rb_order.txt tests/cases/model_rb_wide.txt tests/logic/tb_check.svh tests/model/tb_model_cosim.sv tests/model/test_readback.tcl tests/test_model_cases.tcl), finished 2026-12-21 03:55 UTC.

All figures come from the model (bench/model.sp: Verilog-A DCO, Verilator loop core, the
logic under Icarus through d_cosim), fitted at each corner to its own transistor runs (model
bench characterisation from that corner's signoff header and cells). Runs and figures are
described in the header of scripts/model_cases.tcl. C1: cold start at FCW 20.3125 with the
DCO started K/8 of a reference period late, then a relock to 21.328125 with the divided clock
stepped K/8 of a period just before the write; e_acq is the time error when ACQUIRE starts.
R2: cold starts at FCW 16.0 and 24.0. Limits: cold start 4 us, relock 1 us, no cal_fail or
band_fail, the lock held, peak error over the last 256 reference cycles at most 10 ps (the
model bench's in-lock bound). One ngspice process a run, two at once, fixed inputs.

## tt

Model bench at tt (signoff sim, the source of the header and cells): no record of it (bench.rc missing in /tmp/h4/tree/build/model-cases/tt).
Characterisation 7.5 CPU minutes; the corner's wall time 37.3 minutes.

| run | FCW | phase | cold us | relock us | e_acq cold/relock ps | cal_fail | band_fail | lost | band (law) | peak ps | g end / right | CPU min | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c1_p0 | 20.3125 | 0/8 | 2.628 | 0.716 | -1145.1 / 306.9 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.69 | 1.00787 / 1.00401 | 3.13 | met |
| c1_p1 | 20.3125 | 1/8 | 2.628 | 0.712 | -641.0 / 151.8 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.57 | 1.00653 / 1.00401 | 3.30 | met |
| c1_p2 | 20.3125 | 2/8 | 2.628 | 0.800 | -136.9 / 802.3 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.52 | 1.00867 / 1.00401 | 3.60 | met |
| c1_p3 | 20.3125 | 3/8 | 2.628 | 0.804 | 214.2 / 1209.0 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.44 | 1.00598 / 1.00401 | 3.67 | met |
| c1_p4 | 20.3125 | 4/8 | 2.628 | 0.832 | 704.4 / 1301.1 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.15 | 1.00720 / 1.00401 | 3.27 | met |
| c1_p5 | 20.3125 | 5/8 | 2.632 | 0.784 | 1317.8 / -1471.3 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.73 | 1.00714 / 1.00401 | 3.23 | met |
| c1_p6 | 20.3125 | 6/8 | 2.628 | 0.716 | 1745.0 / -611.4 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.59 | 1.00665 / 1.00401 | 3.81 | met |
| c1_p7 | 20.3125 | 7/8 | 2.628 | 0.776 | -1648.9 / -956.8 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.28 | 1.00726 / 1.00401 | 3.82 | met |
| r2_16 | 16.0 | - | 3.100 | - | -1331.6 / - | 0 | 0 | 0 | 36 (36) | 0.84 | 1.01123 / 1.00401 | 3.56 | met |
| r2_24 | 24.0 | - | 3.100 | - | 209.0 / - | 0 | 0 | 0 | 52 (52) | 1.91 | 1.00903 / 1.00401 | 3.88 | met |

## ss

Model bench at ss (signoff sim, the source of the header and cells): no record of it (bench.rc missing in /tmp/h4/tree/build/model-cases/ss).
Characterisation 7.9 CPU minutes; the corner's wall time 31.2 minutes.

| run | FCW | phase | cold us | relock us | e_acq cold/relock ps | cal_fail | band_fail | lost | band (law) | peak ps | g end / right | CPU min | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c1_p0 | 20.3125 | 0/8 | 2.628 | 0.712 | 1741.6 / -1302.1 | 0 | 0 | 0 | 60 (60) -> 61 (61) | 2.10 | 1.01086 / 1.01035 | 3.08 | met |
| c1_p1 | 20.3125 | 1/8 | 2.628 | 0.712 | -1589.4 / -962.9 | 0 | 0 | 0 | 60 (60) -> 61 (61) | 2.48 | 1.01093 / 1.01035 | 3.21 | met |
| c1_p2 | 20.3125 | 2/8 | 2.628 | 0.744 | -1019.7 / -998.8 | 0 | 0 | 0 | 60 (60) -> 61 (61) | 2.35 | 1.00897 / 1.01035 | 3.62 | met |
| c1_p3 | 20.3125 | 3/8 | 2.628 | 0.652 | -572.9 / 50.0 | 0 | 0 | 0 | 60 (60) -> 61 (61) | 2.18 | 1.01038 / 1.01035 | 3.71 | met |
| c1_p4 | 20.3125 | 4/8 | 2.628 | 0.648 | -66.7 / 143.6 | 0 | 0 | 0 | 60 (60) -> 61 (61) | 2.39 | 1.01166 / 1.01035 | 3.11 | met |
| c1_p5 | 20.3125 | 5/8 | 2.628 | 0.756 | 348.8 / 850.5 | 0 | 0 | 0 | 60 (60) -> 61 (61) | 2.34 | 1.01062 / 1.01035 | 3.12 | met |
| c1_p6 | 20.3125 | 6/8 | 2.628 | 0.752 | 774.3 / 881.4 | 0 | 0 | 0 | 60 (60) -> 61 (61) | 2.52 | 1.00977 / 1.01035 | 2.99 | met |
| c1_p7 | 20.3125 | 7/8 | 2.628 | 0.772 | 1258.3 / 1713.0 | 0 | 0 | 0 | 60 (60) -> 61 (61) | 2.31 | 1.01166 / 1.01035 | 3.00 | met |
| r2_16 | 16.0 | - | 3.204 | - | -1398.5 / - | 0 | 0 | 0 | 54 (54) | 0.94 | 1.01227 / 1.01035 | 2.72 | met |
| r2_24 | 24.0 | - | - | - | - / - | 0 | 1 | 0 | 63 (63) | 2014.74 (before lock) | 1.00000 / 1.01035 | 3.08 | **MISS**: no cold-start lock; band_fail; peak error 2014.74 ps > 10.0 ps; peak window not all after the lock flag |

## ff

Model bench at ff (signoff sim, the source of the header and cells): no record of it (bench.rc missing in /tmp/h4/tree/build/model-cases/ff).
Characterisation 8.8 CPU minutes; the corner's wall time 10.0 minutes.

| run | FCW | phase | cold us | relock us | e_acq cold/relock ps | cal_fail | band_fail | lost | band (law) | peak ps | g end / right | CPU min | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c1_p0 | | | | | | | | | | | | | **NOT RUN**: left out of this run (time) |
| c1_p1 | | | | | | | | | | | | | **NOT RUN**: left out of this run (time) |
| c1_p2 | | | | | | | | | | | | | **NOT RUN**: left out of this run (time) |
| c1_p3 | | | | | | | | | | | | | **NOT RUN**: left out of this run (time) |
| c1_p4 | | | | | | | | | | | | | **NOT RUN**: left out of this run (time) |
| c1_p5 | | | | | | | | | | | | | **NOT RUN**: left out of this run (time) |
| c1_p6 | | | | | | | | | | | | | **NOT RUN**: left out of this run (time) |
| c1_p7 | | | | | | | | | | | | | **NOT RUN**: left out of this run (time) |
| r2_16 | 16.0 | - | 3.228 | - | 930.5 / - | 0 | 0 | 0 | 1 (1) | 2.96 | 1.00909 / 1.00300 | 2.68 | met |
| r2_24 | 24.0 | - | 3.140 | - | 1509.5 / - | 0 | 0 | 0 | 29 (29) | 1.16 | 1.00952 / 1.00300 | 2.96 | met |

## Failures

- miss, ss r2_24: no cold-start lock; band_fail; peak error 2014.74 ps > 10.0 ps; peak window not all after the lock flag
- not run, ff c1_p0
- not run, ff c1_p1
- not run, ff c1_p2
- not run, ff c1_p3
- not run, ff c1_p4
- not run, ff c1_p5
- not run, ff c1_p6
- not run, ff c1_p7

Runs: 22, 72.6 CPU minutes in the case runs (3.30 a run).
