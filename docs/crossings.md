# Crossings

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges allow (specification, before the corners count as closed; architecture section 5). Written by `make crossings` (scripts/crossings.py); every figure and verdict below is copied from what `signoff sim` printed for its run, with the run's command. **Schematic** simulations with estimated wire loads unless the Netlist column says otherwise; none is a sign-off.

Run from 2026-12-25 19:06 to 2026-12-25 19:11 UTC on commit f2018be, 28 cases, at most 2 at a time (`-j 1` each); wall time 4.7 min. Each run's folder is the `--out` of its command; signoff's whole output is in build/crossings/logs/CASE.log (not committed).

| Crossing | Corner | VDD | Temperature |
|---|---|---|---|
| slow-cold-high | ss | 1.32 V | -40 C |
| fast-hot-low | ff | 0.9 V | 85 C |
| fast-cold-low | ff | 0.9 V | -40 C |
| slow-hot-low | ss | 0.9 V | 85 C |

The corner sets the process (and at ss and ff the resistors', capacitors' and HBTs' wcs or bcs) from signoff/dactyl.limits.toml; `--at` sets the supply and temperature. VDDA and VDD apart: the column bench's dva = VDDA - VDD. Each bench also ran once at the typical corner as a reference.

## Summary

23 of 28 cases ran with every row met; 0 missed a row; 5 failed.

- FAILED rowdec-ss-1.32V-m40C: exit 1; run ss temp=-40.0 vdd=1.32 failed: ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    1.320000000000000e+00     v(q1)=0 v(qb1)=    1.320000000000000e+00     v(q2)=0 v(qb2)=    1.320000000000000e+00     v(q3)=0 v(qb3)=    1.3200000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-ss-1.32V-m40C/spec/rowdec/ss_temp_-40.0_vdd_1.32/run.log; row not measured: rowdec_all_addresses
- FAILED rowdec-ff-0.9V-85C: exit 1; run ff temp=85.0 vdd=0.9 failed: ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    9.000000000000000e-01     v(q1)=0 v(qb1)=    9.000000000000000e-01     v(q2)=0 v(qb2)=    9.000000000000000e-01     v(q3)=0 v(qb3)=    9.0000000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-ff-0.9V-85C/spec/rowdec/ff_temp_85.0_vdd_0.9/run.log; row not measured: rowdec_all_addresses
- FAILED rowdec-ff-0.9V-m40C: exit 1; run ff temp=-40.0 vdd=0.9 failed: ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    9.000000000000000e-01     v(q1)=0 v(qb1)=    9.000000000000000e-01     v(q2)=0 v(qb2)=    9.000000000000000e-01     v(q3)=0 v(qb3)=    9.0000000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-ff-0.9V-m40C/spec/rowdec/ff_temp_-40.0_vdd_0.9/run.log; row not measured: rowdec_all_addresses
- FAILED rowdec-ss-0.9V-85C: exit 1; run ss temp=85.0 vdd=0.9 failed: ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    9.000000000000000e-01     v(q1)=0 v(qb1)=    9.000000000000000e-01     v(q2)=0 v(qb2)=    9.000000000000000e-01     v(q3)=0 v(qb3)=    9.0000000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-ss-0.9V-85C/spec/rowdec/ss_temp_85.0_vdd_0.9/run.log; row not measured: rowdec_all_addresses
- FAILED rowdec-tt-1.2V-27C: exit 1; run tt temp=27.0 vdd=1.2 failed: ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    1.200000000000000e+00     v(q1)=0 v(qb1)=    1.200000000000000e+00     v(q2)=0 v(qb2)=    1.200000000000000e+00     v(q3)=0 v(qb3)=    1.2000000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-tt-1.2V-27C/spec/rowdec/tt_temp_27.0_vdd_1.2/run.log; row not measured: rowdec_all_addresses

## hold (signoff/dactyl.toml): bitcell: butterfly margin of the nominal cell (--samples 0 leaves out the 100-sample row hold_margin)

| Case | Figures, as printed | Rows, as printed | Exit | Outcome | Netlist | Started (UTC), wall | Command |
|---|---|---|---|---|---|---|---|
| slow-cold-high: ss, 1.32 V, -40 C | ss temp=-40.0 vdd=1.32: snm_mv=568.3, snm_q0_mv=568.3, snm_q1_mv=568.3 | (no row printed) | 0 | ran | schematic | 2026-12-25 19:11:09, 1 s | `signoff sim signoff/dactyl.toml hold --corner ss --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/crossings/hold-ss-1.32V-m40C` |
| fast-hot-low: ff, 0.9 V, 85 C | ff temp=85.0 vdd=0.9: snm_mv=343.42, snm_q0_mv=343.42, snm_q1_mv=343.42 | (no row printed) | 0 | ran | schematic | 2026-12-25 19:11:10, 1 s | `signoff sim signoff/dactyl.toml hold --corner ff --at vdd=0.9 --at temp=85 --samples 0 -j 1 --out build/crossings/hold-ff-0.9V-85C` |
| fast-cold-low: ff, 0.9 V, -40 C | ff temp=-40.0 vdd=0.9: snm_mv=385.57, snm_q0_mv=385.57, snm_q1_mv=385.57 | (no row printed) | 0 | ran | schematic | 2026-12-25 19:11:11, 1 s | `signoff sim signoff/dactyl.toml hold --corner ff --at vdd=0.9 --at temp=-40 --samples 0 -j 1 --out build/crossings/hold-ff-0.9V-m40C` |
| slow-hot-low: ss, 0.9 V, 85 C | ss temp=85.0 vdd=0.9: snm_mv=392.34, snm_q0_mv=392.34, snm_q1_mv=392.34 | (no row printed) | 0 | ran | schematic | 2026-12-25 19:11:12, 1 s | `signoff sim signoff/dactyl.toml hold --corner ss --at vdd=0.9 --at temp=85 --samples 0 -j 1 --out build/crossings/hold-ss-0.9V-85C` |
| typical (reference): tt, 1.2 V, 27 C | tt temp=27.0 vdd=1.2: snm_mv=480.19, snm_q0_mv=480.19, snm_q1_mv=480.19 | (no row printed) | 0 | ran | schematic | 2026-12-25 19:11:13, 1 s | `signoff sim signoff/dactyl.toml hold --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/crossings/hold-tt-1.2V-27C` |

## column (signoff/dactyl.toml): column slice: precharge, write driver, sense (one column)

| Case | Figures, as printed | Rows, as printed | Exit | Outcome | Netlist | Started (UTC), wall | Command |
|---|---|---|---|---|---|---|---|
| slow-cold-high: ss, 1.32 V, -40 C | ss temp=-40.0 vdd=1.32: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.1253, i_idle_vdd_na=4.0057, t_wwl_flip_ns=0.0881, t_rwl_q0_ns=0.3479, t_rwl_q1_ns=-0.1302, t_rwl_q_ns=0.3479 | row column_read, met on the schematic: 4 (at least 4) at ss temp=-40.0 vdd=1.32<br>row column_delay, met on the schematic: 0.3479 ns (at most 1.7) at ss temp=-40.0 vdd=1.32 | 0 | ran | schematic | 2026-12-25 19:08:53, 16 s | `signoff sim signoff/dactyl.toml column --corner ss --at vdd=1.32 --at temp=-40 -j 1 --out build/crossings/column-ss-1.32V-m40C` |
| slow-cold-high: ss, 1.32 V, -40 C, dva=0.05 V (VDDA - VDD) | ss dva=0.05 temp=-40.0 vdd=1.32: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.1591, i_idle_vdd_na=3.8841, t_wwl_flip_ns=0.0887, t_rwl_q0_ns=0.3344, t_rwl_q1_ns=-0.1326, t_rwl_q_ns=0.3344 | row column_read, met on the schematic: 4 (at least 4) at ss dva=0.05 temp=-40.0 vdd=1.32<br>row column_delay, met on the schematic: 0.3344 ns (at most 1.7) at ss dva=0.05 temp=-40.0 vdd=1.32 | 0 | ran | schematic | 2026-12-25 19:09:10, 18 s | `signoff sim signoff/dactyl.toml column --corner ss --at vdd=1.32 --at temp=-40 --at dva=0.05 -j 1 --out build/crossings/column-ss-1.32V-m40C-dva+0.05` |
| slow-cold-high: ss, 1.32 V, -40 C, dva=-0.05 V (VDDA - VDD) | ss dva=-0.05 temp=-40.0 vdd=1.32: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.0983, i_idle_vdd_na=3.9498, t_wwl_flip_ns=0.0877, t_rwl_q0_ns=0.3646, t_rwl_q1_ns=-0.1274, t_rwl_q_ns=0.3646 | row column_read, met on the schematic: 4 (at least 4) at ss dva=-0.05 temp=-40.0 vdd=1.32<br>row column_delay, met on the schematic: 0.3646 ns (at most 1.7) at ss dva=-0.05 temp=-40.0 vdd=1.32 | 0 | ran | schematic | 2026-12-25 19:09:28, 17 s | `signoff sim signoff/dactyl.toml column --corner ss --at vdd=1.32 --at temp=-40 --at dva=-0.05 -j 1 --out build/crossings/column-ss-1.32V-m40C-dva-0.05` |
| fast-hot-low: ff, 0.9 V, 85 C | ff temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=28.817, i_idle_vdd_na=277.52, t_wwl_flip_ns=0.1333, t_rwl_q0_ns=0.5491, t_rwl_q1_ns=-0.1874, t_rwl_q_ns=0.5491 | row column_read, met on the schematic: 4 (at least 4) at ff temp=85.0 vdd=0.9<br>row column_delay, met on the schematic: 0.5491 ns (at most 1.7) at ff temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 19:09:32, 19 s | `signoff sim signoff/dactyl.toml column --corner ff --at vdd=0.9 --at temp=85 -j 1 --out build/crossings/column-ff-0.9V-85C` |
| fast-hot-low: ff, 0.9 V, 85 C, dva=0.05 V (VDDA - VDD) | ff dva=0.05 temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=29.758, i_idle_vdd_na=277.52, t_wwl_flip_ns=0.1344, t_rwl_q0_ns=0.5153, t_rwl_q1_ns=-0.1922, t_rwl_q_ns=0.5153 | row column_read, met on the schematic: 4 (at least 4) at ff dva=0.05 temp=85.0 vdd=0.9<br>row column_delay, met on the schematic: 0.5153 ns (at most 1.7) at ff dva=0.05 temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 19:09:45, 20 s | `signoff sim signoff/dactyl.toml column --corner ff --at vdd=0.9 --at temp=85 --at dva=0.05 -j 1 --out build/crossings/column-ff-0.9V-85C-dva+0.05` |
| fast-hot-low: ff, 0.9 V, 85 C, dva=-0.05 V (VDDA - VDD) | ff dva=-0.05 temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=27.902, i_idle_vdd_na=277.52, t_wwl_flip_ns=0.1329, t_rwl_q0_ns=0.593, t_rwl_q1_ns=-0.1814, t_rwl_q_ns=0.593 | row column_read, met on the schematic: 4 (at least 4) at ff dva=-0.05 temp=85.0 vdd=0.9<br>row column_delay, met on the schematic: 0.593 ns (at most 1.7) at ff dva=-0.05 temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 19:09:51, 21 s | `signoff sim signoff/dactyl.toml column --corner ff --at vdd=0.9 --at temp=85 --at dva=-0.05 -j 1 --out build/crossings/column-ff-0.9V-85C-dva-0.05` |
| fast-cold-low: ff, 0.9 V, -40 C | ff temp=-40.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.2503, i_idle_vdd_na=10.421, t_wwl_flip_ns=0.1416, t_rwl_q0_ns=0.6238, t_rwl_q1_ns=-0.213, t_rwl_q_ns=0.6238 | row column_read, met on the schematic: 4 (at least 4) at ff temp=-40.0 vdd=0.9<br>row column_delay, met on the schematic: 0.6238 ns (at most 1.7) at ff temp=-40.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 19:10:05, 21 s | `signoff sim signoff/dactyl.toml column --corner ff --at vdd=0.9 --at temp=-40 -j 1 --out build/crossings/column-ff-0.9V-m40C` |
| fast-cold-low: ff, 0.9 V, -40 C, dva=0.05 V (VDDA - VDD) | ff dva=0.05 temp=-40.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.3091, i_idle_vdd_na=10.179, t_wwl_flip_ns=0.1432, t_rwl_q0_ns=0.5771, t_rwl_q1_ns=-0.2202, t_rwl_q_ns=0.5771 | row column_read, met on the schematic: 4 (at least 4) at ff dva=0.05 temp=-40.0 vdd=0.9<br>row column_delay, met on the schematic: 0.5771 ns (at most 1.7) at ff dva=0.05 temp=-40.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 19:10:12, 21 s | `signoff sim signoff/dactyl.toml column --corner ff --at vdd=0.9 --at temp=-40 --at dva=0.05 -j 1 --out build/crossings/column-ff-0.9V-m40C-dva+0.05` |
| fast-cold-low: ff, 0.9 V, -40 C, dva=-0.05 V (VDDA - VDD) | ff dva=-0.05 temp=-40.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.2043, i_idle_vdd_na=10.187, t_wwl_flip_ns=0.1417, t_rwl_q0_ns=0.6897, t_rwl_q1_ns=-0.2035, t_rwl_q_ns=0.6897 | row column_read, met on the schematic: 4 (at least 4) at ff dva=-0.05 temp=-40.0 vdd=0.9<br>row column_delay, met on the schematic: 0.6897 ns (at most 1.7) at ff dva=-0.05 temp=-40.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 19:10:26, 20 s | `signoff sim signoff/dactyl.toml column --corner ff --at vdd=0.9 --at temp=-40 --at dva=-0.05 -j 1 --out build/crossings/column-ff-0.9V-m40C-dva-0.05` |
| slow-hot-low: ss, 0.9 V, 85 C | ss temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.3805, i_idle_vdd_na=11.966, t_wwl_flip_ns=0.2607, t_rwl_q0_ns=1.0727, t_rwl_q1_ns=-0.3331, t_rwl_q_ns=1.0727 | row column_read, met on the schematic: 4 (at least 4) at ss temp=85.0 vdd=0.9<br>row column_delay, met on the schematic: 1.0727 ns (at most 1.7) at ss temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 19:10:33, 18 s | `signoff sim signoff/dactyl.toml column --corner ss --at vdd=0.9 --at temp=85 -j 1 --out build/crossings/column-ss-0.9V-85C` |
| slow-hot-low: ss, 0.9 V, 85 C, dva=0.05 V (VDDA - VDD) | ss dva=0.05 temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.4006, i_idle_vdd_na=11.83, t_wwl_flip_ns=0.2606, t_rwl_q0_ns=0.9856, t_rwl_q1_ns=-0.3517, t_rwl_q_ns=0.9856 | row column_read, met on the schematic: 4 (at least 4) at ss dva=0.05 temp=85.0 vdd=0.9<br>row column_delay, met on the schematic: 0.9856 ns (at most 1.7) at ss dva=0.05 temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 19:10:46, 18 s | `signoff sim signoff/dactyl.toml column --corner ss --at vdd=0.9 --at temp=85 --at dva=0.05 -j 1 --out build/crossings/column-ss-0.9V-85C-dva+0.05` |
| slow-hot-low: ss, 0.9 V, 85 C, dva=-0.05 V (VDDA - VDD) | ss dva=-0.05 temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.3625, i_idle_vdd_na=12.015, t_wwl_flip_ns=0.2632, t_rwl_q0_ns=1.1957, t_rwl_q1_ns=-0.3074, t_rwl_q_ns=1.1957 | row column_read, met on the schematic: 4 (at least 4) at ss dva=-0.05 temp=85.0 vdd=0.9<br>row column_delay, met on the schematic: 1.1957 ns (at most 1.7) at ss dva=-0.05 temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 19:10:51, 18 s | `signoff sim signoff/dactyl.toml column --corner ss --at vdd=0.9 --at temp=85 --at dva=-0.05 -j 1 --out build/crossings/column-ss-0.9V-85C-dva-0.05` |
| typical (reference): tt, 1.2 V, 27 C | tt temp=27.0 vdd=1.2: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.73, i_idle_vdd_na=31.779, t_wwl_flip_ns=0.0915, t_rwl_q0_ns=0.3586, t_rwl_q1_ns=-0.1323, t_rwl_q_ns=0.3586 | row column_read, met on the schematic: 4 (at least 4) at tt temp=27.0 vdd=1.2<br>row column_delay, met on the schematic: 0.3586 ns (at most 1.7) at tt temp=27.0 vdd=1.2 | 0 | ran | schematic | 2026-12-25 19:11:04, 14 s | `signoff sim signoff/dactyl.toml column --corner tt --at vdd=1.2 --at temp=27 -j 1 --out build/crossings/column-tt-1.2V-27C` |

## rowdec (signoff/dactyl.toml): row decoder with its dummy row, alone with its loads

| Case | Figures, as printed | Rows, as printed | Exit | Outcome | Netlist | Started (UTC), wall | Command |
|---|---|---|---|---|---|---|---|
| slow-cold-high: ss, 1.32 V, -40 C | ss temp=-40.0 vdd=1.32: ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    1.320000000000000e+00     v(q1)=0 v(qb1)=    1.320000000000000e+00     v(q2)=0 v(qb2)=    1.320000000000000e+00     v(q3)=0 v(qb3)=    1.3200000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-ss-1.32V-m40C/spec/rowdec/ss_temp_-40.0_vdd_1.32/run.log | row rowdec_all_addresses, not measured: 1 of 1 runs gave no value: at ss temp=-40.0 vdd=1.32, ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    1.320000000000000e+00     v(q1)=0 v(qb1)=    1.320000000000000e+00     v(q2)=0 v(qb2)=    1.320000000000000e+00     v(q3)=0 v(qb3)=    1.3200000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-ss-1.32V-m40C/spec/rowdec/ss_temp_-40.0_vdd_1.32/run.log | 1 | FAILED, see Summary | schematic | 2026-12-25 19:08:38, 3 s | `signoff sim signoff/dactyl.toml rowdec --corner ss --at vdd=1.32 --at temp=-40 -j 1 --out build/crossings/rowdec-ss-1.32V-m40C` |
| fast-hot-low: ff, 0.9 V, 85 C | ff temp=85.0 vdd=0.9: ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    9.000000000000000e-01     v(q1)=0 v(qb1)=    9.000000000000000e-01     v(q2)=0 v(qb2)=    9.000000000000000e-01     v(q3)=0 v(qb3)=    9.0000000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-ff-0.9V-85C/spec/rowdec/ff_temp_85.0_vdd_0.9/run.log | row rowdec_all_addresses, not measured: 1 of 1 runs gave no value: at ff temp=85.0 vdd=0.9, ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    9.000000000000000e-01     v(q1)=0 v(qb1)=    9.000000000000000e-01     v(q2)=0 v(qb2)=    9.000000000000000e-01     v(q3)=0 v(qb3)=    9.0000000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-ff-0.9V-85C/spec/rowdec/ff_temp_85.0_vdd_0.9/run.log | 1 | FAILED, see Summary | schematic | 2026-12-25 19:08:42, 3 s | `signoff sim signoff/dactyl.toml rowdec --corner ff --at vdd=0.9 --at temp=85 -j 1 --out build/crossings/rowdec-ff-0.9V-85C` |
| fast-cold-low: ff, 0.9 V, -40 C | ff temp=-40.0 vdd=0.9: ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    9.000000000000000e-01     v(q1)=0 v(qb1)=    9.000000000000000e-01     v(q2)=0 v(qb2)=    9.000000000000000e-01     v(q3)=0 v(qb3)=    9.0000000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-ff-0.9V-m40C/spec/rowdec/ff_temp_-40.0_vdd_0.9/run.log | row rowdec_all_addresses, not measured: 1 of 1 runs gave no value: at ff temp=-40.0 vdd=0.9, ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    9.000000000000000e-01     v(q1)=0 v(qb1)=    9.000000000000000e-01     v(q2)=0 v(qb2)=    9.000000000000000e-01     v(q3)=0 v(qb3)=    9.0000000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-ff-0.9V-m40C/spec/rowdec/ff_temp_-40.0_vdd_0.9/run.log | 1 | FAILED, see Summary | schematic | 2026-12-25 19:08:44, 3 s | `signoff sim signoff/dactyl.toml rowdec --corner ff --at vdd=0.9 --at temp=-40 -j 1 --out build/crossings/rowdec-ff-0.9V-m40C` |
| slow-hot-low: ss, 0.9 V, 85 C | ss temp=85.0 vdd=0.9: ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    9.000000000000000e-01     v(q1)=0 v(qb1)=    9.000000000000000e-01     v(q2)=0 v(qb2)=    9.000000000000000e-01     v(q3)=0 v(qb3)=    9.0000000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-ss-0.9V-85C/spec/rowdec/ss_temp_85.0_vdd_0.9/run.log | row rowdec_all_addresses, not measured: 1 of 1 runs gave no value: at ss temp=85.0 vdd=0.9, ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    9.000000000000000e-01     v(q1)=0 v(qb1)=    9.000000000000000e-01     v(q2)=0 v(qb2)=    9.000000000000000e-01     v(q3)=0 v(qb3)=    9.0000000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-ss-0.9V-85C/spec/rowdec/ss_temp_85.0_vdd_0.9/run.log | 1 | FAILED, see Summary | schematic | 2026-12-25 19:08:47, 3 s | `signoff sim signoff/dactyl.toml rowdec --corner ss --at vdd=0.9 --at temp=85 -j 1 --out build/crossings/rowdec-ss-0.9V-85C` |
| typical (reference): tt, 1.2 V, 27 C | tt temp=27.0 vdd=1.2: ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    1.200000000000000e+00     v(q1)=0 v(qb1)=    1.200000000000000e+00     v(q2)=0 v(qb2)=    1.200000000000000e+00     v(q3)=0 v(qb3)=    1.2000000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-tt-1.2V-27C/spec/rowdec/tt_temp_27.0_vdd_1.2/run.log | row rowdec_all_addresses, not measured: 1 of 1 runs gave no value: at tt temp=27.0 vdd=1.2, ngspice: Error: Error: .ic syntax error.: .ic v(q0)=0 v(qb0)=    1.200000000000000e+00     v(q1)=0 v(qb1)=    1.200000000000000e+00     v(q2)=0 v(qb2)=    1.200000000000000e+00     v(q3)=0 v(qb3)=    1.2000000, Simulation interrupted due to error! and 5 more; see build/crossings/rowdec-tt-1.2V-27C/spec/rowdec/tt_temp_27.0_vdd_1.2/run.log | 1 | FAILED, see Summary | schematic | 2026-12-25 19:08:50, 3 s | `signoff sim signoff/dactyl.toml rowdec --corner tt --at vdd=1.2 --at temp=27 -j 1 --out build/crossings/rowdec-tt-1.2V-27C` |

## access (signoff/dactyl.toml): whole macro with the control logic (3 cycles)

| Case | Figures, as printed | Rows, as printed | Exit | Outcome | Netlist | Started (UTC), wall | Command |
|---|---|---|---|---|---|---|---|
| slow-cold-high: ss, 1.32 V, -40 C | ss temp=-40.0 vdd=1.32: t_access_ns=0.81634, t_access0_ns=0.81634, t_access1_ns=0.33162 | row access, met on the schematic: 0.81634 ns (at most 6) at ss temp=-40.0 vdd=1.32 | 0 | ran | schematic | 2026-12-25 19:06:37, 53 s | `signoff sim signoff/dactyl.toml access --corner ss --at vdd=1.32 --at temp=-40 -j 1 --out build/crossings/access-ss-1.32V-m40C` |
| fast-hot-low: ff, 0.9 V, 85 C | ff temp=85.0 vdd=0.9: t_access_ns=1.2691, t_access0_ns=1.2691, t_access1_ns=0.51836 | row access, met on the schematic: 1.26912 ns (at most 6) at ff temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 19:06:37, 61 s | `signoff sim signoff/dactyl.toml access --corner ff --at vdd=0.9 --at temp=85 -j 1 --out build/crossings/access-ff-0.9V-85C` |
| fast-cold-low: ff, 0.9 V, -40 C | ff temp=-40.0 vdd=0.9: t_access_ns=1.4146, t_access0_ns=1.4146, t_access1_ns=0.57788 | row access, met on the schematic: 1.41456 ns (at most 6) at ff temp=-40.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 19:07:30, 65 s | `signoff sim signoff/dactyl.toml access --corner ff --at vdd=0.9 --at temp=-40 -j 1 --out build/crossings/access-ff-0.9V-m40C` |
| slow-hot-low: ss, 0.9 V, 85 C | ss temp=85.0 vdd=0.9: t_access_ns=2.3614, t_access0_ns=2.3614, t_access1_ns=0.96257 | row access, met on the schematic: 2.36138 ns (at most 6) at ss temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 19:07:38, 60 s | `signoff sim signoff/dactyl.toml access --corner ss --at vdd=0.9 --at temp=85 -j 1 --out build/crossings/access-ss-0.9V-85C` |
| typical (reference): tt, 1.2 V, 27 C | tt temp=27.0 vdd=1.2: t_access_ns=0.85913, t_access0_ns=0.85913, t_access1_ns=0.34717 | row access, met on the schematic: 0.859125 ns (at most 6) at tt temp=27.0 vdd=1.2 | 0 | ran | schematic | 2026-12-25 19:08:35, 57 s | `signoff sim signoff/dactyl.toml access --corner tt --at vdd=1.2 --at temp=27 -j 1 --out build/crossings/access-tt-1.2V-27C` |

## Not in this run

- write (signoff/dactyl.toml): a cell written through the write driver: bench not in this branch yet
- ordering (signoff/dactyl.toml): the decoder's orderings: bench not in this branch yet
- array_leak (signoff/dactyl_array.toml): the drawn array's leakage, and the estimated wire loads against the extracted array's: the array is not drawn yet (signoff/pending: drawn_array)
