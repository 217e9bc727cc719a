# tekpeak

tekpeak is the receive lane of a 12 Gb/s NRZ chip-to-chip link on the ASAP7 predictive PDK at 0.7 V. It takes
a differential signal from two pads through a 100 Ohm termination, a source-degenerated CTLE with a 4-bit
switched R_S/C_S bank, two half-rate current-mode summers with one direct DFE tap each, StrongARM slicers with
SR latches and an error slicer on the even path, and three 1:4 deserialisers that deliver bits at 1.5 GHz.
Every block of the data path and the 6 GHz clock buffers are transistor schematics (low-threshold FinFETs,
L = 20 nm).

```
          pads     term            ctle                       summer_e --> strongarm_e --> srlatch --> deser4_e
channel ==|>|== 100 Ohm, AC ==> degenerated pair ==+==>       ^  \-> err_strongarm --> srlatch --> deser4_x
          150 fF   coupling     R_S/C_S x 4 bits    |          | tap from the odd latch
                                                    +==>  summer_o --> strongarm_o --> srlatch --> deser4_o
                                                                 ^ tap from the even latch
bench clocks: ck6_p/ck6_n (6 GHz) --> clkbuf --> slicers, deser4;   ck1g5 --> deser4;   iref --> bias
```

The SystemVerilog logic that trains the lane, its real-number model and the model bench are not built yet.
Until they are, the lane bench picks the CTLE and tap codes from transistor measurements at its corner (each
code's measured CTLE response and the measured tap step applied to the channel's pulse response).

## Results

Figures from the schematic, from the sign-off run of `signoff/lane.toml` that `.ci/run` made on a clean
clone. The lane bench sends PRBS7 at 12 Gb/s through the 14 dB channel
and compares 254 bits at the deserialiser outputs. A transient proves no low error rate, and ngspice's
devices are noiseless in transient.

| figure | specification | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| PRBS7 errors in bits compared (lane) | 0 in at least 254 | 0 in 254 | 0 in 254 | 0 in 254 | 0 in 254 | 0 in 254 |
| summer eye height, mV (lane) | at least 35 at ss | 112.0 | 113.7 | 155.8 | 58.0 | 84.4 |
| summer eye width, UI (lane) | at least 0.45 at ss | 0.868 | 0.855 | 0.869 | 0.848 | 0.713 |
| energy, pJ/bit (lane) | at most 0.85 at tt | 0.246 | 0.191 | 0.191 | 0.304 | 0.329 |
| CTLE realized boost at 6 GHz, code 0 and 15, dB (ctle) | at most 1 and at least 6 at ss | 0.48, 6.82 | 0.93, 6.46 | 0.78, 6.97 | 0.29, 5.31 | 0.22, 5.54 |
| CTLE largest step, dB, monotonic (ctle) | at most 1.5 at ss | 0.76, yes | 0.80, yes | 0.92, yes | 0.60, yes | 0.68, yes |
| CTLE compression at 0.45 Vppd, dB (ctle) | at most 1 | 0.03 | 0.18 | 0.12 | -0.02 | -0.08 |
| input return loss to 6 GHz, dB (input) | at most -10 | -16.4 | -13.4 | -13.4 | -16.1 | -16.1 |

The codes come from transistor measurements at each corner, not from trained logic, because the logic is
not built yet. The CTLE boost stretch of 8 dB is missed (6.46 dB at ss_hot). The StrongARM offset, the
model, the logic and its flow have no figures yet; `signoff/pending` lists each of them.

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) holds the block figures, the corner runs and the CPU
ledger. Rows of the specification that are not met or not built yet are listed in `signoff/pending`, which
every sign-off run prints.

![summer eye at tt](doc/plots/eye_tt.png)

## Requirements

| tool | used for |
|---|---|
| ngspice 45 with OSDI | every simulation |
| xschem 3.4 | netlists of the leaf cells |
| ASAP7 under `$PDK_ROOT` (`models/osdi/bsimcmg.osdi`, `models/ngspice`, `netlist/asap7sc7p5t_28_L.sp`) | devices and kit flip-flops |
| python3 (3.11) with numpy, scipy and matplotlib | lane bench, measurements, channel, plots |
| `signoff` | sign-off of the specification's rows |

`signoff` is a tool that the project needs. It judges what the project has built and prints a verdict on
its last line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

## Use

```
make lane        # transistor lane at tt: prints errors, bits and the eye, writes build/lane/eye_tt.png
bash .ci/run     # builds every netlist, runs the unit tests and signoff on every configuration
```

Both install the Python packages first (`make deps`).

`make lane CORNER=ss_cold` runs another corner. `make block-ctle CORNER=ff_hot` runs one block deck from
`benches/blocks`. `make test` is what `.ci/run` calls: the netlists, the unit tests
(`python3 -m unittest discover -s tests -t .`) and `signoff run` on every configuration in `signoff/`.

## Repository

| path | contents |
|---|---|
| `cells/` | xschem leaf cells, one block a file, with their symbols; `cells/devices` holds the device symbols |
| `spice/` | hand-written lane top and half-rate path; `spice/standin` holds the behavioural stand-ins used in bring-up only |
| `benches/` | sign-off decks (`ctle.sp`, `input.sp`) and block decks (`blocks/`) |
| `tekpeak/` | lane bench, channel and transmitter models, measurements, budget, netlist tools |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests; `tests/cases` holds inputs the project wrote |
| `doc/` | datasheet, design review, design notes and plots |
