# Crossings

The corners of the specification move process, supply and temperature together. The crossings run each block's shortest bench once where they move apart, to find a block that only works at the three corners. Every crossing sets the kit's res, cap and hbt sections together, so "passives" below means all three. We run them outside CI with `make crossings`, which calls `python -m wacbiasguard.crossings`. It writes a signoff configuration with the crossings as corners to build/crossings/crossings.toml and runs `signoff sim` once per crossing, so the rows are judged by signoff against the same limits as in CI. Rows that need mismatch samples or that hold at the typical corner alone are left out. Drawn blocks are simulated as the main configuration says, from their extraction, and the run section names the netlists.

The first run stopped at ff_wcs_cold, where ngspice's transient fallback stalled in Q1 on the first point of the line sweep. The line bench now reaches its first supply point by a start-up transient of its own (optran) and steps the supply from there in a transient, instead of a DC sweep. A crossing with mixed passives can't be a corner of the locked limits, so that case stays here and not in CI.

## Crossings

| Crossing | MOS | Passives | Temperature (C) | Supply (V) | Why |
|---|---|---|---|---|---|
| ss_cold | ss | wcs | -40 | 2.7 | slow and cold at the low supply, least headroom (the slow corner itself) |
| ss_hot | ss | wcs | 125 | 2.7 | slow and hot at the low supply: highest trim switch resistance |
| ff_hot_low | ff | bcs | 125 | 2.7 | fast and hot at the low supply |
| ff_cold_high | ff | bcs | -40 | 3.6 | fast and cold at the high supply: most loop gain and crossover |
| ss_bcs_cold | ss | bcs | -40 | 2.7 | slow MOS against best-case passives, cold at the low supply |
| ss_bcs_hot | ss | bcs | 125 | 2.7 | slow MOS against best-case passives, hot at the low supply |
| ff_wcs_cold | ff | wcs | -40 | 3.6 | fast MOS against worst-case passives, cold at the high supply |
| ff_wcs_hot | ff | wcs | 125 | 2.7 | fast MOS against worst-case passives, hot at the low supply |

## Benches

| Bench | Block and stimulus |
|---|---|
| loop | generator and op-amp (core): loop break, operating point and phase margin |
| startup | start-up: 10 us supply ramp from zero state |
| line | mirror: supply sweep 2.7 to 3.6 V |
| trim | trim: code search at 27 C and 3.3 V, then the crossing's point |

## Figures

### loop

| Crossing | op_out_min_ua | op_out_max_ua | phase_margin_deg | crossover_mhz |
|---|---|---|---|---|
| ss_cold | 9.104 | 9.104 | 85.71 | 1.579 |
| ss_hot | 9.152 | 9.152 | 85.11 | 0.7841 |
| ff_hot_low | 11.04 | 11.04 | 76.54 | 1.056 |
| ff_cold_high | 11.03 | 11.03 | 65.54 | 2.182 |
| ss_bcs_cold | 11.02 | 11.02 | 69.36 | 1.978 |
| ss_bcs_hot | 11.04 | 11.04 | 78.48 | 0.9819 |
| ff_wcs_cold | 9.106 | 9.106 | 73.96 | 1.851 |
| ff_wcs_hot | 9.154 | 9.154 | 83.9 | 0.8356 |

### line

| Crossing | line_pct_per_v | op_out_min_ua | op_out_max_ua |
|---|---|---|---|
| ss_cold | 0.01841 | 9.104 | 9.106 |
| ss_hot | 0.03644 | 9.152 | 9.155 |
| ff_hot_low | 0.03631 | 11.04 | 11.04 |
| ff_cold_high | 0.01818 | 11.02 | 11.03 |
| ss_bcs_cold | 0.02181 | 11.02 | 11.03 |
| ss_bcs_hot | 0.04328 | 11.04 | 11.04 |
| ff_wcs_cold | 0.01537 | 9.105 | 9.106 |
| ff_wcs_hot | 0.0306 | 9.154 | 9.156 |

### startup

| Crossing | settle_error_pct | final_min_ua | final_max_ua | injection_na | out_peak_ua | idd_peak_ua |
|---|---|---|---|---|---|---|
| ss_cold | 1.268e-06 | 9.104 | 9.104 | 3.668e-06 | 35.63 | 399.8 |
| ss_hot | 2.457e-06 | 9.152 | 9.152 | 0.004797 | 13.13 | 150.8 |
| ff_hot_low | 2.041e-05 | 11.04 | 11.04 | 0.00751 | 13.68 | 163.1 |
| ff_cold_high | 3.417e-05 | 11.03 | 11.03 | 0.00031 | 34.14 | 382.3 |
| ss_bcs_cold | 2.797e-05 | 11.02 | 11.02 | 2.143e-06 | 38.16 | 432.6 |
| ss_bcs_hot | 3.438e-05 | 11.04 | 11.04 | 0.004799 | 14.94 | 173.6 |
| ff_wcs_cold | 2.519e-06 | 9.106 | 9.106 | 0.0003062 | 30.25 | 336.8 |
| ff_wcs_hot | 2.249e-06 | 9.154 | 9.154 | 0.00745 | 12.34 | 145.3 |

### trim

| Crossing | trim_code | out_error_pct |
|---|---|---|
| ss_cold | 26 | 0.9229 |
| ss_hot | 26 | 0.3414 |
| ff_hot_low | 8 | 0.081 |
| ff_cold_high | 8 | 0.092 |
| ss_bcs_cold | 8 | 0.079 |
| ss_bcs_hot | 8 | 0.07 |
| ff_wcs_cold | 26 | 0.8866 |
| ff_wcs_hot | 26 | 0.3112 |

## Verdicts

Every row (output_after_trim, output_corners, line_sensitivity, settling, startup_off, phase_margin, startup_final_low, startup_final_high, startup_vce, loop_op_low, loop_op_high, loop_negative_feedback, line_op_low, line_op_high, trim_reach_low, trim_reach_high) was met at every crossing.

## Run

This run started at 2026-12-26 06:02 (UTC). Each crossing took, in seconds of wall-clock time:

| Crossing | Time (s) | Netlists | Command |
|---|---|---|---|
| ss_cold | 32 | Schematic of startup, mirror, trim; extraction of core | `signoff sim build/crossings/crossings.toml loop startup line trim --corner ss_cold --out build/crossings/ss_cold -j 3` |
| ss_hot | 28 | Schematic of startup, mirror, trim; extraction of core | `signoff sim build/crossings/crossings.toml loop startup line trim --corner ss_hot --out build/crossings/ss_hot -j 3` |
| ff_hot_low | 27 | Schematic of startup, mirror, trim; extraction of core | `signoff sim build/crossings/crossings.toml loop startup line trim --corner ff_hot_low --out build/crossings/ff_hot_low -j 3` |
| ff_cold_high | 29 | Schematic of startup, mirror, trim; extraction of core | `signoff sim build/crossings/crossings.toml loop startup line trim --corner ff_cold_high --out build/crossings/ff_cold_high -j 3` |
| ss_bcs_cold | 32 | Schematic of startup, mirror, trim; extraction of core | `signoff sim build/crossings/crossings.toml loop startup line trim --corner ss_bcs_cold --out build/crossings/ss_bcs_cold -j 3` |
| ss_bcs_hot | 29 | Schematic of startup, mirror, trim; extraction of core | `signoff sim build/crossings/crossings.toml loop startup line trim --corner ss_bcs_hot --out build/crossings/ss_bcs_hot -j 3` |
| ff_wcs_cold | 28 | Schematic of startup, mirror, trim; extraction of core | `signoff sim build/crossings/crossings.toml loop startup line trim --corner ff_wcs_cold --out build/crossings/ff_wcs_cold -j 3` |
| ff_wcs_hot | 21 | Schematic of startup, mirror, trim; extraction of core | `signoff sim build/crossings/crossings.toml loop startup line trim --corner ff_wcs_hot --out build/crossings/ff_wcs_hot -j 3` |
