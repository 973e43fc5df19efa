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

Every figure below is from a transistor-level simulation of the schematic with estimated wire loads. None is from an extracted layout yet, because the slice is not drawn. The rows are the specification's. A row marked open is listed in `signoff/pending` with its reason.

| row | limit | tt | ss_hot | ss_cold | ff_cold | state |
|---|---|---|---|---|---|---|
| function_typical_missing (adc_ramp) | 0 missing codes | 0 | | | | met |
| function_typical_monotonic (adc_ramp) | 0 reversals | 0 | | | | met |
| code_error (adc_sine) | at most 1 LSB | 1 | 8 | 9 | 2 | open |
| function_corners (adc_sine) | 16 a quarter | 16 | 0 | 0 | 16 | open |
| timing_margin (adc_sine) | at least 0.6 ns | 0.34 | 0 | 0 | 1.23 | open |
| power (adc_sine) | at most 3 mW | 3.40 | | | | open |
| offset_sigma (cmp_offset, 40 samples) | at most 5 mV | 4.77 | | | | met |
| supply_ripple (adc_ripple) | at most 1 LSB | 0 | 0 | 0 | 0 | met, see below |
| model_sndr, model_agreement | 34 dB, 1.5 dB | | | | | not built |
| logic_bench, logic flow rows | | | | | | not built |

Each figure is the worst of the bench's runs at that corner, from `signoff run signoff/ennsar3b.toml` of 2026-12-20, which took 25.8 minutes of wall time and 199 CPU-minutes on eight cores. At ss_hot and ss_cold the first cut does not fit the second cycle into the conversion window, so the fine word is forced in every conversion. The ripple bench there converts its mid-code input to 39 instead of 32 every time, and its shift of 0 LSB only shows that the wrong code does not move.

The SNDR of the 64-sample sine record at tt, taken from the four adc_sine quarters of 2026-12-20 by `benches/sine_record.py`, the last step of `make sine`, is 35.9 dB on transistors. The block benches' own rows (sampling delay, sampler stress, DAC settling, comparator delay, ready and clock delays) and their figures are listed in `signoff/pending`, where every row that is not met stands with its reason.

![Codes of the 64-sample sine record against the input at the sampling edge, tt](doc/plots/sine_codes_tt.png)

## Running it

You need the tools listed below, with the IHP SG13G2 kit under `$PDK_ROOT`. The main job converts the 64-sample sine record at the typical corner, prints each code with its ideal value, the largest code error and the SNDR, and writes `build/sine_codes.png`:

```
make sine
```

It installs the Python packages it needs, builds the logic and the layout, and runs the four adc_sine quarters side by side, about 6 CPU-minutes each. It prints the record even when a row is missed, and fails only when a run fails. `make sine CORNER=ss_hot` runs another corner.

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
| valid | out | logic | high once the code holds a conversion that started from a full track |
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top `ennsar3b` |
| `layout/` | the slice layout script |
| `rtl/` | `sar_ctrl.sv` and its ngspice d_cosim wrapper |
| `benches/` | ngspice decks, and the scripts that turn their records into figures |
| `python/ennsar3b/` | the measurements: ideal quantizer, code error, SNDR, staircase, ripple, margin, power |
| `tests/` | measurement tests, the logic testbench and planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the design review, the design failures and plots |

## Simulation time

One adc_sine quarter (17 conversions, 128 ns, about 1700 MOSFETs and 900 capacitor units) took 7.9 minutes on one core at tt, with eight such runs side by side on eight cores (`signoff sim signoff/ennsar3b.toml adc_sine --corner tt` with adc_ramp beside it, 2026-12-20). The whole sign-off run took 25.8 minutes of wall time on eight cores. `.ci/run` on a clean clone with an empty HOME, which installs the packages, builds the logic, runs `make test` and prints `signoff/pending`, took 30.5 minutes of wall time and 231 CPU-minutes on eight cores (2026-12-20), and ended in SIGNOFF OPEN with exit status 0.
