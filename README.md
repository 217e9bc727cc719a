# tekpeak

tekpeak is the receive lane of a 12 Gb/s NRZ chip-to-chip link on the ASAP7 predictive PDK at 0.7 V. It takes
a differential signal from two pads through a 100 Ohm termination, a source-degenerated CTLE with a 4-bit
switched R_S/C_S bank, two half-rate current-mode summers with one direct DFE tap each, StrongARM slicers with
SR latches, an error summer and error slicer on the even path with a 6-bit threshold DAC, and three 1:4
deserialisers that deliver bits at 1.5 GHz. SystemVerilog logic (`rtl/`) builds the 16-bit word, checks
PRBS7 and trains the lane: it searches the CTLE code on the error slicer's eye and adapts the tap and the
error threshold by sign-sign LMS, on a real-number model of the lane (`model/`) whose parameters the
benches measure on the transistors at the same corner. Every analog block and the 6 GHz clock buffers are
transistor schematics (low-threshold FinFETs, L = 20 nm).

```
          pads     term            ctle                       summer_e --> strongarm_e --> srlatch --> deser4_e --+
channel ==|>|== 100 Ohm, AC ==> degenerated pair ==+==>       ^ tap from the odd latch                           |
          150 fF   coupling     R_S/C_S x 4 bits    +==>  err_summer --> strongarm_x --> srlatch --> deser4_x --+--> rx_logic
                                                    |         ^ same tap; threshold from err_dec + err_dac       |    word[15:0]
                                                    +==>  summer_o --> strongarm_o --> srlatch --> deser4_o --+    ctle/tap/err codes
                                                                 ^ tap from the even latch                            idle
bench clocks: ck6_p/ck6_n (6 GHz) --> clkbuf --> slicers, deser4;   ck1g5, ck750 --> deser4, rx_logic;   iref --> bias
```

## Results

Figures from the sign-off run of `signoff/lane.toml` that `.ci/run` made on a clean clone at commit 94e6c98,
schematic (transistor netlists with junctions and wire loads) unless marked model or extracted layout. The lane bench trains
`rx_logic` on the model with the parameters that it measures on the transistors at its corner, then sends
PRBS7 at 12 Gb/s through the 14 dB channel into the transistor lane on the codes that the logic found and
compares 254 bits at the deserialiser outputs. A transient proves no low error rate, and ngspice's devices
are noiseless in transient. The model bench's 100,000 bits are an estimate that holds for its measured
noise (1.5 to 1.8 mV rms) and assumed jitter (0.5 ps rms).

| figure (bench) | specification | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| trained codes CTLE, tap, threshold (lane and model) |  | 12, 12, 42 | 14, 8, 38 | 14, 10, 52 | 13, 9, 24 | 12, 14, 37 |
| data bits wrong in bits compared (lane) | 0 in at least 254 | 0 in 254 | 0 in 254 | 0 in 254 | 0 in 254 | 0 in 254 |
| error-path decisions disagreeing, lane and replay (lane) | counted in errors | 0, 0 | not checked (too few expected ones) | 4, 4 | 0, 0 | 1, 1 |
| errors, all counts (lane) | 0 | 0 | not checked (too few expected ones) | 8 | 0 | 2 |
| summer eye height, mV (lane) | at least 35 at ss | 128.0 | 136.7 | 173.9 | 77.5 | 99.7 |
| summer eye width, UI (lane) | at least 0.45 at ss | 0.868 | 0.902 | 0.913 | 0.826 | 0.835 |
| model eye height, mV, and its error against the lane's, % (lane, model) | at most 20 % | 139.9, 9.4 | 155.5, 13.8 | 193.1, 11.1 | 83.2, 7.2 | 106.6, 6.9 |
| energy, pJ/bit (lane) | at most 0.85 at tt | 0.355 | 0.302 | 0.300 | 0.414 | 0.405 |
| idle power, % of active (lane) | stretch: at most 5 at tt | 1.03 | 1.53 | 1.15 | 1.29 | 0.95 |
| errors in bits, model with noise and jitter (model) | 0 in at least 100,000 | 0 in 100,000 | 0 in 100,000 | 0 in 100,000 | 0 in 100,000 | 0 in 100,000 |
| word clocks from idle release to error-free data (model) | at most 64 | 2 | 2 | 2 | 2 | 2 |
| CTLE boost at 6 GHz, code 0 and 15, dB (ctle) | at most 1 and at least 6 at ss | -0.07, 6.74 | 0.05, 7.73 | -0.04, 8.20 | -0.05, 4.71 | -0.08, 4.87 |
| CTLE largest step, dB, monotonic (ctle) | at most 1.5 at ss | 0.67, yes | 0.90, yes | 1.02, yes | 0.48, yes | 0.52, yes |
| CTLE compression at 0.45 Vppd, dB (ctle) | at most 1 | 0.26 | 0.50 | 0.39 | 0.16 | 0.11 |
| input return loss to 6 GHz, dB (input) | at most -10 | -16.6 | -13.5 | -13.5 | -16.3 | -16.2 |
| data and error slicer offset sigma, 50 seeds, mV (slicer) | at most 4 | 2.51, 2.65 | 1.31, 2.16 | 2.35, 2.71 | 2.83, 2.69 | 2.59, 2.68 |
| data slicer shift from the error path, mV (kickback) | at most 0.5 | 0.002 | 0.001 | 0.001 | 0.003 | 0.182 |

The logic's layout is timed once at its own slow and fast corners (flow bench, routed layout with parasitics extracted by OpenRCX, same run):

| figure (flow) | specification | value |
|---|---|---|
| detailed routing violations | 0 | 0 |
| worst setup slack at slow and fast with 5 % derate, ns | at least 0 | 0.0107 (slow) |
| worst hold slack at slow and fast with 5 % derate, ns | at least 0 | 0.0161 (fast) |
| derate read back from the timer, % | at least 5 | 5.00 |

The logic bench (model, on the fixed tt parameter file `tests/cases/model_tt_analytic.txt`) passes its 9
cases, and the logic's Icarus reset test finds no unknown output. The lane is error-free on its data at
every corner, but the error-path check disagrees at ss_cold and ff_cold, because the error slicer's trip
in data departs from the threshold curve measured in place, and at ss_hot it cannot judge at all: the
even bits clear of the band about the trained threshold hold 6 expected ones against the 8 it needs, so
`errors` is not printed there. This is the one binding row that stands unmet (`prbs_errors`), with three
recorded attempts in the design notes. The CTLE boost stretch of 8 dB is missed at ss_hot (7.73 dB); idle
power is 1.03 % of active power at tt, inside its 5 % stretch row. The planted fault in the threshold
DAC's bits (`err_dac_bits_swapped`) stays in as a listed miss, because the model refuses the parameters it
makes and signoff counts a bench that prints no value as no catch. The fault kept for the model rows, a
CTLE tail drawn at half its fins, fails the model's error row by value at ss_hot, but at ff_hot and
ff_cold the characterisation stops before the model runs, so it is listed as a miss too. The layout
fault (detailed routing ended after two passes) leaves 95 violations and is caught. `signoff/pending`
lists the misses with their reasons.

With every wire and route load doubled (`make doubled`, schematic, run at commit 8696609), the
datasheet's section Margins at doubled wire loads gives every row at both loads
([doc/margins/doubled_loads.csv](doc/margins/doubled_loads.csv)). Data bits stay right, but the error
path disagrees more (2 errors at tt, against 0), the model's eye error at ss_cold reaches 20.9 % against
20 %, and at ss_hot the characterisation refuses the StrongARM's aperture, so that corner has no
doubled-load lane figure.

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) holds the block figures, the corner runs, the
crossed corners and the CPU ledger. Design failures and their fixes are in
[doc/design_notes.rst](doc/design_notes.rst), and the review of the plan and of the built lane in
[doc/design_review.rst](doc/design_review.rst).

![summer eye at tt](doc/plots/eye_tt.png)

![model eye at tt](doc/plots/model_eye_tt.png)

![eye height against sampling offset at tt](doc/plots/margin_tt.png)

![model training at tt](doc/plots/model_training_tt.png)

The plots come from the same sign-off run at tt: the summer eye and the margin scan from the lane bench's
transient (schematic), the model eye from the lane bench's model run at the same codes and phase (model),
and the training trace from the model bench (model). `make doc/plots/eye_tt.png` and its neighbours in the
Makefile remake them from a sign-off run.

## Requirements

| tool | used for |
|---|---|
| ngspice 45 with OSDI | every simulation |
| xschem 3.4 | netlists of the leaf cells |
| ASAP7 under `$PDK_ROOT` (`models/osdi/bsimcmg.osdi`, `models/ngspice`, `netlist/asap7sc7p5t_28_L.sp`) | devices and kit flip-flops |
| python3 (3.11) with numpy, scipy and matplotlib | benches, measurements, channel, plots |
| Verilator 5.046 | the real-number model with the logic (model and lane benches, logic bench) and lint |
| Icarus Verilog 13 | the logic's reset test |
| Yosys 0.69 with `read_slang` | synthesis check of the logic |
| OpenROAD flow scripts under `$FLOW_HOME` with their asap7 platform, OpenROAD and KLayout | the logic's place and route, and its layout plot |
| `signoff` | sign-off of the specification's rows |

`signoff` is a tool that the project needs. It judges what the project has built and prints a verdict on
its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list, `signoff/pending`, which every sign-off run prints.

## Use

```
make test                    # what .ci/run calls: netlists, logic checks, unit tests, signoff on every configuration
make lane CORNER=tt          # transistor lane at one corner with its eye plot in build/lane/
make model-bench CORNER=tt   # characterisation, training, 100,000 bits and idle exit on the model
make threshold CORNER=tt     # error threshold of every code in place
make logic-bench             # the logic's self-checking bench around the model
make logic-check             # Verilator lint, Yosys synthesis and the Icarus reset test of rx_logic
make flow                    # rx_logic through the asap7 platform's OpenROAD flow, timed at slow and fast
make block-ctle CORNER=ff_hot  # one block deck of benches/blocks
make crossings               # the block decks at the crossed corners, outside CI
make doubled                 # every bench at every corner with doubled wire and route loads, in build/doubled,
                             # and its margin table doc/margins/doubled_loads.csv (ESTIMATED=spec folder, RUNS=text)
```

`CWIRE` (0.15f) and `CROUTE` (0.2f) of `make netlist` set the wire load on every local net and the route
unit of the lane top; `make doubled` builds its copy with 0.30f and 0.4f.

`make test` installs the Python packages first (`make deps`). Its unit tests are
`python3 -m unittest discover -s tests -t .`, and its last step runs `signoff run` on each configuration in
`signoff/`.

## Repository

| path | contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file, with their symbols; `cells/devices` holds the device symbols |
| `spice/` | hand-written lane top and half-rate path; `spice/standin` holds behavioural stand-ins for bring-up only |
| `benches/` | sign-off decks (`ctle.sp`, `input.sp`, `kickback.sp`), decks of the characterisation and the lane bench (`lane/`), block decks (`blocks/`) and the logic's reset test (`logic/`) |
| `rtl/` | `rx_logic`: word stage, training votes, PRBS7 checker, registers, training sequencer, idle |
| `flow/` | the logic's OpenROAD flow: script, flow configuration, constraints, post-tree repair, sign-off timing |
| `model/` | real-number SystemVerilog model of the channel and every block, and the bench that runs it |
| `tekpeak/` | lane, model, slicer and logic benches, block characterisation, threshold, channel and transmitter, measurements, plots |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases` holds inputs the project wrote, `tests/faults` the planted faults |
| `doc/` | datasheet, design review, design notes and plots |
