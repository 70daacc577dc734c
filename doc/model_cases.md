# Model cases C1, R2, R24 and R25 at every corner

Generated; do not edit. Command: `make model-cases` (scripts/model_cases.tcl),
on commit 66735fe (uncommitted changes: doc/model_cases.md rtl/rufel_seq.sv scripts/model.tcl scripts/model_cases.tcl tests/test_model_cases.tcl tests/cases/model_cases_r2425.txt), finished 2026-12-21 23:12 UTC.

All figures come from the model (bench/model.sp: Verilog-A DCO, Verilator loop core, the
logic under Icarus through d_cosim), fitted at each corner to its own transistor runs (model
bench characterisation from that corner's signoff header and cells). Runs and figures are
described in the header of scripts/model_cases.tcl. C1: cold start at FCW 20.3125 with the
DCO started K/8 of a reference period late, then a relock to 21.328125 with the divided clock
stepped K/8 of a period just before the write; e_acq is the time error when ACQUIRE starts.
R2: cold starts at FCW 16.0 and 24.0. R24: cold starts at the integer channels nearest to
the two edges of their band's fine range by the fitted law (phase: the law's fine code);
g at the lock flag within 1 % of the right g. R25: relocks of about +-5 % from integer and
fractional channels at both ends of the range, each from a preset lock as the model
bench's relock row runs them (its CPU includes its alignment run). Limits: cold start 4 us,
relock 1 us, no cal_fail or band_fail, the lock held, peak error over the last 256
reference cycles (R25: those after its lock flag, 32 or more) at most 10 ps (the model
bench's in-lock bound). One ngspice
process a run, two at once, fixed inputs.

## tt

Model bench at tt (signoff sim, the source of the header and cells): exit 1, cold_lock_us 3.268, relock_us 0.776, spur_dbc -54.03, bandwidth_mhz 3.940; rows not met: jitter (not measured), jitter_stretch (not measured).
Characterisation 5.7 CPU minutes; the corner's wall time 26.5 minutes.

| run | FCW | phase | cold us | relock us | e_acq cold/relock ps | cal_fail | band_fail | lost | band (law) | peak ps | g (lock) end / right | CPU min | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c1_p0 | 20.3125 | 0/8 | 2.628 | 0.712 | -1104.8 / 28.0 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.83 | 1.00897 / 1.00401 | 2.84 | met |
| c1_p1 | 20.3125 | 1/8 | 2.628 | 0.712 | -599.2 / -89.3 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.75 | 1.00873 / 1.00401 | 2.97 | met |
| c1_p2 | 20.3125 | 2/8 | 2.628 | 0.712 | -94.7 / -30.9 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.79 | 1.00897 / 1.00401 | 2.99 | met |
| c1_p3 | 20.3125 | 3/8 | 2.628 | 0.712 | 254.4 / 54.0 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.81 | 1.00909 / 1.00401 | 3.00 | met |
| c1_p4 | 20.3125 | 4/8 | 2.628 | 0.712 | 746.1 / -16.7 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.77 | 1.00922 / 1.00401 | 2.94 | met |
| c1_p5 | 20.3125 | 5/8 | 2.628 | 0.712 | 1295.6 / -59.6 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.67 | 1.00946 / 1.00401 | 2.87 | met |
| c1_p6 | 20.3125 | 6/8 | 2.628 | 0.720 | 1786.9 / -46.4 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.73 | 1.00958 / 1.00401 | 2.92 | met |
| c1_p7 | 20.3125 | 7/8 | 2.628 | 0.712 | -1608.4 / 18.7 | 0 | 0 | 0 | 46 (46) -> 48 (48) | 2.70 | 1.00989 / 1.00401 | 2.94 | met |
| r2_16 | 16.0 | - | 3.268 | - | -1311.1 / - | 0 | 0 | 0 | 36 (36) | 1.45 | 1.01160 / 1.00401 | 2.36 | met |
| r2_24 | 24.0 | - | 3.076 | - | 321.6 / - | 0 | 0 | 0 | 52 (52) | 2.64 | 1.00732 / 1.00401 | 2.99 | met |
| r24_top | 19.0 | f96 | 3.140 | - | 847.5 / - | 0 | 0 | 0 | 43 (43) | 1.76 | (1.00940) 1.00940 / 1.00401 | 2.69 | met |
| r24_bot | 24.0 | f198 | 3.076 | - | 321.6 / - | 0 | 0 | 0 | 52 (52) | 2.64 | (1.00732) 1.00732 / 1.00401 | 2.80 | met |
| r25_lo_iu | 16.0 -> 16.8125 | - | - | 0.712 | - / 92.1 | 0 | 0 | 0 | 36 (36) -> 38 (38) | 3.76 | 1.00714 / 1.00401 | 0.86 | met |
| r25_lo_fu | 16.25 -> 17.0625 | - | - | 0.776 | - / 346.2 | 0 | 0 | 0 | 37 (37) -> 39 (39) | 3.02 | 1.00775 / 1.00401 | 1.01 | met |
| r25_lo_id | 17.0 -> 16.1875 | - | - | 0.776 | - / 400.8 | 0 | 0 | 0 | 39 (39) -> 36 (36) | 3.06 | 1.01257 / 1.00401 | 1.05 | met |
| r25_lo_fd | 16.875 -> 16.03125 | - | - | 0.776 | - / 312.2 | 0 | 0 | 0 | 38 (38) -> 36 (36) | 3.16 | 1.00958 / 1.00401 | 1.14 | met |
| r25_hi_id | 24.0 -> 22.8125 | - | - | 0.712 | - / -13.7 | 0 | 0 | 0 | 52 (52) -> 50 (50) | 2.97 | 1.00861 / 1.00401 | 1.26 | met |
| r25_hi_fd | 23.75 -> 22.5625 | - | - | 0.720 | - / 127.3 | 0 | 0 | 0 | 51 (51) -> 50 (50) | 2.84 | 1.00903 / 1.00401 | 1.24 | met |
| r25_hi_iu | 23.0 -> 24.0 | - | - | 0.712 | - / 8.9 | 0 | 0 | 0 | 50 (50) -> 52 (52) | 2.70 | 1.00403 / 1.00401 | 1.27 | met |
| r25_hi_fu | 22.8125 -> 23.953125 | - | - | 0.776 | - / 53.7 | 0 | 0 | 0 | 50 (50) -> 51 (51) | 2.63 | 1.00616 / 1.00401 | 1.37 | met |

## Failures

None: every run met its limits.

Runs: 20, 43.5 CPU minutes in the case runs (2.18 a run).
