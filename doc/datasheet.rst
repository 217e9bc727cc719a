tekpeak receive lane datasheet
==============================

tekpeak receives 12 Gb/s NRZ data from a board channel and delivers it as three 4-bit words at 1.5 GHz (even
data, odd data and even error decisions). The analog data path is half-rate. A CTLE with a 4-bit switched
degeneration bank drives two current-mode summers, each with one direct DFE tap from the opposite path's SR
latch. StrongARM slicers decide on the rising edges of the complementary 6 GHz clocks, and kit flip-flops
deserialise each path. Every figure in this document comes from the schematic (transistor netlists from
xschem with estimated wire loads) unless it says otherwise, and names the deck or bench that made it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - data rate, UI
     - 12 Gb/s NRZ, 83.33 ps
   * - supply
     - 0.70 V (0.665 to 0.735 V)
   * - temperature
     - 0 to 100 C
   * - corners
     - tt (0.70 V, 25 C), ss_hot (0.665 V, 100 C), ss_cold (0.665 V, 0 C), ff_hot (0.735 V, 100 C),
       ff_cold (0.735 V, 0 C)
   * - passives
     - ideal R and C, x1.2 at ss and x0.8 at ff
   * - wire load
     - 0.15 fF on every net of every cell, kit flip-flops included, scaled like the passives
   * - route load
     - 0.2 fF/um on the inter-block routes of the lane top, lengths from the floorplan sketch below
   * - devices
     - nmos_lvt and pmos_lvt, L = 20 nm, BSIM-CMG through OSDI
   * - bias input
     - 20 uA into ``iref``

The channel and the transmitter are the far chip and the board, so they stay nominal at every corner.

Channel and transmitter
-----------------------

The channel is a differential RLGC ladder, two uncoupled 50 Ohm legs of 80 sections (300 ps), with four
parallel R-L skin branches and four series R-C dielectric branches per section and a connector at each
end (``tekpeak.channel``). Its constants are scaled so that the loss pad to pad is 14.0 dB at 6 GHz. The
line is an electrical equivalent of a long trace, and no compliance with any standard is claimed.

.. list-table:: Channel loss, channel model (ngspice AC of the generated ladder), 100 Ohm differential reference
   :header-rows: 1

   * - frequency
     - 1 GHz
     - 3 GHz
     - 6 GHz
     - 12 GHz
     - 20 GHz
   * - loss (dB)
     - 4.11
     - 8.20
     - 14.00
     - 23.28
     - 35.72

.. image:: plots/channel_loss.png

The plot comes from an ngspice AC run of the generated ladder, made by ``make doc/plots/channel_loss.png``.

The transmitter drives 0.45 Vppd into a matched load from 50 Ohm per side, with 150 fF of pad capacitance
and linear edges of 20 ps from 20 % to 80 % (``tekpeak.transmitter``). It sits at 0 V differential until
its first bit, so the coupling capacitors start uncharged.

Blocks
------

Ports are listed in netlist order.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - cell
     - ports
     - function
   * - term
     - pad_p pad_n inp inn vcm vss
     - 150 fF pad capacitance, 2 x 50 Ohm to a bypassed centre tap, 1 pF coupling, 160 kOhm to vcm
   * - bias
     - iref idle vcm vb_ctle vb_sum vb_dac vdd vss
     - mirror master, tail references at 3 uA per fin (ctle, summer) and 10 uA per fin (dac6), vcm 75 to
       92 mV under vdd, idle pulls every tail gate low
   * - ctle
     - inp inn outp outn code3 code2 code1 code0 vb_ctle vdd vss
     - degenerated 120-fin nmos pair, 225 Ohm loads, split tail of 2 x 600 uA, series R_S segments of 74 to
       432 Ohm with their caps, each shorted by an equal 300-fin switch when its code bit is 0
   * - summer
     - inp inn tapp tapn outp outn itap vb_sum vdd vss
     - 100-fin pair at 1 mA into 270 Ohm loads, tap pair whose tail mirrors 8.2 times the DAC current
   * - dac6
     - code5 ... code0 vb_dac iout vdd vss
     - binary current DAC sinking code x 0.8 uA
   * - strongarm
     - inp inn clk outp outn vdd vss
     - 96-fin input pair, outputs precharged high while clk is low
   * - err_strongarm
     - inp inn clk ith outp outn vdd vss
     - the same comparator with a threshold pair whose gates hang from vdd through 2.2 kOhm
   * - srlatch
     - s_n r_n q qb vdd vss
     - nand latch with input inverters driving direct pull-downs
   * - deser4
     - d ck6 ck1g5 q3 q2 q1 q0 vdd vss
     - four shift flops on the falling ck6, output flops loaded through a kit clock gate once per ck1g5
   * - clkbuf
     - ckin_p ckin_n idle ckp ckn vdd vss
     - NAND-gated inverter chains with cross-coupled tristate inverters, both outputs low in idle

Block figures
-------------

Block decks live in ``benches/blocks`` and run with ``make block-CELL CORNER=...``. The decks of the front
end (term, bias, ctle, summer, dac6) instantiate ``benches/blocks/front_end.spice``, which holds the lane's
term, bias cell, CTLE and both summer paths with their tap DACs, slicers, latches, error slicer and routes,
as in the lane top. The deserialisers and clock buffers are left out, because they load none of these
blocks. A transmitter port drives the pads through 50 Ohm a side, the slicer clocks are held low through
100 Ohm, and the bench supplies 20 uA into ``iref``. The summer's tap is driven by an SR latch with 10 ps
input edges. Every figure below comes from the schematic, from these decks at the revision that carries
this text.

.. list-table:: Front-end blocks, schematic, block decks
   :header-rows: 1
   :widths: 30 16 11 11 11 11 10

   * - figure
     - deck, schematic
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - high-pass corner, MHz
     - blocks/term.sp
     - 0.99
     - 0.69
     - 0.69
     - 1.54
     - 1.54
   * - coupling loss, dB
     - blocks/term.sp
     - 0.08
     - 0.07
     - 0.07
     - 0.09
     - 0.10
   * - return loss to 6 GHz, code 0 / 15, dB
     - blocks/term.sp
     - -16.6 / -16.6
     - -13.5 / -13.5
     - -13.5 / -13.5
     - -16.3 / -16.3
     - -16.2 / -16.4
   * - input common mode vcm, V
     - blocks/bias.sp
     - 0.618
     - 0.590
     - 0.592
     - 0.644
     - 0.645
   * - bias power, uW, iref included
     - blocks/bias.sp
     - 150
     - 134
     - 132
     - 173
     - 167
   * - wake after idle to 98 %, ctle / summer, ns
     - blocks/bias.sp
     - 4.0 / 5.0
     - 5.4 / 6.6
     - 5.3 / 6.5
     - 2.9 / 3.8
     - 2.9 / 3.8
   * - ctle power, mW
     - blocks/ctle.sp
     - 0.86
     - 0.76
     - 0.73
     - 1.03
     - 0.97
   * - ctle output common mode, V
     - blocks/ctle.sp
     - 0.562
     - 0.510
     - 0.516
     - 0.609
     - 0.617
   * - ctle g_m R_D
     - blocks/ctle.sp
     - 1.91
     - 1.73
     - 2.03
     - 1.59
     - 1.86
   * - ctle low-frequency gain, code 0 / 15
     - blocks/ctle.sp
     - 1.29 / 0.43
     - 1.15 / 0.43
     - 1.35 / 0.45
     - 1.09 / 0.41
     - 1.28 / 0.43
   * - ctle degeneration pole, top code, GHz
     - blocks/ctle.sp
     - 11.0
     - 7.4
     - 8.3
     - 14.3
     - 16.0
   * - summer gain, low frequency
     - blocks/summer.sp
     - 1.79
     - 1.61
     - 1.90
     - 1.48
     - 1.75
   * - summer gain at 6 GHz
     - blocks/summer.sp
     - 1.77
     - 1.59
     - 1.88
     - 1.47
     - 1.74
   * - summer bandwidth, GHz
     - blocks/summer.sp
     - 60
     - 50
     - 50
     - 75
     - 75
   * - summer h1 at tap code 63, mV
     - blocks/summer.sp
     - 98.6
     - 99.2
     - 94.2
     - 103.4
     - 94.3
   * - tap LSB, mV
     - blocks/summer.sp
     - 1.56
     - 1.57
     - 1.49
     - 1.64
     - 1.50
   * - tap 90 % from the latch output crossing, ps
     - blocks/summer.sp
     - 7.9
     - 11.1
     - 10.0
     - 6.5
     - 6.0
   * - tap 90 % from the latch input edge, ps
     - blocks/summer.sp
     - 15.7
     - 21.8
     - 20.1
     - 12.7
     - 12.1
   * - summer output common mode, V
     - blocks/summer.sp
     - 0.538
     - 0.490
     - 0.497
     - 0.582
     - 0.592
   * - summer power at tap code 32, mW
     - blocks/summer.sp
     - 0.86
     - 0.73
     - 0.70
     - 1.07
     - 0.99
   * - DAC LSB, uA
     - blocks/dac6.sp
     - 0.786
     - 0.694
     - 0.642
     - 1.011
     - 0.912
   * - DAC INL / DNL, LSB
     - blocks/dac6.sp
     - 0.33 / 0.03
     - 0.38 / 0.04
     - 0.33 / 0.03
     - 0.34 / 0.03
     - 0.31 / 0.04
   * - DAC power at code 63, output included, uW
     - blocks/dac6.sp
     - 42
     - 36
     - 33
     - 56
     - 51

The ctle and input sign-off decks instantiate the lane top itself (``spice/lane.spice``) with its clocks held
low, so the CTLE sees the term, the bias cell and the lane's own load. Their figures come from
``signoff sim signoff/lane.toml ctle`` and ``input`` at each corner.

.. list-table:: CTLE and input sign-off decks, schematic
   :header-rows: 1
   :widths: 30 12 12 12 12 11 11

   * - figure
     - deck, schematic
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - boost at 6 GHz, code 0 / 15, dB
     - ctle.sp
     - 0.04 / 6.86
     - 0.20 / 7.88
     - 0.11 / 8.36
     - 0.02 / 4.79
     - -0.01 / 4.96
   * - largest step, dB
     - ctle.sp
     - 0.67
     - 0.90
     - 1.03
     - 0.48
     - 0.52
   * - monotonic
     - ctle.sp
     - yes
     - yes
     - yes
     - yes
     - yes
   * - compression at 0.45 Vppd, codes of 4 dB or more, dB
     - ctle.sp
     - 0.26
     - 0.50
     - 0.45
     - 0.16
     - 0.11
   * - return loss to 6 GHz, worst code, dB
     - input.sp
     - -16.6
     - -13.5
     - -13.5
     - -16.3
     - -16.2

.. list-table:: CTLE realized boost at 6 GHz against 100 MHz per code, dB, ctle sign-off deck, schematic
   :header-rows: 1

   * - code
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 0
     - 0.04
     - 0.20
     - 0.11
     - 0.02
     - -0.01
   * - 1
     - 0.71
     - 1.10
     - 1.14
     - 0.35
     - 0.35
   * - 2
     - 1.34
     - 1.88
     - 1.99
     - 0.72
     - 0.75
   * - 3
     - 1.94
     - 2.61
     - 2.80
     - 1.07
     - 1.12
   * - 4
     - 2.49
     - 3.22
     - 3.42
     - 1.47
     - 1.54
   * - 5
     - 2.99
     - 3.82
     - 4.08
     - 1.77
     - 1.85
   * - 6
     - 3.53
     - 4.38
     - 4.68
     - 2.18
     - 2.28
   * - 7
     - 3.98
     - 4.90
     - 5.24
     - 2.48
     - 2.59
   * - 8
     - 4.37
     - 5.26
     - 5.59
     - 2.85
     - 2.98
   * - 9
     - 4.71
     - 5.69
     - 6.04
     - 3.06
     - 3.17
   * - 10
     - 5.12
     - 6.11
     - 6.49
     - 3.39
     - 3.52
   * - 11
     - 5.46
     - 6.50
     - 6.90
     - 3.61
     - 3.74
   * - 12
     - 5.93
     - 6.90
     - 7.32
     - 4.09
     - 4.26
   * - 13
     - 6.22
     - 7.24
     - 7.68
     - 4.28
     - 4.44
   * - 14
     - 6.58
     - 7.57
     - 8.03
     - 4.59
     - 4.76
   * - 15
     - 6.86
     - 7.88
     - 8.36
     - 4.79
     - 4.96

The compression row counts every code of at least 4 dB realized boost and prints the size of the gain
change of the 100 MHz fundamental, 0.45 Vppd at the pads against the small-signal gain, so an expansion
counts as well. The input common mode sits 75 to 92 mV under vdd, and the CTLE output 0.155 V under vdd
at ss_hot, which leaves room for the summer pair's vgs at 5 uA/fin and its tail above saturation.

Tail headroom
~~~~~~~~~~~~~

Every tail of the front end is biased from the bias cell's references, and each current-mode block deck
prints its tails' vds against the vdsat that BSIM-CMG reports. The design keeps at least 50 mV between
them at ss_hot, ss_cold and ff_hot, the least being the summer tail at ss_hot (52 mV). The stacked tap
tail and DAC cells are read as one device, their lower half running in triode. Each tail carries 0.91 to
1.03 of its reference density, the shortfall at ss being the DIBL between a tail at 0.16 to 0.24 V and
its reference diode at 0.31 V.

.. list-table:: Tail vds against vdsat, V, schematic
   :header-rows: 1
   :widths: 34 16 17 17 16

   * - tail
     - deck, schematic
     - ss_hot
     - ss_cold
     - ff_hot
   * - ctle split tail, 200 fins
     - blocks/ctle.sp
     - 0.243 / 0.119
     - 0.232 / 0.100
     - 0.330 / 0.111
   * - summer tail, 330 fins
     - blocks/summer.sp
     - 0.171 / 0.119
     - 0.161 / 0.100
     - 0.297 / 0.111
   * - summer tap tail stack, 2 x 82 fins
     - blocks/summer.sp
     - 0.292 / 0.161
     - 0.290 / 0.133
     - 0.375 / 0.161
   * - DAC msb cell stack, 2 x 32 fins, code 63
     - blocks/dac6.sp
     - 0.266 / 0.127
     - 0.255 / 0.102
     - 0.348 / 0.126
   * - ctle tail current against the reference density
     - blocks/ctle.sp
     - 0.97
     - 0.96
     - 1.03
   * - summer tail current against the reference density
     - blocks/summer.sp
     - 0.92
     - 0.91
     - 1.01

Crossed corners
~~~~~~~~~~~~~~~

Outside sign-off, the front end's block decks were run once at four crossings of process, supply,
temperature and passives, defined in ``tekpeak.corners`` and run by ``make crossings``. The locked corners
are unchanged.

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - vdd (V)
     - temperature (C)
     - passives
   * - x_ss_cold_fast_rc
     - ss
     - 0.665
     - 0
     - 0.8
   * - x_ff_hot_low_vdd
     - ff
     - 0.665
     - 100
     - 1.0
   * - x_ff_cold_slow_rc
     - ff
     - 0.735
     - 0
     - 1.2
   * - x_ss_hot_fast_rc
     - ss
     - 0.665
     - 100
     - 0.8

.. list-table:: Front-end blocks at the crossed corners, schematic, block decks
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - figure
     - deck, schematic
     - x_ss_cold_fast_rc
     - x_ff_hot_low_vdd
     - x_ff_cold_slow_rc
     - x_ss_hot_fast_rc
   * - high-pass corner, MHz
     - blocks/term.sp
     - 1.54
     - 0.99
     - 0.68
     - 1.54
   * - return loss to 6 GHz, code 0 / 15, dB
     - blocks/term.sp
     - -16.3 / -16.4
     - -16.6 / -16.6
     - -13.5 / -13.5
     - -16.3 / -16.4
   * - wake after idle, ctle / summer, ns
     - blocks/bias.sp
     - 3.7 / 4.7
     - 3.6 / 4.6
     - 4.1 / 5.1
     - 3.7 / 4.8
   * - ctle boost at 6 GHz, code 0 / 15, dB
     - blocks/ctle.sp
     - 0.10 / 4.68
     - 0.02 / 6.70
     - -0.13 / 8.84
     - 0.14 / 4.45
   * - ctle largest step, dB
     - blocks/ctle.sp
     - 0.45
     - 0.66
     - 1.26
     - 0.42
   * - ctle monotonic
     - blocks/ctle.sp
     - yes
     - yes
     - yes
     - yes
   * - ctle compression, dB
     - blocks/ctle.sp
     - 0.09
     - 0.43
     - 0.71
     - 0.11
   * - ctle tail vds - vdsat, V
     - blocks/ctle.sp
     - 0.143
     - 0.162
     - 0.213
     - 0.138
   * - summer gain, low frequency
     - blocks/summer.sp
     - 1.30
     - 1.76
     - 2.55
     - 1.10
   * - summer h1 at tap code 63, mV
     - blocks/summer.sp
     - 63.0
     - 109.4
     - 139.7
     - 66.9
   * - tap 90 % from the latch input edge, ps
     - blocks/summer.sp
     - 16.3
     - 15.6
     - 16.1
     - 17.6
   * - summer tail vds - vdsat, V
     - blocks/summer.sp
     - 0.113
     - 0.102
     - 0.133
     - 0.106
   * - DAC LSB, uA
     - blocks/dac6.sp
     - 0.629
     - 0.897
     - 0.941
     - 0.679
   * - DAC monotonic
     - blocks/dac6.sp
     - yes
     - yes
     - yes
     - yes

Every block works at every crossing, and the compression, return loss, monotonicity and step rows hold.
With slow devices and fast passives the CTLE's top code reaches only 4.7 dB (x_ss_cold_fast_rc) and
4.5 dB (x_ss_hot_fast_rc), because R_S and C_S both fall 20 % and move the zero up 1.56 times. The boost
rows bind at the slow corners, whose passives are slow too, so this is not a missed row, and it is listed
as an open item. The tap's full scale falls to 63 mV there for the same reason. With fast devices and slow
passives the largest step grows to 1.26 dB, inside 1.5 dB.

.. list-table:: Other blocks, schematic
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure (deck)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - StrongARM clock to output, 5 mV input, ps (strongarm)
     - 12.2
     - 16.1
     - 14.8
     -
   * - StrongARM clock to latch output, 5 mV input, ps (strongarm)
     - 23.3
     - 31.1
     - 29.0
     -
   * - StrongARM and latch power at 6 GHz, uW (strongarm)
     - 57.9
     - 51.7
     - 47.9
     -
   * - error threshold at code 32 / 63, mV (err_strongarm)
     - 112 / 158
     - 75 / 106
     - 92 / 125
     -
   * - clock insertion delay, rising, ps (clkbuf)
     - 26.8
     - 37.9
     - 34.8
     - 22.1
   * - clock duty p / n, % (clkbuf)
     - 50.02 / 50.11
     - 49.52 / 49.63
     - 49.87 / 49.98
     - 50.07 / 50.13
   * - clock skew, ps (clkbuf)
     - -0.30
     - -0.11
     - -0.07
     - -0.47
   * - clock buffer power, uW (clkbuf)
     - 103
     - 101
     - 99
     - 109

The rows of the other blocks come from their own decks, which hold none of the front end's cells, and
were not rerun here.

The deserialiser figures were taken with the kit's extracted flip-flop netlists before the change to their
schematic netlists (see the design notes). With the schematic netlists the deser4 deck at tt gives no bit
mismatch on either path, 291 ps from a data edge to q3 and 76 uW for two deserialisers.

Deserialiser words
------------------

A ck1g5 rising edge at bench time T loads, on the even and error paths, the bits decided on the ckp edges at
T - 500, T - 333, T - 167 and T ps into q0, q1, q2 and q3. On the odd path it loads the bits decided on the
ckn edges at T - 583, T - 417, T - 250 and T - 83 ps. The words are stable before the next rising ck1g5 edge,
where the logic captures them. In received order, one word pair reads odd q0, even q0, odd q1, even q1, odd
q2, even q2, odd q3, even q3, and the error word's bit k belongs to even bit k of the same edge.

Floorplan sketch
----------------

The route loads of ``spice/lane.spice`` and ``spice/rx_path.spice`` use these lengths at 0.2 fF/um.

.. list-table::
   :header-rows: 1

   * - route
     - length (um)
   * - term to CTLE, each side
     - 15
   * - CTLE to both summers, each side
     - 25
   * - summer to its slicers, each side
     - 6
   * - StrongARM to SR latch, each side
     - 3
   * - SR latch q to the opposite summer's tap and to deser4
     - 12
   * - SR latch qb to the opposite summer's tap
     - 8
   * - tap DAC to summer
     - 5
   * - ckp / ckn from clkbuf
     - 40 / 30
   * - bias lines vb_ctle, vb_sum, vb_dac, vcm
     - 20, 30, 40, 30

Lane
----

The lane bench (``python3 -m tekpeak.lane``, bench ``lane`` of ``signoff/lane.toml``) runs the whole
transistor lane at one corner. It first measures every CTLE code's response on transistors (an AC run from
the transmitter through the channel, term, CTLE and summer), the tap step of the summer and the clock path's
insertion delay. It picks the CTLE code whose eye is largest after the tap cancels the first post-cursor
at the tap's own resolution, and the tap code nearest that post-cursor. The error threshold code is set
near the main cursor from the nominal full scale, and the threshold it gives is then measured in place.
The bench clocks are placed so that the clock buffer's output edge lands on the peak of the measured pulse
response. The transient sends 324 PRBS7 bits and compares 254 of them, two sequence periods after 30 bits
of channel fill, at the deserialiser outputs. A transient proves no low error rate, and ngspice's devices
are noiseless in transient.

The figures below come from the schematic, from the sign-off run of ``signoff/lane.toml`` that ``.ci/run``
made on a clean clone, at all five corners.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - errors in bits compared
     - 0 in 254
     - 0 in 254
     - 0 in 254
     - 0 in 254
     - 0 in 254
   * - summer eye height, mV
     - 112.0
     - 113.7
     - 155.8
     - 58.0
     - 84.4
   * - summer eye width, UI
     - 0.868
     - 0.855
     - 0.869
     - 0.848
     - 0.713
   * - supply energy, pJ/bit
     - 0.246
     - 0.191
     - 0.191
     - 0.304
     - 0.329
   * - CTLE, tap and error codes
     - 12, 10, 35
     - 14, 10, 36
     - 14, 11, 45
     - 12, 8, 21
     - 0, 38, 51
   * - error threshold in place, mV
     - 194
     - 118
     - 158
     - 166
     - 298
   * - error-slicer decisions checked, disagreeing
     - 127, 0
     - 124, 0
     - 127, 0
     - 127, 0
     - 127, 0
   * - clock insertion delay, ps
     - 27.1
     - 37.8
     - 34.7
     - 22.7
     - 20.9
   * - sampling edge against the eye centre, ps
     - -7.7
     - -7.5
     - -5.7
     - -10.9
     - -10.4
   * - first tap loop (clock to latch, latch to 90 % tap), ps
     - 27.6
     - 36.9
     - 35.4
     - 22.6
     - 20.8
   * - coupling offset at bit 30, mV
     - -0.29
     - -0.33
     - -0.34
     - -0.18
     - -0.18
   * - CPU seconds of the bench, per simulated UI of the lane transient
     - 1148, 2.82
     - 1108, 2.71
     - 1121, 2.74
     - 1177, 2.94
     - 1188, 2.95

The eye is read at each summer's differential output at its slicer's clock edge, over the 127 bits that
path decides, and its height is the lowest 1 less the highest 0, the worse of the two paths. Its width is
the span of sampling offsets, in 1 ps steps around the clock edge, over which that height stays above
zero. The coupling offset is the mean differential input of the CTLE over the PRBS7 period that starts at
bit 30 less its mean over the next period, so a charge left on the coupling capacitors shows as a
difference. The error-path check compares each error-slicer bit with the even summer's voltage at the same
edge against the measured threshold, leaving out decisions within 10 mV of it, and its disagreements are
added to ``errors``. Where the threshold lies above every 1 (ff_hot, ff_cold), the check sees only zeros and
tests polarity and alignment, not the threshold.

At ff_cold the pick is CTLE code 0 with a tap code of 38, the large-tap case that is most exposed to a late
tap. Its eye is still 0.71 UI wide, against 0.85 UI or more at the other corners.

.. image:: plots/eye_tt.png

The eye plot is made from the tt run's ``eye.npz`` by ``python3 -m tekpeak.plots eye``.

CPU ledger
----------

CPU seconds of each bench at each corner. The lane figures come from the ``.ci/run`` sign-off run named
above. The ctle and input decks were timed with ``signoff sim`` at each corner, signoff's own time
included. Both hold the whole lane top, and most of their time goes into the operating point of the
three deserialisers' kit flip-flops, which gmin stepping solves again for every code.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU seconds a corner
     - corners
   * - lane
     - 1108 to 1188
     - 5
   * - ctle
     - 227 to 436
     - 5
   * - input
     - 154 to 236
     - 5

The five lane corners run in parallel, so ``.ci/run`` took 20 minutes on 8 cores.
