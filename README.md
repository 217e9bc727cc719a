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

RESULTS

## Requirements

| tool | used for |
|---|---|
| ngspice 45 with OSDI | every simulation |
| xschem 3.4 | netlists of the leaf cells |
| ASAP7 under `$PDK_ROOT` (`models/osdi/bsimcmg.osdi`, `models/ngspice`, `netlist/asap7sc7p5t_28_L.sp`) | devices and kit flip-flops |
| python3 (3.11) with numpy, scipy and matplotlib | benches, measurements, channel, plots |
| Verilator 5.046 | the real-number model with the logic (model and lane benches, logic bench) and lint |
| Icarus Verilog 13 | the logic's reset test |
| Yosys with `read_slang` | synthesis check of the logic |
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
make block-ctle CORNER=ff_hot  # one block deck of benches/blocks
make crossings               # the block decks at the crossed corners, outside CI
```

`make test` installs the Python packages first (`make deps`). Its unit tests are
`python3 -m unittest discover -s tests -t .`, and its last step runs `signoff run` on each configuration in
`signoff/`.

## Repository

| path | contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file, with their symbols; `cells/devices` holds the device symbols |
| `spice/` | hand-written lane top and half-rate path; `spice/standin` holds behavioural stand-ins for bring-up only |
| `benches/` | sign-off decks (`ctle.sp`, `input.sp`, `kickback.sp`), block decks (`blocks/`) and the logic's reset test (`logic/`) |
| `rtl/` | `rx_logic`: word stage, PRBS7 checker, registers, training sequencer, idle |
| `model/` | real-number SystemVerilog model of the channel and every block, and the bench that runs it |
| `tekpeak/` | lane, model, slicer and logic benches, block characterisation, threshold, channel and transmitter, measurements, plots |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases` holds inputs the project wrote, `tests/faults` the planted faults |
| `doc/` | datasheet, design review, design notes and plots |
