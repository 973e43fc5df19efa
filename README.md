# ennsar3b

ennsar3b is a 6-bit, 150 MS/s asynchronous SAR ADC hard macro in IHP SG13G2, built from sg13_lv devices only. It is meant for the digital power-control loop of a microcontroller, where it sits beside switching logic. Each conversion runs two cycles of three bits. In each cycle seven StrongARM comparators compare the input against seven references at once, so the first cycle picks one of eight segments of 8 LSB and the second resolves the segment to 1 LSB.

Every comparator has its own differential capacitor DAC, which samples the input on its bottom plates through the legs of one bootstrapped NMOS switch per side. The top plates sit at vcm during track and open first at the sampling edge, after a delay taken from a replica of the input time constant. The bottom plates then switch to refp or refn, so each comparator sees its own DAC's threshold subtracted from the input, and no node is shared between comparators. A static ready detector tells the conversion logic when all seven comparators have decided and when all have reset. The logic is SystemVerilog and runs in ngspice through d_cosim and Verilator. Each comparator holds its last decision in an SR latch through its own reset, so the logic can capture it after the comparator clock has fallen. The conversion window runs from the rising clock edge to an internal track edge (trk), which sampclk places about 1.0 ns after the falling clock edge with an rppd and cap_cmim delay. Two timeouts force a comparator that is still undecided, tmo1 at about 1.5 ns after the DAC has settled for the first cycle and the track edge for the second. After a timeout the comparator clock stays high until the logic has captured the decisions.

```
        bootstrap (x2) ---- boosted gates gp, gn --------------------+
 vinp --100R--+--------------- legs ---+                             |
 vinn --100R--+--------------- legs ---+                             v
 clk --> sampclk -- phi_top, phi_trk, en_drv, held, tmo1, trk dac_driver k (x7)
            |                                                 bottom plates bp, bn
            v                                                        v
         clkgen -- ck ------------------> slice k (x7) = dac_array + comparator
            ^                                                        | outp, outn, dec
 refp, refn --> refgen -- vcm                                        v
            +---- en1, c2 <-- sar_ctrl (SystemVerilog) <-- ready: done, idle, rdy
                                  | bits -> dac_driver
                                  +--> code[5:0], valid
```

## Results

The rows are the specification's, and every figure is the worst of the bench's runs at that corner. The converter and block figures come from a transistor-level simulation of the schematic with estimated wire loads. The drawn slice has its own configuration, `signoff/slice.toml`, which checks its DRC, LVS, decision time and offset on the extracted netlist. The converter benches do not use the extracted slice yet. Whole-converter runs on the sine record with the drawn slice extracted, made outside CI, fail more rows than the schematic: the power at tt is over 3 mW, and at ss_hot and ss_cold cycle 2 is still undecided at the track edge in some conversions, so timing_margin and function_corners fail at both slow corners (see `signoff/pending`). A row marked open is listed in `signoff/pending` with its reason.

| row | limit | tt | ss_hot | ss_cold | ff_cold | state |
|---|---|---|---|---|---|---|
| function_typical_missing (adc_ramp) | 0 missing codes | 0 | | | | met |
| function_typical_monotonic (adc_ramp) | 0 reversals | 0 | | | | met |
| code_error (adc_sine) | at most 1 LSB | 2 | 4 | 5 | 1 | open |
| function_corners (adc_sine) | 16 a quarter | 16 | 16 | 16 | 16 | met on the schematic, fails with the drawn slice |
| timing_margin (adc_sine, schematic) | at least 0.6 ns | 1.60 | 0.39 | 0.40 | 2.14 | open |
| power (adc_sine) | at most 3 mW | 2.94 | | | | met on the schematic, fails with the drawn slice |
| offset_sigma (cmp_offset, 40 samples) | at most 5 mV | 3.79 | | | | met |
| supply_ripple (adc_ripple) | at most 1 LSB | 0 | 0 | 0 | 0 | met |
| offset of the extracted slice (slice_offset, 40 samples) | at most 5 mV | 3.80 | | | | met |
| model_sndr, model_agreement | 34 dB, 1.5 dB | | | | | not built |
| logic_bench, logic flow rows | | | | | | not built |

The figures are from `.ci/run` of 2026-12-22 on a clean clone of revision a9b3977 (`signoff run signoff/ennsar3b.toml` and `signoff run signoff/slice.toml`), which repeated every figure of the run of revision 8bdad70. On the slice's schematic both cycles fit the window at every corner and every conversion finishes by itself, but at the slow corners the last decision of cycle 2 and its settling end only 0.39 ns (ss_hot) and 0.40 ns (ss_cold) before the track edge in the worst sample. With the drawn slice extracted, cycle 2 is still undecided at the track edge in many conversions at ss_hot and in a few at ss_cold, so timing_margin and function_corners fail at both slow corners. With slow transistors at 1.08 V and 105 C and the fast passives, the converter with the drawn slice no longer converts by itself, because cycle 2 is undecided at the track edge in every conversion and is forced (`doc/crossings.md`). The code error is now set by the sample itself. The input settles with a lag of about 310 ps at tt (sample_delay), while the aperture replica, which is mostly gate delay, opens the top plates about 80 ps later than that at tt and 240 to 340 ps later at the slow corners, so near the zero crossings the codes read up to 2 LSB late at tt and 4 to 5 LSB at ss.

The SNDR of the 64-sample sine record, taken from the four adc_sine quarters of the same run by `benches/sine_record.py`, the last step of `make sine`, is 35.2 dB at tt, 36.9 dB at ss_hot, 34.9 dB at ss_cold and 36.0 dB at ff_cold. The block benches' own rows and their figures are in `signoff/pending` where they are not met, and the crossings of the specification's ranges are in `doc/crossings.md`. Those crossings were run on revision bee8264. Since then only boot_stress has been run again there, on the present bootstrap and sampclk. No MOSFET of the bootstraps and sampclk sees more than 1.54 V between any two of its gate, drain and source, against the kit's 1.6 V (device_stress in boot_stress of the same `.ci/run`, at ff_cold, with the input at 0.9 V overrange).

![Codes of the 64-sample sine record against the input at the sampling edge, tt](doc/plots/sine_codes_tt.png)

The plot was written by `make sine` on a fresh clone of revision 8bdad70 with an empty HOME. That run installed its packages, printed the record with a code error of 2 LSB and an SNDR of 35.19 dB, and took 3.6 minutes of wall time and 13.5 CPU-minutes. On the clean clone of revision a9b3977 after its `.ci/run`, `make sine` printed the same record in 3.8 minutes and 14.6 CPU-minutes.

### Power by block

| block | energy per conversion at tt | power at 150 MS/s | bench |
|---|---|---|---|
| seven comparators, two decisions each | 4.78 pJ | 0.72 mW | cmp_delay |
| sampclk | 4.59 pJ | 0.69 mW | sample_delay |
| ready detector and clkgen | 3.27 pJ | 0.49 mW | ready_delay |
| seven DAC drivers | 3.22 pJ | 0.48 mW | sample_delay |
| two bootstraps | 1.93 pJ | 0.29 mW | sample_delay |
| references, with the vcm divider | 1.51 pJ | 0.23 mW | sample_delay |

The shares are from the block benches at tt in the same run. They add up to 2.90 mW, against 2.94 mW that adc_sine measures at tt. The difference is the loads that the block benches do not carry. With the drawn slice extracted, the bottom-plate wiring and the coupling between plates draw more current from refp, the wiring adds to the vdd current, and the converter is over the 3 mW row at tt (runs outside CI).

### The drawn slice

![Layout of the comparator slice](doc/plots/slice_layout.png)

The slice (85.8 x 70.9 um) holds the comparator in three mirrored rows and the 2 x 64 DAC units in a common-centroid array with a ring of dummies, drawn by `layout/slice.py` on KLayout's module with the kit's PCells. Its DRC shows no violation and its LVS matches. On the extracted netlist each top plate carries about 58 fF of wiring, 20 fF of it to the other top plate, and the comparator decides 1 mV in 529 ps at tt and 848 ps at ss_hot, against 482 and 764 ps on its schematic (slice_decision and cmp_delay in the same run). `make layout-plot` redraws the picture from the GDS.

## Running it

You need the tools listed below, with the IHP SG13G2 kit under `$PDK_ROOT`. The main job converts the 64-sample sine record at the typical corner, prints each code with its ideal value, the largest code error and the SNDR, and writes `build/sine_codes.png`:

```
make sine
```

It installs the Python packages it needs, builds the logic and the benches' initial state, and runs the four adc_sine quarters side by side, about 3 CPU-minutes each on this machine. It prints the record even when a row is missed, and fails only when a run fails. `make sine CORNER=ss_hot` runs another corner.

All tests, which are the measurement tests, the logic testbench and reset test, and `signoff run` on every configuration in `signoff/`, run with

```
make test
```

`.ci/run` installs what the project uses, builds everything from source and runs `make test`. Two more targets run outside CI: `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, and `make gds` draws the slice alone.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator, through ngspice's `vlnggen` | the logic inside the converter benches |
| Icarus Verilog | the logic testbench and reset test |
| Python 3 with NumPy, Matplotlib and pytest | measurements, their tests, the plot |
| KLayout's Python module with the kit's PCells (`$PYTHON_EXE`) | the slice layout script |
| Magic, Netgen and KLayout's DRC, through `signoff` | extraction, LVS and DRC of the slice |
| `signoff` | sign-off of every row |

`signoff` is the project's sign-off command. It runs the benches at the corners and mismatch samples that each row names and holds each figure to its limit. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Macro ports

| port | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | 0.2 to 1.0 V, common mode 0.6 V | differential input, full scale +-0.8 V, codes clamp at 0 and 63 |
| refp, refn | in | 1.0 V, 0.2 V | reference pair |
| clk | in | 0 to vdd, 150 MHz, 50 % duty | the rising edge samples; the conversion window ends and track starts about 1.0 ns after the falling edge |
| rst_n | in | logic | reset, released at an internal track edge through two flops |
| code0 to code5 | out | logic | offset binary, clamp(floor(Vd / 25 mV) + 32, 0, 63) of the sample taken one rising edge earlier |
| valid | out | logic | high once the code holds a conversion that started from a full track; after power-up it can rise while vcm is still settling through its divider, so the first codes with valid high can be several LSB off |
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top `ennsar3b` |
| `layout/` | the slice layout script |
| `rtl/` | `sar_ctrl.sv` and its ngspice d_cosim wrapper |
| `benches/` | ngspice decks, and the scripts that turn their records into figures |
| `python/ennsar3b/` | the measurements: ideal quantizer, code error, SNDR, staircase, ripple, margin, power, and the device stress read from a netlist |
| `tests/` | measurement tests, the logic testbench and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review, the design failures and plots |

## Simulation time

`.ci/run` on a clean clone with an empty HOME, which installs the packages, builds the logic and the layout, runs `make test` and prints `signoff/pending`, took 122.5 CPU-minutes and 16.3 minutes of wall time on eight cores (2026-12-22, revision a9b3977), and ended in SIGNOFF OPEN for both configurations with exit status 0. The converter has about 1100 MOSFETs and 900 capacitor units. The CPU time of each bench class in that run, one thread a run:

| bench | runs | CPU-minutes a run | CPU-minutes |
|---|---|---|---|
| adc_sine (one quarter) | 16 | 3.0 to 4.1 | 56 |
| adc_ramp (one quarter) | 4 | 3.8 to 4.1 | 16 |
| adc_ripple | 4 | 3.4 to 4.1 | 15 |
| adc_skew, adc_threshold | 4 | 1.1 to 1.6 | 5.4 |
| boot_stress, sample_delay, dac_settle, ready_delay, vcm_steady | 18 | 0.6 to 1.8 | 19 |
| cmp_offset, cmp_delay, cmp_metastable | 48 | 0.02 to 0.09 | 2.9 |
| the slice: slice_offset and slice_decision | 44 | 0.08 to 0.44 | 5.4 |
| builds, tests, DRC, LVS, extraction and the two planted faults | | | 3.5 |

These are the wall times of each single-threaded run with eight side by side, so they include some sharing of the cores. A machine with two cores needs about 65 minutes for the whole run. The run of revision 8bdad70, with the same circuits and benches, took 108.5 CPU-minutes and 14.5 minutes. The machine of the earlier runs took 162 to 205 CPU-minutes for the same benches on revisions bee8264 to 95646a8, with an adc_sine quarter at 4.7 to 6.2 CPU-minutes, against 2.2 to 4.1 in the three `.ci/run`s of 2026-12-22 on this one, so most of the difference is the machine. The 200 CPU-minutes that CI may take hold here with a wide margin, and only just on the slower machine.
