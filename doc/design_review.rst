Design review
=============

The plan of the converter was reviewed twice before design work started. Each review had only the
requirements and the plan, worked concrete cases through the plan, and reported only faults that a
failing case could show. The table keeps each finding, the fix that is now in the design, and the bench
or run that covers it. Where that bench does not exist yet, the row says so, and the item stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Seven comparators on one shared floating hold node pull its common mode by 20 to 100 mV,
       signal-dependent; beyond 16 LSB from mid-scale the thresholds move and codes 0 to 4 and 59 to 63
       go missing.
     - fatal
     - Each DAC samples the input on its own bottom plates through legs of the bootstrapped switch, and
       its comparator has one input pair on that DAC's top plates, so no node is shared.
     - ``adc_ramp`` (missing_codes, reversals at tt); ``adc_sine`` code_error at every corner.
   * - 2
     - Top-plate parasitics of about 4 % scale the references but not the input, so the outer thresholds
       move by 1 LSB; the budget added timing and gain terms linearly.
     - serious
     - Bottom-plate sampling attenuates input and references by the same alpha. The budget adds the two
       terms in quadrature.
     - ``adc_ramp``, ``adc_sine``; the DAC full-scale step is printed by ``dac_settle``.
   * - 3
     - The conversion chain misses the window at the slow corners: cycle-2 done at 3.4 ns, after the
       falling edge.
     - fatal
     - Cycle 1 fires from the sampling clock chain through a clock gate that the logic enables, the
       handshakes are combinational (tcomb), only the coarse word passes a register (tseq), and the
       clock drive and ready tree are budgeted per step. done also drops the cycle-1 comparator clock
       directly. The chain fits at tt and ff_cold but not yet at ss_hot and ss_cold.
     - ``adc_sine`` margin_ns and converted at every corner.
   * - 4
     - Early decisions kick the shared input for the late comparator, so the steps at codes 31 and 32
       read 30 and 33.
     - serious
     - Removed by the fix of finding 1: each comparator kicks only its own top plates.
     - ``adc_ramp`` steps at codes 31 and 32 (quarter 1 holds code 31 and quarter 2 code 32).
   * - 5
     - Reset released during track starts a conversion with the DAC in its reset pattern, and +0.3 V reads
       63 with valid high.
     - serious
     - rst_n is released at a falling clk edge through two flops, and valid rises only after a conversion
       that started from a full track.
     - Icarus reset test in ``tests/logic`` (releases in track and within 0.3 ns of each clk edge).
       The logic_bench row around the model is still to come.
   * - 6
     - The boosted gate reaches 2.19 V against a grounded bulk at ff_cold and code 63, above the stress
       rule as first written.
     - minor
     - The rule is gate-to-channel and drain-to-source at most 1.45 V with junctions reverse-biased, at
       ff_cold, for inputs to 0.9 V, and codes clamp at 0 and 63.
     - ``boot_stress`` at ff_cold.
   * - 7
     - With 20 fF units, driver power and DAC settling could not both hold.
     - serious
     - Bottom-plate sampling allows 3 fF units, so drivers and reference charge shrink about eightfold.
     - ``dac_settle`` at ss_hot; ``adc_sine`` power_mw at tt.
   * - 8
     - Thirteen whole-circuit runs and faults that rerun them do not fit CI.
     - serious
     - One ``adc_sine`` run at each corner serves code_error, timing_margin, function_corners and power;
       ``adc_ripple`` covers one ripple period; faults aim at short benches.
     - CPU time of each ``adc_sine`` quarter and the wall time of CI, recorded in ``README.md``.
   * - 9
     - Aperture delay and tracking lag were added, not offset.
     - minor
     - The sample is the input at the edge plus t_ap less tau, and sampclk sets t_ap to track tau.
     - ``sample_delay`` at every corner.
   * - 10
     - Top-plate switches to vcm cannot conduct at ss_cold with their gates at vdd.
     - fatal
     - phi_top is boosted to about 1.5 vdd in track by one booster shared by the fourteen top
       switches, charged from vdd because the vcm divider cannot supply their gate charge. vcm is now
       0.8 V, which also gives the comparator pair more overdrive.
     - ``sample_delay`` at ss_cold and ff_cold; ``adc_sine`` at ss_cold.
   * - 11
     - A gate-delay aperture cannot track tau, which is mostly the source resistance times cap_cmim.
     - serious
     - t_ap comes from a replica of tau, a cap_cmim group charged through rppd.
     - ``sample_delay`` at every corner; ``adc_sine`` code_error.
   * - 12
     - The comparator's gate load divides its offset by alpha, so 3.5 mV at the gates is 4.4 to 4.9 mV at
       the slice input.
     - serious
     - The offset target is stated at the slice input, at most 4 mV, with a pair near 5 um^2.
     - ``cmp_offset`` at tt, 40 samples.
   * - 13
     - One 64-conversion run takes 25 CPU-minutes before extraction.
     - serious
     - ``adc_sine`` and ``adc_ramp`` run as four quarters of 16 conversions, each after one settling
       conversion.
     - CPU time of each quarter, recorded in ``README.md``.
   * - 14
     - A late cycle 1 leaves the fine comparators to the falling-edge timeout, and an input at code 32
       reads 39.
     - minor
     - tmo1, about 1.5 ns after held, forces undecided coarse comparators to 1 and starts cycle 2.
     - Icarus testbench case with a slow coarse comparator in ``tests/logic``. The transistor run with
       an input on a coarse threshold is still to come.

Third review: the revised timing
--------------------------------

The first transistor cut missed its conversion window by about 1.5 ns at ss_hot and ss_cold and
drew 3.40 mW at tt. The plan then ended the conversion window at an internal track edge about 1 ns
after the falling clk edge, gave each comparator an SR latch that holds its decision through reset,
launched the cycle-2 bits and c2 from one register, and started cycle 2 from a replica-delayed c2
and idle. One more review, given only the requirements and that plan with the first cut's
measured times, reported the findings below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A timeout that drops ck at once lets the decided comparators reset, so a register clocked
       through a clock tree reads every rdy low, forces all seven comparators to 1, and an input at
       code 32 reads 56. The same race exists at the track edge for cycle 2.
     - serious
     - ck falls at once only at done, when every decision is held in its latch, and the coarse word
       is then the held dec alone. After tmo1 or the track edge, ck stays high until the logic has
       captured dec and rdy, and falls with en1 or c2.
     - ``adc_threshold`` (inputs on the cycle-1 threshold of DAC 4 and the cycle-2 threshold of
       DAC 3, at ss_hot and ff_cold); Icarus testbench cases with a comparator that never decides
       in each cycle.
   * - 16
     - The second comparator clock followed c2, not the bits it waits for, and the benches gave
       c2 and the bits the same delay, so DAC 7 could still carry 2.6 LSB of settling error.
     - serious
     - The settling replica in clkgen starts from c2 and covers the settling of the bits and their
       skew behind c2. The bench applies c2 20 ps after its register event and the bits at tseq.
       The flow's output-skew bound waits for the flow.
     - ``adc_skew`` (cycle2_skew) at ss_hot and ss_cold.
   * - 17
     - The power budget had no path, and the speed-ups enlarge the loads it names.
     - serious
     - Each block's energy per conversion is measured on its own bench, and the whole converter's
       power on ``adc_sine``. The schematic budget is 2.7 mW.
     - ``cmp_delay`` and ``sample_delay`` energies at tt; ``adc_sine`` power_mw at tt.
   * - 18
     - The CI CPU budget was already exceeded (231 against 200 CPU-minutes).
     - serious
     - The DAC units that always switch together share one driver, which cuts the converter from
       about 1700 to about 1200 MOSFETs, and each bench's CPU time is recorded on every landing.
     - CPU time of each bench and of CI in ``README.md``.
   * - 19
     - The path from done to the second comparator clock took 0.81 ns at tt, not 0.61 ns.
     - minor
     - done reaches the comparator clock driver directly, so ck falls one stage after done, and
       the reset path (done, ck falls, comparators reset, idle) has its own budget line.
     - ``adc_sine`` event times; comparator_reset, ready_done and ready_idle rows.

Fourth review: a second reading of the plan
-------------------------------------------

Four more cases were found by reading the plan and the requirements, without simulation. Each was
then run on the shortest bench that could show it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - Cycle 2 relied on the logic's delays as minima: with a fast routed logic (tcomb 0.06 ns,
       tseq 0.45 ns) ck rises before the cycle-2 bits even change.
     - serious
     - en1, c2 and the bits all leave the coarse register, and clkgen waits for the settling
       replica started by c2 itself, so no step relies on a logic delay being long.
     - ``adc_skew`` (cycle2_skew) with c2 at 20 ps and the bits at tseq.
   * - 21
     - done clocks the coarse register through a clock tree while ck falls through gates, so at
       ff_cold the comparators could reset and erase dec before the register captures it.
     - serious
     - Each comparator holds dec in its own SR latch through reset, the coarse word is the held
       dec once done has been seen, and en1 falls only from the coarse register's output. Each
       latch side also has a direct pull-down from the node ahead of the opposite output, so dec
       has settled when done rises two stages after outp and outn. The flow's hold constraint
       from en1 to dec waits for the flow.
     - comparator_hold (``cmp_delay``, dec through three resets at every corner), with the delay
       from outp to a falling dec printed as tclear; adc_ramp at tt on the drawn slice showed the
       race before the pull-downs were added (failure notes, the staircase with the extracted
       slice).
   * - 22
     - With the input on a comparator's threshold, both StrongARM outputs fall together, an
       ordinary NAND reports the comparator as ready, and the code reads 8k + 7 instead of 8k.
     - serious
     - The first inverter after each latch node is small and has a long NMOS (1u/0.3u), so its
       trip point stays below the metastable level of the latch at every corner and both
       outputs stay high. The ready NAND loads outp and outn equally.
     - comparator_metastable (``cmp_metastable``, zero input, every corner).
   * - 23
     - If the top-switch booster drew its charge from vcm, vcm would settle about 0.2 V low, and
       the short runs would not show it.
     - serious
     - The booster is charged from vdd. Every converter bench starts from the steady track state,
       and ``vcm_steady`` runs the divider, sampclk and seven slices for 24 periods.
     - vcm_steady at tt and ss_cold.
   * - 24
     - The precharge held the boosted gate line against its grounded gate at hold entry
       (1.97 V at ff_cold, boot_stress of aea22b1); listed pairs missed it.
     - serious
     - No phi-gated device on the gate line.
     - device_stress: bootstrap and sampclk MOSFETs, four corners.
   * - 25
     - After a supply ramp, valid rose while vcm was still settling, and codes with valid high
       read several LSB off.
     - serious
     - None yet. The ports table states it.
     - A power-up run at ss_cold outside CI, listed in ``signoff/pending``.
