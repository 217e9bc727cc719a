Design notes
============

Each entry is a failure met during design, with its cause and the fix. Figures come from the schematic
block decks under ``benches/blocks`` at tt unless a corner is named.

Netlisting
----------

R and C values netlisted empty
   The device symbols wrote ``r={`` and ``c={``. xschem read ``@value*rscale`` as one attribute name.
   A space now separates the attribute from the multiplier (``@value *rscale``).

Termination and bias
--------------------

Mirror currents 16 % low at ss
   The reference diodes sat at a drain voltage near 0.43 V while the mirror outputs sat at 0.25 to 0.3 V,
   and DIBL set the difference. A 5 kOhm resistor between gate and drain of the master and of the pmos
   diode lowers their drain voltage to match, which gives 9.1 uA per fin at ss against 8.4.

Slow wake from idle at ss_hot
   1 pF and 0.7 pF of decoupling on the gate lines took 17 ns to charge from 40 to 60 uA. Halving them
   gives 8.2 ns, inside the 20 ns allowed.

Singular first iteration in the input deck
   The bias loop had no unique starting point at ss_cold, ff_hot and ff_cold. Node sets on the bias nodes
   remove it.

CTLE
----

Top boost 3.6 dB at tt
   The tail's output conductance sits across R_S/2 and lowers the degeneration. R_S was raised to 3.3 kOhm
   in all and R_D to 600 Ohm.

Top boost stuck near 4.6 dB at every corner
   The lower effective R_S moved the zero up while C_S stayed the same. The fixed cap across the sources
   went from 14 to 24 fF, which gives 6.8 dB at tt.

High-frequency gain near 1
   g_m R_D was 1.5 with R_D of 470 Ohm. R_D is now 600 Ohm (g_m R_D of 1.9).

Summer and tap DAC
------------------

DAC step too large and sagging at low compliance
   Single unit devices in subthreshold with DIBL gave a 1.03 uA step and -10 % at 0.2 V. Units and their
   diode are now stacked two high behind a 31:2 pmos ratio, which gives 0.798 uA and -5 %.

h1 of 84 mV at code 63
   With a 16-fin tap pair the tap source fell to 0.185 V and the tap tail left saturation. A 32-fin tap
   pair, larger pmos mirrors (itap at 0.38 V) and a ratio of 8.2 give 99 mV.

Low-code tap steps too large
   The mirror diodes and their copies differ through DIBL in subthreshold. Stacking the mirrors reduced
   the integral error from 4.0 to 2.3 LSB. Code 1 is still 1.4 times the mean step, so the tap code is
   picked from the measured step.

Slicers and latch
-----------------

Slicer stuck on its last decision
   With the latch input device at the top of the nand stack, its gate load on the slicer output depended
   on the latch state. The slicer repeated its last decision for inputs up to 6 mV. The input device is
   now at the bottom of the stack, and the hysteresis is below 0.25 mV.

Slow falling latch output
   In a plain nand latch the falling output waits for the other output to rise (58 ps behind the slicer
   with 3-fin devices). An inverter from each input drives a direct pull-down, which gives 11 ps.

Threshold device too weak
   A single extra device with a mirrored gate sat below the input common mode and gave 20 mV of threshold
   at code 63. A threshold pair whose gates hang from vdd through 2.2 kOhm gives 158 mV, with the DAC
   pulling one gate down.

Kickback offset at code 0
   One threshold gate tied to vdd and the other through R and C let kickback pump ``ith`` above vdd, an
   offset of -8 mV. Both gates now have the same R and C.

Error path
----------

The figures below come from the in-place DC sweep of ``tekpeak.threshold`` and the decks named, on the
schematic.

Threshold DAC gain error of 4 % at mid-scale
   The first draft mirrored one DAC current into a 64-fin pmos source and a 64-fin nmos sink. At code 32
   the pmos pair ran at 1.7 uA per fin, deep enough in subthreshold that its threshold mismatch alone gave
   2.4 mV sigma on a 58 mV threshold (sensitivity to each device's threshold, DC, tt). The sink now comes
   from its own switched core through the cascode ``Ncas``, and a second core feeds the pmos replica
   diode, so no mirror is shared by both sides. The sensitivity estimate fell to 1.6 mV at tt.

Compressed threshold curve at ss_cold
   With stacked 2 x 64-fin pmos sources the replica diode sat 0.4 V below vdd at full current, the core
   units under it ran out of drain voltage, and the steps fell from 3.1 to 2.3 mV over the codes. Full
   scale reached 171 mV at ss_cold against the 170 mV main cursor of CTLE code 0 there. A single 80-fin
   source with an 80-fin replica keeps ``vb_source`` at 0.27 V at full scale, and 2 fins with 11 kOhm per
   LSB in the cores give 218 mV full scale at ss_cold.

Replica diode off the source's drain voltage
   Without the 500 Ohm shift resistor the replica diode sat at a drain voltage 0.15 V away from the
   source's, and the DNL at ss_hot reached -0.96 LSB. The resistor puts its drain near the summer's
   output common mode, and the DNL is within 0.25 LSB at every corner.

Operating points by gmin stepping
   Every fresh operating point of the slicer bench took 0.5 to 1 s of gmin stepping, because the bias
   loop has no good starting point. Node sets from one nominal operating point at the trip inputs bring
   it to 20 ms.

Mismatch changed in a running transient
   Altering every device's ``delvtrand`` while a transient was paused moved the stored charges at once.
   The bias lines, with 0.35 to 0.5 pF and about 2.5 ns of time constant, were kicked, and the even
   summer output sat 28 mV off for a nanosecond, so brackets failed. Each seed now starts its own
   transient from an operating point.

Brackets missed by all three searches at once
   The tap DAC and the summer's tap mirror carry mismatch too, and the shared tap current moves every
   trip input together by up to 10 mV. Each seed's bracket is now centred on its own DC trip input from
   an operating point, a step of the summer's slope from the nominal.

Transient steps of 8 ps
   The slicer bench's transient stopped with a time step too small at node ``iref`` at 8 ps. It runs at
   4 ps, which took no longer.

Decisions written to a file
   In the control language ``let d = v(q) > 0.35`` redirects output to a file named ``0.35``, and ``d``
   held the voltage. The decisions happened to compare against 0.5 V instead of vdd/2. They now use
   ``gt``.

Kickback probe at the operating point's level
   The first probe of the kickback deck set the pads before the operating point, which charged the
   coupling capacitors to that level, so the CTLE saw 0 V. One cycle at rest now precedes the probes.

Error summer off the even summer at decided zeros
   A 100 mV square on the pads puts the even summer at -174 and +174 mV on the ckp edges (tt,
   ``err_path``). At the ones, the error summer less the even summer stays within 0.45 mV of its DC value
   at the same level. At the zeros it is 7.7 mV off, because ``outn`` of the error summer rises by h and
   the source leaves saturation. The error slicer decides 0 there whatever the threshold, so the deck
   prints the ones and the zeros apart.

Tap 4 % lower in the error summer
   At tap code 63 the error summer's tap step is 95.3 mV against 99.3 mV in the even summer (tt,
   ``err_path``). The source's output conductance loads ``outn``, and the whole error summer has about
   4 % less gain. The signal, the tap and the threshold scale together, and the curve measured in place
   carries the ratio.

Summer headroom at y = h
   With error code 63 and tap code 63 at ss_cold, the input that puts the error summer at its trip puts
   the even summer at 218 mV. There the three summers' tails sit 37 to 57 mV under their vdssat and the
   odd summer's tap pair 110 mV under (``err_headroom``). The error summer's own ``Ncas`` and ``Nsource``
   keep 27 to 48 mV of margin. The tails and the tap pairs are the summer cell's, which the error summer
   copies size for size.

Error slicer's kick through the error summer at ss_hot
   The ``kickback`` deck found the even data slicer's trip 0.67 mV off at error codes 32 and 63 at ss_hot,
   against 0.5 mV allowed, and 0.34 mV at tt. With its input near -h the error slicer kicks its summer
   hard the same way every cycle, and the error summer's pair passes the kick through its 0.72 fF of
   gate-drain capacitance onto the CTLE outputs while the data slicer is deciding. Two 0.72 fF capacitors
   from each output to the same side's input cancel it: a trial of the deck at ss_hot gave 0.002 mV.

Staircase check too narrow at the slow and hot corners
   The clocked staircase of ``tekpeak.threshold`` stepped the pads by a fixed 1 mV, which moved the even
   summer by only 0.3 mV at ff_hot, and at ss_hot, ss_cold and ff_hot all but one or two decisions fell on
   one side. The step is now set at the summer output from the DC curve's local gain, with the term's
   50 Ohm halving the swing at the pads. At ff_hot, with 2 mV steps on the source, the clocked trip lay
   0.3 mV from the DC curve at codes 16 and 48. The clocked offset, when both check codes agree on it within
   1 mV, is added to the curve.

Slicer decisions that depend on the last ones
   At ss_hot the slicer bench found the data slicer's trip 0.6 mV higher after a run of zeros than after a
   one, with the summer input stepping by 0.2 mV. Part of it is the tap current: the slicers' kicks reach
   the bias lines, and the tap DAC's current follows them over nanoseconds. The bench therefore reads each
   trip from the summer levels that its decisions saw, and the ``strongarm`` deck reports that a 1 mV square
   is resolved wrongly at ss_hot and ss_cold. The hysteresis is not measured on its own yet.

Error slicer's trip moves with its last decisions at ss_hot
   With the staircase of ``tekpeak.threshold`` at ss_hot, the clocked trip sat 1.36 mV under the DC curve at
   code 16, where most decisions were ones, and 2.44 mV over it at code 48, where most were zeros. Taking
   the levels from the centre out on alternate sides did not remove it, so the check refuses ss_hot and the
   function gives no curve there. The likely path is the slicer's kick through ``Ncas`` and the sink core
   onto ``vb_dac``, whose decoupling holds a decision-weighted shift for nanoseconds. A local RC on the
   error DAC's ``vb_dac`` and balancing probes in the staircase are the next steps; neither is built.

Slicer bench CPU time
   The first full run took 545 CPU seconds at tt (50 seeds, nine halvings, a DC referral of single
   operating points, many of them by gmin stepping). Node sets at the trip inputs, seven halvings, the
   decoder's outputs held as levels in the transient and one stepped DC sweep a seed for the referral
   bring it to 349 CPU seconds at tt under ``signoff sim``, against the few minutes aimed at. Most of what
   is left is the evaluation of about 270 BSIM-CMG devices through OSDI at every time step.

Singular-matrix warnings in the slicer bench's referral
   Each seed's stepped DC sweep starts from a fresh operating point, which ngspice reaches by gmin stepping
   even with node sets, and at ss_hot and ff_hot that stepping printed singular-matrix warnings on device
   nodes on its way before it completed. The project's runs treat any such line as a failed run. The
   slicer bench accepts them only for the common-mode and referral decks, and only when every gmin stepping
   in the log completed and no other bad line is present; the referral's data must still hold every step
   of every seed.

Deserialiser and clock buffers
------------------------------

Parallel load on ck1g5 races the shift register
   The even path's shift outputs change about one UI after its clock edge plus clock-to-q, which lands on
   the bench's ck1g5 edge, and no fixed delay centres both paths. ck1g5 is now sampled on the local shift
   clock, a NOR2 makes a one-cycle enable, and a kit clock gate loads the output flops on the shift edge,
   so every path is a full ck6 cycle.

ck1g5 sample 20 ps from the odd path's edge
   With a single inverter on ck6 the odd path's sampling edge sat on the bench's ck6_p edge. A
   three-inverter ck6 buffer centres both the ck1g5 sample and the data sample (25 ps least margin, even
   hold at ss_hot).

Clock buffer duty and skew at ss_hot
   A 2-fin NAND stack and 1-fin couplers gave 48.3 % and 47.5 % duty and 2.65 ps of skew, because the
   stacked pull-down and weak pmos slowed every rising output. A 4-fin stack, wider pmos in every stage and
   3-fin couplers give 49.5 %, 49.6 % and -0.1 ps.

Kit symbols shadowing the kit cells
   A kit flip-flop symbol of type subcircuit made xschem write an empty ``.subckt`` of the kit cell, which
   hid the real one. The kit symbols are of type primitive, so only the instance line is written.

Lane bring-up
-------------

The lane was first run with the front end (term, bias, ctle, summer, dac6) in transistors and behavioural
stand-ins (``spice/standin/behave.spice``) for the rest, then with one group swapped at a time. Each run is
the lane bench at tt with ``--standin``, codes 12 (CTLE), 10 (tap) and 35 (error threshold), and compares
254 bits. The eye is read at the summer outputs, which were transistors from the first run, so it barely
moves. The stand-in blocks draw no supply current, so the energy rises as blocks are swapped in.

.. list-table::
   :header-rows: 1

   * - stand-ins
     - errors
     - eye height (mV)
     - eye width (UI)
     - energy (pJ/bit)
   * - slicers, deser4, clkbuf
     - stalled, see below
     -
     -
     -
   * - deser4, clkbuf
     - 0
     - 113.8
     - 0.868
     - 0.221
   * - clkbuf
     - 0
     - 113.9
     - 0.868
     - 0.238
   * - none
     - 0
     - 113.4
     - 0.868
     - 0.246

The first pairing of the deserialiser words put the even bit first and gave 64 errors in 254. With the
bench's ck1g5 edge aligned to ck6_p, the odd path's word holds the earlier bit of each pair, so the lane
bench reads odd q0 first.

Stand-in slicers stall the transient
   With behavioural stand-ins for the slicers, deserialisers and clock buffers, the lane transient stopped
   at 13.2 ns with a time step of 1e-24 s (the log names node ``iref``). A 20 fF capacitor on ``iref``,
   gear integration, ``rshunt`` and a common 10 fs grid for every source time did not clear it (the last
   stopped at 6.7 ns). The stand-in StrongARM switches its outputs with a tanh of gain 2000/V on a held
   sample, the steepest element of the deck, and is the likely cause. It was not fixed, because the
   transistor slicers were ready. The runs with transistor slicers have no such stall.

Kit flip-flops too slow to simulate
   The kit's extracted flip-flop netlists (with their parasitic networks) put a 1.2 ns clock run of the
   lane at 257 CPU seconds on the default solver. KLU was four times faster, but its operating point
   reported singular matrices and needed gmin stepping, which voids a run. The deserialiser now uses the
   kit's schematic netlists of the same cells with the project's wire load on every net, like every other
   cell of this pre-layout lane. The same run takes 62 s with no warning.

Lane transient too slow for CI
   With the kit flip-flops in all three deserialisers the lane transient at a 1 ps largest step took 25 CPU
   minutes at tt, about 5 CPU seconds a bit. A 2 ps largest step took 14 minutes and moved the eye by 1.2 %
   (113.4 against 112.0 mV) with the same width, errors and energy, so the lane transient runs at 2 ps.

Error threshold depends on the source resistance
   At code 35 the error slicer trips at 138 mV from ideal sources but at 194 mV through the summer's 270 Ohm
   (both with an ideal 28 uA in ``ith``, tt). Kickback through the source resistance, unbalanced by the
   threshold pair, moves the trip point. The lane bench therefore measures the threshold in place, through
   270 Ohm with the real DAC and bias. The threshold pair was later replaced by the error summer (see
   Error path).

Lane bench
----------

Pre-cursors left out of the code pick
   The pre-cursors were sliced backwards from the pulse peak with a stop index that went negative when the
   peak lay less than eight UI into the record, so the slice was empty and every code looked free of
   pre-cursor ISI. The indices are now listed and clipped at zero, and a unit test with a known pre-cursor
   covers it. The pick at tt stayed at code 12.

Error-path check read the wrong bit of each pair
   The check took even bit k at stream position 2k, from before the odd-first pairing was adopted, and
   found no decision to compare. Even bit k sits at position 2k + 1, and the check is now a function with
   tests for swapped polarity and a late nibble.

Error threshold outside the search at ff_cold
   The staircase ran from -20 to 220 mV, and at ff_cold the error slicer trips at 298 mV (code 51), so the
   bench stopped. The staircase now runs to 400 mV in 4 mV steps, at the same CPU time.

Bench header copied onto itself
   Under signoff the header and cell list already lie in the run folder, and copying them there failed.
   The bench copies them only from elsewhere.
