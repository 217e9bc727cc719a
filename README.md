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

Figures from the sign-off run of `signoff/lane.toml` that `.ci/run` made on a clean clone at commit 2fea545.
Every bench there measured its own figures at its corner in its own run folder. The slicer offsets come from
the slicer block at a 3 ps trapezoidal step, whose offsets on the largest seeds lie within 0.16 mV of 1 ps
runs (datasheet, Slicer offset under mismatch). All are schematic (transistor netlists with junctions, wire loads and the lane top's RC routes) unless marked model.
The lane bench trains `rx_logic` on the model with the parameters that it measures on the transistors at its
corner, then sends PRBS7 at 12 Gb/s through the 14 dB channel into the transistor lane on the codes that the
logic found and compares 254 bits at the deserialiser outputs. A transient proves no low error rate, and
ngspice's devices are noiseless in transient. The model bench's 100,000 bits are an estimate that holds for
its measured noise (1.55 to 1.79 mV rms) and assumed jitter (0.5 ps rms).

| figure (bench) | specification | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| trained codes CTLE, tap, threshold (lane and model) |  | 13, 12, 39 | 14, 10, 36 | 15, 10, 48 | 13, 9, 24 | 14, 12, 34 |
| data bits wrong in bits compared (lane) | 0 in at least 254 | 0 in 254 | 0 in 254 | 0 in 254 | 0 in 254 | 0 in 254 |
| error-path decisions judged, disagreeing in the lane and in the replayed words (lane) | counted in errors | 58, 0, 0 | 51, 0, 0 | 50, 0, 0 | 63, 0, 0 | 59, 0, 0 |
| error slicer trip in place, kick-free at its sampling instant, mV, read to 0.10 mV (lane) | taken by the error-path check | 0.56 | 0.56 | 0.57 | 0.42 | 0.56 |
| errors, all counts (lane) | 0 | 0 | 0 | 0 | 0 | 0 |
| error summer tracking of the even summer less the threshold, worst, LSB (lane) | project row: at most 1 | 1.79 | 1.79 | 2.37 | 1.13 | 1.65 |
| summer eye height, mV (lane) | at least 35 at ss | 124.4 | 127.9 | 173.8 | 69.9 | 96.8 |
| summer eye width, UI (lane) | at least 0.45 at ss | 0.867 | 0.890 | 0.909 | 0.825 | 0.843 |
| model eye height, mV, and its error against the lane's, % (lane) | at most 20 % | 135.5, 8.9 | 146.6, 14.7 | 190.9, 9.9 | 75.7, 8.2 | 102.6, 6.0 |
| energy, pJ/bit (lane) | at most 0.85 at tt | 0.376 | 0.325 | 0.319 | 0.440 | 0.426 |
| idle power, % of active (lane) | stretch: at most 5 at tt | 0.89 | 1.55 | 0.92 | 1.11 | 0.88 |
| errors in bits, model with noise and jitter (model) | 0 in at least 100,000 | 0 in 100,000 | 0 in 100,000 | 0 in 100,000 | 0 in 100,000 | 0 in 100,000 |
| word clocks from idle release to error-free data (model) | at most 64 | 2 | 2 | 2 | 2 | 2 |
| CTLE boost at 6 GHz at the summer pins, code 0 and 15, dB (ctle) | at most 1 and at least 6 at ss | -0.49, 6.31 | -0.50, 7.16 | -0.64, 7.59 | -0.31, 4.45 | -0.38, 4.57 |
| CTLE largest step, dB, monotonic (ctle) | at most 1.5 at ss | 0.67, yes | 0.90, yes | 1.02, yes | 0.48, yes | 0.52, yes |
| CTLE compression at 0.45 Vppd, dB (ctle) | at most 1 | 0.21 | 0.44 | 0.32 | 0.13 | 0.09 |
| input return loss to 6 GHz, dB (input) | at most -10 | -16.4 | -13.3 | -13.3 | -16.1 | -16.1 |
| data and error slicer offset sigma, 50 seeds, mV (slicer, on the slicer block) | at most 4 | 2.38, 3.28 | 2.43, 3.22 | 2.26, 3.19 | 2.72, 3.48 | 2.47, 3.33 |
| StrongARM memory, worse slicer, mV, and wrong decisions of a +-5 mV alternating input (history) | project rows: at most 1, and 0 | 0.017, 0 | 0.062, 0 | 0.141, 0 | 0.037, 0 | 0.019, 0 |
| data slicer shift from the error path, mV (kickback) | at most 0.5 | 0.113 | 0.020 | 0.044 | 0.136 | 0.173 |

The clock buffer's edges at the slicer pins, 10 to 90 %, are 12.4 ps at tt, 18.8 ps at ss_hot, 16.2 ps at
ss_cold, 10.3 ps at ff_hot and 9.2 ps at ff_cold, with the odd pin within 0.06 ps of the even and error pins
(clkbuf block deck, schematic, commit 09371a6, whose clock buffer, StrongARM and routes are the present
ones; datasheet, Clock path, SR latch and deserialiser).

The logic's layout is timed once at its own slow and fast corners (flow bench, routed layout with parasitics extracted by OpenRCX, same run):

| figure (flow) | specification | value |
|---|---|---|
| detailed routing violations | 0 | 0 |
| worst setup slack at slow and fast with 5 % derate, ns | at least 0 | 0.0107 (slow) |
| worst hold slack at slow and fast with 5 % derate, ns | at least 0 | 0.0161 (fast) |
| derate read back from the timer, % | at least 5 | 5.00 |

The logic bench (model, on the fixed tt parameter file `tests/cases/model_tt_analytic.txt`) passes its 9
cases, and the logic's Icarus reset test finds no unknown output. Every data bit of the transistor lane is
right at every corner, no error decision on a data zero is 1, and every judged error decision agrees with
the error summer's kick-free level against the error slicer's own trip, in the lane and in the replayed
words, so `prbs_errors` is met at all five corners with 254 bits compared at each. That trip is measured in
place at the trained codes on a slow ramp, +0.42 to +0.57 mV, because the slicer's kick moves its own input
by about 0.5 mV through the error summer (datasheet, Error slicer trip in place). No binding row of the
specification stands unmet. The error summer's tracking of the even summer less the threshold misses its
project row at every corner (1.13 to 2.37 LSB against 1). By hand on the sign-off run the miss splits into
the threshold table's offset, a lag of the error summer of 1 to 2 ps and a gain of 0.95 to 0.97, the last
two from the threshold DAC's output devices on its outputs (design notes, Tracking of the error summer
split into gain, offset and scatter; Error summer lagged the even summer by 1 to 2 ps). One recorded
attempt, the threshold staircase read at the aperture with the data StrongARM held, brought it to 0.82 to
1.70 LSB and was not kept: at ss_cold it moved the trained code to where two steep error decisions
disagree with the check, because the slicers sample about 1.5 ps after the aperture that the aperture deck
finds with its own clock (design notes, Threshold staircase read the summer before its sampling instant). The CTLE boost
stretch of 8 dB is missed at ss_hot (7.16 dB at the summer pins); idle power is 0.89 % of active power at
tt, inside its 5 % stretch row. The planted fault in the threshold DAC's bits (`err_dac_bits_swapped`)
stays in as a listed miss, because the model refuses the parameters it makes and signoff counts a bench
that prints no value as no catch; the CTLE tail drawn at half its fins (`ctle_tail_fins`) is caught by the
model's error row at ss_hot, and the layout fault (detailed routing ended after two passes) by the flow's
violations row. `signoff/pending` lists every miss with its reason. The clean-clone run at 2fea545 took 33.9
minutes on an AMD EPYC with 8 cores (one thread a core), 26.6 for the spec check and 6.5 for the faults.
Every lane and model bench runs its own characterisation, the flow runs on every core, and the lane
benches, about 19 minutes each here, set the spec check's time. On 2 cores of this machine the run is
estimated at about 1.9 hours, close to CI's 120-minute limit (datasheet, CPU ledger).

With every wire and route load doubled (`make doubled`, schematic, run at commit ea61393 on the circuits of
2fea545), the datasheet's section Margins at doubled wire loads gives every row at both loads
([doc/margins/doubled_loads.csv](doc/margins/doubled_loads.csv)). There, data bits stay right at every
corner, but one error decision at ss_cold disagrees with its summer (2 errors, against 0), and the CTLE's top
code keeps 0.52 dB over its 6 dB row at ss_hot. At ss_hot and ss_cold the slicer bench, and at ss_hot the
history bench, print no offset or memory, because decisions within a few tenths of a mV of a trip are still
unresolved a period later; the first tap loop reaches 89.6 ps at ss_hot against the 70 ps allowed at the slow
corners. These three margins are missed at doubled loads.

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) holds the block figures, the corner runs, the
crossed corners and the CPU ledger. Design failures and their fixes are in
[doc/design_notes.rst](doc/design_notes.rst), and the review of the plan and of the built lane in
[doc/design_review.rst](doc/design_review.rst).

![summer eye at tt](doc/plots/eye_tt.png)

![model eye at tt](doc/plots/model_eye_tt.png)

![eye height against sampling offset at tt](doc/plots/margin_tt.png)

![model training at tt](doc/plots/model_training_tt.png)

The plots come from the clean-clone sign-off run at commit 16792a8, at tt, whose lane and model figures equal
the table's: the summer eye and the margin scan from the lane bench's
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
| `tekpeak/` | lane, model, slicer, history and logic benches, block characterisation, threshold, channel and transmitter, measurements, plots |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases` holds inputs the project wrote, `tests/faults` the planted faults |
| `doc/` | datasheet, design review, design notes and plots |
