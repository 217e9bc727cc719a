tekpeak receive lane datasheet
==============================

tekpeak receives 12 Gb/s NRZ data from a board channel and delivers it as three 4-bit words at 1.5 GHz (even
data, odd data and even error decisions). The analog data path is half-rate. A CTLE with a 4-bit switched
degeneration bank drives two current-mode summers, each with one direct DFE tap from the opposite path's SR
latch. StrongARM slicers decide on the rising edges of the complementary 6 GHz clocks, and kit flip-flops
deserialise each path. A third summer, a copy of the even one that subtracts a programmable threshold, feeds
the error slicer. Every figure in this document comes from the schematic (transistor netlists from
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
     - 0.15 fF on every net of every cell, kit flip-flops included, scaled like the passives (make's
       ``CWIRE``; ``make doubled`` builds a second copy at 0.30 fF, see Margins at doubled wire loads)
   * - route load
     - 0.2 fF/um on the inter-block routes of the lane top and of the decks that draw their own, lengths
       from the floorplan sketch below (make's ``CROUTE``; 0.4 fF/um in the doubled copy)
   * - devices
     - nmos_lvt and pmos_lvt, L = 20 nm, BSIM-CMG through OSDI
   * - junctions
     - each source and drain is nfin x 27 nm (fin pitch) wide and 34 nm (gate pitch 54 nm less the gate)
       long, so ASEJ = ADEJ = nfin x 27 nm x 34 nm and PSEJ = PDEJ = 2 (nfin x 27 nm + 34 nm), on every
       device and on the kit flip-flops, with BSIM-CMG's default unit capacitances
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
     - inp inn tapp tapn outp outn itap vb_sum tap_gate vdd vss
     - 100-fin pair at 1 mA into 270 Ohm loads, tap pair whose tail mirrors 8.2 times the DAC current; the tail's
       gate is brought out as ``tap_gate``
   * - err_summer
     - inp inn tapp tapn outp outn tap_gate isink vb_source vb_sum vdd vss
     - the summer's pair, loads, tail and tap pair with the tap tail on the even summer's ``tap_gate``; the
       threshold current is sunk from outp through a cascode and sourced into outn
   * - dac6
     - code5 ... code0 vb_dac iout vdd vss
     - binary current DAC sinking code x 0.8 uA
   * - err_dec
     - code5 code4 code3 therm7 ... therm1 vdd vss
     - static decoder of the three upper threshold code bits into seven thermometer lines
   * - err_dac
     - therm7 ... therm1 code2 code1 code0 vb_dac isink vb_source vdd vss
     - two switched cores of seven 8-LSB segments and 4, 2 and 1 LSB cells, degenerated units on vb_dac; one
       sinks ``isink``, the other feeds the pmos replica that sets ``vb_source``
   * - strongarm
     - inp inn clk outp outn vdd vss
     - 96-fin input pair on a 16-fin tail, 24-fin nmos and 8-fin pmos latch; while clk is low 8-fin pmos
       reset the outputs and the pair's drains to vdd and 8-fin pmos equalise the outputs and the drains
   * - srlatch
     - s_n r_n q qb vdd vss
     - nand latch with input inverters driving 24-fin direct pull-downs
   * - deser4
     - d ck6 ck1g5 q3 q2 q1 q0 vdd vss
     - four shift flops on the falling ck6, output flops loaded through a kit clock gate once per ck1g5
   * - clkbuf
     - ckin_p ckin_n idle ckp ckn vdd vss
     - NAND-gated inverter chains tapering to 72-fin pmos and 58-fin nmos output stages, 12-fin
       cross-coupled tristate inverters between the rails, both outputs low in idle; the lane top carries
       the ckn dummy at the far end of ckn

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
low, so the CTLE sees the term, the bias cell and the lane's own load with its RC routes, and the boost is
read at the even summer's pins (``cp_e``), after the CTLE's trunk and spur. Their figures come from the
sign-off run of ``.ci/run`` on a clean clone at commit 40365f7. The ``ctle_boost_high`` row (at least 6 dB at
ss) is met at 7.16 dB (ss_hot); its 8 dB stretch row is not (signoff/pending).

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
     - -0.49 / 6.31
     - -0.50 / 7.16
     - -0.64 / 7.59
     - -0.31 / 4.45
     - -0.38 / 4.57
   * - largest step, dB
     - ctle.sp
     - 0.67
     - 0.90
     - 1.02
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
     - 0.21
     - 0.44
     - 0.32
     - 0.13
     - 0.09
   * - return loss to 6 GHz, worst code, dB
     - input.sp
     - -16.4
     - -13.3
     - -13.3
     - -16.1
     - -16.1

.. list-table:: CTLE realized boost at 6 GHz against 100 MHz per code, dB, ctle sign-off deck, schematic
   :header-rows: 1

   * - code
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - 0
     - -0.49
     - -0.50
     - -0.64
     - -0.31
     - -0.38
   * - 1
     - 0.18
     - 0.40
     - 0.39
     - 0.02
     - -0.02
   * - 2
     - 0.80
     - 1.17
     - 1.23
     - 0.39
     - 0.38
   * - 3
     - 1.41
     - 1.90
     - 2.04
     - 0.73
     - 0.75
   * - 4
     - 1.95
     - 2.51
     - 2.67
     - 1.14
     - 1.17
   * - 5
     - 2.45
     - 3.10
     - 3.32
     - 1.43
     - 1.47
   * - 6
     - 2.99
     - 3.67
     - 3.92
     - 1.84
     - 1.91
   * - 7
     - 3.44
     - 4.18
     - 4.47
     - 2.14
     - 2.21
   * - 8
     - 3.82
     - 4.55
     - 4.83
     - 2.51
     - 2.60
   * - 9
     - 4.17
     - 4.98
     - 5.28
     - 2.72
     - 2.79
   * - 10
     - 4.57
     - 5.39
     - 5.72
     - 3.05
     - 3.14
   * - 11
     - 4.92
     - 5.78
     - 6.14
     - 3.27
     - 3.36
   * - 12
     - 5.39
     - 6.18
     - 6.56
     - 3.75
     - 3.87
   * - 13
     - 5.68
     - 6.52
     - 6.91
     - 3.94
     - 4.05
   * - 14
     - 6.03
     - 6.86
     - 7.27
     - 4.25
     - 4.38
   * - 15
     - 6.31
     - 7.16
     - 7.59
     - 4.45
     - 4.57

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


Clock path, SR latch and deserialiser
-------------------------------------

These blocks are measured in place. Each of their decks holds the three paths of the lane (summer with its
tap DAC, StrongARM, SR latch and deser4, as in ``spice/rx_path.spice``), the clock buffer fed by the bench
clocks through 100 Ohm with 15 ps edges, the bias cell on 20 uA and the lane top's routes as RC sections
of ``spice/route.spice`` at the build's route unit. The clock trunks, their spurs and the ckn dummy are
the lane top's own lines, held for the decks in ``benches/blocks/clock_tree.spice``, which a unit test
keeps equal to the lane top. The error path is a plain StrongARM on its own summer, on its own spur of ckp
with its own latch and deser4, so each trunk ends in two equal spurs: ckp in the even and error slicers
with their deser4, ckn in the odd slicer with its deser4 and the dummy.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - deck
     - stimulus and figures
   * - clkbuf
     - The summers are driven by the term and the CTLE (code 8) from a 50 Ohm transmitter sending 1100 with
       no channel. Figures cover seven clock cycles from 0.7 ns, at each slicer clock pin (even, error and
       odd) and at the buffer outputs. Insertion delays are means from the bench pin to the slicer pin, at
       vdd/2. Edges are 10 to 90 %, the slowest of the seven. Skew is the delay to the odd slicer pin less
       that to the even or error slicer pin at the worst edge, so it is positive when ckn lags. Duty is
       that of the worst cycle. The power is the clock buffer's own supply, which charges every clock load.
       Idle is asserted at 2.2 ns and the slicer pins are read from 2.4 to 2.8 ns.
   * - srlatch
     - Each summer is driven through 600 Ohm (the CTLE load, scaled with the passives) at 0.5 V and the
       lane's CTLE trunk and spur. The even
       and error summers see a 1010 pattern of 20 mV differential amplitude, so the even latch toggles every
       cycle. The odd summer sees a steady input at tap code 63, so its output moves only with the tap that
       the even latch drives. Figures are the worst of four cycles. The tap loop runs from the even
       slicer's clock pin to 90 % of the tap step at the odd summer output and must be at most 70 ps at
       ss_hot and ss_cold.
   * - deser4
     - The summers are driven as in the srlatch deck with 21 bits on each path at 50 mV amplitude, each bit
       centred on its sampling edge. Every deser4 output drives a kit DFFHQNx1 capture flop on ck1g5 through
       5 um of M4. Words are checked at three ck1g5 edges. The even deser4 has its own supply for the
       power figure.

The figures below come from the schematic, made by ``make block-clkbuf``, ``make block-srlatch`` and
``make block-deser4`` at each corner with 1 ps time steps, on the circuits and decks of commit 09371a6; the
cells, the lane top's routes and these decks have not changed since, so the figures stand for the present
lane.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure (deck)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - edges 10 to 90 % at the even / error / odd slicer pin, slower of rise and fall, ps (clkbuf)
     - 12.4 / 12.4 / 12.3
     - 18.8 / 18.8 / 18.7
     - 16.2 / 16.2 / 16.1
     - 10.3 / 10.3 / 10.2
     - 9.2 / 9.2 / 9.2
   * - edges 10 to 90 % at the buffer outputs ckp / ckn, slower edge, ps (clkbuf)
     - 11.2 / 11.1
     - 17.3 / 17.2
     - 14.7 / 14.6
     - 9.4 / 9.3
     - 8.1 / 8.1
   * - insertion delay to the even / error / odd slicer pin, rising, ps (clkbuf)
     - 32.1 / 32.1 / 32.0
     - 42.0 / 42.0 / 42.0
     - 39.2 / 39.2 / 39.1
     - 28.0 / 28.0 / 27.9
     - 26.1 / 26.1 / 26.1
   * - insertion delay to the even / error / odd slicer pin, falling, ps (clkbuf)
     - 31.7 / 31.7 / 31.7
     - 42.0 / 42.0 / 42.0
     - 38.8 / 38.8 / 38.8
     - 27.5 / 27.5 / 27.5
     - 25.5 / 25.5 / 25.5
   * - skew odd pin to even / error pin, worst edge, ps (clkbuf)
     - -0.04 / -0.04
     - -0.06 / -0.06
     - -0.05 / -0.05
     - -0.04 / -0.04
     - -0.03 / -0.03
   * - skew at the buffer outputs, worst edge, ps (clkbuf)
     - -0.01
     - -0.03
     - -0.02
     - -0.03
     - -0.01
   * - duty cycle at the even / error / odd slicer pin, worst cycle, % (clkbuf)
     - 49.77 / 49.77 / 49.79
     - 49.97 / 49.97 / 50.01
     - 49.79 / 49.79 / 49.81
     - 49.73 / 49.73 / 49.75
     - 49.67 / 49.67 / 49.67
   * - clock buffer power with every clock load, uW (clkbuf)
     - 307
     - 281
     - 273
     - 362
     - 348
   * - clock buffer power in idle, uW (clkbuf)
     - 0.17
     - 0.55
     - 0.15
     - 0.97
     - 0.14
   * - highest even / odd slicer pin in idle, mV (clkbuf)
     - 0.03 / 0.03
     - 0.07 / 0.09
     - 0.04 / 0.04
     - 0.06 / 0.06
     - 0.02 / 0.02
   * - StrongARM clock pin to output, ps (srlatch)
     - 21.2
     - 30.5
     - 27.2
     - 18.5
     - 16.0
   * - SR latch delay, slower output, ps (srlatch)
     - 14.2
     - 20.7
     - 20.0
     - 10.2
     - 9.9
   * - bench ck6_p pin to latch output, ps (srlatch)
     - 67.4
     - 93.3
     - 86.3
     - 56.6
     - 52.0
   * - first tap loop, slicer clock pin to 90 % tap, ps (srlatch)
     - 43.9
     - 66.2
     - 59.8
     - 35.4
     - 31.7
   * - word bits wrong, even / odd / error, of 12 each (deser4)
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - latch output to q3, even / odd, ps (deser4)
     - 292 / 289
     - 312 / 307
     - 308 / 303
     - 283 / 281
     - 280 / 278
   * - ck1g5 sample, least setup or hold, ps (deser4)
     - 39.6
     - 28.7
     - 33.2
     - 33.7
     - 30.9
   * - d sample setup / hold, even, ps (deser4)
     - 72.3 / 94.4
     - 68.2 / 98.5
     - 69.5 / 97.1
     - 74.0 / 92.6
     - 74.8 / 91.9
   * - output load hold margin, ps (deser4)
     - 18.9
     - 26.7
     - 25.3
     - 15.3
     - 14.1
   * - power of one deser4, uW (deser4)
     - 102
     - 95
     - 90
     - 121
     - 114

Every slicer pin's edge is at most 18.8 ps (10 to 90 %) at ss_hot against 20 ps, the duty is within
0.33 % of 50 % and the skew within 0.06 ps at every corner. The clock buffer takes 307 uW at tt with every
clock load, inside the 1.2 mW allowed. The first tap loop is 43.9 ps at tt against its 52 ps budget, and
66.2 ps at ss_hot and 59.8 ps at ss_cold against 70 ps. Against the decks' earlier capacitor-only routes
and the StrongARM without equalisers (56.8 ps at ss_hot), the loop lost about 9 ps, most of it in the SR
latch (20.7 against 14.4 ps at ss_hot, 14.2 against 10.6 ps at tt, where its share is 10 ps). Its input
now falls from the StrongARM's larger output node and its outputs drive the tap and deser4 routes as RC
sections; no run separates the two. The StrongARM takes 21.2 ps at tt against 20 ps.

Crossed corners
---------------

The locked corners move supply, temperature and passives together. The decks of these blocks were also
run once at the crossings below (``tekpeak.corners.CROSSINGS``), outside CI.

.. list-table::
   :header-rows: 1

   * - name
     - devices
     - supply
     - temperature
     - rscale, cscale
   * - x_ss_cold_fast_rc
     - ss
     - 0.665 V
     - 0 C
     - 0.8
   * - x_ff_hot_low_vdd
     - ff
     - 0.665 V
     - 100 C
     - 1.0
   * - x_ff_cold_slow_rc
     - ff
     - 0.735 V
     - 0 C
     - 1.2
   * - x_ss_hot_fast_rc
     - ss
     - 0.665 V
     - 100 C
     - 0.8

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure (deck)
     - x_ss_cold_fast_rc
     - x_ff_hot_low_vdd
     - x_ff_cold_slow_rc
     - x_ss_hot_fast_rc
   * - insertion delay p / n, rising, ps (clkbuf)
     - 36.9 / 36.7
     - 30.6 / 30.5
     - 27.2 / 27.0
     - 39.8 / 39.7
   * - skew p to n, worst edge, ps (clkbuf)
     - -0.24
     - -0.16
     - -0.19
     - -0.18
   * - duty cycle p / n, worst cycle, % (clkbuf)
     - 49.94 / 49.91
     - 49.97 / 49.92
     - 50.14 / 50.11
     - 49.86 / 49.81
   * - clock buffer power, uW (clkbuf)
     - 98
     - 126
     - 165
     - 101
   * - highest ckp / ckn in idle, mV (clkbuf)
     - 0.04 / 0.03
     - 0.07 / 0.05
     - 0.03 / 0.02
     - 0.09 / 0.09
   * - SR latch delay, slower output, ps (srlatch)
     - 12.9
     - 9.7
     - 8.6
     - 13.2
   * - first tap loop, slicer clock to 90 % tap, ps (srlatch)
     - 46.1
     - 36.9
     - 32.7
     - 53.0
   * - word bits wrong, even / odd / error, of 12 each (deser4)
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - ck1g5 sample, least setup or hold, ps (deser4)
     - 34.6
     - 39.7
     - 35.1
     - 30.7
   * - output load hold margin, ps (deser4)
     - 23.2
     - 18.0
     - 15.2
     - 24.6
   * - power of one deser4, uW (deser4)
     - 80
     - 101
     - 127
     - 84

Every word is right at the crossings, the skew stays within 0.3 ps, the duty cycle within 0.2 % of 50 %
and the first tap loop at most 53.0 ps. The tap step that the srlatch deck reads at the odd summer output
shrinks to 128 mV peak to peak at x_ss_cold_fast_rc, against 190 to 210 mV at the locked corners, because the
summer load falls with rscale while the slow devices at 0 C give less tap current.

Slicers and error path
----------------------

Error path
~~~~~~~~~~

The error slicer decides on its own summer, ``err_summer``, which is the even summer's circuit: the same
100-fin pair on the CTLE outputs, the same 270 Ohm loads and 330-fin tail, and the same tap pair on the odd
SR latch. Its tap tail takes the even summer's ``tap_gate``, so one tap DAC sets both taps. The threshold is
a current I sunk from ``outp`` through the cascode ``Ncas`` and an equal current sourced into ``outn`` by
``Nsource``, so the error summer's output is y - h with h = 2 I R_D, and its common mode is the even
summer's at every code. An off nmos on ``outn`` and an off pmos on ``outp`` give both outputs the same drain
load. Two 0.72 fF capacitors across the pair (``outp`` to ``inp``, ``outn`` to ``inn``) cancel the pair's
gate-drain capacitance, so the error slicer's kick does not reach the CTLE outputs that the data slicer's
summer shares. The error slicer is a ``strongarm`` instance with its own SR latch and deser4 on ``ckp``,
and it decides sgn(y - h) for the even bit of the same edge.

``err_dec`` turns ``code5`` to ``code3`` into seven thermometer lines, and ``code2`` to ``code0`` stay
binary. ``err_dac`` holds two cores, each of seven 8-LSB segments and cells of 4, 2 and 1 LSB. A cell is an
nmos switch over an nmos unit on ``vb_dac`` (2 fins per LSB) with 17.6 kOhm per LSB of source resistance.
One core sinks the threshold current through ``isink``, the other feeds the pmos replica of ``Nsource``
that sets ``vb_source``. No device is shared by the two halves of h, so their errors add in quadrature.
The source resistance puts code 63 near 80 % of the summer's largest differential output (168 against
216 mV at tt), so that every code's trip lies where the summer is still nearly linear.

The threshold of a code is the even summer's differential output at which the error slicer's decision
turns from 0 to 1. ``tekpeak.threshold`` measures all 64 codes in place: the term and the bias at the
corner, the CTLE at code 0 driving the even, odd and error summers, every slicer on its summer, the tap DAC
at code 32 and the passives of the corner. The curve comes from DC operating points, the trip taken where
the error summer's outputs cross. Clocked searches at codes 16, 32 and 48 then run in the lane without its
deserialisers (``lane_static``), whose StrongARMs take their clocks from the clock buffer through the
lane's RC routes with the lane's clock loads, and whose summers take their input from the term and CTLE,
the pads driven through 50 Ohm. A DC current into the term's bias resistors holds the even summer at the
code's DC threshold, and the pads carry one level a unit interval.

A StrongARM's trip moves with its last decision, so every probe follows a decision of known sign one ckp
period earlier, and each code is searched twice, after a 1 and after a 0. The two priors are of one size
at the error slicer's pins, and that size is chosen at each code as the largest that the summer reaches on
both sides of the threshold: the prior on the side where the summer runs into its rail goes out at a pad
level that saturates the summer, and the other side's pad level is scaled over ten warm-up pairs until its
prior is as large, then held there by the same steps. The odd slots sit 20 mV above the probes, so the odd
latch, and with it the tap of both summers, is in one state at every probe. The levels are read at the
summer output one picosecond before the ckp crossing at the slicer pins. Each search starts at the DC
threshold, steps 16 mV until both decisions have been seen and then halves the interval between the
highest level decided 0 and the lowest decided 1 to 0.5 mV; each probe's pad level is aimed from the last
probe's, so the search follows the few mV that the summer wanders as the slots' mean charges the term's
coupling capacitors. The trip is the midpoint of that interval, and an overlap of up to 0.5 mV is taken
as the trip's spread. The clocked threshold
is the mean of the trips after a 0 and after a 1, and the hysteresis half the trip after a 0 less the trip
after a 1. Priors that differ by more than 10 % stop the run. The clocked thresholds differ from the DC
curve by an offset and a small gain, taken from the line through codes 16 and 48, and code 32 must lie
within 1 mV of that line. The model takes the DC curve corrected by that line, and the lane bench's error-path
check leaves out decisions within the largest hysteresis of the three codes plus a level margin of 1.0 mV
of the trip (Error-path check).

.. list-table:: Error threshold in place, schematic, lane bench characterisation in the sign-off run at commit 40365f7
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - code 0 / 1 / 8, mV
     - 1.7 / 4.4 / 22.8
     - 3.1 / 6.3 / 26.9
     - 2.6 / 5.4 / 24.3
     - 0.7 / 3.5 / 22.2
     - 1.2 / 3.6 / 19.4
   * - code 16 / 32 / 48 / 63, mV
     - 43.8 / 85.7 / 128.0 / 169.1
     - 50.2 / 96.1 / 141.2 / 183.6
     - 45.8 / 88.7 / 131.6 / 172.5
     - 43.3 / 85.4 / 127.9 / 170.9
     - 37.6 / 74.1 / 111.0 / 146.9
   * - LSB, mV
     - 2.658
     - 2.865
     - 2.697
     - 2.703
     - 2.312
   * - largest / smallest step, LSB
     - 1.07 / 0.97
     - 1.11 / 0.92
     - 1.05 / 0.97
     - 1.17 / 0.96
     - 1.07 / 0.97
   * - DC curve at code 16 / 32 / 48, mV
     - 42.1 / 84.0 / 126.3
     - 47.7 / 94.1 / 139.7
     - 43.4 / 86.5 / 129.5
     - 42.3 / 84.0 / 126.2
     - 36.3 / 72.6 / 109.5
   * - prior at code 16 / 32 / 48, after a 1 / after a 0, mV at the error slicer pins
     - 192.1 / 192.7, 148.4 / 148.7, 103.0 / 103.1
     - 189.6 / 189.8, 145.6 / 145.7, 100.7 / 100.8
     - 217.5 / 218.0, 173.7 / 173.9, 128.6 / 128.8
     - 144.1 / 144.4, 101.6 / 101.8, 57.4 / 57.6
     - 163.8 / 164.6, 124.2 / 125.0, 84.0 / 84.3
   * - trip after a 1 / after a 0 at code 16, mV
     - 43.6 / 44.0
     - 50.1 / 50.4
     - 45.5 / 46.1
     - 43.1 / 43.4
     - 37.4 / 37.9
   * - trip after a 1 / after a 0 at code 32, mV
     - 85.5 / 85.8
     - 96.2 / 96.4
     - 88.6 / 89.3
     - 85.5 / 85.3
     - 73.9 / 74.2
   * - trip after a 1 / after a 0 at code 48, mV
     - 127.8 / 128.3
     - 141.0 / 141.4
     - 131.1 / 132.1
     - 127.8 / 128.1
     - 110.8 / 111.3
   * - clocked threshold at code 16 / 32 / 48, mV
     - 43.8 / 85.6 / 128.0
     - 50.2 / 96.3 / 141.2
     - 45.8 / 88.9 / 131.6
     - 43.3 / 85.4 / 127.9
     - 37.6 / 74.0 / 111.0
   * - hysteresis at code 16 / 32 / 48, mV
     - 0.18 / 0.16 / 0.21
     - 0.18 / 0.10 / 0.19
     - 0.33 / 0.34 / 0.52
     - 0.16 / -0.06 / 0.13
     - 0.24 / 0.15 / 0.27
   * - clocked offset at code 0, mV, and slope, uV per code
     - 1.70, 1.6
     - 3.08, -33.6
     - 2.58, -11.2
     - 0.66, 21.7
     - 1.24, 7.3

With the StrongARM that forgets its last decision the hysteresis is 0.52 mV or less in size at every corner and
check code, against 15.7 to 16.3 mV at ss_hot with the StrongARM before it (``python3 -m tekpeak.threshold``
at commit c264506), so the lane bench's band about the threshold is 1.16 to 1.52 mV. The priors are the
summer's reach on its short side at each code, 57 to 218 mV at the error slicer pins; at ff_hot the summer
reaches only 57 mV at code 48. The clocked thresholds lie 0.7 to 3.1 mV above the DC curve at code 0, and
code 32 lies within 1 mV of the line through codes 16 and 48 at every corner.

Error-path check
~~~~~~~~~~~~~~~~

The lane bench judges each decision of the error slicer against the signal that the slicer decides on:
the error summer's differential output x at the slicer's pins (``xsp_s`` less ``xsn_s``), at the slicer's
own sampling instant, which is the rising edge of its clock pin (``ckp_x``) plus the characterised
aperture. The level is compared with the error slicer's own trip, measured in place at the trained codes
(Error slicer trip in place), so that x above the trip is expected to give a 1.

x is read without the slicers' kick from a companion run. The companion repeats the lane transient with the
same stimulus, clocks, codes and solver settings on the lane without deserialisers (``lane_companion``,
made by ``tekpeak.bench`` from the lane's own text, each deserialiser replaced by its clock inverters).
Two StrongARMs are held in reset there, with their clock pins on vss and their inputs left on their
summers, so that x and the even summer's output y keep their loads:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - StrongARM
     - in the companion run
   * - error slicer
     - held in reset. The error path drives only its own latch and deserialiser, so nothing upstream
       changes.
   * - even data slicer
     - held in reset. Its decisions set the odd path's tap, so the even SR latch is driven instead from the
       lane run's even StrongARM outputs through 10 Ohm, by a behavioural source that follows them within
       0.5 mV. The replayed voltage already carries the StrongARM's load, so a stiff source reproduces it.
   * - loads of ``ckp_e`` and ``ckp_x``
     - one more StrongARM on each spur, both inputs at the summer's common mode, so the clock edges keep
       their load
   * - odd data slicer
     - runs as in the lane

The companion stands for the lane run only while its slicer clock pins cross within 0.1 ps of the lane
run's, both SR latches toggle within 1 ps of the lane run's toggles, and the odd summer, whose slicer
runs in both, lies within the level margin of the lane run's at the odd sampling instants. Otherwise the
bench prints why, and ``errors`` is not printed. The companion ends 0.1 ns after the last sampling
instant that it reads.

The check has two parts, both counted in ``error_path_errors``:

* every error decision on an even data zero must be 0 (``error_path_zero_ones`` counts the ones there),
  whatever the level reads;
* on an even data one, a decision is expected to be 1 where x less the trip lies above the band and 0
  where it lies below minus the band. Decisions within the band are left out.

The band is the characterisation's threshold hysteresis plus a level margin of 1.0 mV. The margin holds the
even slicer's kick, which reaches x through the CTLE outputs (at most 0.34 mV at tt and 0.16 mV at
ss_hot, from a companion with the error slicer alone held), the aperture's 0.25 ps resolution on the slope
of x near the trip (at most 1.6 mV/ps, so 0.4 mV), and the companion's departure from the lane run, which
the odd summer bounds (0.4 to 0.5 mV). The data ones judged must hold at least 8 expected ones and 8
expected zeros. Otherwise ``errors`` is not printed, because a stuck path passes where no 1 is expected,
and a late or offset one passes where no decision lies near the trip on either side. The replayed error
words of ``rx_logic`` are judged the same way over every even bit compared.

Error slicer trip in place
~~~~~~~~~~~~~~~~~~~~~~~~~~

The slicer's kick reaches its own pins through the error summer's outputs, so the kick-free x at which the
error slicer turns lies about 0.5 mV above the isolated StrongARM's offset (design notes, Error slicer trip
moved by its own kick). The check therefore takes a trip measured in the lane without deserialisers, on its
clock buffer and routes, at the trained codes (``tekpeak.errortrip``, deck ``benches/lane/error_trip.sp``):

#. A DC sweep of a current into the term's bias resistors finds the current that puts x at zero.
#. Two runs with the even data and error StrongARMs held, each on a ramp of the pad source from -120 to
   +120 mV over 16 ckp periods, find the clocked level of x. The first moves the current onto the
   clocked zero, and the second gives the pad level of zero at the pins and the gain from the pad source.
#. The pads hold 2.5 mV at the pins below that level, ramp up to 2.5 mV above it over 26 ckp periods and
   down again over 26, so that consecutive decisions lie about 0.19 mV apart. A live run gives the error
   decisions, and a held run on the same stimulus gives x at each clock pin edge plus the aperture, as
   the companion does.

The even and odd latches start at 1 and must hold 1 throughout, as on the data ones that the check judges.
On each side of the ramp the decisions must go from 0 to 1 going up and from 1 to 0 going down, changing
once or turning back and forth within three steps of the ramp, and each flip is taken at the middle of the
span from the level before its first change to the level after its last. The trip is the mean of the two
flips and the hysteresis half their difference, and the resolution (half the wider span) must lie under
a tenth of the band. Where it does not, a second live and held pair runs on a ramp over both flips of the
first with one of its steps to spare either side, in 26 ckp periods each way (steps of about 0.024 mV),
placed by a straight line through the first ramp's levels. Its decisions may turn back any number of
times, its flips must lie within the first ramp's spans widened by a step of each ramp, and the trip,
hysteresis and resolution are taken from it. A resolution still not under a tenth of the band is printed
as unmet with its span, its changes and the ramp's step, and ``errors`` is not printed, while every lane
figure that does not depend on the trip is. The same holds where the held run's clock pin edges lie more
than 0.1 ps off the live run's. The trip figures are printed only once the check has passed:
``error_trip_mv``, ``error_trip_hysteresis_mv``, ``error_trip_resolution_mv`` (half the wider span),
``error_trip_ramps`` (1 or 2) and ``error_trip_turns`` (the most changes on one side). The injection
(``error_trip_injection_na``) and the CPU of the trip's runs (``error_trip_cpu_s``) are printed whenever
the ramps ran. The lane, companion and idle runs use klu and repeat on the sparse solver where klu finds no operating point; ``lane_sparse_solver`` is 1 where the
lane run did (0 at every corner of that run).

The compared bits are whole PRBS7 periods, two or three. The number is chosen before the transient, from
the model's even summer levels at the sampling instants of its eye run at the trained codes and phase,
each scaled by 0.92 because the transistors' ones sat at 0.94 to 0.95 of the model's (median ratio at
ss_hot and tt). The run is two periods where those levels predict at least 8 expected ones and 8 expected
zeros clear of the band, and three otherwise. A transient cannot be extended once it ends, and a second
lane and companion run would cost about 1,100 CPU seconds more, over half the bench's whole CPU time.
Where three periods still leave too few expected ones, the check says so. The bench prints the periods
(``compared_periods``), the bits compared (``bits``) and the predicted expected ones
(``predicted_ones``).

The companion also gives y without the kick, at the even slicer's pins. The bench prints two comparisons
from it:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - figure
     - meaning
   * - ``tracking_rms_mv``, ``tracking_worst_mv``, ``tracking_rms_lsb``, ``tracking_worst_lsb``
     - x less (y less the threshold of the trained code), each at its own slicer's sampling instant, over
       the data ones judged, rms and largest magnitude, in mV and in LSB of the threshold DAC (h(63) less
       h(0), divided by 63). The model takes this tracking error as zero, and the row ``error_tracking``
       holds its largest value to 1 LSB at every corner.
   * - ``quadratic_error_mean_mv``, ``quadratic_error_rms_mv``, ``quadratic_error_low_mv``, ``quadratic_error_high_mv``
     - the quadratic extrapolation of y over the aperture before the clock edge (the eye's level at the
       sampling instant) less y without the kick at the same instants, over every even bit
   * - ``error_ones_decided``, ``ones_median_mv``
     - error decisions of 1 on even data ones, and the median of the transistors' ones (y without the kick)
       less the threshold
   * - ``companion_clock_shift_ps``, ``companion_toggle_shift_ps``, ``companion_odd_shift_mv``
     - the companion's largest departures from the lane run, as above

The data zeros are left out of the tracking figure. There the error summer's source leaves saturation
and x sits several mV off y less h (design notes, Error summer off the even summer at decided zeros),
while every decision is 0 whatever the threshold.

The figures below come from the schematic, from the sign-off run of ``signoff/lane.toml`` by ``.ci/run``
on a clean clone at commit 351e4a8, with the StrongARM that forgets its last decision and the fine ramp
of 26 ckp periods each way. The clean-clone runs at commits 69d8450 and a184543, with 48 periods, and the
run of commit 8b7decc on the machine of the CPU ledger gave the same figures except the trip and, at
ff_hot, one judged decision more (below).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - PRBS7 periods compared, bits, and expected ones predicted from the model
     - 2, 254, 17
     - 2, 254, 9
     - 2, 254, 12
     - 2, 254, 18
     - 2, 254, 21
   * - threshold of the trained code, mV, its band, mV, and the DAC's LSB, mV
     - 104.2, 1.21, 2.658
     - 107.4, 1.19, 2.865
     - 131.6, 1.52, 2.697
     - 64.3, 1.16, 2.703
     - 78.7, 1.27, 2.312
   * - data ones judged, expected ones, expected zeros
     - 58, 26, 32
     - 51, 20, 31
     - 50, 25, 25
     - 63, 31, 32
     - 59, 29, 30
   * - error-path disagreements, of which ones on data zeros
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - replayed error bits judged, disagreeing, and wrong replayed words
     - 58, 0, 0
     - 51, 0, 0
     - 50, 0, 0
     - 63, 0, 0
     - 59, 0, 0
   * - data bits wrong, and errors
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - ones decided 1
     - 29
     - 26
     - 30
     - 31
     - 32
   * - median of the ones less the threshold, mV
     - -3.10
     - -3.39
     - -2.02
     - -2.38
     - -1.36
   * - tracking of x against y - h, rms and worst, mV
     - 2.72, 4.76
     - 3.17, 5.14
     - 3.73, 6.40
     - 1.89, 3.05
     - 2.31, 3.82
   * - tracking, rms and worst, LSB
     - 1.02, 1.79
     - 1.11, 1.79
     - 1.38, 2.37
     - 0.70, 1.13
     - 1.00, 1.65
   * - quadratic reading less y without the kick, mean, rms, lowest, highest, mV
     - -0.11, 0.94, -1.67, 1.65
     - 1.97, 6.13, -5.71, 14.84
     - 0.92, 2.24, -2.76, 5.82
     - -0.06, 1.02, -1.86, 1.71
     - -0.08, 1.11, -2.00, 1.87
   * - companion against the lane run: clock pins, ps, latch toggles, ps, odd summer, mV
     - 0.012, 0.34, 0.51
     - 0.012, 0.46, 0.32
     - 0.013, 0.42, 0.45
     - 0.013, 0.31, 0.37
     - 0.014, 0.29, 0.63
   * - error slicer trip in place, kick-free, mV, its hysteresis, mV, and resolution, mV
     - 0.56, -0.03, 0.10
     - 0.56, -0.01, 0.10
     - 0.57, -0.01, 0.10
     - 0.42, 0.02, 0.10
     - 0.56, 0.06, 0.10
   * - isolated StrongARM offset from the aperture deck, mV
     - 0.004
     - -0.008
     - 0.004
     - 0.004
     - 0.005

Every data bit is right at every corner, and every error decision on a data zero is 0. Two PRBS7 periods
hold at least 20 expected ones and 25 expected zeros clear of the band at every corner, so no corner needed
a third. Against the error slicer's trip in place every judged error decision agrees with its summer, in
the lane and in the replayed words, at all five corners, so ``errors`` is 0 at every corner. The trip lies
+0.42 to +0.57 mV above the isolated StrongARM's offset. With 48 ckp periods each way, at a resolution
of 0.08 to 0.09 mV, it read 0.60, 0.58, 0.57, 0.45 and 0.50 mV at tt, ss_hot, ss_cold, ff_hot and ff_cold;
with 26 it reads to 0.10 mV and moves by 0.04 mV or less, and by 0.05 mV at ff_cold, all within the
two readings' resolutions added. At ff_hot the trip's move of 0.03 mV took one more data one out of the band,
so 63 decisions are judged there against 62, and the rms tracking moved from 1.88 to 1.89 mV. In the run of commit 40365f7, whose lane figures
equal these, the check took the isolated offset, and one decision at ss_cold lay 1.68 mV above it decided 0,
outside the 1.52 mV band (design notes, Error slicer trip moved by its own kick). The band is unchanged.
The tracking of x against y - h reaches 1.13 to 2.37 LSB, so the row ``error_tracking`` is missed at every
corner. One recorded attempt read the staircase's even summer at the aperture with the data StrongARM held
and brought the tracking to 0.82 to 1.70 LSB at tt, ff_hot, ff_cold and ss_cold (lane runs at commit 44d8dd3,
schematic, outside the sign-off run), but at ss_cold two error decisions on a steep rise disagreed with x
read at the characterised aperture and agreed with x read 1.5 ps later, so that attempt was not kept
(design notes, Threshold staircase read the summer before its sampling instant). The quadratic reading of y over the aperture, which only the model eye uses, departs from the
kick-free y by up to 14.8 mV at ss_hot, where the clock edge and aperture are slowest.

Slicer offset under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``slicer`` bench (``python3 -m tekpeak.slicer``) measures each StrongARM on the slicer block as the
lane uses it. The block is ``lane_static`` cut at the CTLE outputs and at the odd latch's outputs
(``slicer_block``, which the bench makes from the lane's own text). It keeps the bias cell, the clock buffer
with the lane's clock routes and loads, the ckn dummy included, the even path (summer, tap DAC, StrongARM,
SR latch), the error path (error summer, threshold decoder and DAC, StrongARM, SR latch), the odd path and
every route between them. The odd path stays whole, so its summer loads the CTLE route and the even latch
as in the lane, but held levels stand for an odd decision of 1 at the tap inputs of the even and error
summers, so the tap is static at tap code 32. The threshold code is 0. The summer inputs are driven through
the lane's route from a source with the impedance and common mode of the CTLE output at CTLE code 0,
measured at the corner from an operating point and two AC points of the CTLE on its term and bias cell with
its outputs unloaded, as a resistance and a capacitance on each side (table below). The bench clocks reach
the clock buffer through 100 Ohm with 15 ps edges.

Each seed draws a threshold offset for every device of the even summer, the tap DAC, the data StrongARM and
its SR latch, the error summer, the threshold DAC, the error StrongARM and its SR latch, from a Gaussian of
15 mV over the root of the fin count, for 50 seeds from the fixed seed 1. The devices are read from the
netlist. The tap DAC draws from a stream of its own, so every other device keeps, seed for seed, the draw
that it has in the earlier slicer bench of commit add14c6. The bias cell, the threshold decoder and the clock
path stay nominal. With the tap static, a tap DAC error moves the summer outputs and not the trip at a
slicer's pins. The nominal run and the 50 seeds run in one ngspice session, each seed in one transient from
its own operating point, at a fixed 3 ps step with trapezoidal integration (design notes, Slicer offsets
against the integration step). The transients hold the decoder's outputs at
the levels of the decoder's own operating point at code 0 (design notes, Threshold decoder outputs held in
the slicer block).

The input moves once a ckp period, 0.8 of a period after the ckp crossing at the slicer pins, and a coarse
step has not fully arrived at the pins by the next crossing, so each level is read where it stands and not
where it would settle. The levels are read at each slicer's own pins and at the even summer output
one picosecond before the crossing. The decisions steer the next level 0.72 of a period after the crossing,
once the StrongARMs are back in reset, and are recorded from the latches just before the next crossing,
where a latch output between 0.2 and 0.8 of vdd is an unresolved decision. The data slicer is searched
first and the error slicer from where the data slicer's search ends, each in steps at its own pins. The
first probe sets the starting decision and the direction towards the trip. Steps of 2 mV follow until the
decision turns, steps of 0.5 mV go back until it turns again, and steps of 0.5 mV go forth until it turns
once more. A flip is a decision that turns to 1 after a 0 with the level up by 0.25 to 0.8 mV at the pins,
or to 0 after a 1 with the level down by as much, both decisions resolved. So every flip follows a decision
of the other sign a fraction of a mV away, one flip going up and one going down, and the resolution is half
the flip's step. A search ends once its slicer has flipped both ways, which the other slicer's search may
already have done, and a search that comes forth without its flips starts again with its levels moved by
0.15 mV. A seed's first probe is placed at the nominal data trip from the seed's own operating point.

A slicer's offset is the mean of its up and down flips, and its hysteresis half the up flip less the down
flip; the up flip is the trip after a 0 and the down flip the trip after a 1. The whole-path figure is the
error slicer's offset read at the even summer output. At mid-scale the threshold's own error adds to the
error slicer's. A DC sweep per seed takes the decoder's held outputs from their levels at code 0 to those
at code 32 in eight steps, at the source level that holds the nominal error summer at the code 32
threshold, and gives the seed's threshold at code 32 as the difference of the error summer outputs
(design notes, Referral sweep through the decoder between codes). ``error_sigma_mv`` is the larger of the
error slicer's sigma at code 0 and at mid-scale. A seed with no resolved up or down flip after 60 probes, or a
referral sweep that did not reach code 32, stops the bench.

.. list-table:: Slicer offset under mismatch, schematic, ``slicer`` bench of the clean-clone sign-off run of commit 2fea545, AMD EPYC with 8 cores
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - CTLE output as a source, per side: Ohm, fF, common mode V
     - 215, 5.47, 0.562
     - 256, 5.63, 0.510
     - 258, 5.50, 0.516
     - 172, 5.44, 0.609
     - 173, 5.40, 0.617
   * - data slicer offset sigma, mV (at most 4)
     - 2.38
     - 2.43
     - 2.26
     - 2.72
     - 2.47
   * - error slicer offset sigma at code 0 / at mid-scale, mV (the larger at most 4)
     - 2.66 / 3.28
     - 2.74 / 3.22
     - 2.52 / 3.19
     - 3.00 / 3.48
     - 2.72 / 3.33
   * - threshold at code 32, nominal, mV, and its sigma over the seeds, mV
     - 83.9, 1.71
     - 93.6, 1.41
     - 86.2, 1.81
     - 83.9, 1.40
     - 72.6, 1.68
   * - whole path at code 0, sigma at the even summer output, mV
     - 6.09
     - 5.68
     - 6.37
     - 5.50
     - 6.01
   * - data slicer hysteresis, nominal / largest seed, mV
     - 0.21 / 0.22
     - -0.02 / 0.22
     - -0.03 / 0.21
     - 0.23 / 0.24
     - 0.22 / 0.23
   * - error slicer hysteresis, nominal / largest seed, mV
     - -0.03 / 0.20
     - -0.04 / 0.17
     - -0.03 / 0.18
     - -0.01 / 0.22
     - 0.22 / 0.22
   * - resolution, largest half step of a flip, mV
     - 0.26
     - 0.26
     - 0.26
     - 0.26
     - 0.26
   * - probes, nominal and 50 seeds
     - 812
     - 924
     - 854
     - 720
     - 750
   * - seeds
     - 50
     - 50
     - 50
     - 50
     - 50
   * - CPU seconds, whole bench
     - 445
     - 470
     - 448
     - 371
     - 537

Every corner meets both offset rows. The largest figure is the error slicer's 3.48 mV at mid-scale at
ff_hot, 0.52 mV under the row. A sigma from 50 seeds carries a sampling error of about a tenth of itself,
so that margin is about one and a half such errors. The hysteresis figures are differences of two flips,
each read to within half a fine step, so values within 0.26 mV of zero are within that reading. The
staircases took 720 to 924 probes a corner over the nominal and the 50 seeds, 14 to 18 a run.

The earlier slicer bench, which searched each seed on the lane without deserialisers, ran on the same
machine at tt and ss_hot on the same seeds as the block bench at its former 4 ps gear step (commit 8d1028b), with one difference in the draw: it leaves the tap DAC nominal. Its searches close to 3.1 mV at the pins, so
each of its trips is known to within 1.55 mV each way, which adds about 0.6 mV rms to a seed's offset.
The block bench reads each flip to within 0.26 mV. The data slicer's sigma agrees within 0.05 mV. The
error slicer's reads 0.19 and 0.38 mV higher at code 0 and 0.30 and 0.43 mV higher at mid-scale on the
block bench, within the earlier bench's resolution. The earlier bench read its levels one picosecond before the
clock edge while they still carried part of the odd slot's step (design review, A4), and the block bench
reads the threshold at code 32 with the tap current on, which puts 0.14 to 0.15 mV more sigma on it. Seed
for seed the two benches' offsets at code 0 correlate by 0.94 to 0.97, with an rms difference of 0.69 to
0.93 mV. The tap DAC's draws explain 5 % of the data slicer's offsets and 12 % of the error slicer's in a
fit on its reference, mirror and top-bit devices, about what four random regressors explain over 50 seeds.
The block bench takes about two thirds of the earlier bench's CPU time on this machine (design notes, Slicer
block bench over its CPU aim).

.. list-table:: The earlier slicer bench (``signoff sim`` of commit 8b7decc) and the block bench (``signoff sim`` of commit 8d1028b), same seeds, schematic, ``signoff sim`` on the same AMD EPYC with 8 cores
   :header-rows: 1

   * - figure
     - tt, earlier bench
     - tt, block bench
     - ss_hot, earlier bench
     - ss_hot, block bench
   * - data_sigma_mv
     - 2.43
     - 2.41
     - 2.43
     - 2.48
   * - error slicer sigma at code 0, mV
     - 2.54
     - 2.73
     - 2.38
     - 2.76
   * - error_sigma_mv (at mid-scale)
     - 3.07
     - 3.37
     - 2.82
     - 3.25
   * - threshold at code 32, sigma, mV
     - 1.57
     - 1.71
     - 1.26
     - 1.41
   * - whole path at code 0, sigma, mV
     - 6.00
     - 6.12
     - 5.23
     - 5.71
   * - resolution of a trip, mV
     - up to 1.55
     - 0.26
     - up to 1.55
     - 0.26
   * - per-seed offsets against the earlier bench's, code 0: correlation, rms difference, mV, data / error
     -
     - 0.955, 0.72 / 0.968, 0.69
     -
     - 0.938, 0.91 / 0.950, 0.93
   * - CPU seconds, whole bench
     - 471
     - 321
     - 571
     - 373

Kickback
~~~~~~~~

The ``kickback`` deck runs two copies of the lane without its deserialisers, each on its own clock buffer,
routes and pads: ``lane_static`` whole, and ``lane_data_only``, the same text less the error summer,
threshold decoder and DAC, error slicer, SR latch and deserialiser input and every route that then leads
nowhere (``tekpeak.kickback``, made by ``make netlist``). The bench clocks reach both clock buffers through
100 Ohm with 15 ps edges, the CTLE and tap codes are 0, and the pads of each copy are driven through 50 Ohm,
one level each ckp period. Each copy's even data slicer is searched by bisection of its pad level in 11
steps from +-60 mV, every probe after a decision of +0.6 or -0.6 V of pad level, once after a 1 and once
after a 0. A trip is read at the slicer pins one picosecond before the ckp crossing, off a line fitted to
its probes' levels against their pad levels, and a copy's trip is the mean of its trips after a 1 and
after a 0. The figure is the worst difference between the copies over error codes 0, 32 and 63. The three
codes run in one transient: each is set while the run is stopped, and its first slot comes 13 ckp periods
later, because a fresh operating point of the two copies at code 32 and ss_hot failed every stepping method
(design notes, Kickback deck's operating point at ss_hot). A prior decided against its sign, or a bracket
that never saw both decisions, leaves it unprinted.

.. list-table:: Even data slicer trip shift from the error path, schematic, ``kickback`` deck in the sign-off run of the clean clone at commit 40365f7
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - shift at code 0 / 32 / 63, mV
     - -0.034 / 0.093 / 0.113
     - -0.014 / 0.005 / 0.020
     - 0.044 / -0.016 / 0.007
     - 0.002 / 0.039 / 0.136
     - 0.001 / 0.173 / 0.172
   * - worst shift, mV (at most 0.5)
     - 0.113
     - 0.020
     - 0.044
     - 0.136
     - 0.173
   * - trip without the error path, at code 0 / 32 / 63, mV
     - 0.044 / 0.014 / -0.055
     - 0.046 / 0.026 / 0.015
     - 0.013 / 0.043 / -0.021
     - 0.045 / 0.020 / -0.134
     - 0.026 / -0.052 / -0.151
   * - hysteresis of the data slicer with the error path, code 0 / 32 / 63, mV
     - -0.2 / -0.2 / -0.3
     - 0.1 / 0.0 / 0.0
     - -0.6 / -0.4 / -0.5
     - 0.2 / 0.2 / 0.2
     - 0.0 / -0.1 / 0.0

The shift is the difference of the two copies' trips at the same instants, so what both copies share
drops out of it. The copy without the error path, which does not see the code, moves its trip by up to
0.2 mV from code to code over the one transient (ff_cold), for a cause not traced here; with a reset
before each code it repeated its trip to within 0.3 uV (commit 1e24182). The shift
stays at 0.17 mV or less at every corner, and the hysteresis, within 0.6 mV in size, is that of the
StrongARM that forgets its last decision, against 19.7 mV at ss_hot with the StrongARM before it.

Summer headroom
~~~~~~~~~~~~~~~

``err_headroom`` sets error code 63 and tap code 63, puts the input where the error summer's outputs cross
(the even summer at y = h, 170 and 176 mV at ss_cold for the two tap states and 165 mV at ff_hot), and
prints vds less vdssat of every summer device, a same-gate stack counted as one device from its top drain
to its bottom source against the top device's vdssat. At ff_hot the summers cannot reach y = h with the full
tap against the signal, so only the other tap state is checked there. The figures below come from
``make block-err_headroom`` with the resized threshold DAC.

.. list-table:: Least vds - vdssat, mV, schematic, ``err_headroom``
   :header-rows: 1

   * - device
     - ss_cold
     - ff_hot
   * - error summer ``Ncas``, ``Nsource``
     - 50, 32
     - 18, -8
   * - summer tails (even, odd, error)
     - 61 to 72
     - 185 to 187
   * - tap pairs (even, odd, error)
     - -83 (odd)
     - -21 (even)
   * - input pairs
     - -44 (odd)
     - 41 (even)
   * - least of all
     - -83
     - -21

Every tail keeps at least 61 mV. With both codes at full scale the device on the low output of a tap pair
or input pair leaves saturation, and so does ``Nsource`` at ff_hot. That is the corner of the code space
that training never reaches together, because the trained taps lie at codes 9 to 14 and the trained
thresholds at codes 24 to 42 (model bench, every corner), but no run has checked where between those
codes and 63 the margin crosses zero.

Slicers in place
~~~~~~~~~~~~~~~~

The ``strongarm`` deck feeds the data slicer from the even summer, driven by the CTLE at code 0 from the
pads through 50 Ohm. The odd and error summers load the CTLE, the slicer's SR latch drives the odd summer's
tap pair and a deser4, and the clocks come through 100 Ohm with 15 ps edges. A square on the pads changes
sign each ckp period, scaled from a first run so that the slicer sees 5 mV or 1 mV. Delays run from the
clock pin at vdd/2 to the falling StrongARM output and to the latch output. The kickback is the largest
move of the even summer output in the 40 ps after the clock edge.

.. list-table:: Data slicer in place, schematic, ``make block-strongarm`` at commit 40365f7
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - slicer input, mV
     - 4.98
     - 4.87
     - 4.99
     - 4.80
     - 4.99
   * - clock to StrongARM output, 5 mV, ps
     - 25.5
     - 34.9
     - 31.5
     - 22.6
     - 20.2
   * - clock to latch output, 5 mV, ps
     - 36.0
     - 49.3
     - 45.5
     - 30.6
     - 27.9
   * - latch delay, 5 mV, ps
     - 10.5
     - 14.5
     - 14.0
     - 8.1
     - 7.8
   * - clock to latch output, 1 mV, ps
     - 41.6
     - 57.1
     - 53.1
     - 35.0
     - 32.1
   * - StrongARM and latch power at 6 GHz, uW
     - 100
     - 87
     - 84
     - 124
     - 118
   * - clock pin charge as capacitance, fF
     - 11.8
     - 13.0
     - 12.9
     - 10.9
     - 10.8
   * - kickback at the summer output, mV
     - 1.07
     - 0.91
     - 1.34
     - 2.56
     - 3.17

Every corner runs the StrongARM with equalisers and 8-fin resets (Blocks), and it resolves the 1 mV
square right at every corner, where the StrongARM before it decided wrongly at ss_hot and ss_cold.

The ``err_path`` deck runs the same front end with the error path at code 32 and the odd path on its own
input toggling the odd latch every period at tap code 63. It prints the tap step of both summers, their
settling from the latch edge to 90 %, and how far the error summer, less the even summer, moves from its DC
value at the same even summer level when a 100 mV square drives the pads.

.. list-table:: Error path in place, schematic, ``make block-err_path`` at commit 40365f7
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - error summer and DAC power, code 0 / 32 / 63, mW
     - 0.69 / 0.93 / 1.15
     - 0.60 / 0.80 / 0.99
     - 0.58 / 0.77 / 0.95
     - 0.84 / 1.15 / 1.44
     - 0.79 / 1.06 / 1.32
   * - tap step at code 63, even / error summer, mV
     - 99.3 / 96.1
     - 101.9 / 97.3
     - 96.5 / 94.3
     - 103.5 / 98.5
     - 94.3 / 91.4
   * - tap settling to 90 %, even / error summer, ps
     - 7.6 / 10.2
     - 12.6 / 16.0
     - 10.8 / 13.9
     - 5.8 / 8.1
     - 5.1 / 7.2
   * - error summer tracking at the ones / zeros, mV
     - 1.18 / 11.3
     - 1.23 / 7.6
     - 1.48 / 10.8
     - 0.38 / 10.6
     - 0.58 / 11.8

Both decks ran at every corner on the present cells, with the neutralization capacitors in the error
summer. The crossed corners below were run before them and before the present StrongARM, and have not been
run again.

Crossed corners
~~~~~~~~~~~~~~~

The ``strongarm`` and ``err_path`` decks were also run once, outside sign-off, at four crossed corners:
x1 is ss devices at 0.665 V and 0 C with passives at 0.8, x2 ff devices at 0.665 V and 100 C with passives
at 1.0, x3 ff devices at 0.735 V and 0 C with passives at 1.2, and x4 ss devices at 0.665 V and 100 C with
passives at 0.8 (``tekpeak.corners``, names ``x_ss_cold_fast_rc``, ``x_ff_hot_low_vdd``, ``x_ff_cold_slow_rc``
and ``x_ss_hot_fast_rc``).

.. list-table:: Crossed corners, schematic, ``strongarm`` and ``err_path`` decks
   :header-rows: 1

   * - figure
     - x1
     - x2
     - x3
     - x4
   * - StrongARM clock to latch output, 5 mV, ps
     - 43.0
     - 34.3
     - 29.8
     - 52.7
   * - StrongARM 1 mV decisions
     - wrong
     - right
     - wrong
     - wrong
   * - StrongARM and latch power, uW
     - 71
     - 85
     - 101
     - 78
   * - kickback at the summer output, mV
     - 0.81
     - 1.38
     - 5.63
     - 0.65
   * - error summer and DAC power at code 32, mW
     - 1.06
     - 1.19
     - 1.35
     - 1.05
   * - tap step at code 63, even / error summer, mV
     - 63.9 / 60.8
     - 109.6 / 103.1
     - 138.9 / 133.4
     - 68.2 / 63.8
   * - tap settling, error summer, ps
     - 9.3
     - 12.6
     - 16.2
     - 11.0
   * - error summer tracking at the ones, mV
     - 1.80
     - 1.42
     - 7.28
     - not printed

StrongARM memory on the lane's clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``history`` bench (``python3 -m tekpeak.history``, deck ``benches/history.sp``) runs the lane without
deserialisers (``lane_static``): the term, the bias cell and the CTLE at code 0 drive the even, odd and
error summers, each slicer carries its SR latch and every route of the lane top, and clkbuf clocks them
from the bench clocks through 100 Ohm, with each deserialiser's clock inverters on its pin. The tap code
is 0 and the error threshold code 8, low enough that the summer reaches +-150 mV at the error slicer's
input at every corner. The transmitter holds each level for one ckp period behind 50 Ohm and the pad
capacitance, changing it just after the slicers' aperture. A first run maps the source to each slicer's
input. Each later run feeds every slicer two decisions of +150 mV and a probe, then two of -150 mV and a
probe, and six runs halve the probes' brackets of +-5 mV to 0.16 mV. A probe's level is read at the slicer's input
where its clock pin passes 90 % of vdd, close to its sampling instant, so that the error summer's
settling after a 150 mV step is not counted as the slicer's (design notes, Error summer settling read as
slicer memory), and the trip lies between the highest level decided 0 and the lowest decided 1. A last
run alternates +-5 mV on each slicer in turn, read before the kick and corrected at the source until
every level lies within 1.5 mV of its aim, and counts the wrong decisions of the last 10 on each slicer.

.. list-table:: StrongARM memory, schematic, ``history`` bench in the sign-off run of the clean clone at commit 40365f7
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - data slicer trip after +150 / -150 mV, mV
     - 0.037 / 0.019
     - 0.005 / -0.057
     - -0.087 / 0.054
     - 0.068 / 0.031
     - 0.040 / 0.059
   * - error slicer trip after +150 / -150 mV, mV
     - -0.005 / -0.013
     - 0.051 / 0.045
     - 0.061 / 0.016
     - 0.102 / 0.086
     - 0.063 / 0.045
   * - memory, worse slicer, mV (at most 1)
     - 0.017
     - 0.062
     - 0.141
     - 0.037
     - 0.019
   * - alternating +-5 mV decisions wrong, of 20 (at most 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - smallest prior at the probes' instant, data / error, mV
     - 129.9 / 132.3
     - 131.5 / 134.0
     - 132.6 / 134.9
     - 127.8 / 131.1
     - 125.2 / 129.4
   * - CPU seconds
     - 283
     - 387
     - 254
     - 260
     - 265

The priors are set to 150 mV where the clock pin passes 10 % of vdd, and the slicer's own kick takes
about 20 mV off them by the probes' instant. On the StrongARM and clock buffer before the equalisers
(commit e4a2ad8) the same bench code at ss_hot read the data slicer's trip at -65.7 and +76.3 mV after the two
priors and the error slicer's at -61.0 and +19.0 mV, a memory of 142.0 mV, and decided 10 of the 20
alternating decisions wrong. Its 60 ps clock edges put the 90 % instant after the decision's own kick,
which inflates that figure; read where the pin left 10 % of vdd, the same circuit kept 34.8 and 43.2 mV.

Until commit add14c6 the brackets were +-40 mV, searched in nine runs to the same 0.16 mV. Every trip lies
within 0.11 mV of zero at every corner, so the first three of those runs only walked the bracket down to
+-5 mV, and each later run held the same probes as one of the present runs. A trip outside +-5 mV now
stops the bench (the trip lies outside the search), so a slicer like the one above leaves the memory row
failed without a figure. The trip is accepted when its bracket is 0.23 mV or narrower, and a 0 up to
0.05 mV above a 1 is taken as the trip's spread, both as before. The two versions were run side by side
with ``signoff sim signoff/lane.toml history`` on an AMD EPYC with 8 cores, two runs at a time, and every
printed figure is identical at every corner.

.. list-table:: History bench with brackets of +-40 mV in nine runs (commit add14c6) and of +-5 mV in six, schematic, ``signoff sim`` of commits add14c6 and 3dd6410 at each corner
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - data slicer trip after +150 / -150 mV, mV, both versions
     - 0.0367 / 0.0194
     - 0.0053 / -0.0570
     - -0.0869 / 0.0542
     - 0.0683 / 0.0314
     - 0.0399 / 0.0593
   * - error slicer trip after +150 / -150 mV, mV, both versions
     - -0.0052 / -0.0126
     - 0.0513 / 0.0451
     - 0.0611 / 0.0159
     - 0.1018 / 0.0862
     - 0.0630 / 0.0453
   * - memory_mv, both versions
     - 0.0173
     - 0.0623
     - 0.1412
     - 0.0369
     - 0.0194
   * - smallest prior, data / error, mV, both versions
     - 129.9 / 132.3
     - 131.5 / 134.0
     - 132.6 / 134.9
     - 127.8 / 131.1
     - 125.2 / 129.4
   * - alternating_wrong of alternating_judged, both versions
     - 0 of 20
     - 0 of 20
     - 0 of 20
     - 0 of 20
     - 0 of 20
   * - CPU seconds, +-40 mV / +-5 mV
     - 112.0 / 85.2
     - 157.1 / 117.8
     - 120.7 / 93.2
     - 110.9 / 85.6
     - 107.6 / 104.0

Deserialiser words
------------------

A ck1g5 rising edge at bench time T loads, on the even and error paths, the bits decided on the ckp edges at
T - 500, T - 333, T - 167 and T ps into q0, q1, q2 and q3. On the odd path it loads the bits decided on the
ckn edges at T - 583, T - 417, T - 250 and T - 83 ps. The words are stable before the next rising ck1g5 edge,
where the logic captures them. In received order, one word pair reads odd q0, even q0, odd q1, even q1, odd
q2, even q2, odd q3, even q3, and the error word's bit k belongs to even bit k of the same edge.

Receive logic
-------------

``rx_logic`` is synthesisable SystemVerilog in ``rtl/`` (sources listed in ``rtl/rx_logic.f``). The word
stage runs on ck1g5 and everything else on the 750 MHz word clock ck750. The bench supplies both clocks
edge-aligned, so ck750 rises with every second ck1g5 edge.

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 64

   * - port
     - width
     - direction
     - function
   * - ck1g5
     - 1
     - in
     - deserialiser clock, 1.5 GHz
   * - ck750
     - 1
     - in
     - word clock, 750 MHz, edge-aligned with ck1g5
   * - rst_n
     - 1
     - in
     - asynchronous reset, active low, released through a two-flop synchroniser in each clock domain
   * - din_even, din_odd, din_err
     - 4 each
     - in
     - deser4 outputs q3 to q0 as bits 3 to 0
   * - ctle_code
     - 4
     - out
     - CTLE code, 0 is least boost
   * - tap_code
     - 6
     - out
     - tap DAC code of both summers
   * - err_code
     - 6
     - out
     - error threshold code, 0 is 0 mV
   * - idle
     - 1
     - out
     - gates the tails and the 6 GHz clock buffers
   * - word
     - 16
     - out
     - received data, bit 0 received first
   * - reg_addr, reg_wdata, reg_we
     - 4, 16, 1
     - in
     - register port, written on the rising ck750 edge while reg_we is high
   * - reg_rdata
     - 16
     - out
     - register selected by reg_addr, combinational from reg_addr

Every output is a register or a selection of registers, and every register has an asynchronous reset,
so the outputs are defined as soon as rst_n is low. The three codes are registered once more behind the
selection between training and manual codes, so the DAC inputs never glitch.

Word stage
~~~~~~~~~~

On every ck1g5 edge the stage captures one load of the three deserialisers in received order (odd q0, even
q0, odd q1, even q1 and so on) and shifts it into a 16-bit pair register, the newest load in the upper
half. The load made on a ck1g5 edge between ck750 edges fills word bits 7:0, the load of the following
shared edge fills bits 15:8, and the word appears on the ck750 edge two ck1g5 periods after that, 2 ns
after the first load. The 8-bit error word is built the same way, and its bit k belongs to word bit
2k + 1. The odd bit received just before it, word bit 2k, is the decision that drove that bit's tap.

The pair register is read by the ck750 flops as an ordinary synchronous path, because both clocks come
from one source. It has a full ck1g5 period of setup and the usual same-edge hold check, and it needs no
synchroniser.

The training votes of each word are counted by ``rx_votes`` from the same loads. Each load's counts (even
bits decided 1, those among them whose error decision is 1, and those whose error decision equals the odd
decision before them) are registered on the ck1g5 edge that captures the load, and the two loads of a word
are summed on the ck750 edge that loads the word. The votes therefore reach the sequencer with the word,
and no count of eight bits lies ahead of the code step within one word clock.

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 7 16 8 12 57

   * - address
     - name
     - access
     - reset
     - fields
   * - 0
     - control
     - rw
     - 0x0000
     - 0 enable, 1 start (self-clearing, reads 0), 2 idle, 3 manual codes, 4 clear PRBS count
       (self-clearing, reads 0)
   * - 1
     - status
     - ro
     - 0x0000
     - 0 busy, 1 trained, 2 failed, 3 PRBS locked
   * - 2
     - manual_codes
     - rw
     - 0x0000
     - 3:0 CTLE, 9:4 tap, 15:10 error threshold
   * - 3
     - codes
     - ro
     - 0x0000
     - codes driven now, packed as manual_codes
   * - 4
     - prbs_errors
     - ro
     - 0x0000
     - PRBS7 errors counted while locked, saturating at 0xffff
   * - 5
     - timeout
     - rw
     - 0x0200
     - adaptation time-out in words per CTLE code (512)
   * - 6
     - tap_share
     - rw
     - 0x0008
     - 7:0 share of the tap in the code score, in sixteenths (1/2)
   * - 7
     - result_select
     - rw
     - 0x0000
     - 3:0 CTLE code whose training result reads at address 8
   * - 8
     - result
     - ro
     - 0x0000
     - 5:0 trained tap, 11:6 eye in threshold codes, 12 closed, 13 a rail was held
   * - 9 to 15
     - none
     - ro
     - 0x0000
     - read as 0

A write of control with start and enable set, and manual codes clear, starts training, also during a
training already running. With manual codes set, the lane takes manual_codes and start is ignored.
Clearing enable or setting manual codes during training stops it with busy, trained and failed clear and
the training codes at reset values.

Training
~~~~~~~~

Training visits every CTLE code from 0 to 15. Code 0 starts from threshold code 32 and tap code 0, and
every later code starts from the trained values of the one before. At each code the threshold h and the
tap adapt together by sign-sign LMS on the even bits decided 1. Each bit votes sgn(e) for h and
sgn(e) sgn(d_prev) for the tap, where e is the error-slicer decision against h and d_prev the odd decision
before the bit. The votes are summed over blocks of words, and both codes step at the end of the same
block. After a block that changes a code the next four words are not used, because a code reaches the word
stage that late.

Adaptation shifts gear. Each code starts with a step of 4 LSB, and a turn halves it down to 1 LSB. A turn
is a step against the code's previous step, or a step held at a rail. Once both codes step by 1 LSB the
blocks become fine blocks.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - block
     - length
     - a code steps when
   * - coarse
     - 3 words
     - its sum reaches 6 or -6, after which the sum restarts from 0 (otherwise it carries into the next
       block)
   * - fine
     - 16 words
     - its sum over the block is not 0, and every block starts from 0

Sixteen words hold 128 even bits, which visit every bit of the PRBS7 period, so a fine block sums the
votes of every data pattern and its sign follows the mean gradient. A three-word block follows only the
few patterns it holds. A fine block is quiet when each code either stays, turns or is held. After two quiet
blocks in a row, each code takes whichever of its values in those two blocks had the smaller vote sum (the
later one on a tie), and adaptation ends. A step that would pass a rail ends on the rail. A code already on
a rail that asks to step past it is held there, and the result records the hold. The time-out register
ends adaptation otherwise, and the code is scored as it stands. The kept code's second adaptation starts
at 1 LSB with fine blocks.

The eye is then searched downwards from the trained h. After four settling words, a window of eight words
passes at the first h at which no even bit decided 1 falls below the threshold, and that h is the eye.
A failing bit ends the window at once and lowers h by one. h is restored afterwards. A code counts as
closed unless its adaptation words and its final eye window each held ones and zeros on both paths, and it
opens an eye when it is not closed and its eye is at least 1. Its score is 16 x eye - tap_share x tap, in
sixteenths of a threshold code. The open code with the highest score is kept (the lower code on a tie),
its stored h and tap are adapted again, and the PRBS7 checker is cleared and run for 64 words. The lane
is then trained if the checker is locked with no error. If no code opens an eye, or the check fails,
training ends with failed set and the codes at 0.

Training takes at most 17 x timeout + 12,391 words (21,095 at the reset time-out), when every adaptation
runs to its time-out and every eye search runs from threshold code 63 to 0. When the loops converge it
takes 3,400 to 4,200 words on the testbench stand-in and on the model.

PRBS7 checker
~~~~~~~~~~~~~

The checker tests x^7 + x^6 + 1 on every word, in received order. It locks after two consecutive words that
obey the recurrence over their own bits and the seven bits before them and are not all zero. All-zero data
obeys the recurrence and is refused for that reason, and all-one or inverted data never does. Once locked,
the checker runs its own generator from the last seven bits, so that one wrong bit counts as one error.
A word with eight or more mismatches drops the lock.

Idle
~~~~

The idle bit drives the idle output and leaves the codes as they are. While idle is set the checker is held
unlocked and counts nothing, and a training in progress waits. Training resumes 32 words after idle is
cleared, repeating the step it was in. After idle the checker locks again on its own, and the lane needs
no retraining.

Logic figures
~~~~~~~~~~~~~

The figures below come from the logic's own testbenches, not from the model or the schematic. The
training figures are those of ``tests/rtl/train_tb.sv`` against the behavioural stand-in in
``tests/rtl/lane_standin.sv``, an ideal sampled half-rate channel with a first post-cursor of 36 mV at
code 0 that falls by 3 mV a code, smaller cursors and bounded noise of 3 mV. The clustered case has larger
second post-cursors and pre-cursors, no third post-cursor and 1 mV of noise (see the design notes). They
were made by
``python3 -m unittest tests.test_rtl`` with Icarus Verilog 13.0. The reset and synthesis figures come from
``make logic-check`` with Verilator 5.046 and Yosys 0.69. The closed-loop cases with the real-number model
and the transistor lane are not part of these figures.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure
     - value
   * - training on PRBS7, words to trained
     - 3431
   * - kept code, trained tap against the stand-in's post-cursor
     - 12, 0 against 0
   * - trained taps of codes 0 to 15 against the stand-in's post-cursors
     - all within 1 LSB
   * - words from idle release to PRBS lock
     - 14
   * - training with the transmitter off
     - failed, every code closed, 8418 words
   * - training on random data that is not PRBS7
     - failed, 3876 words
   * - training on the clustered stand-in (three cursors, 1 mV of noise)
     - trained in 5634 words, every tap within 2 LSB (2 below at codes 8, 10 and 11)
   * - reset_unknowns (every output, before any clock edge, with clocks in reset and after release)
     - 0
   * - ``verilator --lint-only -Wall``
     - no warning
   * - Yosys generic synthesis
     - 650 flip-flops, no latch

Model
-----

The real-number model in ``model/`` is SystemVerilog with one module for each block and for the channel.
It runs on a grid of 16 samples a UI (dt = 5.208 ps), one tick a sample, and closes the training loops of
``rx_logic``, which it instantiates unchanged. Each block passes its output for the current sample to the
next block within the same tick, so the data path adds no delay of its own, and every clock edge is a real
time that need not fall on the grid. Verilator builds it with a small testbench (``model/model_bench.sv``)
into one runner, ``make model MODEL_BUILD=folder``, which ``tekpeak.model`` builds and drives.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - module
     - function
   * - ``tx``
     - PRBS7 (x^7 + x^6 + 1 from the all-ones register) as b = +1 or -1, a bit file, or 0 V with the
       transmitter off
   * - ``channel``
     - pad voltage as the sum over bits of b_k channel_pulse[n - 16k], over the pulse's 48 UI or more
   * - ``term``
     - flat gain and a one-pole high-pass at the coupling corner
   * - ``ctle``
     - the code's 96-tap impulse response, then its static curve, y = F(y_lin / F'(0))
   * - ``summer`` (x2)
     - gain, one pole and offset, plus the tap, -d_prev tap_v[code], which moves as one pole of time constant
       tau_s starting at delay_s - 0.69 tau_s after the opposite slicer's ck6 pin edge
   * - ``slicer`` (x3)
     - samples its summer at the clock pin edge plus the aperture, interpolating between samples, and
       decides against the data offset or the error threshold of the code
   * - ``deser4`` (x3)
     - shifts each decision in at its clock's falling edge and loads the word 1.5 UI plus the insertion
       delay after each ck1g5 pin edge, with the pairing of Deserialiser words
   * - ``clkbuf``
     - ckp and ckn edges at the ck6 pin edge plus insertion delay and jitter, none while idle
   * - ``bias``
     - tail share 0 while idle and 1 - exp(-t ln 10 / wake_s) after release, applied to both summer
       outputs and to the error threshold
   * - ``bench_clocks``
     - ck6_p pin edges at (phase + 32 m) dt, ck6_n 1 UI later, ck1g5 and ck750 rising with every fourth
       and eighth ck6_p edge
   * - ``lane_model``
     - top, with ``rx_logic``

The model stops with a message on an item of the parameter file that is missing, repeated, unknown, not a
number or out of range, on a pad voltage that is not a number or beyond 1 V, on a summer output that is not
a number, on an unknown code, on clock edges out of order or passed without a decision, on a tap step that
would start before its own decision, and on a deserialiser word whose four bits do not come from the
edges of the datasheet's pairing.

Parameters
~~~~~~~~~~

The parameter file holds one item a line, a name and its values in SI units. Except for the jitter, each
item is measured on the schematic at the corner of the run, with the runs named in the table.

.. list-table::
   :header-rows: 1
   :widths: 17 33 50

   * - item
     - values, units
     - meaning and source
   * - corner
     - name
     - corner of the measurements
   * - samples_per_ui
     - 16
     - time grid
   * - channel_pulse
     - N (768 or more), then N values in V
     - differential pad voltage for one bit b = +1 at 0.225 V a side, sample 0 at the centre of its first
       edge, from an AC sweep of the channel into the pads loaded by the term cell
   * - term
     - gain, corner in Hz
     - pad to CTLE input, from the same AC sweep
   * - ctle_fir
     - code, 96, 96 values in V/V
     - impulse response times dt of each code, from the same AC sweep with the summers as load
   * - ctle_comp
     - code, M, M pairs of V
     - static transfer from -0.3 to 0.3 V differential input, from a DC sweep of each code in place
   * - summer
     - gain, pole in Hz, offset in V
     - summer transfer from the CTLE output, from the AC sweep and the operating point at tap code 0
   * - tap_v
     - 64 values in V
     - tap at each DAC code at the summer output, from operating points with the opposite latch high and low
   * - tap_timing
     - delay in s, time constant in s
     - ck6 pin edge of the opposite slicer to half the tap step, and its one-pole time constant, from a
       transient of the lane's clock and tap path
   * - clock
     - delay in s, aperture in s
     - clkbuf insertion delay from the ck6 pin, and the StrongARM's sampling instant after its clock pin,
       from transients of the clock path and of the slicer against a moving input edge
   * - slicer
     - offset in V
     - data slicer offset, 0 in the nominal schematic, which has no mismatch
   * - err_threshold
     - 64 values in V
     - error decision threshold at each DAC code, in volts of the even summer output, from operating
       points in place with the data slicer on the same node, corrected by clocked ramps at three codes
   * - bias
     - wake time in s
     - idle release to tails at 90 % of their current, from a transient of the bias cell
   * - noise
     - rms in V
     - noise at the summer output, from a .noise run of the front end (the worst code)
   * - jitter
     - rms in s
     - sampling clock jitter, an assumed value
   * - seed
     - integer
     - seed of the noise and jitter

Noise is drawn once for each clock edge of a path, so both slicers on the even summer see the same value.
Jitter is drawn once for each clkbuf output edge and moves both the sampling instant and the tap step of that
edge. Both are Gaussian and seeded from the file, so a run repeats exactly. An error count from the model is
an estimate that holds for these two rms values and no other impairment.

Runner
~~~~~~

The runner reads the parameter file and a run description (``+run=FILE``, one item a line), and prints its
figures as ``name = value``. ``tekpeak.model`` writes the description, runs the runner and refuses any
output line it does not know and any missing or garbled figure.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - mode
     - what it does
   * - train
     - resets the logic, trains, sets the sampling phase, runs PRBS7 with noise and jitter for the given
       bit count (100,000 by default) and compares the words with the bits sent, then sets idle for 128
       words, releases it and counts word clocks from the register write that releases it to the first word
       from which the data stays error-free over 512 words. It prints the codes, every code's training result next to the model's main cursor
       and first post-cursor, errors, bits, the checker's state, idle_exit_words and whether any code
       moved, and writes a training trace.
   * - eye
     - sets manual codes and a phase, turns noise and jitter off, sends a bit file, and writes both summer
       outputs at every sample (``time even odd``) and every slicer clock pin edge (``ckp`` or ``ckn`` and
       its time), times from the first bit's boundary
   * - replay
     - feeds recorded nibbles (``even odd error`` as hex digits, one line a ck1g5 edge) into the word
       stage of ``rx_logic`` and prints every word and error word. Line 0 is the load made on a ck1g5 edge
       at a falling ck750 edge, which becomes bits 7:0 of a word.
   * - registers
     - reads every register after reset, writes and reads back the writable ones, writes the status
       register, drives manual codes and idle, and prints what it read

The sampling phase is the offset of the ck6_p pin edges from the transmitter's bit boundaries, in samples.
Training starts at the phase that puts the slicer instant on the pulse peak of CTLE code 8. After training,
the phase is scanned over one UI in quarter samples at the trained codes with noise and jitter off, and the
eye height at each phase is the lowest summer sample of a bit 1 less the highest of a bit 0, the worse path,
over two PRBS7 periods. The phase moves to the centre of the open span and training runs again, until the
centre lies within half a sample of the phase trained at (three rounds at most). This stands in for the CDR
of later work.

Model figures
~~~~~~~~~~~~~

The figures below come from the model with the analytic parameter file ``tests/cases/model_tt_analytic.txt``
(the project's channel model, an analytic front end near the schematic's tt block figures, 1 mV rms of
noise and 1 ps rms of jitter, both assumed), run by ``python3 -m tekpeak.model
tests/cases/model_tt_analytic.txt``. They are no transistor result.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure
     - value
   * - trained codes (CTLE, tap, error threshold)
     - 14, 6, 26
   * - sampling phase, samples (ps)
     - -0.38 (-1.98), two training rounds
   * - words of the last training round
     - 4168
   * - noise-free summer eye at the trained codes, height at the sampling phase and width
     - 168 mV, 14.4 samples (0.90 UI)
   * - errors in bits compared, with the assumed noise and jitter
     - 0 in 100,000
   * - word clocks from idle release to error-free data
     - 2, no code moved
   * - CPU seconds of the run
     - 8.2

An error-free run of 100,000 bits bounds the error rate only at about 3e-5 with 95 % confidence.

.. image:: plots/model_training_tt.png

The plot shows the codes of the last training round and the phase scan that followed it. It comes from
the model bench's training trace at tt in the sign-off run at commit 16792a8, on the parameters that its
characterisation measured on the schematic, not from the analytic file above, made by
``python3 -m tekpeak.plots training trace.txt doc/plots/model_training_tt.png tt``.

Logic bench
~~~~~~~~~~~

``python3 -m tekpeak.logic_bench`` (bench ``logic``) builds the runner with ``rx_logic``, runs the cases
below on the model at tt with the parameter file named under Model figures, runs the logic's Icarus reset
test (``make logic-reset``) and prints ``failures``, ``cases`` and ``reset_unknowns``. The file is a fixed
test input, so the logic's cases do not move when a circuit changes, while the model and lane benches
train the same logic on the parameters measured at their own corner. Each special case changes that file in
one stated way and writes the changed file into its run folder. The bench exits
non-zero when the runner cannot be built, a run stops or the reset test prints no figure.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - case
     - run
     - passes when
   * - nominal_training
     - train, 100,000 bits
     - trained, checker locked, 0 errors in at least 100,000 bits
   * - transmitter_off
     - train with the transmitter off
     - failed, codes 0
   * - transmitter_off_no_noise
     - as above with noise 0 and a data slicer offset of +2 mV, so every decision is 0
     - failed, codes 0
   * - tap_rail_held
     - train on the channel filtered to 8 dB instead of 14 dB, whose top codes over-equalize
     - every code with a negative first post-cursor ends at tap 0 with its rail flag, and training ends
       trained
   * - tap_against_post_cursor
     - the nominal run
     - the trained tap of every code within 2 LSB of the DAC code nearest the model's first post-cursor at
       the trained phase, or, where the post-cursor lies beyond the DAC's full scale (tap_v at code 63),
       exactly 63 with the rail flag
   * - score_against_eye
     - the 8 dB channel trained with tap_share 0 and with 8
     - the two picks differ and the score's pick has the smaller tap
   * - calibration_impossible
     - train with the channel pulse scaled by 0.01
     - failed within the time-out, codes 0
   * - idle_exit
     - the nominal run
     - error-free within 64 word clocks of idle release, no code moved
   * - register_access
     - registers
     - reset values, read-back, a read-only status, manual codes on the ports and idle as specified

The results below come from one run of the bench on the model, with the parameter file named above.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - case
     - result
     - detail
   * - nominal_training
     - pass
     - trained at CTLE 14, tap 6, threshold 26, 0 errors in 100,000 bits, checker locked
   * - transmitter_off
     - pass
     - failed, codes 0
   * - transmitter_off_no_noise
     - pass
     - failed, codes 0
   * - tap_rail_held
     - pass
     - codes 8 to 15 over-equalize, each held at tap 0 with its rail flag, trained
   * - tap_against_post_cursor
     - pass
     - codes 1 to 15 within 2 LSB (codes 3 and 4 at 2 and 1 below), code 0 (post-cursor 100.6 mV against
       99.1 mV full scale) held at 63 with its rail flag
   * - score_against_eye
     - pass
     - eye alone picks CTLE 0 with tap 43, the score picks CTLE 7 with tap 1
   * - calibration_impossible
     - pass
     - failed after 6908 word clocks (bound 21,095), codes 0
   * - idle_exit
     - pass
     - error-free 2 word clocks after release, codes held
   * - register_access
     - pass
     - as specified

The bench printed ``failures = 0``, ``cases = 9`` and ``reset_unknowns = 0``. Its model runs took 69 CPU
seconds on a shared machine, and building the runner about 40 more. The transmitter_off runs and
calibration_impossible take the longest, because a loop that receives no vote runs to its time-out at every
code. With the logic's deliberate test bug ``tests/faults/rx_train_tap_pairing.patch`` applied to a copy,
the same bench failed tap_rail_held, tap_against_post_cursor (14 codes off by 3 to 52 LSB) and
score_against_eye, three failures.

Logic layout
------------

``rx_logic`` is placed and routed by the stock OpenROAD flow of the asap7 platform (``make flow``, which
runs ``flow/run``). The script runs synthesis, floorplan, placement, clock tree, global and detailed
routing and the final report with the flow's own Makefile and ``flow/config.mk``, then times the routed
design with its extracted parasitics once at the slow corner and once at the fast corner, each in its
own OpenROAD session. It prints the detailed router's violation count, the worst setup and hold slack of
the two corners, and the derate read back from the timer, and it fails when a step fails or a figure is
missing.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - setting
     - value
   * - clocks (``flow/constraint.sdc``, ps)
     - ck1g5 at 666 ps and ck750 at 1332 ps, edge-aligned at the pins (periods rounded down to keep them
       exactly 2:1), 10 ps uncertainty, propagated once the tree is built
   * - derate
     - 0.95 early and 1.05 late on every cell and net, in the constraints that the flow repairs against
   * - deserialiser inputs
     - 333 ps latest and 30 ps earliest after ck1g5
   * - register port and outputs
     - 400 ps latest and 30 ps earliest (0 ps for outputs) on ck750; rst_n is a false path
   * - synthesis corner
     - slow (``CORNER = WC``)
   * - repair corners
     - slow and fast (``CORNERS``, the platform's WC and BC NLDM libraries), setup margin 10 ps, hold
       margin 15 ps
   * - repair after the tree
     - the stock step builds the tree without repair; ``flow/post_cts.tcl`` re-reads the constraints on
       the built tree and repairs setup and hold
   * - floorplan
     - 40 % core utilization, aspect 1, 2 um margin, placement density 0.60
   * - sign-off timing (``flow/timing.tcl``)
     - the platform's WC libraries (slow) and BC libraries (fast), the routed database and its SPEF, the
       same constraints with propagated clocks

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - figure (flow bench, extracted layout, sign-off run at commit 94e6c98)
     - value
   * - detailed routing violations
     - 0
   * - worst setup slack, slow / fast corner, ns
     - 0.0107 / 0.1969
   * - worst hold slack, slow / fast corner, ns
     - 0.0239 / 0.0161
   * - derate read back, %
     - 5.00 late and 5.00 early at both corners
   * - standard cells (sequential, repair buffers, tie cells), fill excluded
     - 5634 (673, 574, 675)
   * - cell area / core area, um2
     - 680 / 1497 (45 %)
   * - die, um
     - 42.9 x 42.9
   * - clock skew at setup / hold, ps (flow's final report)
     - 38 / 65
   * - flow time
     - 26 minutes on 2 threads in this run, 18 of them in detailed routing; 495 s on 8 threads in the
       sign-off run at commit cca6b79, beside the benches (CPU ledger)

The sign-off timing reads the derate back rather than trusting the constraints: it takes the worst setup
and hold path, sets the derate to 1 and times the same path again, and the figure is the smaller of the
late and early ratio. Without the derate lines in the constraints it reads 0 %, and with a late derate of
1.02 it reads 2 %. The flow's repair inserts 574 buffers, 296 of them for hold at 90 endpoints once the tree
is built. The logic's power is not estimated, and the lane's energy
row counts the transistor blocks only.

.. image:: plots/logic_layout.png
   :width: 360

The routed logic on M2 to M7 (routed layout, from the flow bench of the sign-off run at commit 94e6c98). The
power straps run on M5 (vertical) and M6 (horizontal), and M2 carries most of the signal routing.

Floorplan sketch
----------------

Every route of ``spice/lane.spice`` and ``spice/rx_path.spice`` is a ``route`` subcircuit of
``spice/route.spice``: two pi sections with the length, layer and width below. The resistance a um is the
asap7 platform's value for the layer at its minimum width (``setRC.tcl`` of the OpenROAD flow: M4 20.3,
M5 19.3, M6 11.9 and M7 12.5 Ohm/um), divided by the width in minimum widths. The capacitance a um is the
route unit ``croute`` (0.2 fF/um at minimum width, written into build/spice by ``make netlist``, 0.4 fF/um
with ``make doubled``), with half of it taken as plate capacitance that grows with the width. Both scale
with the corner's ``rscale`` and ``cscale``.

A route from one driver to several blocks is a trunk to the middle of the row and a spur to each block.
Routes in series with a gate and a low source resistance (the CTLE's input, its outputs, the clocks) are
widened until the stage they feed loses little. The CTLE's output trunk on M6 gave 7.17 dB of boost at code 15
at ss_hot at both two and four minimum widths and 6.78 dB at one (ctle deck at commit 1a44519, schematic),
so it is drawn at two widths, which adds less capacitance to the CTLE's output.

The slicer bench, the kickback deck and the threshold searches run the lane's own top without its
deserialisers, routes included. The characterisation's aperture run still draws its own clock and input
loads as capacitors at the route unit.

.. list-table::
   :header-rows: 1

   * - route
     - length (um)
     - layer, width (minimum widths)
     - resistance, capacitance at tt
   * - term to CTLE input, each side
     - 15
     - M6, 4
     - 44 Ohm, 7.5 fF
   * - CTLE to the summer row, each side
     - 29
     - M6, 2
     - 172 Ohm, 8.7 fF
   * - summer row to each of the three summers, each side
     - 2
     - M4, 2
     - 20 Ohm, 0.6 fF
   * - summer to its StrongARM, each side (data and error)
     - 6
     - M4, 2
     - 61 Ohm, 1.8 fF
   * - StrongARM to SR latch, each side
     - 3
     - M4, 2
     - 30 Ohm, 0.9 fF
   * - SR latch q to its deser4
     - 12 (10 on the error path)
     - M4, 2
     - 122 Ohm, 3.6 fF
   * - SR latch q and qb to the opposite summer's tap
     - 10
     - M4, 2
     - 102 Ohm, 3.0 fF
   * - odd tap q and qb on to the error summer's tap
     - 10
     - M4, 2
     - 102 Ohm, 3.0 fF
   * - tap DAC to summer (``itap``)
     - 5
     - M4, 1
     - 102 Ohm, 1.0 fF
   * - even summer's ``tap_gate`` to the error summer
     - 10
     - M4, 1
     - 203 Ohm, 2.0 fF
   * - threshold DAC to the error summer, ``isink`` and ``vb_source``
     - 5, 5
     - M4, 1
     - 102 Ohm, 1.0 fF each
   * - clkbuf to the slicer row, ckp and ckn
     - 30
     - M7, 3
     - 125 Ohm, 12 fF
   * - slicer row to each clock pin pair: the even and error slicers on ckp, the odd slicer and the ckn
       dummy on ckn, each StrongARM with its deser4
     - 5
     - M5, 2
     - 48 Ohm, 1.5 fF
   * - bias lines vcm, vb_ctle, vb_sum, vb_dac
     - 30, 20, 30, 40
     - M4, 1
     - 20.3 Ohm/um, 0.2 fF/um

Both clock trunks end in two equal spurs: ckp in the even and error slicers, each with its deser4's clock
inverter, and ckn in the odd slicer with its deser4 and the ckn dummy, a StrongARM that decides every
cycle and a deserialiser's first two clock inverters. The trunk and spur add about 1.5 ps to each edge at
ss_hot (clkbuf deck, Clock path, SR latch and deserialiser).

Block characterisation
----------------------

``tekpeak.characterise`` measures every block at the bench's corner, in the bench's own run folder, and
writes the model's parameter file (``params.txt``) there. The model bench and the lane bench each run it
first, with ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` under signoff, and each prints its own
``char_cpu_s``. No bench reads a characterisation that another bench made, and none keeps one between runs.
Every run is ngspice on the schematic with junction geometry and wire loads. Operating points, AC, noise
and DC runs use the lane without its deserialisers (``lane_static``, made from ``spice/lane.spice`` by
``tekpeak.bench``), because the deserialisers sit behind the latches and draw no DC current. The tap loop
runs the whole lane. The slicer clocks are held static in the small-signal runs, ckp low (even StrongARM
precharged, as before its decision) and ckn high.

The runs are the plain ngspice decks in ``benches/lane``, which the lane bench also uses for its transient.
Each deck runs in the bench's run folder, where ``tekpeak.bench`` puts the corner header, the cells, the
channel and the lane netlists. What changes from run to run is written there by the Python as small include
files before each run, so a deck can be run again by hand in that folder with ``ngspice -b`` and its path.

.. list-table:: Decks of the characterisation and the lane bench
   :header-rows: 1

   * - deck
     - measures
     - includes written for each run
   * - ``frontend_ac.sp``
     - channel pulse, term, CTLE and summer responses, every CTLE code
     - none
   * - ``frontend_noise.sp``
     - output noise of the even summer, CTLE codes 0 and 15
     - none
   * - ``frontend_dc.sp``
     - tap weights and summer offset over the tap codes
     - none
   * - ``frontend_compression.sp``
     - CTLE static transfer, every code
     - none
   * - ``wake.sp``
     - bias wake from idle
     - ``wake_run.spice`` (idle pin, transient)
   * - ``tap.sp``, ``tap_reference.sp``
     - first tap loop and clock insertion delay, at tap codes 32 and 0
     - ``tap_source.spice``, ``tap_clocks.spice`` (transmitter, bench clocks)
   * - ``aperture.sp``
     - StrongARM aperture and offset
     - ``aperture_clocks.spice``, ``aperture_common.spice``, ``aperture_data.spice``
   * - ``threshold_dc.sp``
     - error threshold of every code from DC operating points
     - ``threshold_codes.spice``
   * - ``threshold_stair.sp``
     - ckp crossings at the slicer pins, then the error threshold at one code from searches after priors
     - ``threshold_codes.spice``, ``stair_clocks.spice``, ``stair_pads.spice``, ``stair_run.spice``
   * - ``lane.sp``
     - lane transient, active or held in idle
     - ``lane_run.spice``, ``lane_clocks.spice``, ``lane_codes.spice``, ``lane_solver.spice`` (klu, or the
       sparse solver where klu finds no operating point; the companion takes the lane run's)

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - item
     - measurement
   * - channel_pulse
     - AC from the transmitter's source through the channel into the pads with the lane attached, 0 to
       60 GHz in 50 MHz steps, then an inverse FFT against the spectrum of one 20 ps-edged bit, 1024
       samples (64 UI)
   * - term
     - AC of v(inp,inn)/v(pad_p,pad_n) from 10 kHz to 1 GHz: the largest gain and the lower -3 dB frequency
   * - ctle_fir
     - AC of v(cp,cn)/v(inp,inn) in place for every code, 10 MHz to 100 GHz at 20 points a decade, with the
       three summers as load. The 96 taps are fitted by least squares to the sweep up to 40 GHz, weakly
       above it, and must match it within 2 % up to 40 GHz
   * - ctle_comp
     - DC sweep of each code with the CTLE input driven through 25 ohm a side (the pad node) about the bias
       cell's common mode, to +-0.32 V, read at -0.3 to 0.3 V in 10 mV steps
   * - summer
     - gain and -3 dB frequency of v(sep,sen)/v(cp,cn) at CTLE code 0, and the output at tap code 0 from
       the DC sweep below
   * - tap_v
     - DC sweep over the tap codes in quarter codes, the even summer's tap seeing the odd latch set and the
       odd summer's tap the even latch reset (each latch set through its own input), half the difference of
       the two summer outputs
   * - tap_timing
     - two transients of a repeated 0110 pattern through the channel, the whole lane at tap code 32 and the
       lane without deserialisers at tap code 0, ck1g5 held high. The difference of the even summer outputs
       is the tap step. The delay runs from the ck6_n pin crossing to 50 % of the step, the time constant
       is the mean 50 to 90 % time over ln 5, and the tap loop is the slowest ckn crossing to 90 %
   * - clock
     - insertion delay: the mean of ck6_p to ckp and ck6_n to ckn in the same transient. Aperture: a
       StrongARM and its SR latch on ckp from the clock buffer (with the lane's other ckp and ckn loads),
       its input driven through 270 ohm a side with one data edge of 120 mV in 25 ps a cycle, rising and
       falling in turn. Each edge crosses zero at an offset from the ckp crossing, swept in 4 ps and then
       0.25 ps steps, and the aperture is the mean of the offsets at which rising and falling edges stop
       being decided at their new level
   * - slicer
     - from the same flips, the edge slope times half the difference of the falling and rising flips
   * - err_threshold
     - the curve of ``tekpeak.threshold`` at CTLE code 0 and tap code 32: the DC curve (error summer
       outputs crossing) corrected by the offset and gain of the clocked thresholds at codes 16, 32 and
       48, each the mean of the trips after a 1 and after a 0 of equal size (Error path)
   * - bias
     - idle set from 0.2 to 6 ns and released, in the lane without deserialisers and clock buffer: release
       to 90 % of the supply current's step. If the current still moves in the last 2 ns of idle or of the
       record, the run is repeated with both spans 5 and then 25 times longer
   * - noise
     - .noise of v(sep,sen) from the transmitter's source, integrated from 10 MHz to 100 GHz, the larger of
       CTLE codes 0 and 15
   * - jitter
     - 0.5 ps rms, assumed
   * - seed
     - 1

The figures below come from the schematic, from the model bench's characterisation in the sign-off run of ``.ci/run`` on a clean
clone at commit 40365f7. The lane bench's own characterisation at each corner prints the same figures, in its own
run folder.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - clock insertion delay, ps
     - 31.9
     - 41.8
     - 39.0
     - 27.9
     - 26.1
   * - StrongARM aperture after its clock pin, ps
     - 9.2
     - 13.3
     - 12.8
     - 6.9
     - 6.6
   * - first tap loop, ckn crossing to 90 % of the tap step, ps
     - 42.1
     - 60.8
     - 55.0
     - 34.2
     - 31.7
   * - tap delay from the ck6_n pin to 50 %, and time constant, ps
     - 67.3, 3.33
     - 90.7, 5.63
     - 84.5, 4.40
     - 57.2, 2.58
     - 53.2, 2.34
   * - summer gain and -3 dB frequency, GHz
     - 1.806, 67.9
     - 1.633, 55.3
     - 1.916, 55.0
     - 1.504, 87.9
     - 1.765, 87.2
   * - tap LSB (code 63 / 63), mV
     - 1.563
     - 1.573
     - 1.493
     - 1.639
     - 1.496
   * - coupling corner, MHz
     - 0.98
     - 0.68
     - 0.68
     - 1.54
     - 1.54
   * - noise at the summer output, mV rms
     - 1.69
     - 1.79
     - 1.72
     - 1.62
     - 1.55
   * - wake from idle, ns
     - 3.86
     - 4.73
     - 4.86
     - 2.89
     - 2.96
   * - data slicer offset from the edge flips, mV
     - 0.00
     - -0.01
     - 0.00
     - 0.00
     - 0.00
   * - error threshold LSB (code 63 / 63), mV
     - 2.658
     - 2.865
     - 2.697
     - 2.703
     - 2.312
   * - clocked offset of the threshold at code 0, and largest hysteresis of the check codes, mV
     - 1.70, 0.21
     - 3.08, 0.19
     - 2.58, 0.52
     - 0.66, 0.16
     - 1.24, 0.27
   * - CPU seconds
     - 386
     - 400
     - 483
     - 404
     - 500

The threshold rows come from the staircase with searches after priors of each sign (Error path). The
first tap loop must settle within 70 ps at both slow corners (design review R1), and it does with 9.2 ps to
spare at ss_hot (60.8 ps) on the clock buffer that drives the slicer pins through the RC routes. It is
measured where the tap helps every odd decision, and a decision on a small input resolves later. The data
slicer's offset from the edge flips is within 0.01 mV of zero at every corner with the StrongARM that
forgets its last decision, against 1.19 mV at ss_hot with the StrongARM before it (commit 6919a94).

Each bench prints the CPU of every characterisation run as ``cpu_char_<run>_s`` beside the total
``char_cpu_s``. At tt, in the model bench of the clean-clone sign-off run of commit 2fea545 on an AMD
EPYC with 8 cores, beside the other benches, they are:

.. list-table:: Characterisation runs at tt, schematic, model bench
   :header-rows: 1

   * - run
     - deck
     - CPU seconds
   * - ac
     - ``frontend_ac.sp``
     - 14.02
   * - dc
     - ``frontend_dc.sp``
     - 15.99
   * - compression
     - ``frontend_compression.sp``
     - 25.53
   * - noise
     - ``frontend_noise.sp``
     - 1.12
   * - wake
     - ``wake.sp``
     - 4.45
   * - timing_tap, timing_zero
     - ``tap.sp``, ``tap_reference.sp``
     - 41.39, 10.78
   * - aperture_coarse, aperture_fine
     - ``aperture.sp``
     - 6.45, 10.51
   * - threshold_dc (sweep to 450 mV)
     - ``threshold_dc.sp``
     - 19.11
   * - stair_clock
     - ``threshold_stair.sp``
     - 2.82
   * - stair_16, stair_32, stair_48
     - ``threshold_stair.sp``
     - 24.34, 22.24, 27.95
   * - all (``char_cpu_s``)
     -
     - 226.7

One run is shortened. A threshold search ends after three probes in a row that leave its bracket as wide
as it was, once both decisions have been seen, and the trip is then judged on the bracket it reached
against the 1 mV gap. At tt the search after a 1 at code 16 stalled from its ninth probe on, 0.72 mV wide,
and spent the run's pairs up to the 40th (design notes, Threshold search chasing the coupling drift). Run
alone in a copy of that run's folder, the code 16 search fell from 32.26 to 23.02 CPU s (40 to 28 pairs).
At ss_hot no search stalls. The DC threshold sweep was also cut from 450 to 250 mV of input, which saved
2.7 CPU s and printed the same figures at tt and ss_hot, but at ff_hot the error summer of code 60 did not
cross zero within 250 mV, and the lane bench of the clean-clone run of commit aaf78c6 stopped there
(design notes, Threshold sweep cut short of code 60 at ff_hot). The sweep is back at 450 mV.

The model bench was run with ``signoff sim signoff/lane.toml model`` on commit add14c6 and with both cuts
(commit 3dd6410), side by side on the same machine. Every figure it prints is identical at tt and ss_hot,
except the CPU figures:

.. list-table:: Model bench before and after the shorter runs, schematic, ``signoff sim`` of commits add14c6 and 3dd6410
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
   * - errors, bits, idle_exit_words, trained, both versions
     - 0, 100000, 2, 1
     - 0, 100000, 2, 1
   * - ctle_code, tap_code, err_code, phase_samples, both versions
     - 13, 12, 39, 28.7382
     - 14, 10, 36, 26.7976
   * - clock_delay_ps, aperture_ps, tap_loop_ps, both versions
     - 31.9406, 9.2352, 42.1146
     - 41.8159, 13.3217, 60.7931
   * - tap_delay_ps, tap_tau_ps, both versions
     - 67.3173, 3.32878
     - 90.6821, 5.63272
   * - summer_gain, summer_pole_ghz, summer_offset_mv, both versions
     - 1.80557, 67.8727, -9.2149e-06
     - 1.63337, 55.3047, -1.0809e-05
   * - tap_lsb_mv, term_hp_mhz, noise_mv_rms, wake_ns, slicer_offset_mv, both versions
     - 1.56311, 0.98384, 1.6915, 3.86049, 0.00362213
     - 1.57278, 0.683787, 1.78855, 4.7339, -0.00786687
   * - threshold_lsb_mv, threshold_clocked_offset_mv, threshold_hysteresis_mv, threshold_prior_least_mv, both versions
     - 2.65766, 1.70237, 0.213, 102.958
     - 2.86465, 3.08146, 0.1885, 100.657
   * - char_cpu_s, before / after, each pair run side by side
     - 167.4 / 164.58, 201.42 / 180.63, 208.1 / 182.02
     - 169.69 / 166.37

The second and third tt pairs compare add14c6 with cc68f90, whose code is that of 3dd6410, and print the
same figures. The same code's total spread from
164.58 to 182.02 s at tt with the load of the machine, so the pairs (2, 10 and 13 % less) bound the
saving only roughly; the two shortened runs account for about 12 s of it. With the 250 mV sweep the
parameter files differed only in ``err_threshold``, by up to 4.1 uV at codes 45 to 62 at tt and 3 nV at
ss_hot. Each code's sweep
starts from the last point of the one before, and past its crossing the two sweeps' operating points of
codes 48 to 55 differ by up to 0.84 mV. The mean prior after a 1 at code 16, tt, moved from 192.08 to
192.30 mV at the error slicer pins, because the 12 pairs no longer run were those where the summer had
drifted lowest; it is not printed by the benches, whose least prior is code 48's, and it reads 192.3
against 192.1 in the table of Error path. Tried and not kept: the tap DAC sweep of ``frontend_dc.sp``
in half codes gave the same tap table within 0.12 uV but took 25.21 CPU s against 8.76 s, because
every half step needed gmin stepping.

Lane
----

The lane bench (``python3 -m tekpeak.lane lane``, bench ``lane`` of ``signoff/lane.toml``) runs the block
characterisation at its corner, builds the model runner in its run folder and trains ``rx_logic`` on the
model, with 4,096 bits after training in place of the long run. It then runs the corner's whole transistor
lane with the codes that the logic found and the model's sampling phase. The bench's ck6_p pin crossing is
placed the model's phase after a bit boundary of the transmitter, with the pin's lag behind its 100 ohm
source taken from the characterisation, so the transistor clock edges land on the model's within 0.1 ps.
The transient sends 30 bits of channel fill, two or three PRBS7 periods that it compares at the
deserialiser outputs (254 or 381 bits, Error-path check) and 40 more bits. A transient proves no low error
rate, and ngspice's devices are noiseless in transient.

The model bench (``python3 -m tekpeak.lane model``, bench ``model``) runs the same characterisation and
training, then the model's run of 100,000 bits with its noise (1.69 mV rms at tt, measured) and
jitter (0.5 ps rms, assumed), and its idle exit. An error-free run of 100,000 bits is an estimate from the
model for those two rms values alone, and bounds the error rate only at about 3e-5. The figures below come
from the model bench in the sign-off run of ``.ci/run`` on a clean clone at commit 40365f7, which
trained the same codes as the lane bench at every corner.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - trained codes (CTLE, tap, error threshold)
     - 13, 12, 39
     - 14, 10, 36
     - 15, 10, 48
     - 13, 9, 24
     - 14, 12, 34
   * - errors in bits, with the measured noise and the assumed jitter
     - 0 in 100,000
     - 0 in 100,000
     - 0 in 100,000
     - 0 in 100,000
     - 0 in 100,000
   * - noise at the summer output, mV rms
     - 1.69
     - 1.79
     - 1.72
     - 1.62
     - 1.55
   * - word clocks from idle release to error-free data
     - 2
     - 2
     - 2
     - 2
     - 2
   * - CPU seconds: characterisation, model build and runs
     - 386, 68
     - 400, 72
     - 483, 70
     - 404, 71
     - 500, 60

``errors`` of the lane bench is the sum of four counts, each of which has its own figure:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - figure
     - what it counts
   * - ``data_errors``
     - deserialiser bits, paired odd first as in Deserialiser words, that differ from the bits sent at the
       best latency
   * - ``error_path_errors``
     - error-slicer bits that disagree with the error summer's own level, and ones on even data zeros
       (Error-path check)
   * - ``replay_wrong_words``
     - words that ``rx_logic``'s word stage built from the lane's nibbles (the runner's replay mode, one
       line a rising ck1g5 edge) and that differ from the bits sent
   * - ``replay_error_bits_wrong``
     - bits of those error words that disagree, judged as ``error_path_errors`` is

The error checks are described in Error-path check. The eye's level at the sampling instant, which the
model comparison uses, is the quadratic extrapolation through three samples over the aperture before the
edge, because the summer output after the edge carries the StrongARM's kickback.

The eye is read at each summer's differential output at its slicer's clock pin edge, over the 127 bits that
path decides, and its height is the lowest 1 less the highest 0, the worse of the two paths. Its width is
the span of offsets, in 1 ps steps around the clock edge, over which that height stays above zero.
``model_eye_error_pct`` compares the model's eye, from the runner's eye mode at the same codes, phase and
bits and by the same measurement, with the transistors', in percent of the latter. The coupling offset is
the mean differential input of the CTLE over the PRBS7 period from bit 30 less its mean over the next
period. The clock figures come from ``tekpeak.clocking`` on the lane transient.

The figures below come from the schematic, from the sign-off run of ``signoff/lane.toml`` by ``.ci/run``
on a clean clone at commit 69d8450, with the StrongARM that forgets its last decision, its clock buffer and
the lane's RC routes (the clean-clone run at commit a184543 gave the same figures). The clean-clone runs at commits 4ef4b89, 16792a8 and 40365f7, on the same lane,
printed the same trained codes, eye heights and widths, energies, idle power and model eye errors at every
corner. Their error-path check took the isolated StrongARM's offset as the trip, and counted 2 errors at
ss_cold (Error-path check).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - errors in bits compared, all counts
     - 0 in 254
     - 0 in 254
     - 0 in 254
     - 0 in 254
     - 0 in 254
   * - data bits wrong
     - 0
     - 0
     - 0
     - 0
     - 0
   * - codes found by the logic (CTLE, tap, error), sampling phase in samples
     - 13, 12, 39, 28.74
     - 14, 10, 36, 26.80
     - 15, 10, 48, 27.46
     - 13, 9, 24, 29.51
     - 14, 12, 34, 30.17
   * - summer eye height, mV, and width, UI
     - 124.4, 0.867
     - 127.9, 0.890
     - 173.8, 0.909
     - 69.9, 0.825
     - 96.8, 0.843
   * - model eye height, mV, and its error against the transistors', %
     - 135.5, 8.9
     - 146.6, 14.7
     - 190.9, 9.9
     - 75.7, 8.2
     - 102.6, 6.0
   * - supply energy, pJ/bit
     - 0.376
     - 0.325
     - 0.319
     - 0.440
     - 0.426
   * - idle power, % of active, and idle energy a UI, fJ
     - 0.89, 3.4
     - 1.55, 5.0
     - 0.92, 2.9
     - 1.11, 4.9
     - 0.88, 3.8
   * - clock insertion delay ck6_p to ckp and ck6_n to ckn, ps
     - 32.0, 31.9
     - 41.9, 41.8
     - 39.0, 39.0
     - 27.9, 27.9
     - 26.1, 26.0
   * - clock skew, ps, and duty of ckp and ckn, %
     - -0.05, 49.78, 49.79
     - -0.06, 49.99, 50.02
     - -0.05, 49.80, 49.81
     - -0.03, 49.74, 49.75
     - -0.05, 49.68, 49.69
   * - first tap loop from the characterisation, ps
     - 42.1
     - 60.8
     - 55.0
     - 34.2
     - 31.7
   * - odd slicer and latch, ckn to qo (median), ps
     - 34.3
     - 50.5
     - 45.7
     - 29.6
     - 26.5
   * - coupling offset at bit 30, mV
     - -0.28
     - -0.33
     - -0.33
     - -0.18
     - -0.18
   * - eye centre after the clock edge, and after the sampling instant, ps
     - 12.7, 3.5
     - 16.3, 3.0
     - 14.1, 1.3
     - 11.3, 4.4
     - 8.3, 1.7
   * - CPU seconds of the bench, and per simulated UI of the lane transient and of the companion
     - 2296, 3.03, 0.99
     - 2245, 2.86, 0.96
     - 2332, 2.91, 0.99
     - 2285, 3.02, 1.02
     - 2396, 3.02, 1.02

Every data bit is right at every corner, no error decision on a data zero is 1, and the error path agrees
with its own summer against the error slicer's trip in place at every corner, in the lane and in the
replayed words, so ``prbs_errors`` is met with 254 bits compared at each corner (Error-path check). The clock insertion delays
and skews here are read at the buffer outputs (``ckp``, ``ckn``) in the lane transient; the slicer pins'
edges and delays are in Clock path, SR latch and deserialiser. The eye centre lies 1.3 to 4.4 ps after the
sampling instant that the model centres, and the model's eye is 6.0 to 14.7 % above the transistors',
inside the specification's 20 % (design notes, Lane bench). The idle run holds the whole lane in idle from
its operating point while the data and the bench clocks run on, and reads its supply energy over 12 UI
from 0.6 ns, against the active energy a bit: 0.89 % of the active power at tt, inside the 5 % stretch
row. Each transient UI costs 2.9 to 3.0 CPU seconds in the lane run and about 1.0 in the companion, and the
ramps of the error slicer's trip in place took 364 to 373 CPU seconds more with 48 ckp periods each way
(CPU ledger gives the cost with 26).

.. image:: plots/eye_tt.png

.. image:: plots/margin_tt.png

.. image:: plots/model_eye_tt.png

The eye and margin plots are made from the tt lane run's ``eye.npz`` of the clean-clone run at commit 16792a8,
whose lane figures equal these, by ``python3 -m tekpeak.plots eye`` and
``margin``, and the model eye by ``python3 -m tekpeak.plots model-eye`` from the same run's
``model_eye.npz``, which the lane bench writes from the runner's eye mode at its codes and phase. The dip just after each clock edge of the transistor eye is the
StrongARM's kickback.

Margins at doubled wire loads
-----------------------------

No analog block of this lane is drawn, so the layout step is a run with every estimated wire load doubled.
``make doubled`` copies the project's tracked files to build/doubled, builds their netlists with 0.30 fF on
every local net (the kit flip-flops included) and a route unit of 0.4 fF/um on every route of the lane top
and of the decks that draw their own, and runs every bench of ``signoff/lane.toml`` at every corner there
(``signoff run --only spec``). ``make margins`` then writes ``doc/margins/doubled_loads.csv`` and the table
below with ``tekpeak.margins``. CI runs the estimated loads only.

The estimated figures come from the sign-off run of ``.ci/run`` on a clean clone at commit 2fea545, the
doubled ones from ``make doubled`` at commit ea61393, whose circuits, benches and decks are those of 2fea545
(the commits between change only documents and the pending list). All are from the schematic, and the
model rows from the model on the parameters measured at each load. A margin is positive where the row is
met. The lane bench's own figures follow the rows (``lane.`` names), with no limit. A doubled figure of
``n/a`` is one that its bench did not print, because its check refused the measurement; such a row is
missed at that corner. Capacitance moves no operating point, so the DC figures (the CTLE output common
mode, every tail's vds against its vdsat in Tail headroom, the error threshold curve's DC part) are the
same at both loads and are not repeated.

.. include:: margins/doubled_loads.rst

What the doubled loads move, from the table (schematic): every data bit stays right at every corner, and
at tt, ss_hot, ff_hot and ff_cold every judged error decision still agrees with its summer, the error
slicer's trip resolving on the first ramp at every corner (0.097 to 0.098 mV against limits of 0.107 mV
and more). At ss_cold one error decision disagrees, in the lane and in the replayed word, so
``prbs_errors`` misses there with doubled loads (2 against 0). The slow corners' eyes fall from 127.9 to
119.6 mV (ss_hot) and from 173.8 to 156.4 mV (ss_cold), still 84.6 mV over their row, and their widths to
0.829 and 0.858 UI. The model's eye error rises to 16.5 % at ss_hot and 12.8 % at ss_cold, inside its
20 % row, and moves by less than 1 point elsewhere. The CTLE loses 0.64 to 0.66 dB at its top code at both
slow corners (6.52 and 6.94 dB, 0.52 and 0.94 dB over the 6 dB row). Return loss, compression, slicer
offsets where measured, kickback and energy move by at most 0.38 dB, 0.09 dB, 0.05 mV, 0.07 mV and 3.2 %.
The StrongARM memory grows to 0.28 mV at ss_cold, inside its 1 mV row. The error tracking stays out of its
row at every corner (1.12 to 2.73 LSB).

Three margins are missed at the slow corners. The slicer bench stops at ss_hot and ss_cold, and the history
bench at ss_hot prints no ``memory_mv``: decisions within a few tenths of a mV of a trip are still
unresolved at the record a period later (the data latch at 0.64 to 0.87 of vdd in the history bench), so
no search finds its flip (design notes, Slicer decisions unresolved at doubled loads at ss). Of the figures
that no row holds, the first tap loop grows by 12.7 ps at tt, 20.9 ps at ss_cold and 28.8 ps at ss_hot, to
75.9 and 89.6 ps against the 70 ps that design review R1 allows at the slow corners, and the delay from
the slicer clock to the SR latch output (``slicer_latch_ps``) by 5.5 to 10.8 ps, which is the same slow
regeneration. The clock skew stays within 0.11 ps.

.. image:: plots/eye_doubled_ss_cold.png

.. image:: plots/bathtub.png

.. image:: plots/ctle_boost.png

The eye pair comes from the lane bench's ``eye.npz`` at ss_cold in both runs (``python3 -m tekpeak.plots
eyes``), the corner whose eye and error path the doubled loads move most. The bathtub comes from the model
bench of the estimated run (commit 2fea545) at tt, ss_hot and ss_cold (``python3 -m tekpeak.plots
bathtub``): at each phase of the model's last phase scan, the noise-free inner eye height is turned into
the error rate of the worst pattern, Q(h / 2 / sigma), averaged over the stated Gaussian jitter, with the
noise measured at each corner (tekpeak.measure.bathtub). The boost plot comes from the ctle deck of the
estimated run (commit 2fea545) at every corner.

CPU ledger
----------

CPU seconds of each bench at each corner from the sign-off run of ``.ci/run`` on a clean clone at commit
2fea545 with an empty HOME, on an AMD EPYC with 8 cores and one thread a core (as ``lscpu`` prints it),
with the machine to itself. Each bench's figure is the CPU of its own command as the bench prints it
(ngspice, Verilator and Python). The decks print no CPU time, so the time from the first to the last file
of their run folder stands in. The flow's figure is the CPU of its ORFS steps, summed from their logs.
Every bench characterises and measures at its own corner in its own run folder.

.. list-table:: Bench CPU seconds, clean-clone sign-off run of commit 2fea545, AMD EPYC, 8 cores
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - bench
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - lane, whole bench
     - 1130
     - 1088
     - 1138
     - 1069
     - 1156
   * - lane, characterisation
     - 242
     - 263
     - 276
     - 221
     - 282
   * - lane, error slicer's trip in place
     - 120
     - 110
     - 116
     - 98
     - 108
   * - lane transient and companion, CPU seconds a simulated UI
     - 1.65, 0.48
     - 1.49, 0.50
     - 1.64, 0.45
     - 1.59, 0.47
     - 1.69, 0.45
   * - model, whole bench
     - 269
     - 273
     - 277
     - 238
     - 267
   * - model, characterisation
     - 227
     - 238
     - 240
     - 200
     - 229
   * - slicer
     - 445
     - 470
     - 448
     - 371
     - 537
   * - history
     - 106
     - 156
     - 109
     - 111
     - 113
   * - ctle deck, wall seconds
     - 38
     - 27
     - 44
     - 13
     - 25
   * - input deck, wall seconds
     - 19
     - 9
     - 22
     - 11
     - 17
   * - kickback deck, wall seconds
     - 113
     - 114
     - 110
     - 108
     - 120
   * - flow (no corner), CPU seconds and elapsed seconds on 8 threads
     - 1346, 599
     -
     -
     -
     -

The whole ``.ci/run`` took 2,034 s (33.9 minutes): 1,595 s for the spec check and 392 s for the faults, in
which the layout fault's flow took 389 s. The lane, model, slicer and history benches took 9,772 CPU
seconds, and with the flow and the decks the spec check's work came to about 11,900. The five lane benches
start first and set the spec check's end. Every lane bench runs its own characterisation and so does every
model bench, which puts about 1,130 CPU seconds on the spec check, and the slicer bench's 3 ps trapezoidal
step costs about a quarter more than a 4 ps gear step (design notes, Slicer offsets against the integration
step). Identical work scatters by up to 15 % in CPU between two runs on this machine: the clean-clone run of
commit 548e7af, whose benches print the same figures as 2fea545's, took 30.0 minutes (spec check 1,364 s,
faults 394 s), with 8,454 CPU seconds in the four command benches against 9,772 and the lane benches at 916
to 992 each. Machines of one kind differ up to three times in speed.

On 2 cores of this machine the spec check would take about 100 minutes and the faults about 15 more, so
about 1.9 hours in all, close to CI's 120-minute limit, and a slower machine would pass it. These are
estimates from the CPU above; CI was not run on 2 cores. About three quarters of the lane transient's CPU
is the BSIM-CMG model's evaluation (``perf`` on a 1 ns run of the tt lane deck, schematic, at codes 13, 12
and 39), and the three deserialisers hold 846 of the lane's 1,179 transistors, so the transient's cost
follows the kit flip-flops. A cheaper deserialiser of the lane's own latches moved the lane's figures
(design notes, Own-latch deserialiser not kept), so the next cut needs a design change whose moved figures
are accepted as new readings, or a characterisation that repeats less work inside each bench. Kept out,
each with its comparison in the design notes: the transient with gear integration and a free step
(Solver-chosen step in the lane transient), a shorter kickback deck (Shorter kickback deck moved its
figure) and a shorter DC threshold sweep (Threshold sweep cut short of code 60 at ff_hot).
