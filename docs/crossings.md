# Crossings

Each block's shortest bench, run once outside CI at the crossings that the specification's ranges allow (specification, before the corners count as closed; architecture section 5). Written by `make crossings` (scripts/crossings.py); every figure and verdict below is copied from what `signoff sim` printed for its run, with the run's command. **Schematic** simulations with estimated wire loads unless the Netlist column says otherwise; none is a sign-off.

Run from 2026-12-25 20:05 to 2026-12-25 20:21 UTC on commit 955254d, 43 cases, at most 2 at a time (`-j 1` each); wall time 16.8 min. Each run's folder is the `--out` of its command; signoff's whole output is in build/crossings/logs/CASE.log (not committed).

| Crossing | Corner | VDD | Temperature |
|---|---|---|---|
| slow-cold-high | ss | 1.32 V | -40 C |
| fast-hot-low | ff | 0.9 V | 85 C |
| fast-cold-low | ff | 0.9 V | -40 C |
| slow-hot-low | ss | 0.9 V | 85 C |

The corner sets the process (and at ss and ff the resistors', capacitors' and HBTs' wcs or bcs) from signoff/dactyl.limits.toml; `--at` sets the supply and temperature. VDDA and VDD apart: the column bench's dva = VDDA - VDD. Each bench also ran once at the typical corner as a reference.

## Summary

43 of 43 cases ran with every row met; 0 missed a row; 0 failed.

## hold (signoff/dactyl.toml): bitcell: butterfly margin of the nominal cell (--samples 0 leaves out the 100-sample row hold_margin)

| Case | Figures, as printed | Rows, as printed | Exit | Outcome | Netlist | Started (UTC), wall | Command |
|---|---|---|---|---|---|---|---|
| slow-cold-high: ss, 1.32 V, -40 C | ss temp=-40.0 vdd=1.32: snm_mv=568.3, snm_q0_mv=568.3, snm_q1_mv=568.3 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:21:26, 1 s | `signoff sim signoff/dactyl.toml hold --corner ss --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/crossings/hold-ss-1.32V-m40C` |
| fast-hot-low: ff, 0.9 V, 85 C | ff temp=85.0 vdd=0.9: snm_mv=343.42, snm_q0_mv=343.42, snm_q1_mv=343.42 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:21:27, 1 s | `signoff sim signoff/dactyl.toml hold --corner ff --at vdd=0.9 --at temp=85 --samples 0 -j 1 --out build/crossings/hold-ff-0.9V-85C` |
| fast-cold-low: ff, 0.9 V, -40 C | ff temp=-40.0 vdd=0.9: snm_mv=385.57, snm_q0_mv=385.57, snm_q1_mv=385.57 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:21:28, 1 s | `signoff sim signoff/dactyl.toml hold --corner ff --at vdd=0.9 --at temp=-40 --samples 0 -j 1 --out build/crossings/hold-ff-0.9V-m40C` |
| slow-hot-low: ss, 0.9 V, 85 C | ss temp=85.0 vdd=0.9: snm_mv=392.34, snm_q0_mv=392.34, snm_q1_mv=392.34 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:21:29, 1 s | `signoff sim signoff/dactyl.toml hold --corner ss --at vdd=0.9 --at temp=85 --samples 0 -j 1 --out build/crossings/hold-ss-0.9V-85C` |
| typical (reference): tt, 1.2 V, 27 C | tt temp=27.0 vdd=1.2: snm_mv=480.19, snm_q0_mv=480.19, snm_q1_mv=480.19 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:21:30, 1 s | `signoff sim signoff/dactyl.toml hold --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/crossings/hold-tt-1.2V-27C` |

## column (signoff/dactyl.toml): column slice: precharge, write driver, sense (one column; --samples 0 leaves out the mismatch rows)

| Case | Figures, as printed | Rows, as printed | Exit | Outcome | Netlist | Started (UTC), wall | Command |
|---|---|---|---|---|---|---|---|
| slow-cold-high: ss, 1.32 V, -40 C | ss temp=-40.0 vdd=1.32: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.1253, i_idle_vdd_na=3.8755, t_wwl_flip_ns=0.0957, t_rwl_q0_ns=0.37, t_rwl_q1_ns=-0.149, t_rwl_q_ns=0.37<br>ss dva=-0.05 temp=-40.0 vdd=1.32: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.0983, i_idle_vdd_na=3.8956, t_wwl_flip_ns=0.0955, t_rwl_q0_ns=0.385, t_rwl_q1_ns=-0.1456, t_rwl_q_ns=0.385<br>ss dva=0.05 temp=-40.0 vdd=1.32: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.1591, i_idle_vdd_na=3.9073, t_wwl_flip_ns=0.096, t_rwl_q0_ns=0.3571, t_rwl_q1_ns=-0.1518, t_rwl_q_ns=0.3571 | row column_read, met on the schematic: 4 (at least 4) at ss temp=-40.0 vdd=1.32<br>row column_delay, met on the schematic: 0.37 ns (at most 1.7) at ss temp=-40.0 vdd=1.32<br>row supplies_apart, met on the schematic: 4 (at least 4) at ss dva=-0.05 temp=-40.0 vdd=1.32; 2 values from 4 to 4 | 0 | ran | schematic | 2026-12-25 20:17:34, 50 s | `signoff sim signoff/dactyl.toml column --corner ss --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/crossings/column-ss-1.32V-m40C` |
| slow-cold-high: ss, 1.32 V, -40 C, dva=0.05 V (VDDA - VDD) | ss dva=0.05 temp=-40.0 vdd=1.32: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.1591, i_idle_vdd_na=3.9073, t_wwl_flip_ns=0.096, t_rwl_q0_ns=0.3571, t_rwl_q1_ns=-0.1518, t_rwl_q_ns=0.3571 | row column_read, met on the schematic: 4 (at least 4) at ss dva=0.05 temp=-40.0 vdd=1.32<br>row column_delay, met on the schematic: 0.3571 ns (at most 1.7) at ss dva=0.05 temp=-40.0 vdd=1.32<br>row supplies_apart, met on the schematic: 4 (at least 4) at ss dva=0.05 temp=-40.0 vdd=1.32 | 0 | ran | schematic | 2026-12-25 20:18:24, 16 s | `signoff sim signoff/dactyl.toml column --corner ss --at vdd=1.32 --at temp=-40 --at dva=0.05 --samples 0 -j 1 --out build/crossings/column-ss-1.32V-m40C-dva+0.05` |
| slow-cold-high: ss, 1.32 V, -40 C, dva=-0.05 V (VDDA - VDD) | ss dva=-0.05 temp=-40.0 vdd=1.32: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.0983, i_idle_vdd_na=3.8956, t_wwl_flip_ns=0.0955, t_rwl_q0_ns=0.385, t_rwl_q1_ns=-0.1456, t_rwl_q_ns=0.385 | row column_read, met on the schematic: 4 (at least 4) at ss dva=-0.05 temp=-40.0 vdd=1.32<br>row column_delay, met on the schematic: 0.385 ns (at most 1.7) at ss dva=-0.05 temp=-40.0 vdd=1.32<br>row supplies_apart, met on the schematic: 4 (at least 4) at ss dva=-0.05 temp=-40.0 vdd=1.32 | 0 | ran | schematic | 2026-12-25 20:18:40, 17 s | `signoff sim signoff/dactyl.toml column --corner ss --at vdd=1.32 --at temp=-40 --at dva=-0.05 --samples 0 -j 1 --out build/crossings/column-ss-1.32V-m40C-dva-0.05` |
| fast-hot-low: ff, 0.9 V, 85 C | ff temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=28.817, i_idle_vdd_na=278.34, t_wwl_flip_ns=0.1428, t_rwl_q0_ns=0.5829, t_rwl_q1_ns=-0.2167, t_rwl_q_ns=0.5829<br>ff dva=-0.05 temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=27.901, i_idle_vdd_na=278.5, t_wwl_flip_ns=0.1425, t_rwl_q0_ns=0.625, t_rwl_q1_ns=-0.2098, t_rwl_q_ns=0.625<br>ff dva=0.05 temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=29.758, i_idle_vdd_na=278.5, t_wwl_flip_ns=0.1435, t_rwl_q0_ns=0.5512, t_rwl_q1_ns=-0.2223, t_rwl_q_ns=0.5512 | row column_read, met on the schematic: 4 (at least 4) at ff temp=85.0 vdd=0.9<br>row column_delay, met on the schematic: 0.5829 ns (at most 1.7) at ff temp=85.0 vdd=0.9<br>row supplies_apart, met on the schematic: 4 (at least 4) at ff dva=-0.05 temp=85.0 vdd=0.9; 2 values from 4 to 4 | 0 | ran | schematic | 2026-12-25 20:18:57, 57 s | `signoff sim signoff/dactyl.toml column --corner ff --at vdd=0.9 --at temp=85 --samples 0 -j 1 --out build/crossings/column-ff-0.9V-85C` |
| fast-hot-low: ff, 0.9 V, 85 C, dva=0.05 V (VDDA - VDD) | ff dva=0.05 temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=29.758, i_idle_vdd_na=278.5, t_wwl_flip_ns=0.1435, t_rwl_q0_ns=0.5512, t_rwl_q1_ns=-0.2223, t_rwl_q_ns=0.5512 | row column_read, met on the schematic: 4 (at least 4) at ff dva=0.05 temp=85.0 vdd=0.9<br>row column_delay, met on the schematic: 0.5512 ns (at most 1.7) at ff dva=0.05 temp=85.0 vdd=0.9<br>row supplies_apart, met on the schematic: 4 (at least 4) at ff dva=0.05 temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 20:18:59, 19 s | `signoff sim signoff/dactyl.toml column --corner ff --at vdd=0.9 --at temp=85 --at dva=0.05 --samples 0 -j 1 --out build/crossings/column-ff-0.9V-85C-dva+0.05` |
| fast-hot-low: ff, 0.9 V, 85 C, dva=-0.05 V (VDDA - VDD) | ff dva=-0.05 temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=27.901, i_idle_vdd_na=278.5, t_wwl_flip_ns=0.1425, t_rwl_q0_ns=0.625, t_rwl_q1_ns=-0.2098, t_rwl_q_ns=0.625 | row column_read, met on the schematic: 4 (at least 4) at ff dva=-0.05 temp=85.0 vdd=0.9<br>row column_delay, met on the schematic: 0.625 ns (at most 1.7) at ff dva=-0.05 temp=85.0 vdd=0.9<br>row supplies_apart, met on the schematic: 4 (at least 4) at ff dva=-0.05 temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 20:19:18, 20 s | `signoff sim signoff/dactyl.toml column --corner ff --at vdd=0.9 --at temp=85 --at dva=-0.05 --samples 0 -j 1 --out build/crossings/column-ff-0.9V-85C-dva-0.05` |
| fast-cold-low: ff, 0.9 V, -40 C | ff temp=-40.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.2503, i_idle_vdd_na=9.8694, t_wwl_flip_ns=0.1535, t_rwl_q0_ns=0.6637, t_rwl_q1_ns=-0.2434, t_rwl_q_ns=0.6637<br>ff dva=-0.05 temp=-40.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.2043, i_idle_vdd_na=9.7686, t_wwl_flip_ns=0.1533, t_rwl_q0_ns=0.727, t_rwl_q1_ns=-0.2325, t_rwl_q_ns=0.727<br>ff dva=0.05 temp=-40.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.3091, i_idle_vdd_na=9.7695, t_wwl_flip_ns=0.1544, t_rwl_q0_ns=0.6184, t_rwl_q1_ns=-0.2519, t_rwl_q_ns=0.6184 | row column_read, met on the schematic: 4 (at least 4) at ff temp=-40.0 vdd=0.9<br>row column_delay, met on the schematic: 0.6637 ns (at most 1.7) at ff temp=-40.0 vdd=0.9<br>row supplies_apart, met on the schematic: 4 (at least 4) at ff dva=-0.05 temp=-40.0 vdd=0.9; 2 values from 4 to 4 | 0 | ran | schematic | 2026-12-25 20:19:38, 58 s | `signoff sim signoff/dactyl.toml column --corner ff --at vdd=0.9 --at temp=-40 --samples 0 -j 1 --out build/crossings/column-ff-0.9V-m40C` |
| fast-cold-low: ff, 0.9 V, -40 C, dva=0.05 V (VDDA - VDD) | ff dva=0.05 temp=-40.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.3091, i_idle_vdd_na=9.7695, t_wwl_flip_ns=0.1544, t_rwl_q0_ns=0.6184, t_rwl_q1_ns=-0.2519, t_rwl_q_ns=0.6184 | row column_read, met on the schematic: 4 (at least 4) at ff dva=0.05 temp=-40.0 vdd=0.9<br>row column_delay, met on the schematic: 0.6184 ns (at most 1.7) at ff dva=0.05 temp=-40.0 vdd=0.9<br>row supplies_apart, met on the schematic: 4 (at least 4) at ff dva=0.05 temp=-40.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 20:19:54, 18 s | `signoff sim signoff/dactyl.toml column --corner ff --at vdd=0.9 --at temp=-40 --at dva=0.05 --samples 0 -j 1 --out build/crossings/column-ff-0.9V-m40C-dva+0.05` |
| fast-cold-low: ff, 0.9 V, -40 C, dva=-0.05 V (VDDA - VDD) | ff dva=-0.05 temp=-40.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.2043, i_idle_vdd_na=9.7686, t_wwl_flip_ns=0.1533, t_rwl_q0_ns=0.727, t_rwl_q1_ns=-0.2325, t_rwl_q_ns=0.727 | row column_read, met on the schematic: 4 (at least 4) at ff dva=-0.05 temp=-40.0 vdd=0.9<br>row column_delay, met on the schematic: 0.727 ns (at most 1.7) at ff dva=-0.05 temp=-40.0 vdd=0.9<br>row supplies_apart, met on the schematic: 4 (at least 4) at ff dva=-0.05 temp=-40.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 20:20:12, 21 s | `signoff sim signoff/dactyl.toml column --corner ff --at vdd=0.9 --at temp=-40 --at dva=-0.05 --samples 0 -j 1 --out build/crossings/column-ff-0.9V-m40C-dva-0.05` |
| slow-hot-low: ss, 0.9 V, 85 C | ss temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.3805, i_idle_vdd_na=11.485, t_wwl_flip_ns=0.2836, t_rwl_q0_ns=1.1364, t_rwl_q1_ns=-0.3921, t_rwl_q_ns=1.1364<br>ss dva=-0.05 temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.3625, i_idle_vdd_na=11.487, t_wwl_flip_ns=0.2864, t_rwl_q0_ns=1.2498, t_rwl_q1_ns=-0.362, t_rwl_q_ns=1.2498<br>ss dva=0.05 temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.4006, i_idle_vdd_na=11.484, t_wwl_flip_ns=0.2836, t_rwl_q0_ns=1.0547, t_rwl_q1_ns=-0.4139, t_rwl_q_ns=1.0547 | row column_read, met on the schematic: 4 (at least 4) at ss temp=85.0 vdd=0.9<br>row column_delay, met on the schematic: 1.1364 ns (at most 1.7) at ss temp=85.0 vdd=0.9<br>row supplies_apart, met on the schematic: 4 (at least 4) at ss dva=-0.05 temp=85.0 vdd=0.9; 2 values from 4 to 4 | 0 | ran | schematic | 2026-12-25 20:20:33, 53 s | `signoff sim signoff/dactyl.toml column --corner ss --at vdd=0.9 --at temp=85 --samples 0 -j 1 --out build/crossings/column-ss-0.9V-85C` |
| slow-hot-low: ss, 0.9 V, 85 C, dva=0.05 V (VDDA - VDD) | ss dva=0.05 temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.4006, i_idle_vdd_na=11.484, t_wwl_flip_ns=0.2836, t_rwl_q0_ns=1.0547, t_rwl_q1_ns=-0.4139, t_rwl_q_ns=1.0547 | row column_read, met on the schematic: 4 (at least 4) at ss dva=0.05 temp=85.0 vdd=0.9<br>row column_delay, met on the schematic: 1.0547 ns (at most 1.7) at ss dva=0.05 temp=85.0 vdd=0.9<br>row supplies_apart, met on the schematic: 4 (at least 4) at ss dva=0.05 temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 20:20:36, 19 s | `signoff sim signoff/dactyl.toml column --corner ss --at vdd=0.9 --at temp=85 --at dva=0.05 --samples 0 -j 1 --out build/crossings/column-ss-0.9V-85C-dva+0.05` |
| slow-hot-low: ss, 0.9 V, 85 C, dva=-0.05 V (VDDA - VDD) | ss dva=-0.05 temp=85.0 vdd=0.9: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.3625, i_idle_vdd_na=11.487, t_wwl_flip_ns=0.2864, t_rwl_q0_ns=1.2498, t_rwl_q1_ns=-0.362, t_rwl_q_ns=1.2498 | row column_read, met on the schematic: 4 (at least 4) at ss dva=-0.05 temp=85.0 vdd=0.9<br>row column_delay, met on the schematic: 1.2498 ns (at most 1.7) at ss dva=-0.05 temp=85.0 vdd=0.9<br>row supplies_apart, met on the schematic: 4 (at least 4) at ss dva=-0.05 temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 20:20:56, 16 s | `signoff sim signoff/dactyl.toml column --corner ss --at vdd=0.9 --at temp=85 --at dva=-0.05 --samples 0 -j 1 --out build/crossings/column-ss-0.9V-85C-dva-0.05` |
| typical (reference): tt, 1.2 V, 27 C | tt temp=27.0 vdd=1.2: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.7299, i_idle_vdd_na=31.902, t_wwl_flip_ns=0.0989, t_rwl_q0_ns=0.3799, t_rwl_q1_ns=-0.1521, t_rwl_q_ns=0.3799<br>tt dva=-0.05 temp=27.0 vdd=1.2: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.6322, i_idle_vdd_na=31.902, t_wwl_flip_ns=0.0988, t_rwl_q0_ns=0.3978, t_rwl_q1_ns=-0.1488, t_rwl_q_ns=0.3978<br>tt dva=0.05 temp=27.0 vdd=1.2: read_ok=4, reads=4, write_ok=4, writes=4, i_idle_vdda_na=0.8508, i_idle_vdd_na=31.904, t_wwl_flip_ns=0.0992, t_rwl_q0_ns=0.3659, t_rwl_q1_ns=-0.1548, t_rwl_q_ns=0.3659 | row column_read, met on the schematic: 4 (at least 4) at tt temp=27.0 vdd=1.2<br>row column_delay, met on the schematic: 0.3799 ns (at most 1.7) at tt temp=27.0 vdd=1.2<br>row supplies_apart, met on the schematic: 4 (at least 4) at tt dva=-0.05 temp=27.0 vdd=1.2; 2 values from 4 to 4 | 0 | ran | schematic | 2026-12-25 20:21:12, 47 s | `signoff sim signoff/dactyl.toml column --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/crossings/column-tt-1.2V-27C` |

## rowdec (signoff/dactyl.toml): row decoder with its dummy row, alone with its loads

| Case | Figures, as printed | Rows, as printed | Exit | Outcome | Netlist | Started (UTC), wall | Command |
|---|---|---|---|---|---|---|---|
| slow-cold-high: ss, 1.32 V, -40 C | ss temp=-40.0 vdd=1.32: wl_ok=32, wl_rise_ns=0.5519, wwl_rise_ns=0.42996, rwl_rise_ns=0.5519, order1_pchb_wl_ns=0.24543, order2_wl_pchb_ns=0.31484, order3_wwl_wden_ns=0.37959, order4_wl_lopen_ns=0.27123, order6_pre_en_ns=0.61626, e_write_pj=1.2814, e_read_pj=1.1114 | row rowdec_all_addresses, met on the schematic: 32 (at least 32) at ss temp=-40.0 vdd=1.32 | 0 | ran | schematic | 2026-12-25 20:10:38, 148 s | `signoff sim signoff/dactyl.toml rowdec --corner ss --at vdd=1.32 --at temp=-40 -j 1 --out build/crossings/rowdec-ss-1.32V-m40C` |
| fast-hot-low: ff, 0.9 V, 85 C | ff temp=85.0 vdd=0.9: wl_ok=32, wl_rise_ns=0.85361, wwl_rise_ns=0.65801, rwl_rise_ns=0.85361, order1_pchb_wl_ns=0.37609, order2_wl_pchb_ns=0.45619, order3_wwl_wden_ns=0.53084, order4_wl_lopen_ns=0.39356, order6_pre_en_ns=1.4324, e_write_pj=0.6229, e_read_pj=0.54454 | row rowdec_all_addresses, met on the schematic: 32 (at least 32) at ff temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 20:11:27, 183 s | `signoff sim signoff/dactyl.toml rowdec --corner ff --at vdd=0.9 --at temp=85 -j 1 --out build/crossings/rowdec-ff-0.9V-85C` |
| fast-cold-low: ff, 0.9 V, -40 C | ff temp=-40.0 vdd=0.9: wl_ok=32, wl_rise_ns=0.92835, wwl_rise_ns=0.72019, rwl_rise_ns=0.92835, order1_pchb_wl_ns=0.42325, order2_wl_pchb_ns=0.54072, order3_wwl_wden_ns=0.61069, order4_wl_lopen_ns=0.44633, order6_pre_en_ns=1.406, e_write_pj=0.6092, e_read_pj=0.52716 | row rowdec_all_addresses, met on the schematic: 32 (at least 32) at ff temp=-40.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 20:13:07, 207 s | `signoff sim signoff/dactyl.toml rowdec --corner ff --at vdd=0.9 --at temp=-40 -j 1 --out build/crossings/rowdec-ff-0.9V-m40C` |
| slow-hot-low: ss, 0.9 V, 85 C | ss temp=85.0 vdd=0.9: wl_ok=32, wl_rise_ns=1.52, wwl_rise_ns=1.1988, rwl_rise_ns=1.52, order1_pchb_wl_ns=0.72228, order2_wl_pchb_ns=0.93663, order3_wwl_wden_ns=1.0188, order4_wl_lopen_ns=0.75853, order6_pre_en_ns=1.1699, e_write_pj=0.5767, e_read_pj=0.5007 | row rowdec_all_addresses, met on the schematic: 32 (at least 32) at ss temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 20:14:30, 184 s | `signoff sim signoff/dactyl.toml rowdec --corner ss --at vdd=0.9 --at temp=85 -j 1 --out build/crossings/rowdec-ss-0.9V-85C` |
| typical (reference): tt, 1.2 V, 27 C | tt temp=27.0 vdd=1.2: wl_ok=32, wl_rise_ns=0.57728, wwl_rise_ns=0.44933, rwl_rise_ns=0.57728, order1_pchb_wl_ns=0.24952, order2_wl_pchb_ns=0.30445, order3_wwl_wden_ns=0.37661, order4_wl_lopen_ns=0.27989, order6_pre_en_ns=0.609, e_write_pj=1.0829, e_read_pj=0.93598 | row rowdec_all_addresses, met on the schematic: 32 (at least 32) at tt temp=27.0 vdd=1.2 | 0 | ran | schematic | 2026-12-25 20:16:33, 145 s | `signoff sim signoff/dactyl.toml rowdec --corner tt --at vdd=1.2 --at temp=27 -j 1 --out build/crossings/rowdec-tt-1.2V-27C` |

## access (signoff/dactyl.toml): whole macro with the control logic and the extracted array (3 cycles)

| Case | Figures, as printed | Rows, as printed | Exit | Outcome | Netlist | Started (UTC), wall | Command |
|---|---|---|---|---|---|---|---|
| slow-cold-high: ss, 1.32 V, -40 C | ss temp=-40.0 vdd=1.32: t_access_ns=0.90482, t_access0_ns=0.90482, t_access1_ns=0.32695 | row access, met on the schematic: 0.904823 ns (at most 6) at ss temp=-40.0 vdd=1.32 | 0 | ran | schematic | 2026-12-25 20:08:04, 65 s | `signoff sim signoff/dactyl.toml access --corner ss --at vdd=1.32 --at temp=-40 -j 1 --out build/crossings/access-ss-1.32V-m40C` |
| fast-hot-low: ff, 0.9 V, 85 C | ff temp=85.0 vdd=0.9: t_access_ns=1.4021, t_access0_ns=1.4021, t_access1_ns=0.5114 | row access, met on the schematic: 1.40208 ns (at most 6) at ff temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 20:08:05, 78 s | `signoff sim signoff/dactyl.toml access --corner ff --at vdd=0.9 --at temp=85 -j 1 --out build/crossings/access-ff-0.9V-85C` |
| fast-cold-low: ff, 0.9 V, -40 C | ff temp=-40.0 vdd=0.9: t_access_ns=1.5756, t_access0_ns=1.5756, t_access1_ns=0.56583 | row access, met on the schematic: 1.57561 ns (at most 6) at ff temp=-40.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 20:09:09, 77 s | `signoff sim signoff/dactyl.toml access --corner ff --at vdd=0.9 --at temp=-40 -j 1 --out build/crossings/access-ff-0.9V-m40C` |
| slow-hot-low: ss, 0.9 V, 85 C | ss temp=85.0 vdd=0.9: t_access_ns=2.6342, t_access0_ns=2.6342, t_access1_ns=0.92793 | row access, met on the schematic: 2.63417 ns (at most 6) at ss temp=85.0 vdd=0.9 | 0 | ran | schematic | 2026-12-25 20:09:23, 75 s | `signoff sim signoff/dactyl.toml access --corner ss --at vdd=0.9 --at temp=85 -j 1 --out build/crossings/access-ss-0.9V-85C` |
| typical (reference): tt, 1.2 V, 27 C | tt temp=27.0 vdd=1.2: t_access_ns=0.94128, t_access0_ns=0.94128, t_access1_ns=0.34047 | row access, met on the schematic: 0.941276 ns (at most 6) at tt temp=27.0 vdd=1.2 | 0 | ran | schematic | 2026-12-25 20:10:26, 61 s | `signoff sim signoff/dactyl.toml access --corner tt --at vdd=1.2 --at temp=27 -j 1 --out build/crossings/access-tt-1.2V-27C` |

## write (signoff/dactyl.toml): a cell written through the write driver by the corner's word-line pulse (--samples 0: the nominal cell)

| Case | Figures, as printed | Rows, as printed | Exit | Outcome | Netlist | Started (UTC), wall | Command |
|---|---|---|---|---|---|---|---|
| slow-cold-high: ss, 1.32 V, -40 C | ss temp=-40.0 vdd=1.32: write_ok=1, t_flip0_ns=0.07105, t_flip1_ns=0.084194, t_flip_ns=0.084194, wwl_width_ns=4.9134, write_margin_ns=4.8292 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:07:52, 4 s | `signoff sim signoff/dactyl.toml write --corner ss --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/crossings/write-ss-1.32V-m40C` |
| fast-hot-low: ff, 0.9 V, 85 C | ff temp=85.0 vdd=0.9: write_ok=1, t_flip0_ns=0.10422, t_flip1_ns=0.12163, t_flip_ns=0.12163, wwl_width_ns=9.8409, write_margin_ns=9.7194 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:07:55, 4 s | `signoff sim signoff/dactyl.toml write --corner ff --at vdd=0.9 --at temp=85 --samples 0 -j 1 --out build/crossings/write-ff-0.9V-85C` |
| fast-cold-low: ff, 0.9 V, -40 C | ff temp=-40.0 vdd=0.9: write_ok=1, t_flip0_ns=0.11736, t_flip1_ns=0.13526, t_flip_ns=0.13526, wwl_width_ns=9.8181, write_margin_ns=9.683 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:07:56, 5 s | `signoff sim signoff/dactyl.toml write --corner ff --at vdd=0.9 --at temp=-40 --samples 0 -j 1 --out build/crossings/write-ff-0.9V-m40C` |
| slow-hot-low: ss, 0.9 V, 85 C | ss temp=85.0 vdd=0.9: write_ok=1, t_flip0_ns=0.20943, t_flip1_ns=0.24184, t_flip_ns=0.24184, wwl_width_ns=9.7072, write_margin_ns=9.4676 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:08:00, 5 s | `signoff sim signoff/dactyl.toml write --corner ss --at vdd=0.9 --at temp=85 --samples 0 -j 1 --out build/crossings/write-ss-0.9V-85C` |
| typical (reference): tt, 1.2 V, 27 C | tt temp=27.0 vdd=1.2: write_ok=1, t_flip0_ns=0.071161, t_flip1_ns=0.084234, t_flip_ns=0.084234, wwl_width_ns=4.9099, write_margin_ns=4.826 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:08:01, 4 s | `signoff sim signoff/dactyl.toml write --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/crossings/write-tt-1.2V-27C` |

## ordering (signoff/dactyl.toml): the decoder's end-of-access orderings, alone with its loads (--samples 0: no mismatch)

| Case | Figures, as printed | Rows, as printed | Exit | Outcome | Netlist | Started (UTC), wall | Command |
|---|---|---|---|---|---|---|---|
| slow-cold-high: ss, 1.32 V, -40 C | ss temp=-40.0 vdd=1.32: order1_pchb_wl_ns=0.25287, order2_wl_pchb_ns=0.31276, order3_wwl_wden_ns=0.30868, order7_wden_pchb_ns=0.13988 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:06:45, 17 s | `signoff sim signoff/dactyl.toml ordering --corner ss --at vdd=1.32 --at temp=-40 --samples 0 -j 1 --out build/crossings/ordering-ss-1.32V-m40C` |
| fast-hot-low: ff, 0.9 V, 85 C | ff temp=85.0 vdd=0.9: order1_pchb_wl_ns=0.37781, order2_wl_pchb_ns=0.44737, order3_wwl_wden_ns=0.42991, order7_wden_pchb_ns=0.18192 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:07:02, 20 s | `signoff sim signoff/dactyl.toml ordering --corner ff --at vdd=0.9 --at temp=85 --samples 0 -j 1 --out build/crossings/ordering-ff-0.9V-85C` |
| fast-cold-low: ff, 0.9 V, -40 C | ff temp=-40.0 vdd=0.9: order1_pchb_wl_ns=0.41677, order2_wl_pchb_ns=0.53286, order3_wwl_wden_ns=0.51009, order7_wden_pchb_ns=0.22686 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:07:22, 19 s | `signoff sim signoff/dactyl.toml ordering --corner ff --at vdd=0.9 --at temp=-40 --samples 0 -j 1 --out build/crossings/ordering-ff-0.9V-m40C` |
| slow-hot-low: ss, 0.9 V, 85 C | ss temp=85.0 vdd=0.9: order1_pchb_wl_ns=0.72832, order2_wl_pchb_ns=0.94012, order3_wwl_wden_ns=0.89917, order7_wden_pchb_ns=0.41502 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:07:35, 18 s | `signoff sim signoff/dactyl.toml ordering --corner ss --at vdd=0.9 --at temp=85 --samples 0 -j 1 --out build/crossings/ordering-ss-0.9V-85C` |
| typical (reference): tt, 1.2 V, 27 C | tt temp=27.0 vdd=1.2: order1_pchb_wl_ns=0.25665, order2_wl_pchb_ns=0.30554, order3_wwl_wden_ns=0.30176, order7_wden_pchb_ns=0.13623 | (no row printed) | 0 | ran | schematic | 2026-12-25 20:07:41, 14 s | `signoff sim signoff/dactyl.toml ordering --corner tt --at vdd=1.2 --at temp=27 --samples 0 -j 1 --out build/crossings/ordering-tt-1.2V-27C` |

## array_leak (signoff/dactyl_array.toml): the drawn array alone, extracted: idle leakage

| Case | Figures, as printed | Rows, as printed | Exit | Outcome | Netlist | Started (UTC), wall | Command |
|---|---|---|---|---|---|---|---|
| slow-cold-high: ss, 1.32 V, -40 C | ss temp=-40.0 vdd=1.32: i1_a=4.4475e-10, i0_a=1.6744e-09, q1_0=1.32, q0_0=3.0563e-09, q1_1=1.32, q0_1=3.0563e-09, q1_2=1.32, q0_2=3.0563e-09, q1_3=1.32, q0_3=3.0563e-09, q1_4=1.32, q0_4=3.0563e-09, q1_5=1.32, q0_5=3.0563e-09, q1_6=1.32, q0_6=3.0563e-09, q1_7=1.32, q0_7=3.0563e-09, ileak1_na_per_bit=0.0017373, ileak0_na_per_bit=0.0065407, ileak_na_per_bit=0.0065407 | row array_leakage, met: 0.0065407 nA (at most 5) at ss temp=-40.0 vdd=1.32 | 0 | ran | extracted | 2026-12-25 20:05:12, 47 s | `signoff sim signoff/dactyl_array.toml array_leak --corner ss --at vdd=1.32 --at temp=-40 -j 1 --out build/crossings/array_leak-ss-1.32V-m40C` |
| fast-hot-low: ff, 0.9 V, 85 C | ff temp=85.0 vdd=0.9: i1_a=2.8335e-07, i0_a=3.6271e-07, q1_0=0.89999, q0_0=2.9386e-06, q1_1=0.89999, q0_1=2.9386e-06, q1_2=0.89999, q0_2=2.9386e-06, q1_3=0.89999, q0_3=2.9386e-06, q1_4=0.89999, q0_4=2.9386e-06, q1_5=0.89999, q0_5=2.9386e-06, q1_6=0.89999, q0_6=2.9386e-06, q1_7=0.89999, q0_7=2.9386e-06, ileak1_na_per_bit=1.1068, ileak0_na_per_bit=1.4168, ileak_na_per_bit=1.4168 | row array_leakage, met: 1.41683 nA (at most 5) at ff temp=85.0 vdd=0.9 | 0 | ran | extracted | 2026-12-25 20:05:12, 46 s | `signoff sim signoff/dactyl_array.toml array_leak --corner ff --at vdd=0.9 --at temp=85 -j 1 --out build/crossings/array_leak-ff-0.9V-85C` |
| fast-cold-low: ff, 0.9 V, -40 C | ff temp=-40.0 vdd=0.9: i1_a=1.248e-09, i0_a=3.0114e-09, q1_0=0.9, q0_0=1.3075e-08, q1_1=0.9, q0_1=1.3075e-08, q1_2=0.9, q0_2=1.3075e-08, q1_3=0.9, q0_3=1.3075e-08, q1_4=0.9, q0_4=1.3075e-08, q1_5=0.9, q0_5=1.3075e-08, q1_6=0.9, q0_6=1.3075e-08, q1_7=0.9, q0_7=1.3075e-08, ileak1_na_per_bit=0.0048751, ileak0_na_per_bit=0.011763, ileak_na_per_bit=0.011763 | row array_leakage, met: 0.0117633 nA (at most 5) at ff temp=-40.0 vdd=0.9 | 0 | ran | extracted | 2026-12-25 20:05:58, 47 s | `signoff sim signoff/dactyl_array.toml array_leak --corner ff --at vdd=0.9 --at temp=-40 -j 1 --out build/crossings/array_leak-ff-0.9V-m40C` |
| slow-hot-low: ss, 0.9 V, 85 C | ss temp=85.0 vdd=0.9: i1_a=3.2557e-09, i0_a=4.295e-09, q1_0=0.9, q0_0=5.2344e-08, q1_1=0.9, q0_1=5.2344e-08, q1_2=0.9, q0_2=5.2344e-08, q1_3=0.9, q0_3=5.2344e-08, q1_4=0.9, q0_4=5.2344e-08, q1_5=0.9, q0_5=5.2344e-08, q1_6=0.9, q0_6=5.2344e-08, q1_7=0.9, q0_7=5.2344e-08, ileak1_na_per_bit=0.012718, ileak0_na_per_bit=0.016777, ileak_na_per_bit=0.016777 | row array_leakage, met: 0.0167774 nA (at most 5) at ss temp=85.0 vdd=0.9 | 0 | ran | extracted | 2026-12-25 20:05:59, 46 s | `signoff sim signoff/dactyl_array.toml array_leak --corner ss --at vdd=0.9 --at temp=85 -j 1 --out build/crossings/array_leak-ss-0.9V-85C` |
| typical (reference): tt, 1.2 V, 27 C | tt temp=27.0 vdd=1.2: i1_a=4.0926e-09, i0_a=9.0695e-09, q1_0=1.2, q0_0=2.6611e-08, q1_1=1.2, q0_1=2.6611e-08, q1_2=1.2, q0_2=2.6611e-08, q1_3=1.2, q0_3=2.6611e-08, q1_4=1.2, q0_4=2.6611e-08, q1_5=1.2, q0_5=2.6611e-08, q1_6=1.2, q0_6=2.6611e-08, q1_7=1.2, q0_7=2.6611e-08, ileak1_na_per_bit=0.015987, ileak0_na_per_bit=0.035428, ileak_na_per_bit=0.035428 | row array_leakage, met: 0.0354279 nA (at most 5) at tt temp=27.0 vdd=1.2 | 0 | ran | extracted | 2026-12-25 20:06:45, 50 s | `signoff sim signoff/dactyl_array.toml array_leak --corner tt --at vdd=1.2 --at temp=27 -j 1 --out build/crossings/array_leak-tt-1.2V-27C` |

## Not in this run

- checkerboard (signoff/dactyl.toml): the whole macro's function: its row runs at every corner in CI; access stands for the whole macro here, at a tenth of the time
