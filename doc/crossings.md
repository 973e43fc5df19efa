# Block benches at the crossings

The corners of the sign-off pair slow transistors with the slow passives and fast transistors with the fast ones. Each block's shortest bench was also run once at the crossings that the specification's ranges allow, with `make crossings` (the configuration is `benches/crossings.toml`). Every figure below is from that run of 2026-12-21 on revision 7694cc6, on the schematic with estimated wire loads.

| crossing | process | supply | temperature | passives (res, cap, hbt) |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_low_wcs | ff | 1.08 V | 105 C | wcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

## Results

| bench and figure | limit | ss_cold_bcs | ff_hot_low_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|
| sample_delay aperture_error_ps | -20 to 20 | 142 | -31 | 23 | -55 |
| sample_delay t_d_ns | about 1.0 | 1.46 | 1.25 | 1.34 | 1.06 |
| sample_delay window_ns | at least 4.2 | 4.80 | 4.58 | 4.67 | 4.39 |
| sample_delay track_ns | at least 2.0 | 2.50 | 2.60 | 2.53 | 2.72 |
| boot_stress stress_v | at most 1.45 | 1.437 | 1.444 | 1.473 | 1.459 |
| boot_stress legs_on_ps | at most 300 | 982 | 547 | 516 | 549 |
| boot_stress nplus_forward_v | at most 0 | 0.22 | 0.07 | 0.13 | 0.12 |
| boot_stress well_forward_v | at most 0 | 0.31 | 0.28 | 0.33 | 0.36 |
| dac_settle settle_ps | at most 100 | 598 | 423 | 454 | 445 |
| dac_settle settle_bit_ps | at most 300 | 344 | 276 | 300 | 298 |
| dac_settle held_margin_ps | at least 0 | 239 | 86 | 43 | 10 |
| cmp_delay decision_1mv_ps | at most 350 | 953 | 658 | 608 | 613 |
| cmp_metastable rdy_max_v | at most 0.25 | 0.00005 | 0.0004 | 0.00008 | 0.00008 |
| ready_delay done_ps | at most 150 | 284 | 187 | 185 | 185 |
| ready_delay idle_ps | at most 150 | 309 | 203 | 199 | 199 |
| ready_delay c2_replica_ps | | 511 | 338 | 342 | 328 |
| vcm_steady vcm_shift_mv | -10 to 10 | -1.0 | -1.4 | -1.2 | -0.6 |

No block stops working at a crossing. The aperture error moves with the passives as well as with the gates (from -55 ps with the fast passives to +23 ps with the slow ones at tt), and reaches 142 ps at ss_cold_bcs, the same failure that the sign-off corners show and that stands open in `signoff/pending`. The top switch's stress exceeds 1.45 V at tt with either passives, where the boosted phi_top meets a top plate at the end of its swing, so the stress row is as open at tt as at ff_cold, and its line in `signoff/pending` says so. Every other miss here repeats a miss of the sign-off corners, and no case needed a row of its own.
