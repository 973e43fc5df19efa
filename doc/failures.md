# Design failures

Each entry is a failure met while the first-cut circuits were built and assembled, with its cause and its fix. Figures name the bench and corner that gave them, all on the schematic.

## The comparator misses its decision-time budget at the slow corners

The single-pair StrongARM takes 752 ps (ss_hot) and 778 ps (ss_cold) to decide 1 mV at the slice input, against 350 ps in the plan (`cmp_delay`). Even 800 mV takes over 400 ps there. At ss_cold the latch regenerates with its nodes near 0.55 V on a 1.08 V supply, where both latch devices are barely on, and the clock buffer, pair, latch and two output inverters add up. Upsizing moved the 1 mV figure from about 1.0 ns to 0.75 ns only. The first cut keeps this comparator. The timeouts hold the code within 1 LSB of a threshold that a comparator has not resolved, and the cost is margin at the slow corners, which the adc_sine runs report.

## The ready tree and the comparator clock miss their budgets at the slow corners

done takes 242 ps and idle 271 ps at ss_hot, against 150 ps, and c2 to ck takes 193 ps against 100 ps (`ready_delay`). With real input edges each static stage costs 40 to 60 ps at tt, so three or four stages cannot reach the budget at ss, and wider gates barely moved it. The figures stand as project rows in `signoff/pending`.

## The input pair needs 8 um^2, not 5 um^2

At 12u/0.4u (about 5 um^2) the offset sigma over 40 samples at tt was 5.75 mV, over the 5 mV row. Switching mismatch off block by block showed that the latch NMOS contributed as much as the pair. The pair is now 16u/0.5u and the latch NMOS 6u/0.3u, which gives 3.69 mV (`cmp_offset`, 40 samples, tt). The pair's gate load in reset is smaller than planned, so alpha is 0.81 to 0.84 instead of 0.75.

## The comparator clock could pulse in track

ck was NAND(held delayed, en1) OR c2. At the falling clk edge en1 returns high one register delay after the cycle state clears, which can come before the delayed held has fallen, and ck then pulses in track. held itself is now a third input of the cycle-1 gate, so ck falls as soon as held does.

## The DAC drivers took 2758 MOSFETs and settled slowly

The first drivers had a NAND and NOR predriver per plate and a two-inverter buffer per bit, 394 MOSFETs per DAC. The whole converter then had about 3100 MOSFETs, more than twice the plan's count, and the simulator spent 31 ms per Newton iteration loading them. Each plate now has one clocked inverter from refp and refn (12 MOSFETs per group and side pair, 188 per DAC), with wider stacked devices and full-size enable buffers. Settling after en_drv improved from 405 ps to 361 ps at tt (`dac_settle`), still over the 100 ps target, because the local enable lags en_drv by about 140 ps and the stacked drivers take about 250 ps. The delay from held to ck (316 ps at tt) covers this at tt.

## The operating point of the whole converter does not converge

The bootstrap capacitors, the phi_top booster and the top plates have no DC path, and the operating point ended in "timestep too small" after four minutes. The converter benches start with uic and preset only vcm, whose 2 pF decoupling behind 40 kohm would otherwise take 80 ns to charge. Two clock periods under reset come before the settling conversion, so every boosted node has been through a full track and hold before the first sample that counts.

## The whole converter simulated ten times slower than planned

The first assembled run took 28 s of CPU per ns of simulated time at tt, against 3.4 s in the plan. Three causes were found in ngspice's own statistics: XSPICE cuts trtol to 1 when a code model is present, the Sparse 1.3 solver was used, and the 10 ps print step also capped the time step at 10 ps. The benches now use KLU, `set xtrtol=7` and a 100 ps maximum step, and the drivers were cut down as above.

## The logic model cannot have one 114-bit output

ngspice's Verilator shim for d_cosim cannot pass a port wider than 32 bits. The model has one 19-bit input vector and four output vectors of 24 and 30 bits, declared in order, which the compiled model keeps, so the wrapper lists them as one 114-bit string.
