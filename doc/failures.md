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

## Every first-cut converter run started with vcm near 0.05 V

The converter benches set `.ic v(xadc.vcm)=0.8`, but the kit's cap_cmim is a 55 mohm resistor in series with the capacitor, and with uic the capacitor's inner node started at 0 V. The 2 pF decoupling capacitor and the fourteen top plates pulled vcm to about 0.05 V within 10 ps, and the slow divider then raised it only to about 0.7 V over a quarter. In a short adc_skew run at tt with the revised blocks, vcm at the sampling edges rose from 0.08 to 0.74 V, and the first cut's sign-off figures of 2026-12-20 were made the same way. The benches now include `benches/initial_state.sp`, written by `benches/initial_state.py`, which sets vcm, the decoupling capacitor's inner node, both top plates and every DAC unit's inner node to 0.8 V and the bottom plates to the input common mode. The same short run then held vcm between 0.81 and 0.85 V at the sampling edges.

## ck fell 250 ps after done

The first clock generator for the revised sequence ended a cycle through a latch, a three-input gate and the clock NAND, three stages that took 251 ps at tt and 373 ps at ss_hot from done to the falling ck (a clkgen testbench in a scratch folder, with seven comparator clock buffers as load). done now drives the final NOR of the clock driver itself, which gives 42 ps at tt and 56 ps at ss_hot, and the latches that keep ck low after done are off the critical path. The extra load on done costs about 25 ps of the ready tree's own delay (ready_delay, tt).

## The second comparator clock waited 1.3 ns after c2 at ss_hot

With the settling replica loaded by a whole group (8 Cu) and the cycle-2 start latch in the path, c2 to ck took 0.76 ns in the replica and 0.55 ns after it at ss_hot (ready_delay). The replica now drives three units, and c2late and idle reach the clock enable directly, in parallel with the latch that only holds cycle 2 on after idle falls. c2 to ck is now 0.95 ns at ss_hot (0.53 ns replica, 0.42 ns after it) and 0.60 ns at tt (ready_delay). The replica must still cover the bits' skew behind c2 that adc_skew applies.

## The SR latch let the outputs sag while the comparator was metastable

With the decision latch added and the first cut's comparator core unchanged, both outputs sagged to 0.61 V at tt and 0.36 V at ss_hot, and rdy reached 0.50 V, while the latch nodes hung at their metastable level with zero input (cmp_metastable). The first inverter after each latch node tripped above that level. Its NMOS now has the latch NMOS length (0.3 um), so its trip point follows the metastable level over the corners, and its pull-up is a two-device stack, the upper one clocked by ckb. rdy now stays below 0.3 mV at every corner (cmp_metastable). The faster comparator of the next revision keeps the long first-stage NMOS but drops the clocked stack, whose output held its level only once the latch node was near 1 V and so cost 80 to 120 ps of reset at ss_hot; the plain inverter holds its output at 0.24 V at most at the metastable level (cmp_metastable). The simulator resolves the latch after 0.4 to 1.3 ns even with no mismatch, so the bench shows the outputs held for that long, not for the whole ck-high time.

## The comparator spent 655 fJ a decision

The comparator that first met the offset target (a 32u/0.25u pair, sigma 3.90 mV over 40 samples at tt) took 655 fJ a decision at tt (cmp_delay), 1.37 mW for the fourteen decisions of a conversion. Most of it went into the clock buffer and into precharging the wide pair's drains. A 16u/0.5u pair with a 3u tail, smaller resets and clock buffer takes 349 fJ (0.73 mW) and gives 3.46 mV (cmp_offset, 40 samples, tt), at the cost of about 100 ps of decision time at tt and 150 ps at ss (610 ps at tt and 963 ps at ss_hot at 1 mV, cmp_delay). vcm moved from 0.8 to 0.775 V, because the smaller pair raises alpha to 0.855 at the slow corners and the top plates would otherwise swing past 1.45 V. The decision time at the slow corners stays far over its 550 ps budget, because the latch regenerates in weak inversion at 1.08 V (a time constant of about 83 ps at ss_cold).

## The input settles to only about 2 % in the track phase at tt

In the short adc_skew run at tt the input pins were still 51 mV short of the source at the aperture after a full-scale step, and the legs turned on about 0.6 ns after trk. The adc_sine record at tt then reads the large swings near Nyquist 1 to 2 LSB toward the previous sample (quarter 0, code error 2). The track phase at tt is 2.63 ns (sample_delay) and the time constant measured on the pins is about 0.55 ns, larger than the first cut's 0.3 ns. The merged DAC drivers connect their reference rails to the plates through on devices during track, and their junctions add to the input load, which is the likely cause but was not separated by a run. The bootstrap's pass PMOS went from 8 to 16 um and its input NMOS from 8 to 12 um, which brought the legs on from 747 to 530 ps after trk at tt (boot_stress), but the quarter's code error stayed at 2 LSB, and the sampler's stress at ff_cold rose from 1.45 to 1.49 V. The row stays open.

## The aperture replica does not follow the input time constant over the corners

The aperture delay that would null the sampling error is nearly the same at every corner (about 470 to 500 ps), while the replica's delay moves with its gates: the top plates open 485 ps after the clock at tt, 683 ps at ss_hot, 748 ps at ss_cold and 355 ps at ff_cold (sample_delay). The aperture error is -19 ps at tt, where the rppd was set, and 186, 279 and -122 ps at the other corners. At ff_cold this is about 1.7 LSB near the zero crossings, which is the code error of 2 LSB that adc_sine shows there. A replica built from a scaled copy of the input network (a leg and a top switch on their boosted gates) is the next step.

## Reference decoupling made the DAC settle later

Seven DACs switching at once dip the bench's reference pins by about 80 mV behind their 5 ohm. A 4 pF capacitor across refp and refn and 2 pF from each to vss, added in refgen, moved the settling from 455 to 550 ps at tt and the cycle-2 settling from 316 to 377 ps (dac_settle), so the capacitors were taken out again. Why they slowed it was not found.

## The block benches took their print step as their largest time step

dac_settle ran with `tran 2p 14.35n` and sample_delay with `tran 5p 19.7n`, so ngspice never took a step larger than 2 or 5 ps, and one dac_settle run took 3.8 CPU-minutes. Both now give a 20 ps largest step, and dac_settle takes 1.4 CPU-minutes at tt. boot_stress keeps its 5 ps step, because it takes the largest voltages straight from the time points.

## A power bench with each block on its own supply meter did not run

A copy of the converter top with every block's vdd and reference pins on their own 0 V meter, written from `cells/ennsar3b.sp` by a small script, stopped with a time step too small 1.1 to 2.3 ns into the run at tt, while the same stimulus on the real top runs. The cause was not found, and the bench and its script were taken out. Each block's share now comes from its own bench instead (cmp_delay and sample_delay print their energy per conversion), and about 0.8 mW of the 3.5 mW that adc_sine measures at tt is not separated by any bench yet.

## CI took 220 CPU-minutes on the converter benches alone

The first `.ci/run` of the revised design on a clean clone took 220 CPU-minutes and 31.9 minutes of wall time on eight cores, with about 186 of them in the 24 converter runs (8 to 10 minutes each), and it stopped before the slice's own configuration because the planted offset fault no longer applied to the redesigned comparator. The converter benches now run with a relative tolerance of 2e-3, which took one quarter at tt from 395 to 296 CPU-seconds. Against the run at 1e-3, 25 of the 28 converter runs gave the same codes, one sample each of an adc_sine quarter at tt and at ff_cold moved by one code with its input within 0.2 LSB of a threshold, three forced conversions at ss_cold changed, no row's figure changed, and the smallest margin at tt moved from 0.435 to 0.393 ns. The offset benches gave every transient a 10 ps largest step in place of their 5 ps print step and search the flip point in 10 steps of 12 (80 mV wide, so the last step is 0.08 mV), which takes a sample from 15 to 4.7 CPU-seconds and moved eight samples by at most 0.07 mV. The fault patch was drawn again for the new pair. The next `.ci/run` took 199 CPU-minutes and 26.5 minutes of wall time, and passed. Two later runs of the same benches took 185 and 205 CPU-minutes, so the saving is not enough: the budget of 200 CPU-minutes is still missed in some runs, and the converter benches need a further cut (for example one reset period less at the start of each run, about 5 %).

The revision with the slice's schematic in the converter, the faster comparator and the revised ready detector and clkgen took 205 CPU-minutes in `.ci/run` on a clean clone (revision bee8264, 27.2 minutes of wall time), 102 of them in the 16 adc_sine quarters. The ripple bench was first cut from five quiet conversions to two, which leaves its fifteen conversions under one ripple period. The trapezoidal rule in place of gear took one adc_sine quarter at tt from 330 to 231 CPU-seconds, with two codes within a step of a threshold moved by one, the margin moved by 23 ps (0.700 to 0.677 ns) and the power by 0.8 % (3.359 to 3.385 mW). It was not taken, because at ss_hot, where cycle 2 ends right at the track edge, the two quiet conversions of adc_ripple then read 32 and 33, and the bench cannot judge a shift from quiet codes that disagree. A larger trtol with gear changed nothing. The next `.ci/run`, on revision c0fbaf0 with the same circuits and benches, took 162 CPU-minutes and 21.4 minutes, and the one after it, on revision c642c98, 196 CPU-minutes and 26.4 minutes, both with the same figures, so the CPU time of the same work varies by up to a quarter from run to run on this machine, and a slow run can still exceed the budget of 200 CPU-minutes. The next cut waits for a cycle 2 that ends clear of the track edge at the slow corners, which would let the converter benches take the trapezoidal rule. With the wide PMOS fingered, the rule was tried again on quarter 0 of adc_sine (runs outside CI). At tt it gave a margin of 0.747 ns against 0.884 ns with gear and a code error of 2 LSB against 1, and at ss_hot 14 converted samples against 15, changes well beyond a step, so the converter benches keep gear.

## The first drawn comparator was 65 % slower than its schematic

The first layout script placed the comparator's devices in rows and ran every net on its own straight track through one shared channel. Extracted, the latch nodes carried 26 fF each, the pair drains 16 fF and the clock nets 30 to 33 fF, and the slice decided 1 mV in 768 ps at tt against 465 ps on the schematic (slice_decision, with the comparator of that time). The comparator is now drawn in three mirrored rows, each device next to the ones it connects to, with the short nets routed over the devices. The latch nodes then carry about 7 fF, the pair drains 6 fF and cki 13 fF, and the slice of the final comparator decides in 653 ps at tt against 555 ps on its schematic (signoff run signoff/slice.toml in the CI run of 2026-12-21).

## The layout script stopped on the resized comparator

After the comparator was resized for energy, `make gds` stopped with "no track fits vdd in comparator row 2", because the new 0.5 um PMOS of the decision latch left room for one track only, and outp and outn would not route. Short PMOS now reach the higher tracks through a Metal1 extension, two latch devices swapped places, and the other nets keep one track clear of the latch crossings, which had put 10.7 mV of offset on an intermediate layout. The latch NMOS are still drawn as one 4 um finger where the netlist asks for two, because the script could not route dec or ck with two; LVS matches, since the width is the same, but the latch nodes carry a larger drain junction than intended.

## The converter with the extracted slice found no operating point

To put the drawn slice into the converter benches, the benches were first tried without uic, so that ngspice would set every capacitor's inner node from the operating point. With the slice's schematic the operating point converged by gmin stepping, and a short adc_sine run of five clock periods at tt gave the same node voltages at the sampling edges as the uic start within 10 mV. With the extracted slice, gmin stepping, source stepping and the transient fallback all failed, also with 40 gmin and source steps. The benches therefore keep uic, and `benches/initial_state.py` now writes the .ic lines from the slice netlist that the benches simulate (the extraction numbers the DAC units X0 to Xn), which `make state` takes from `signoff extract`.

## The block benches could not reach the extracted units' inner nodes

In sample_delay at tt with the extracted slice, ngspice ignored every .ic on a DAC unit's inner node ("IC on non-existent node xslice1.x2_1"). The sign-off tool maps a schematic's hierarchical net `xslice1.x1.n` to the extracted net `xslice1.x1_n`, and that mapping also caught the kit capacitor's own inner node `xslice1.x2.1`. The block benches now place their seven slices one level down (`xdac`), as the converter does, where the names pass unchanged.

## The comparator decided 1 mV in 963 ps at ss_hot

The comparator of the first revision took 963 ps at ss_hot and 945 ps at ss_cold to decide 1 mV at the slice input, and 1046 ps at ss_hot as extracted (cmp_delay, slice_decision). The main tail is now driven by ck itself, ahead of the clock buffer, so the pair starts to pull while the buffer still holds the resets on and the latch starts one buffer delay earlier with a larger imbalance. A small second tail on the buffered clock turns off with the resets. The pair is 12u/0.5u, the latch NMOS 3.2u/0.3u and the output NMOS 2.4u/0.2u, and each output's first stage has a reset pull-down gated by the pair drain. The 1 mV decision is now 474 / 751 / 737 / 326 ps at tt / ss_hot / ss_cold / ff_cold on the schematic and 498 / 800 / 777 / 338 ps extracted, at 331 fJ a decision and an offset of 3.79 mV (schematic) and 4.32 mV (extracted, 40 samples at tt). The latch regenerates with a time constant of 72 ps at ss_hot and 87 ps at ss_cold from its own capacitance, so wider or longer latch devices (1.5 to 8 um, L of 0.15 to 0.4 um) did not help. A differential first stage, a vcm of 0.70 or 0.85 V, all resets on ck without a buffer, an equalizer between the latch nodes and a buffer skewed for the reset edge were tried on cmp_delay and gave no net gain or cost too much clock load or energy. Extraction still adds about 125 ps at ss_hot, mostly on the latch nodes, the clock nets and the tail, so the 550 ps budget stays missed.

## A faster ready detector and clkgen broke the codes with the new comparator

done takes 290 ps and idle 313 ps at ss_hot, the replica output to ck 422 ps (ready_delay), the legs turn on 891 ps after trk and the sampler sees 1.49 V at ff_cold (boot_stress). A revision of the three blocks was built beside the comparator's: rdy NANDs with strong pull-ups and minimum stacks, done and idle trees with each stack drawn twice in opposite order, ck as a NAND of the two cycle enables, a replica of gates and an rppd into cap_cmim, and a bootstrap with a switched well and a gate line precharged from vdd. On its own benches it gave done 249 ps, idle 232 ps, replica output to ck 224 ps and held to ck 161 ps at ss_hot and a sampler stress of 1.44 V at worst. With the new comparator and the extracted slice, adc_sine at tt then read codes up to 49 LSB off (quarter 1), while the previous ready detector, clkgen and bootstrap gave 2 LSB, so the revision was first left out. The cause was the race between dec and done described under the staircase below: the faster done captured the coarse word before a comparator's dec had fallen. With the decision latch's direct pull-downs the revision reads 2 LSB in the same quarter at tt, with a margin of 0.70 ns on the slice's schematic (`.ci/run` of revision c0fbaf0), and it is now in the design. The NANDs that build idle also have stronger pull-ups (0.6 um), so idle falls at the first decision of a cycle before the logic arms cycle 2.

## Cycle 2 still does not fit at ss_hot

With the faster comparator and the extracted slice, adc_sine at ss_hot (quarter 0, a run outside CI) gave, after the rising clk edge: aperture 0.71 ns, held 1.98 ns, ck 2.34 ns, done of cycle 1 3.27 ns, idle 4.25 ns, ck of cycle 2 4.67 ns and the last cycle-2 decision 5.6 to 5.8 ns, against the track edge at 4.96 ns. A sampclk and driver revision aimed at the step from the aperture to held (1.27 ns against 0.65 ns in the plan's sequence) was not finished: the state reached in its work area moved the aperture error to 290 to 730 ps and held ahead of the plates at every corner (sample_delay and dac_settle on that state), so it was not taken.

With the revised ready detector and clkgen, the latch fix and the slice's schematic (quarter 0, runs outside CI), ck of cycle 2 comes at 4.14 ns and the last decision at 4.97 to 5.16 ns at ss_hot against the track edge at 4.97 ns, and at 4.26 to 4.30 ns and 5.03 to 5.17 ns at ss_cold against 5.16 ns, so cycle 2 now ends right at the track edge. The plates switched by the cycle-2 bits are within 3 mV of their reference 0.33 ns after c2 at both slow corners, while ck follows c2 by 0.81 to 0.87 ns. Two paths start cycle 2, and both take that long at ss_hot: the settling replica (678 ps), and the path from the first decision through ck falling, the comparators' reset (414 ps), idle (232 ps) and clkgen (236 ps), all from cmp_delay and ready_delay in the `.ci/run` of revision c0fbaf0. Both must be shortened together to gain time.

## The staircase misses codes with the extracted slice

With the drawn slice extracted in every converter bench, adc_ramp at tt missed one code in quarter 2 and two in quarter 3 and reversed once in quarter 2 (`.ci/run` on a clean clone of revision b260a5d), where the slice's schematic gave no miss and no reversal. Two causes were found in runs of quarters 2 and 3 at tt outside CI.

The first was a race between dec and done. The decision latch was a NAND pair, so dec fell only after decb had risen, two stages after outp, and with the drawn wiring dec crossed half the supply about 0.19 ns after outp, together with done. The coarse register then took a stale 1 from a comparator that had decided 0 with 1.5 LSB of input (code 38 read as 40). Each side of the latch now also has a direct pull-down from the node ahead of the opposite output (yb for dec, ya for decb), so dec follows outp within 36 ps at tt (cmp_delay, tclear). The layout script draws the two devices in the middle comparator row, with each pull-down beside the output stage that drives its gate. The slice's 1 mV decision became 31 ps slower at tt (529 ps against 498 ps, slice_decision).

The second was not mended on that revision. With the latch fixed, quarter 3 still missed codes 49 and 56: in cycle 2 a fine comparator whose top plates stood 5 to 8 mV on the correct side at the clock edge (about half an LSB at the top plates, which carry 17.6 mV a code) resolved the wrong way, in four of eleven such cases, all with the coarse word at 6 or 7. The same slice decides on its own bench with 0.2 mV of systematic offset (slice_decision, also with a 300 ps clock edge). A slice made of the extracted DAC array with the comparator's schematic converted quarter 3 without a miss, and so did the slice's schematic. Setting every pair of mirrored coupling capacitances of the extracted slice to their mean did not help (two misses), ideal references left one miss, and 20 pF on each reference pin gave four. The drawn comparator therefore loses a few millivolts of decision margin in the converter, through its slower regeneration while the other six comparators resolve, and the attenuation of the top plates by their extracted wiring (about 58 fF each, 20 fF of it between the two) leaves too little margin for mid-code inputs. The converter benches simulate the slice's schematic again, and the drawn slice keeps its own configuration (DRC, LVS, decision time and offset on the extracted netlist). These misses were seen before the drivers changed in revision 95646a8, and the staircase with the drawn slice has not been run in CI since, so they are no longer given as the reason the extracted converter stays open.

## A single-device settling replica did not track the plates better

held rises 253 ps after the last plate has settled at ss_hot and 75 ps before it at ff_cold (dac_settle), because sampclk's settling replica, two series NMOS discharging 44 fF, slows by 1.76 times from tt to ss_hot while the plates slow by about 1.47 times (adc_sine, quarter 0, runs outside CI). One NMOS of 0.75 um or 0.5 um into a larger capacitor was tried in place of the pair, with the capacitor set for tt (dac_settle at the four corners, runs outside CI). The spread between ss_hot and ff_cold grew from 328 ps to 340 to 400 ps, so the pair stays. A replica that tracks the drivers needs their boosted gate drive, which was not tried.

## Wide PMOS fingers conducted like 16 um devices

en_drv rose over 300 ps at ss_hot, and the drivers' rails turned on 0.58 ns after the aperture (dac_settle, ss_hot). In this kit's model a single sg13_lv_pmos finger wider than about 16 um conducts no more than a 16 um finger: at tt a 56 um finger gave 3.2 mA of saturation current and the same width as four fingers gave 8.6 mA, while the current per micrometre is flat up to 14 um a finger (operating-point runs of one device, outside CI). NMOS fingers show no such limit. The driver of en_drv (56 um), the aperture driver (24 um), the bootstrap's pass device (24 um) and the drivers' enable buffer (20 um) now have enough fingers to keep each under 14 um. With the bootstrap's gate pull-down also widened from 5 to 12 um, so that the legs let go sooner, the bottom plates settled 795 ps after the aperture at ss_hot instead of 999 ps, and 587 ps instead of 692 ps at tt (dac_settle, settle_ap_ps). The wider pull-down let the cascode above it see 1.466 V at ss_cold, against 1.445 V before (boot_stress), and 8 um gave 1.463 V, so it stays at 5 um. The boot_stress row now holds ss_cold as well as ff_cold, because ss_cold is where that cascode is stressed most.

A settling replica of an rppd into cap_cmim behind an eighth-size copy of the enable buffer was tried in place of the two series NMOS, so that held would follow the plates' settling through the references more closely. Its delay spread more over the corners than the plates' (ss_cold to ff_cold 2.2 times, against 1.44 for the plates), because the detector's trip point on the exponential ramp moves with the threshold voltage, so it was not taken (dac_settle at the four corners, outside CI).

## The drivers' on devices loaded the input more than the units

In quarters 1 and 3 of adc_sine at tt the codes near full scale came out 1 to 2 LSB toward mid-scale, and the bottom plates stood 20 to 37 mV short of the source at the aperture (runs outside CI, plates read at the aperture). The input pins lagged the source by about 410 ps, which behind 100 ohm is 4.1 pF a side, while the units are 1.43 pF. In track each plate's data device for its preset bit is on with its rail's enable off, so the plate carries that device's channel (about 4 fF a unit for the 2 um PMOS), its junctions and, through it, the floating rail with every other data device's source.

A driver with its own PMOS to refp and NMOS to refn on every plate, both off in track (the PMOS gate a NAND of the bit and en_drv, the NMOS gate the inverse of the other plate's NAND), took the lag of the sample behind the source (sample_delay, tau_ps) from 393 to 270 ps at tt, the plates' settling from 413 to 256 ps at tt and from 517 to 374 ps at ss_hot after en_drv (dac_settle), and the reference's energy from 2.28 to 1.09 pJ a conversion. It was not taken, because it has 20 devices a group instead of 8, which raised the converter from 1100 to 1744 MOSFETs and one adc_sine quarter at tt from 328 to 546 seconds (runs outside CI), far beyond what the CI budget can carry. Its first form, with NOR gates on the NMOS, also showed how slow a series PMOS is in this kit at ss (690 ps of settling at ss_hot).

The drivers keep their rails, with the data devices cut from 2.0 and 1.2 um a unit to 0.8 and 0.4 um and the rails from 60 and 36 um to 40 and 24 um. With less junction and channel on every plate and less charge drawn through the references, the lag is 310 ps at tt, the plates settle 347 ps after en_drv at tt and 490 ps at ss_hot, and the reference takes 1.52 pJ and the drivers 3.22 pJ a conversion instead of 2.28 and 4.16 pJ (dac_settle, sample_delay, runs outside CI).

## The margin counted the kick of the comparators' reset

With cycle 2 ending earlier at ss_cold, the first sample of adc_sine quarter 0 gave a timing margin of 0.02 ns while its last decision came 0.8 ns before the track edge (a run outside CI). ck falls at done of cycle 2, and the seven comparators' reset then kicks every bottom plate by up to 10 mV through the units, after every decision of that conversion has been made. The record reader looked for the plates' settling up to the track edge, so it counted that kick as settling. It now stops at the fall of ck that ends cycle 2 (or at the track edge when cycle 2 is forced there), and its tests include a kick after that edge, which must not count, and a plate still moving at that edge, which must.

## The bootstrap's precharge device saw 1.9 V at hold entry

The gate line precharge was an NMOS from vdd with its gate on phi. At hold entry phi reaches ground at once, while the gate line comes down only after phib has risen and the cascode has discharged it, so at every hold entry that device held the boosted gate line against a grounded gate. boot_stress did not see it, because it took its stress from a hand-written list of node pairs. Read from the netlist, every MOSFET of the bootstraps and sampclk gave 1.93, 1.86, 1.87 and 1.97 V at tt, ss_hot, ss_cold and ff_cold, against the kit's 1.6 V (signoff sim of boot_stress on the cells of revision 9216552, runs outside CI). sampclk reached 1.62 V at ff_cold in two places: ap's pull of cboost coupled dly2 0.29 V below ground through the gate of xcbn, and the aperture's fall of trklat coupled trkq 0.3 V below ground through the set PMOS.

Three cures of the precharge were run at the four corners (signoff sim of boot_stress and sample_delay, runs outside CI). A cascode on vdd in series with the precharge (24 um each) met 1.6 V, but the legs turned on in 304 ps at ff_cold, against the 300 ps row that holds there. The precharge with its gate on the cascode's source met it with 290 ps. The design now has no precharge device: the PMOS that holds the cascode's source at vdd in track is 12 um instead of 0.5 um and precharges the gate line through the cascode, and the legs turn on in 273 ps at ff_cold. In sampclk, a wider xdly2n (2 and 4 um) held dly2 but turned xcbn off before phi_top had drawn its charge at track entry, so cboost fell 0.26 V below ground and the booster's stress reached 1.51 to 1.55 V at ff_cold. A 40 fF cap_cmim on dly2 met 1.6 V but delayed cboost's rise at track entry, and the SNDR of the sine record at ss_hot fell to 35.1 dB with a code error of 5 LSB, against 37.1 dB and 4 LSB with the new bootstrap alone (adc_sine in the `.ci/run` of revision 7578c89 and in runs outside CI with each change alone). dly2 now has a second pull-down, two series 1.5 um NMOS gated by ap and trk, which acts only from the aperture to the fall of trk and leaves the track entry as it was. Narrower set PMOS in the track latch (1 um) cured trkq but took the conversion window to 4.203 ns at ff_cold, so xlsd, which holds trkq low, went from 0.5 to 1 um instead. The largest voltage is now 1.41, 1.37, 1.44 and 1.54 V at the four corners (boot_stress in the `.ci/run` of revision 8bdad70), at most 1.41 V at the four crossings of `make crossings`, and 1.54 V with fast transistors at 1.32 V and 105 C and the slow passives (signoff sim runs on the cells of revision 8b1450b, outside CI).

## The drawn slice takes the converter over the power row and out of the window at the slow corners

Whole-converter runs on the sine record with the drawn slice extracted (outside CI, on the drivers of revision 95646a8) fail more rows than the slice's schematic. At tt the power is over 3 mW, because the bottom-plate wiring and the coupling between plates draw more current from refp and the wiring adds to the vdd current. At ss_hot and ss_cold cycle 2 is still undecided at the track edge in some conversions and is forced, so timing_margin and function_corners fail at both slow corners, and with slow transistors at 1.08 V and 105 C and the fast passives it is undecided in every conversion. The drawn comparator decides 1 mV about 10 % slower than its schematic (slice_decision against cmp_delay in the CI run of revision 95646a8), while on the schematic the timing margin at the slow corners is already below its 0.6 ns row (0.39 ns at ss_hot and 0.40 ns at ss_cold in the CI runs of revisions 8bdad70 and a9b3977). Those slower decisions are the likely cause, which no run has yet separated from the plates' wiring. Nothing is mended yet. The converter benches keep the slice's schematic, and the extracted converter stays open in `signoff/pending` with these two reasons.

## valid rose before vcm had settled after power-up

After a supply ramp at ss_cold, with the references, input and clock rising with the supply and rst_n released shortly after it (a run outside CI), valid rose on the third conversion while vcm was still rising through its divider and 2 pF decoupling capacitor. The comparators' common mode was then far below its level, every fine comparator was forced, and the first codes with valid high were several LSB off. valid waits only for a conversion that started from a full track, not for vcm. Nothing is mended yet. The ports table says so, and the defect is listed in `signoff/pending`.
