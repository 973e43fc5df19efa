# Design failures

Each entry is a failure met while the first-cut circuits were built and assembled, with its cause and its fix. Figures name the bench and corner that gave them, all on the schematic. Where an entry says "a short adc_sine run", the figure came from a copy of adc_sine at tt cut to three to six clock periods, with the internal nodes that the entry names saved and read after the run. Those copies and their reading are not kept in the project; the sign-off run of 2026-12-20 repeats the adc_sine figures that matter on the full record.

## The comparator misses its decision-time budget at the slow corners

The single-pair StrongARM takes 737 ps (ss_hot) and 756 ps (ss_cold) to decide 1 mV at the slice input, against a budget of 350 ps (`cmp_delay` in the sign-off run). Even 800 mV takes over 400 ps there. At ss_cold the latch regenerates with its nodes near 0.55 V on a 1.08 V supply, where both latch devices are barely on, and the clock buffer, pair, latch and two output inverters add up. Upsizing moved the 1 mV figure from about 1.0 ns to 0.75 ns only. The first cut keeps this comparator. The timeouts hold the code within 1 LSB of a threshold that a comparator has not resolved, and the cost is margin at the slow corners, which the adc_sine runs report.

## The ready tree and the comparator clock miss their budgets at the slow corners

done takes 242 ps and idle 271 ps at ss_hot, against 150 ps, and c2 to ck takes 193 ps against 100 ps (`ready_delay`). With real input edges each static stage costs 40 to 60 ps at tt, so three or four stages cannot reach the budget at ss, and wider gates barely moved it. The figures stand as project rows in `signoff/pending`.

## The input pair needs 8 um^2, not 5 um^2

At 12u/0.4u (about 5 um^2) the offset sigma over 40 samples at tt was 5.75 mV, over the 5 mV row. Switching mismatch off block by block showed that the latch NMOS contributed as much as the pair. The pair is now 16u/0.5u and the latch NMOS 6u/0.3u, which gave 3.69 mV with vcm at 0.675 V (`cmp_offset`, 40 samples, tt). With vcm at 0.8 V and the wider latch reset devices of the timing fix below, the same bench gives 4.77 mV in the sign-off run, close to the row. The pair's gate load in reset is smaller than planned, so alpha is 0.81 to 0.84 instead of 0.75.

## The comparator clock could pulse in track

ck was NAND(held delayed, en1) OR c2. At the falling clk edge en1 returns high one register delay after the cycle state clears, which can come before the delayed held has fallen, and ck then pulses in track. held itself is now a third input of the cycle-1 gate, so ck falls as soon as held does.

## The DAC drivers took 2758 MOSFETs and settled slowly

The first drivers had a NAND and NOR predriver per plate and a two-inverter buffer per bit, 394 MOSFETs per DAC. The whole converter then had about 3100 MOSFETs, more than twice the budgeted count, and the simulator spent 31 ms per Newton iteration loading them. Each plate now has one clocked inverter from refp and refn (12 MOSFETs per group and side pair, 188 per DAC), with wider stacked devices and full-size enable buffers. Settling after en_drv improved from 405 ps to 348 ps at tt (`dac_settle` in the sign-off run), still over the 100 ps target, because the local enable lags en_drv by about 140 ps and the stacked drivers take about 250 ps. The delay from held to ck covers this at tt.

## The operating point of the whole converter does not converge

The bootstrap capacitors, the phi_top booster and the top plates have no DC path, and the operating point ended in "timestep too small" after four minutes. The converter benches start with uic and preset only vcm, whose 2 pF decoupling behind the 46 kohm divider would otherwise take about 90 ns to charge. Two clock periods under reset come before the settling conversion, so every boosted node has been through a full track and hold before the first sample that counts. A short adc_sine run at tt with the default tolerance then stopped 32.5 ns in with a time step too small, in track. Every node of the converter benches now has a 1 Tohm path to ground (`rshunt`), and the same run went through.

## The staircase as a B-source stalled the simulator

The first adc_ramp drew its staircase with a behavioural source built from floor() and min(), whose kinks carry no breakpoints. Its four quarters were still running after 35 minutes, where an adc_sine quarter takes eight. The staircase is now a PWL source with a 100 ps edge on every step, halved into the two input sides by controlled sources, and a quarter takes about eight minutes.

## The bottom plates tracked the input for only 1.5 ns of the 3.3 ns track phase

In a short adc_sine run at tt the legs turned on about 1.8 ns after the falling edge. The bootstrap's pass PMOS is switched by pulling its gate (pgate) down through a 1.5 um cascode and kick device, against a 3 um PMOS that holds pgate on the boost capacitor's top plate until the boosted gate rises. The pull-down lost that fight for over a nanosecond. The cascode and kick device are now 6 um each, and the legs are on 0.7 ns after the falling edge.

## The input time constant is 0.3 ns, not 0.15 ns

With every DAC on the input, the source resistance of 100 ohm sees about 2.7 pF per side, not the 1.4 pF of the DAC units alone: the drain junctions of the drivers and legs on every bottom plate add about 1 pF and the bootstrap 0.2 pF. In a short adc_sine run at tt the source voltage reached the input pin 270 ps late, and with the replica aperture delay as first drawn the held value, read from the bottom plates when phi_top fell through 1.1 V, equalled the source 145 ps before the sampling edge, which is 2 LSB near the zero crossings. The drivers' output devices are now drawn as two fingers around a shared drain, and the replica is an rppd of 0.5 by 5 um into 40 fF of cap_cmim, so in a short adc_sine run at tt the top plates open 363 ps after the edge and the held value equals the source 15 ps after it. The full record then gives a code error of 1 LSB at tt in the sign-off run. The replica was set on the whole converter at tt only. The aperture error at the other corners is in the code_error figures of adc_sine and in sample_delay.

## The conversion did not fit the window at tt

With the drivers enabled after the legs had turned off, the last cycle-2 decision came 3.45 ns after the sampling edge in a short adc_sine run at tt, after the falling edge, and undecided fine comparators were forced. Four changes brought it to about 3.0 ns, which the margin of 0.34 ns in the sign-off run confirms. The drivers are now enabled from the aperture signal trk, because the sample is held on the floating top plates from the aperture on and the bottom plates may move while the legs turn off. vcm was raised from 0.675 V to 0.8 V, which gives the comparator pair more overdrive, while the top plates stay between 0.2 and 1.4 V over the input range. done now also gates the cycle-1 comparator clock directly, so ck falls without waiting tcomb for en1. The latch reset PMOS of the comparator were widened from 1.5 to 3 um. The margin stays short of 0.6 ns, and the row stays open.

## The logic skipped cycle 2 when all comparators decided together

In the staircase at tt, codes 41 to 46, 50 and 52 to 55 and 58 to 62 were missing (adc_ramp, tt). When all seven comparators decide within a few picoseconds, done rises about 10 ps before idle falls, because the done tree has one stage fewer. The logic took the level of idle at done to tell whether any comparator had decided, found none, skipped cycle 2 and forced the fine word to 7. It now records the falling edge of idle instead, and the staircase has every code and no reversal (adc_ramp, tt).

## The conversion does not fit the window at ss_hot and ss_cold

At ss_hot the top plates open 0.56 ns after the sampling edge, held rises at 1.28 ns, ck at 1.87 ns and done of cycle 1 at 2.65 ns. The comparators have not reset by the falling edge, so cycle 2 never starts, every fine word is forced, and the code error reaches 7 to 9 LSB (adc_sine, ss_hot and ss_cold). The chain needs about 1.5 ns more than the window gives at the slow corners. The figures stand in `signoff/pending`.

## Power is over the row at tt

The analog blocks and the references take 3.40 mW at tt against 3 mW (adc_sine, tt, worst quarter). No block has been trimmed for power yet. The drivers' enable buffers and the comparator clock, each switching several hundred femtofarads twice a conversion, are the first candidates.

## The whole converter simulated ten times slower than planned

The first assembled run, a short adc_sine run of 48 ns at tt, took 28 s of CPU per ns of simulated time, against a budget of 3.4 s. Three causes were found in ngspice's own statistics: XSPICE cuts trtol to 1 when a code model is present, the Sparse 1.3 solver was used, and the 10 ps print step also capped the time step at 10 ps. The benches now use KLU, `set xtrtol=7` and a 100 ps maximum step, and the drivers were cut down as above.

## The logic model cannot have one 114-bit output

ngspice's Verilator shim for d_cosim cannot pass a port wider than 32 bits. The model has one 19-bit input vector and four output vectors of 24 and 30 bits, declared in order, which the compiled model keeps, so the wrapper lists them as one 114-bit string.
