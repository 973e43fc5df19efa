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
