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
     - mirror master, tail references at 10 uA per fin, vcm near 0.55 V, idle pulls every tail gate low
   * - ctle
     - inp inn outp outn code3 code2 code1 code0 vb_ctle vdd vss
     - degenerated nmos pair, 600 Ohm loads, split tail, series R_S segments of 220 to 1760 Ohm with their
       caps, shorted together by the code
   * - summer
     - inp inn tapp tapn outp outn itap vb_sum tap_gate vdd vss
     - 64-fin pair into 270 Ohm loads, tap pair whose tail mirrors 8.2 times the DAC current; the tail's gate
       is brought out as ``tap_gate``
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
     - 96-fin input pair, outputs precharged high while clk is low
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

Block decks live in ``benches/blocks`` and run with ``make block-CELL CORNER=...``. The figures below are
from those decks on the schematic. The slicers and the error path have their own section below.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure (deck)
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - high-pass corner, MHz (term)
     - 0.98
     - 0.68
     - 0.68
     - 1.52
   * - return loss, worst to 6 GHz, dB (input sign-off deck)
     - -16.4
     - -13.4
     - -13.4
     - -16.1
   * - bias power, uW, iref included (bias)
     - 147
     - 128
     - 128
     - 169
   * - tail wake after idle, ns (bias)
     - 6.0
     - 8.2
     - 8.0
     - 4.3
   * - CTLE boost at 6 GHz, code 0 / 15, dB (ctle sign-off deck)
     - 0.48 / 6.82
     - 0.93 / 6.46
     - 0.78 / 6.97
     - 0.29 / 5.31
   * - CTLE largest step, dB (ctle sign-off deck)
     - 0.76
     - 0.80
     - 0.92
     - 0.60
   * - CTLE compression at 0.45 Vppd, dB (ctle sign-off deck)
     - 0.03
     - 0.18
     - 0.12
     - -0.02
   * - CTLE power, mW (ctle)
     - 0.38
     -
     - 0.34
     - 0.41
   * - summer gain, low frequency (summer)
     - 1.48
     - 1.29
     - 1.52
     - 1.27
   * - summer h1 at tap code 63, mV (summer)
     - 99.1
     - 104.5
     - 100.3
     - 99.2
   * - tap settling to 90 % from 10 ps gate edges, ps (summer)
     - 13.1
     - 18.4
     - 18.0
     - 9.5
   * - summer power at tap code 32, mW (summer)
     - 1.02
     - 0.86
     - 0.85
     - 1.20
   * - DAC LSB, uA (dac6)
     - 0.798
     -
     - 0.710
     - 0.943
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

The deserialiser figures were taken with the kit's extracted flip-flop netlists before the change to their
schematic netlists (see the design notes). With the schematic netlists the deser4 deck at tt gives no bit
mismatch on either path, 291 ps from a data edge to q3 and 76 uW for two deserialisers.

Slicers and error path
----------------------

Error path
~~~~~~~~~~

The error slicer decides on its own summer, ``err_summer``, which is the even summer's circuit: the same
64-fin pair on the CTLE outputs, the same 270 Ohm loads and tail, and the same tap pair on the odd SR
latch. Its tap tail takes the even summer's ``tap_gate``, so one tap DAC sets both taps. The threshold is a
current I sunk from ``outp`` through the cascode ``Ncas`` and an equal current sourced into ``outn`` by
``Nsource``, so the error summer's output is y - h with h = 2 I R_D, and its common mode is the even
summer's at every code. An off nmos on ``outn`` and an off pmos on ``outp`` give both outputs the same drain
load. Two 0.72 fF capacitors across the pair (``outp`` to ``inp``, ``outn`` to ``inn``) cancel the pair's
gate-drain capacitance, so the error slicer's kick does not reach the CTLE outputs that the data slicer's
summer shares. The error slicer is a ``strongarm`` instance with its own SR latch and deser4 on ``ckp``,
and it decides sgn(y - h) for the even bit of the same edge.

``err_dec`` turns ``code5`` to ``code3`` into seven thermometer lines, and ``code2`` to ``code0`` stay
binary. ``err_dac`` holds two cores, each of seven 8-LSB segments and cells of 4, 2 and 1 LSB. A cell is an
nmos switch over an nmos unit on ``vb_dac`` (2 fins per LSB) with 11 kOhm per LSB of source resistance. One
core sinks the threshold current through ``isink``, the other feeds the pmos replica of ``Nsource`` that
sets ``vb_source``. No device is shared by the two halves of h, so their errors add in quadrature. The
error summer and its DAC draw 0.92, 1.23 and 1.51 mW at codes 0, 32 and 63 (tt, ``err_path``).

The threshold of a code is the even summer's differential output at which the error slicer's decision
turns from 0 to 1. ``tekpeak.threshold`` measures all 64 codes in place: the term and the bias at the
corner, the CTLE at code 0 driving the even, odd and error summers, every slicer on its summer, the tap DAC
at code 32 and the passives of the corner. The curve comes from DC operating points, the trip taken where
the error summer's outputs cross. A clocked staircase at codes 16 and 48, with the pads stepping once per
ckp period, finds where the decisions turn. Its offset from the DC curve must agree between the two codes
within 1 mV, and the curve given to the model is the DC curve plus that offset. At ss_hot the two offsets
differ by 3.8 mV, because the error slicer's trip there moves with its last decisions, so the function
refuses that corner and the table gives the DC curve alone (see the design notes). Note that the main cursor
at the summer output is largest at CTLE code 0 (170 mV at ss_cold), and that every corner's full scale
clears it with its 3-sigma whole-path offset added.

.. list-table:: Error threshold in place, schematic, ``python3 -m tekpeak.threshold``; code 0 is 0 mV
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - code 1, mV
     - 4.0
     - 4.2
     - 4.2
     - 3.7
     - 3.2
   * - code 8, mV
     - 28.4
     - 30.7
     - 29.1
     - 27.8
     - 24.3
   * - code 16, mV
     - 56.1
     - 60.4
     - 57.4
     - 55.1
     - 48.4
   * - code 32, mV
     - 111.2
     - 118.1
     - 113.3
     - 109.1
     - 96.6
   * - code 48, mV
     - 166.0
     - 172.7
     - 167.9
     - 162.5
     - 144.7
   * - code 63, mV
     - 217.7
     - 220.6
     - 218.4
     - 213.5
     - 190.5
   * - LSB, mV
     - 3.45
     - 3.50
     - 3.46
     - 3.39
     - 3.02
   * - largest / smallest step, LSB
     - 1.06 / 0.96
     - 1.21 / 0.77
     - 1.09 / 0.90
     - 1.08 / 0.96
     - 1.04 / 0.98
   * - staircase against dc at code 16 / 48, mV
     - -0.03 / +0.78
     - -1.36 / +2.44, refused
     - +0.03 / +0.76
     - -0.21 / +0.22
     - -0.11 / +0.25
   * - offset added to the dc curve, mV
     - +0.38
     - none, dc only
     - +0.40
     - +0.00
     - +0.07
   * - CPU seconds
     - 84
     - -
     - 92
     - 52
     - 91

Slicer offset under mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``slicer`` bench (``python3 -m tekpeak.slicer``) draws a threshold offset for every device of both
StrongARMs and SR latches, both summers, the tap DAC and the threshold DAC, from a Gaussian of 15 mV over
the root of the fin count, for 50 seeds from the fixed seed 1. The bias cell and the thermometer decoder
stay nominal. Each summer is fed through 600 Ohm, the CTLE's load, at the CTLE's output common mode. For
each seed a clocked transient searches three trip points by bisection on the summer input: the data
slicer, the error slicer at code 0 and the error slicer at code 32, each with its own error path copy
carrying the same mismatch. A trip point is read at the slicer's own input as the summer level between
the highest decided 0 and the lowest decided 1, and the bench fails if a bracket loses its trip, if those
levels overlap or if they lie more than 0.5 mV apart. At mid-scale the threshold's own error, the
difference of the two error summers' outputs at one input from DC operating points, adds to the slicer's.
The whole-path offset is the even summer's output at the error slicer's trip input, against the nominal.
The DNL comes from the error summer's output at all 64 codes with its input held at the nominal mid-scale
trip, from DC operating points.

.. list-table:: Offsets under mismatch, schematic, ``slicer`` bench (tt by ``signoff sim``, the other corners by ``python3 -m tekpeak.slicer``)
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - data slicer, sigma, mV
     - 2.39
     - 2.30
     - 2.36
     - 2.59
     - 2.46
   * - error slicer at code 0 / 32, sigma, mV
     - 2.24 / 2.78
     - 1.95 / 2.24
     - 2.20 / 2.74
     - 2.35 / 2.71
     - 2.28 / 2.84
   * - whole error path at code 0 / 32, sigma, mV
     - 5.86 / 5.35
     - 4.95 / 4.43
     - 5.90 / 5.49
     - 5.21 / 4.60
     - 5.98 / 5.53
   * - tap difference between the summers at tap code 32, sigma, mV
     - 1.20
     - 1.08
     - 1.22
     - 1.07
     - 1.23
   * - threshold DAC DNL, worst over the seeds / nominal, LSB
     - 0.73 / 0.10
     - 0.48 / 0.31
     - 0.65 / 0.19
     - 0.70 / 0.11
     - 0.86 / 0.08
   * - seeds
     - 50
     - 50
     - 50
     - 50
     - 50
   * - CPU seconds
     - 349
     - 339
     - 344
     - 302
     - 369

The data and error rows hold the specification's limit of 4 mV at every corner run above. The whole-path
sigma is larger because it holds the two summers' offsets, which the threshold training absorbs, and its
3 sigma is part of the range margin above.

Kickback
~~~~~~~~

The ``kickback`` deck builds two copies of the front end from the pads to the slicers, with the real bias,
term, CTLE, even and odd paths in both and the error path in the first only. A bisection on each copy's
pads finds the even data slicer's trip point, read at the even summer output, with the error code at 0, 32
and 63. The figure is the worst difference between the copies.

.. list-table:: Even data slicer trip shift from the error path, schematic, ``kickback`` deck run by ``signoff sim``
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - shift at code 0 / 32 / 63, mV
     - -0.000 / -0.001 / 0.000
     - 0.000 / -0.003 / -0.005
     - -0.000 / 0.002 / -0.001
     - 0.000 / 0.059 / 0.061
     - 0.005 / 0.095 / 0.101
   * - worst shift, mV (at most 0.5)
     - 0.001
     - 0.005
     - 0.002
     - 0.061
     - 0.101

Summer headroom
~~~~~~~~~~~~~~~

``err_headroom`` sets error code 63 and tap code 63, puts the input where the error summer's outputs cross
(the even summer at y = h, 218 mV at ss_cold and 215 mV at ff_hot), and prints vds less vdssat of every
summer device, a same-gate stack counted as one device from its top drain to its bottom source against the
top device's vdssat. At ff_hot the summers cannot reach y = h with the full tap against the signal, so only
the other tap state is checked there.

.. list-table:: Least vds - vdssat, mV, schematic, ``err_headroom``
   :header-rows: 1

   * - device
     - ss_cold
     - ff_hot
   * - error summer ``Ncas``, ``Nsource``
     - 27, 34
     - -10, 9
   * - summer tails (even, odd, error)
     - -57 to -37
     - 40 to 46
   * - tap pairs (even, odd, error)
     - -110 (odd)
     - -84 (even)
   * - least of all
     - -110
     - -84

Slicers in place
~~~~~~~~~~~~~~~~

The ``strongarm`` deck feeds the data slicer from the even summer, driven by the CTLE at code 0 from the
pads through 50 Ohm. The odd and error summers load the CTLE, the slicer's SR latch drives the odd summer's
tap pair and a deser4, and the clocks come through 100 Ohm with 15 ps edges. A square on the pads changes
sign each ckp period, scaled from a first run so that the slicer sees 5 mV or 1 mV. Delays run from the
clock pin at vdd/2 to the falling StrongARM output and to the latch output. The kickback is the largest
move of the even summer output in the 40 ps after the clock edge.

.. list-table:: Data slicer in place, schematic, ``strongarm`` deck
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - slicer input, mV
     - 5.00
     - 4.91
     - 4.99
     - 4.86
     - 4.99
   * - clock to StrongARM output, 5 mV, ps
     - 23.5
     - 38.3
     - 30.0
     - 20.3
     - 18.3
   * - clock to latch output, 5 mV, ps
     - 35.4
     - 57.2
     - 45.7
     - 29.6
     - 27.0
   * - latch delay, 5 mV, ps
     - 12.0
     - 18.9
     - 16.2
     - 9.4
     - 8.9
   * - clock to latch output, 1 mV, ps
     - 41.1
     - wrong decision
     - wrong decision
     - 34.4
     - 30.6
   * - StrongARM and latch power at 6 GHz, uW
     - 86
     - 81
     - 74
     - 107
     - 101
   * - clock pin charge as capacitance, fF
     - 9.9
     - 11.2
     - 11.2
     - 8.6
     - 8.6
   * - kickback at the summer output, mV
     - 1.11
     - 0.97
     - 1.09
     - 3.32
     - 3.31

At ss_hot and ss_cold the slicer in place does not resolve a 1 mV square correctly. Its decisions depend
on the previous ones by a few tenths of a millivolt at the hot corner (see the design notes), which a
square that changes sign every decision works against.

The ``err_path`` deck runs the same front end with the error path at code 32 and the odd path on its own
input toggling the odd latch every period at tap code 63. It prints the tap step of both summers, their
settling from the latch edge to 90 %, and how far the error summer, less the even summer, moves from its DC
value at the same even summer level when a 100 mV square drives the pads.

.. list-table:: Error path in place, schematic, ``err_path`` deck
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - error summer and DAC power, code 0 / 32 / 63, mW
     - 0.92 / 1.23 / 1.51
     - 0.67 / 0.92 / 1.14
     - 0.67 / 0.92 / 1.14
     - 1.17 / 1.57 / 1.94
     - 1.14 / 1.49 / 1.83
   * - tap step at code 63, even / error summer, mV
     - 99.3 / 95.3
     - 103.2 / 96.4
     - 97.9 / 94.5
     - 102.2 / 96.6
     - 93.5 / 90.4
   * - tap settling to 90 %, even / error summer, ps
     - 7.4 / 10.6
     - 14.0 / 17.5
     - 11.7 / 14.9
     - 6.0 / 8.9
     - 5.2 / 7.7
   * - error summer tracking at the ones / zeros, mV
     - 0.38 / 7.8
     - 1.25 / 7.6
     - 1.02 / 9.1
     - 0.60 / 7.9
     - 0.58 / 6.9

The tt column was run with the neutralization capacitors in the error summer. The other corners, the
``strongarm`` figures and the crossed corners below were run before they were added and have not been run
again. At tt they moved the tap settling of the error summer from 11.1 to 10.6 ps and the tracking at the
ones from 0.47 to 0.38 mV.

Crossed corners
~~~~~~~~~~~~~~~

The ``strongarm`` and ``err_path`` decks were also run once, outside sign-off, at four crossed corners:
x1 is ss devices at 0.665 V and 0 C with passives at 0.8, x2 ff devices at 0.665 V and 100 C with passives
at 1.0, x3 ff devices at 0.735 V and 0 C with passives at 1.2, and x4 ss devices at 0.665 V and 100 C with
passives at 0.8 (``tekpeak.corners``, names ``ss_0c_0665_p08``, ``ff_100c_0665_p10``, ``ff_0c_0735_p12``
and ``ss_100c_0665_p08``).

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
   * - CTLE to the three summers, each side
     - 35
   * - summer to its slicer, each side
     - 6
   * - StrongARM to SR latch, each side
     - 3
   * - SR latch q to the opposite summer's tap and to deser4
     - 12
   * - SR latch qb to the opposite summer's tap
     - 8
   * - tap DAC to summer
     - 5
   * - odd SR latch q and qb on to the error summer's tap, each
     - 10
   * - even summer's ``tap_gate`` to the error summer
     - 10
   * - threshold DAC to the error summer, ``isink`` and ``vb_source``
     - 5, 5
   * - error SR latch q to deser4
     - 10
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
made on a clean clone, at all five corners. That run had the first error slicer (a threshold pair inside a
StrongARM on the even summer output), and the lane has not been run again with the error path described
under Error path, so the error codes and thresholds below belong to the first one.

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
above. The ctle and input decks were timed with ``signoff sim`` at tt, signoff's own time included.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU seconds a corner
     - corners
   * - lane
     - 1108 to 1188
     - 5
   * - ctle
     - 28
     - 5
   * - input
     - 3
     - 5
   * - slicer
     - 302 to 369
     - 5
   * - kickback
     - about 60 (wall time of ``signoff sim`` on the shared machine)
     - 5

The five lane corners run in parallel, so ``.ci/run`` took 20 minutes on 8 cores. The slicer and kickback
benches were not part of that run. ``tekpeak.threshold``, which the lane's characterisation calls, takes 80
to 95 CPU seconds a corner.
