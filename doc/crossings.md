# Block benches at the crossings

The corners of the sign-off pair slow transistors with the slow passives and fast transistors with the fast ones. Each block's shortest bench was also run once at the crossings that the specification's ranges allow, with `make crossings` (the configuration is `benches/crossings.toml`). Every figure below is from that run of 2026-12-21 on revision bee8264, on the schematic with estimated wire loads, except the boot_stress rows. Those are from `signoff sim benches/crossings.toml boot_stress` of 2026-12-22 on the cells of revision 8b1450b, the bootstrap without its precharge device and the sampclk with the second pull-down on dly2.

| crossing | process | supply | temperature | passives (res, cap, hbt) |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_low_wcs | ff | 1.08 V | 105 C | wcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

## Results

| bench and figure | limit | ss_cold_bcs | ff_hot_low_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|
| sample_delay aperture_error_ps | -20 to 20 | 136 | -43 | 15 | -62 |
| sample_delay t_d_ns | about 1.0 | 1.46 | 1.25 | 1.34 | 1.06 |
| sample_delay window_ns | at least 4.2 | 4.80 | 4.58 | 4.67 | 4.39 |
| sample_delay track_ns | at least 2.0 | 2.50 | 2.60 | 2.53 | 2.72 |
| boot_stress stress_v | at most 1.45 | 1.404 | 1.353 | 1.398 | 1.368 |
| boot_stress device_stress_v | at most 1.6 | 1.404 | 1.298 | 1.409 | 1.411 |
| boot_stress legs_on_ps | at most 300 | 729 | 430 | 409 | 427 |
| boot_stress nplus_forward_v | at most 0 | 0.22 | 0.07 | 0.12 | 0.12 |
| boot_stress well_forward_v | at most 0 | 0.36 | 0.32 | 0.38 | 0.41 |
| dac_settle settle_ps | at most 100 | 600 | 430 | 454 | 446 |
| dac_settle settle_bit_ps | at most 300 | 348 | 285 | 310 | 307 |
| dac_settle held_margin_ps | at least 0 | 238 | 79 | 42 | 8 |
| cmp_delay decision_1mv_ps | at most 350 | 758 | 517 | 479 | 485 |
| cmp_metastable rdy_max_v | at most 0.25 | 0.00006 | 0.0002 | 0.00014 | 0.00013 |
| ready_delay done_ps | at most 150 | 247 | 162 | 158 | 158 |
| ready_delay idle_ps | at most 150 | 231 | 156 | 150 | 150 |
| ready_delay c2_replica_ps | | 628 | 511 | 541 | 450 |
| vcm_steady vcm_shift_mv | -10 to 10 | -0.9 | -1.2 | -1.2 | -0.6 |

No block stops working at a crossing on these block benches, which simulate the schematic. The aperture error moves with the passives as well as with the gates (from -62 ps with the fast passives to +15 ps with the slow ones at tt), and reaches 136 ps at ss_cold_bcs, the same failure that the sign-off corners show and that stands open in `signoff/pending`. The sampler's stress on the listed pairs stays under 1.45 V at every crossing, and no MOSFET of the bootstraps and sampclk sees more than 1.411 V on any of its gate-source, gate-drain and drain-source pairs. Every other miss here repeats a miss of the sign-off corners, and no case needed a row of its own.

## The converter with the drawn slice

The whole converter with the drawn slice extracted does stop converting by itself at the crossing of slow transistors at 1.08 V and 105 C with the fast passives (res and cap bcs). On the sine record, cycle 2 is still undecided at the track edge in every conversion there and is forced, so the codes are wrong by several LSB, while the slice's schematic ends cycle 2 just before the track edge at the same crossing. These are whole-converter runs outside CI, and the case is listed in `signoff/pending` as crossing-ss-hot-bcs.
