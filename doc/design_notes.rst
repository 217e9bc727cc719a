Design notes
============

Each entry is a failure met during design, with its cause and the fix. Figures come from the schematic
block decks under ``benches/blocks`` at tt unless a corner is named.

Netlisting
----------

R and C values netlisted empty
   The device symbols wrote ``r={`` and ``c={``. xschem read ``@value*rscale`` as one attribute name.
   A space now separates the attribute from the multiplier (``@value *rscale``).

No junction capacitance on any device
   ASAP7's model cards set no junction geometry, and neither the device symbols nor the kit netlists gave
   one, so ``show`` printed cjst and cjdt of 0 on every transistor and every drain node was too fast. The
   device symbols and the kit cell import now write ASEJ, ADEJ, PSEJ and PDEJ from nfin (see the datasheet,
   Operating conditions), and ``tests/test_junctions.py`` checks that every device kind of the netlists has
   both junctions and that they grow with nfin. A 4-fin nmos_lvt at tt went from 0 to 0.14 fF on its source.
   The ctle deck at ss_hot then gave code 0 a boost of 1.04 dB, past its 1 dB row.

Netlist lines cut by xschem
   With the junction fields the device lines grew past xschem's line length, which folds them onto
   continuation lines, and the wire-load pass rejected them. It now joins continuation lines first.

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

Transient steps failing on iref
   In the lane held with its clocks low, a 50 ps transient step failed at ss_hot with the message
   "timestep too small" on node ``iref``, the master gate, whose capacitance is only its wire and two gates.
   20 fF on ``iref`` cleared a single run but not every code of the ctle deck. The failures came when the
   held latches resolved from their balance point, so the decks now start the transient with the latches
   decided, and the 20 fF stays as a filter on the master gate.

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

Boost range lost to the real load
   Fed from the term and loaded by the lane's own summers, slicers and routes, the 600 Ohm loads put the
   output pole near 6 GHz, and the ctle deck read 0.79 dB and 6.55 dB at ss_hot. A sizing run with a third
   summer on the outputs put the top code at 6.0 dB. The loads are now 225 Ohm at 600 uA a side, which cuts
   the output time constant by 2.7 times, and the pair is 120 fins, so g_m R_D stays at 1.7 at ss_hot.

Code 0 above 1 dB with the stronger pair
   With g_m near 6.4 mS at ss_hot, switches sized at 0.2 of their segment left x near 0.5 at code 0, and
   code 0 read 1.5 dB in a sizing run with three summer loads. Four equal switches of 300 fins (about 35 Ohm each) halve the sum of on-resistance
   for the same fins. Each segment is trimmed so that it still adds a binary step with its switch across
   (74, 127, 230 and 432 Ohm). Code 0 now reads 0.20 dB at ss_hot and 0.11 dB at ss_cold.

First step too large at ss
   Realized boost rises as the logarithm of 1 + x, so the first step is the largest. With an 80 Ohm LSB it
   was 1.4 dB at ss_hot and 1.5 dB at ss_cold in a sizing run with three summer loads. A 50 Ohm LSB gives
   0.90 and 1.03 dB in the ctle deck, with the top code at 7.9 and 8.4 dB.

Compression printed as -1 dB
   The ctle deck seeded its worst compression with -1 dB, so a set of codes that all expand printed -1
   and met the row by being negative. The worst is now seeded by the first code of at least 4 dB, and the
   deck prints the size of the gain change, so an expansion counts against the row as well. Driven with
   10 mVppd the ctle block deck prints 0.0004 dB at ss_hot, and driven with 1.2 Vppd it prints 3.0 dB, so
   the figure can fail.

Top boost under 8 dB at ss_hot (stretch)
   With each segment's RC at 13.3 ps (zero near 12 GHz) the top code gave 7.73 dB at ss_hot and 8.20 dB
   at ss_cold against the 8 dB stretch row. The ctle deck at ss_hot (``signoff sim``, schematic) gave
   7.88 dB with the four segment capacitors 1.2 times larger, 8.96 dB with resistors and capacitors both
   1.2 times larger (largest step 1.29 dB against 1.5), and 8.09 dB with the capacitors 1.5 times larger
   (RC 20 ps, zero near 8 GHz). The last keeps the resistors, and so the DC gain and headroom of every
   code: 0.14 / 8.09 dB at ss_hot and 0.04 / 8.60 dB at ss_cold for codes 0 and 15, largest step 1.23 dB,
   compression 0.56 dB at most (ctle deck at all five corners, schematic). The lane bench at ss_hot then
   trained CTLE code 15 and put the error threshold where only 3 of the even bits checked were expected
   ones outside the band about it, against the 8 that the error-path check needs, so the bench stopped
   without figures. The capacitors were put back. The sign-off run at commit 13801a7, without the
   change, stopped the same way at ss_hot (6 expected ones, CTLE code 14), so the stop was not the
   change's; its effect on the lane's rows is not known, and the stretch row stays open at 7.73 dB (one
   recorded attempt, as the issue on doubled loads asks).

Error-path check stopping the lane bench
   In the sign-off run at commit 13801a7 the logic trained CTLE code 14, tap 8 and threshold 38 at ss_hot
   (12, 10 and 39 before the solver settings changed), and the error-path check then held 6 expected ones
   against the 8 it needs. It raised, so the lane bench printed nothing at ss_hot and the eye, energy and
   model rows there went unmeasured with it. A check that cannot judge now leaves ``errors`` unprinted
   (``tekpeak.lane.ErrorPathUnchecked``, ``total_errors``), which fails the PRBS rows at that corner, and
   the bench goes on to print its other figures.

Routes
------

Boost lost to route resistance
   The routes of the lane top were capacitors alone. As RC sections with the asap7 platform's per-layer
   resistance (datasheet, Floorplan sketch) the CTLE's 35 um output route at minimum width on M6 took the
   top boost at ss_hot from 7.73 to 6.78 dB and code 0 from +0.05 to -0.90 dB. The route is now a 29 um
   trunk at two minimum widths with a 2 um spur to each summer, and the CTLE's input route is drawn at four
   widths, which gives 7.17 dB at ss_hot and 7.59 dB at ss_cold (ctle deck at commit 1a44519). The boost is
   now read at the even summer's pins, so the route sits inside the figure.

Model eye high once the routes had resistance
   With the RC routes the characterisation still read the CTLE at its own output, so the route to the
   summers fell into the model summer's one-pole fit, which cannot hold it. The model's eye at tt rose to
   15.9 % above the transistors' (lane bench, codes 14, 11, 38). The characterisation now reads the CTLE
   at the even summer's pins, so the fitted response of each code holds the route, and the error at tt
   fell to 9.7 % (lane bench at commit 1bab4a1, codes 14, 10, 38).

Flip-flop in the lane without deserialisers
   The lane without deserialisers kept no load of theirs on its clocks. The first cut of their input stage
   (``deser4_front``) held the clock inverters and the first flip-flop, whose bistable nodes stopped the
   operating point of the ctle deck with its clocks held low. It now holds the clock inverters and the
   wire load of the data pin alone.

Inverters on undriven clock nets
   The wake run uses the lane without its clock buffer, whose clock nets are left undriven. With the
   deserialisers' clock inverters on them its transient stopped at 244 ps (time step too small) at tt.
   The unclocked lane now drops the deserialisers whole, as it did before.

Summer and tap DAC
------------------

DAC step too large and sagging at low compliance
   Single unit devices in subthreshold with DIBL gave a 1.03 uA step and -10 % at 0.2 V. Units and their
   diode are now stacked two high behind a 31:2 pmos ratio, which gives 0.798 uA and -5 %.

h1 of 84 mV at code 63
   With a 16-fin tap pair the tap source fell to 0.185 V and the tap tail left saturation. A 32-fin tap
   pair, larger pmos mirrors (itap at 0.38 V) and a ratio of 8.2 give 99 mV.

Summer tail current set by the ctle output
   At ss_hot the summer tail sat at 0.107 V and carried 1.0 mA against 1.6 mA at its bias density. The
   ctle's 600 Ohm loads dropped 0.22 V, and the 64-fin pair needed 0.39 V of vgs, so the tail had no
   headroom left and the ctle's output common mode set the summer's current. The ctle drop is now 0.16 V
   at ss, the summer pair is 100 fins at 5 uA/fin (1 mA), and the summer and ctle tails run at 3 uA/fin,
   where vdsat is 0.10 to 0.12 V. The summer tail now keeps 52 mV above vdsat at ss_hot and 61 mV at
   ss_cold, and carries 0.91 to 1.01 of the reference density over the five corners, the shortfall at ss
   being the DIBL between the tail's 0.16 V and the reference diode's 0.31 V.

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

SR latch behind its budget once junctions were added
   With junction capacitance on every device and the latch loaded in place (the opposite summer's tap pair,
   the deser4 input and the 12 um and 8 um routes), q followed the slicer output by 12.3 ps at tt and 17.0 ps
   at ss_hot, against 10 ps in the tap loop budget (deck ``srlatch``). Wider pull-ups alone changed nothing,
   because the hold device keeps q low until qb falls. Direct pull-downs of 24 fins driven by 8 and 4-fin
   inverters, with 16-fin pull-ups, give 10.6 ps at tt and 14.4 ps at ss_hot, and the tap loop at ss_hot
   went from 59.1 to 56.8 ps. The larger gates slow the StrongARM by 0.4 ps at tt.

StrongARM memory at ss_hot
   The error slicer in the lane decided 1 only from +10 mV at its own input at ss_hot, in data where it
   decides 0 most of the time (Lane bench, Error path trips late in data). A StrongARM alone at ss_hot,
   fed three cycles of -150 or +150 mV and then a probe, tripped at +1.7 and -1.7 mV: the 4-fin pmos that
   reset the outputs and the input pair's drains leave part of the last decision at the start of the
   next. With 8 fins on the drains alone the memory is 0.53 mV, with 8 on the outputs alone -0.29 mV,
   and with 8 on both 0.06 mV. That change, with the clock buffer's output stages at 18 and 14 fins and
   the ckn dummy's pmos at 35 fins for the extra clock load (skew -0.09 to -0.32 ps, duty 50.11 to
   50.24 % in the clkbuf deck), was run in the lane at tt, ss_hot and ss_cold. The ramps' hysteresis fell
   to about 0.05 mV and the error-path disagreements at ss_hot from 5 to 1, but ss_cold kept 4 and tt went
   from 0 to 1 (a decision 2.0 mV below the threshold, outside the band that had lost the hysteresis).
   With that change the error decisions scatter about the curve by 2 to 4 mV at tt and ss_cold, more
   than the band allows, so it was not kept. This is the third recorded attempt on the error-path row.

StrongARM memory on the lane's clock
   Once the routes became RC sections, the clock buffer gave 60 ps rising and 51 ps falling edges (10 to
   90 %) at the slicer pins at ss_hot, and the 4-fin reset devices left 100 to 216 mV between the
   StrongARM's outputs and 165 to 207 mV between dn and dp at the next rising edge. On the ``history``
   bench, which clocks the data and error slicers through clkbuf with the lane's loads and routes, the data
   slicer tripped at -17.7 mV after a +150 mV decision and at +17.1 mV after a -150 mV one, the error slicer
   at -18.2 and +25.0 mV, and 10 of 20 decisions of a +-5 mV alternating input were wrong (levels read
   where the clock pin left 10 % of vdd). The clock's low phase was too short for 4-fin devices to reset
   outputs that carry the SR latch. The StrongARM now has 8-fin pmos resets on the outputs and on dn and dp, and 8-fin pmos
   equalisers across the outputs and across dn and dp, and the clock buffer gives edges of at most 18.8 ps
   at ss_hot (Deserialiser and clock buffers, Slicer clock edges of 60 ps at ss_hot). The memory is now at
   most 0.14 mV at every corner and no alternating decision is wrong. With 4-fin equalisers it was
   0.16 mV at ss_hot, and with 12-fin resets and 6 and 8-fin equalisers 0.21 mV. The larger output node
   costs 2 ps of regeneration at tt in the ``strongarm`` deck (25.5 against 23.5 ps) and 14 uW.

Error summer settling read as slicer memory
   The ``history`` bench first read each level where the slicer's clock pin left 10 % of vdd, before any
   kick. The error slicer then kept 1.3 mV at ss_hot with 8 or 12-fin resets, while the data slicer kept
   under 0.15 mV. Reading the same runs 10 ps earlier doubled it, and reading 10 ps after the pin's
   vdd/2 crossing left 0.03 mV: the error summer's output still moves after a 150 mV step while the slicer
   samples, which is the summer's settling and not the slicer's memory. Levels are now read where the
   clock pin passes 90 % of vdd, close to the aperture. With the old 60 ps edges that instant falls after
   the decision's own kick, so the old design reads 142 mV there (datasheet, Slicers and error path,
   StrongARM memory on the lane's clock).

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
   The slicer bench's transient stopped with a time step too small at node ``iref`` at 8 ps. It ran at
   4 ps, which took no longer, and now runs at 3 ps (Slicer offsets against the integration step).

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

Slicer benches on the lane's clock
   The slicer bench, the kickback deck and the threshold staircase clocked their StrongARMs from a 15 ps
   bench edge through 100 Ohm, and the slicer bench fed its summers through 600 Ohm from behavioural
   sources. All three now run in the lane without deserialisers (``lane_static``, or for the kickback deck
   the same lane less its error path), on the clock buffer and the lane's RC routes, with the pads driven
   through 50 Ohm, and every probe follows a decision of each sign (``tekpeak.priors``). On the clock
   buffer the StrongARM keeps 14 to 20 mV of a decision of 100 mV or more at ss_hot and about 1.5 to 2 mV
   at tt, against the 2.3 to 2.7 mV hysteresis that the staircase read at ss_hot.

Control block read "1 -1" as one number
   ngspice's ``compose name values 1 -1`` parses the values as an expression, so a list of prior signs
   came back one element short with -2 in it, and every vector named ``sign`` read as the built-in
   function. Vectors are now set element by element, and the signs are called ``psign``.

Searches on the pad level lost the wandering summer
   A bisection of the pad level closed its bracket on pad levels while the summer wandered underneath
   (Probe levels wandered through the coupling capacitors): at tt, code 16, the threshold search after a
   1 took a 1 at 41.9 mV early in the run, then probed 0.24 mV of pad level below it and read 40.2 mV,
   decided 0, and stopped with the two 1.6 mV apart. The searches now bisect the level read at the pins,
   aim each probe's pad level from the last probe's level and pad level over the gain, and stop when the
   highest level decided 0 and the lowest decided 1 are close enough.

Pulse masks doubled the time points
   The slot masks that select each pad level were pulse sources, whose four corners a slot each are
   breakpoints. A 2.5 ns run of the lane without deserialisers at ss_hot took 1,607 points and 20.3 CPU
   seconds with them and 819 points and 11.2 seconds with the same masks as behavioural sources of time
   with tanh edges, which the priors engine and the kickback deck now use.

Odd latch followed the even decision through its tap
   With the odd slots at the level of the probes, the odd slicer decided on a summer that the even latch's
   tap moved by about 50 mV at tap code 32, so it repeated the last even decision and the even summer's
   tap changed between probes of one search. In the slicer bench the odd slots now sit at a pad level of
   0.2 V, and in the threshold searches 20 mV above the probes at the summer output, where the odd slicer
   decides 1 after either even decision.

Seed centres from the operating point went the wrong way
   The slicer bench first moved each seed's brackets by the seed's departure from the nominal levels at
   the operating point. There both StrongARM outputs sit low and the tap is balanced, unlike any instant of
   the run, and at ss_hot seed 1's error brackets moved 5 mV of pad level one way while its trips moved
   5.6 mV the other. Runs then took 32 to 40 pairs instead of about 12. The brackets now move by the
   seed's departure from the nominal levels at its own warm-up probe.

Probe levels wandered through the coupling capacitors
   At ss_hot the highest level decided 0 and the lowest decided 1 of a search lay 2.6 mV apart at the
   pins after a bracket of 1.8 mV of pad level, and at ff_hot two seeds decided a pad level 0 above one
   decided 1 by more than a bracket. The slots' mean sits near 0.12 V (two odd slots at 0.2 V in four), and
   the term's coupling capacitors charge towards it, so the levels at the summer wandered by about 3.5 mV
   in the 5 ns of a seed at ff_hot, where the coupling corner is highest, and a trip read off a line fitted
   against the pad level carried the wander. Starting the pads at the slots' mean was tried: the coupled
   levels then sit below the drawn ones by that mean, the odd slots fell within the tap's reach, and at tt
   the even summer's tap flipped with the prior's sign (the probes after a 1 and after a 0 lay 112 mV
   apart at one pad level). A trip is now the midpoint of the levels read at the pins, which carry the
   wander with them, and an overlap of up to 1 mV (0.5 mV in the threshold searches) is taken as the
   trip's spread.

Secant step on the prior overshot past zero
   At tt, code 16, the first servo step from the saturated prior (-0.6 V of pad level, -336 mV at the error
   slicer pins) to a linear guess (-0.34 V, -276 mV) gave a secant slope that put the next prior at +0.02 V,
   clamped to 0, and the error slicer decided that prior 1. The summer compresses towards its rail, so the
   pad level is now scaled by the ratio of the size to what the prior reached, which approaches the size
   from beyond it in four steps, and the warm-up has ten pairs.

Threshold at mid-scale read across two latch states
   The slicer bench took a seed's threshold at code 32 from two operating points at one input, at codes
   0 and 32, with the clocks held. At ff_hot the 43rd run read 39.4 mV at code 0 against about 80 mV in
   every other run, a threshold of 37.6 mV, and the error slicer's sigma at mid-scale came out at 6.5 mV:
   the SR latches hold no set state at an operating point, and the two solutions of that seed put the tap
   on the error summer in different states. The two operating points now run in their own session with the
   tap DAC at code 0, where the latch state moves nothing.

Operating point of one seed failed dynamic gmin stepping
   At ss_hot the 41st seed's transient started from an operating point that dynamic and true gmin stepping
   failed to reach (singular matrix at the odd summer's output) and source stepping then found, which the
   bench's log check counts as a failed run. Every operating point of the slicer bench now starts from the
   nominal one's node voltages, printed by the calibration run, and that seed converges.

Slicer bench over its CPU budget
   On the lane without deserialisers a ckp period costs about a CPU second at tt, against about 0.3 s on
   the old bench's cut-down circuit, and every probe needs a prior before it. With four searches a seed
   and a search closing to 3.1 mV at the pins the bench takes about 22 to 24 CPU minutes a corner, above
   the 20 minutes aimed at; gear integration saved 15 % and masks without breakpoints half the time
   points. A search closed to 2 mV costs about 30 % more.

Kickback deck's operating point at ss_hot
   In the sign-off run of the clean clone at commit 16792a8 the kickback deck at ss_hot printed its shift at
   code 0, and then the operating point of its two lane copies at code 32, solved afresh after the reset,
   failed dynamic gmin, true gmin and source stepping, so the row had no figure there. By hand the same
   operating point failed from a cold start and also right after code 0's without a reset. A 1 Tohm shunt
   on every node let code 32 solve, but then code 0 needed source stepping and code 63 failed, so it was
   not kept. The deck now runs the three codes in one transient, sets each code while the run is stopped and
   starts its searches 13 ckp periods later, so it solves one operating point, at code 0.

Shorter kickback deck moved its figure
   A shorter version of the kickback deck, tried for the sign-off cost, took 13 % less CPU but moved the
   shift from 0.113 to 0.081 mV at tt and from 0.020 to 0.037 mV at ss_hot (``signoff sim`` kickback on an
   Intel Xeon @ 2.00GHz with 8 cores, schematic, on a branch that was not kept), far more than the deck resolves. The deck was kept as it
   is.

Tap weight read as offset
   The sign-off run of the clean clone at commit 16792a8 (schematic) read the data and error slicers'
   offset sigma at 3.24 and 3.28 mV at tt, 3.61 and 3.67 mV at ss_hot and 4.04 and 4.63 mV at ss_cold,
   over the 4 mV rows there, and the two slicers' offsets over the seeds correlated by 0.27, 0.41 and
   0.69. The bench holds the odd latch at 1 at every probe, so the tap DAC's current sets one fixed tap
   on both summers, and a seed's tap DAC mismatch moved both trips together. A least-squares fit of each
   seed's offsets on the draws of the tap DAC's reference device and its two unit devices (``nlsb``,
   ``nunit_a``, ``nunit_b``) leaves 2.71 and 2.46 mV at tt, 2.78 and 2.61 mV at ss_hot and 2.57 and
   2.70 mV at ss_cold; at ss_cold the reference device's draw alone correlates with the two offsets by
   0.61 and 0.63 (the fit reads the search logs of that run; no run was made with those devices alone).
   A tap current error moves the trip by the same amount with the sign of the odd decision: it is the
   tap's weight, which the training adapts with the tap code, not an offset. The tap DAC then stayed
   nominal. The slicer block bench draws it again, from a stream of its own, and with the tap static a tap
   DAC error moves the summer outputs and not the trip at a slicer's pins. The tap pairs, tails and mirrors inside the even and error summers keep their
   draws, so the figures still carry the part of the tap weight that those devices set.

The notes on the slicer block below come from runs of the block bench while it was built, on the code of
commits after add14c6 up to 8d1028b or on uncommitted steps between them (schematic, AMD EPYC with 8 cores);
those run folders are not kept.

Slot mask in a DC sweep
   The slicer block's input level is two held sources that take turns each ckp period, selected by a
   mask of ``time``. In a DC sweep ngspice hands the swept value to ``time``, so every other point of the
   calibration sweep read the other source, and the data pins crossed zero 54 times. The sweeps now hold
   both slot sources at one level and sweep a third source that is added to them and stays at 0 in the
   transients.

Threshold decoder outputs held in the slicer block
   The decoder's 48 devices sit at one code in the transients and cost about a fifth of their CPU time, so
   its outputs are held at the levels of the decoder's own operating point at code 0. With behavioural
   sources for those levels the nominal run took six CPU minutes for 11 probes, against three seconds,
   and with controlled sources inside the block, or plain sources at the deck's top level, the transient
   stopped at its first step (time step too small at 1e-17 s on ``xlane.sep`` or ``xlane.vb_sum_b``); the
   cause was not found. Plain voltage sources inside the block run. The calibration keeps the decoder
   itself, and the mid-scale referral, a DC sweep, steps the held levels with controlled sources.

Slicer block at an 8 ps step
   At an 8 ps step with gear integration the nominal run's data pins drifted by 1 to 6 mV a ckp period
   while the source level barely moved. Trapezoidal integration at 8 ps read the nominal trips of gear at
   4 ps within 0.03 mV and three seeds within one fine step, at about 25 % less CPU, but at tt some seeds
   stopped with a time step too small on ``iref``. The bench stayed at 4 ps with gear integration until
   its offsets were compared with converged runs (Slicer offsets against the integration step).

Slicer offsets against the integration step
   The StrongARM regenerates with a time constant close to the bench's step, so a longer step reads every
   offset high, in proportion to the offset. The nominal run and seeds 38 and 42 (the largest data and
   error offsets at tt and ff_hot), with seeds 15 and 20, were searched at each step on staircases of
   0.125 and 0.03125 mV fine steps at the pins, with the calibration and placing at that step. Gear and
   trapezoidal integration at 1 ps agree within 0.07 mV at tt, ff_hot and ff_cold, and trapezoidal at
   0.5 ps lies within 0.03 mV of their mean at ff_cold. A reltol of 1e-4 moved the gear 1 ps offsets by
   at most 0.04 mV at tt. Against the mean of the 1 ps runs, on the 0.03125 mV staircase, the seeds'
   offsets read (slope over the eight seed offsets, and the largest single difference):

   .. list-table::
      :header-rows: 1

      * - step
        - tt
        - ff_hot
        - ff_cold
        - largest difference, mV
      * - gear, 4 ps
        - 1.040
        - 1.082
        - 1.101
        - 0.84
      * - trapezoidal, 3 ps
        - 1.007
        - 1.015
        - 1.018
        - 0.15
      * - trapezoidal, 2.5 ps
        - 1.004
        - 1.010
        - 1.014
        - 0.09
      * - trapezoidal, 2 ps
        - 1.003
        - 1.003
        - 1.008
        - 0.09

   On the 0.125 mV staircase trapezoidal at 4 ps and gear at 3 ps read seed 38 0.38 mV high at ff_hot,
   over the bench's resolution of 0.25 mV. The bench now runs trapezoidal at 3 ps, the cheapest step
   within that resolution at every corner tried, and no seed stopped on its time step at any of the five
   corners. It still reads offsets 0.6 % high at tt and up to 1.8 % at ff_hot and ff_cold. Against gear at
   4 ps its ``error_sigma_mv`` reads 3.48 instead of 3.67 mV at ff_hot and 3.33 instead of 3.55 mV at
   ff_cold. Side by side on two cores the whole bench took 347.8 against 275.7 CPU s at tt and 337.1
   against 309.7 at ff_hot. Runs: working tree of commit 5188d86 with the step changed, schematic, AMD EPYC
   with 8 cores, one thread a core, shared with other runs; the comparison runs used a driver that set
   the bench's step and staircase constants and are not kept.

Decisions still resolving at the steering read
   The staircase reads both latches after the ckp crossing to pick the next level, at first 108 ps after
   it. At ss_hot and ss_cold a decision next to its trip was still between 0.2 and 0.8 of vdd there. The
   first version refused it and restarted the search, which came back to the same levels and met the
   same unresolved decision until its 60 probes were spent (two seeds at ss_hot, one at ss_cold). Reading
   at 120 ps and recording each decision from the latches just before the next crossing left two seeds
   at ss_hot whose flip was unresolved even there, which the search had counted. The steering now counts
   a flip only when both its decisions were resolved at its own read, the record takes the decisions from
   before the next crossing, where they are checked again, and a search that restarts moves its levels by
   0.3 of a fine step.

Repeated level read as a turn against the ramp
   The error slicer's search starts with a probe at the data search's last level. At ss_hot the data
   slicer then decided 0 where it had just decided 1, with its pins 0.01 to 0.06 mV higher, in three
   seeds: its trip after a 1 sat a little above its trip after a 0, and the repeated level lay between
   them. The reading refused these as turns against the ramp. A flip now needs a step of 0.25 to 0.8 mV
   at the slicer's pins, and a turn the other way over such a step, which a memory larger than the step
   would also give, is no flip rather than an error. A record with the decisions inverted still has no
   flip and stops the bench.

Large steps left the summer settling at ss
   The error slicer's search first began with a step to its nominal trip, up to 8 mV at the source. At
   ss_cold the error pins were still rising a period later, so the next probe read 0.6 mV higher while the
   source had stepped down and the decision fell to 0, which the reading refuses as a flip against the
   ramp. The error slicer's search now begins where the data slicer's ends, and moves by coarse steps.

Referral sweep through the decoder between codes
   The mid-scale referral first swept the threshold code's top bit from code 0 to 32 through the decoder in
   two DC steps. At ss_hot one seed's second step failed to converge, and its referral line repeated the
   last seed's values; the bench stopped on the failure in the log. In eight steps the same seed failed at
   the step halfway, with the decoder's gates at half the supply. The referral now holds the decoder's
   outputs and sweeps them from their levels at code 0 to those at code 32, read from the decoder's own
   operating points, and each seed's line carries the length of its sweep, which must hold every point.
   The 51 sweeps took 5 CPU s at ss_hot, against about 60 s through the decoder.

Slicer block bench over its CPU aim
   The block bench was meant to take under a third of the earlier slicer bench's CPU time, which searched
   each seed on the whole lane without deserialisers. On one AMD EPYC with 8 cores, shared with other runs,
   it took 321 CPU s at tt and 373 at ss_hot against 471 and 571 for the earlier bench, about two thirds
   (``signoff sim`` of commits 8d1028b and 8b7decc). Cutting the circuit saves little: a 12-period transient at rest took
   4.35 CPU s on ``lane_static``, 4.1 s on the block and 3.7 s with the odd summer and tap DAC left out
   too. The staircases take 15 to 18 probes a run at about 0.4 CPU s a probe, the run's own operating
   point included. Holding the decoder's outputs saved about a fifth of the transients and most of the
   referral, and an 8 ps step, which would save a third, failed (above). Leaving out the odd summer and
   tap DAC, which load the CTLE route and the even latch, was not tried in a full run.

Staircase tests passed timing and source slips
   The unit tests read recorded staircase logs and checked the generated deck as text, so eight slips in
   the staircase passed all 37 of them: reading 5 ps after the clock crossing, a transition at 0.98 of a
   period, the two level sources' alternation swapped, the source impedance's factor of 2 dropped, the
   data and error columns swapped, a steering window four times wider, a wrong direction sign and steering
   from the wrong latch. ``tests/test_staircase.py`` now runs the generated staircase and source deck
   through ngspice on a scripted block (``tests/cases/stair_block.spice``) in place of the slicer block. Its
   pins follow the source level with known gains and an offset, each slicer samples at the ckp crossing
   with a known trip and hysteresis and kicks its pins from the crossing on, and every level and trip lies
   on a quarter of a fine step, so the staircase, each decision and each trip are known to 2 uV. The nine
   tests take about 1.8 CPU s (AMD EPYC, 8 cores, one thread a core). Each slip was applied to a copy of
   ``tekpeak/slicer.py`` of commit 768e25e, whose staircase code is the present one, and the tests were
   run on the copy. In the table steps, end, pins, decisions, trips and source stand for the tests
   ``test_steps_towards_each_trip``, ``test_run_ends_once_both_slicers_flipped_both_ways``,
   ``test_pins_read_before_the_crossing``, ``test_decisions_of_the_scripted_slicers``, ``test_known_trips``
   and ``test_known_ctle_output``.

   .. list-table::
      :header-rows: 1

      * - slip in the copy
        - new tests that failed
      * - read 5 ps after the crossing
        - steps, end, pins, decisions, trips
      * - transition at 0.98 of a period
        - steps, end, pins, decisions, trips
      * - level sources' alternation swapped (in the steering, or in the level source)
        - steps, end, pins, decisions, trips
      * - source impedance's factor of 2 dropped in the source deck
        - source
      * - source resistance doubled in the staircase, or the level split's factor of 2 dropped
        - steps, end, pins, trips
      * - data and error columns swapped (probe record, final record or reader)
        - decisions and trips, and steps and pins for the probe record and reader
      * - steering window four times wider (in the steering lines, or ``FINEST`` itself)
        - steps, end, trips
      * - direction sign reversed
        - steps, end, decisions, trips
      * - data search steered from the error latch, error search from the data latch, or the steering
          read taken from the other latch
        - steps, end, trips, and decisions for the first and last

   The unmodified code passes all 46 tests. Every decision of the scripted block is resolved, so the
   restart after an unresolved decision is still covered only by the recorded logs.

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

ckn ahead of ckp with the lane's clock loads
   The buffers were sized on gate stand-ins of 44 and 22 fins with 10 fF on each output. In the lane, ckp
   drives two StrongARM and two deser4 clock pins (76 fins) and 8 fF of route, and ckn one of each (38 fins)
   and 6 fF. With those cells on the outputs, ckn led ckp by 2.7 ps at tt and 3.9 ps at ss_hot (deck
   ``clkbuf``), against 2 ps allowed. Shrinking the ckn output stage to 10 and 8 fins left 1.4 ps at ss_hot
   and moved the ckn duty cycle to 50.3 %, because the smaller stage also unloads the stage before it. Both
   output stages are now the same, and a dummy on ckn carries the gates that ckn lacks (19 pmos and 19 nmos
   fins) and 2 fF for the shorter route. The skew is now within 0.4 ps at every corner.

Slicer clock edges of 60 ps at ss_hot
   The output stages of 14 and 12 fins were sized when the routes were capacitors of 8 and 6 fF. With the
   trunks as 30 um of M7 and the spurs as 5 um of M5, the slicer pins rose in 60 ps and fell in 51 ps at
   ss_hot, with 48.6 % duty, and most of it was the buffer, whose own outputs rose in 59.7 ps. The
   StrongARM's reset then grew its clock pin from 16 nmos and 16 pmos fins to 16 and 48. The chain now
   tapers 12/10, 30/24 and 72/58 fins (pmos and nmos) with 12-fin couplers, which gives 18.8 and 17.4 ps
   at the slicer pins at ss_hot and 12.4 ps at tt, duty within 0.3 % of 50 % and 307 uW at tt (clkbuf
   deck). The route adds about 1.5 ps to each edge.

ckn dummy at the near end of an RC trunk
   The ckn dummy (19 pmos and 19 nmos fins and 2 fF) sat inside clkbuf, at the near end of the trunk,
   while ckp's second slicer and deserialiser hang at the far end, behind the trunk's resistance, about
   22 fF more at the far end of ckp (design review W3). The dummy is now in the lane top: a StrongARM that
   decides 1 every cycle and a deserialiser's first two clock inverters on their own 5 um spur at the far
   end of ckn, so both trunks end in two equal spurs. The skew at the slicer pins is within 0.1 ps at every
   corner (clkbuf deck).

Singular first iteration with a shorted dummy
   The first ckn dummy had the drain, source and body of each device on its own rail. At ff_cold the deser4
   deck's operating point began with a singular matrix at the dummy nmos, which the block target treats as a
   failed run. The dummy is now an inverter whose output carries only its wire load, so its drains also
   swing like those of the clock pins it stands for.

Deserialiser figures from the extracted flip-flops
   The deser4 deck fed its latches from a clocked nand pair standing in for the StrongARMs, and its figures
   were taken with the kit's extracted flip-flop netlists. The deck now drives each path from a summer
   through a StrongARM and an SR latch, loads every output with a capture flop of the logic and runs with the
   schematic kit netlists and junctions. The datasheet's deser4 figures come from that deck.

Own-latch deserialiser not kept
   Ten kit flip-flops in each deserialiser take about 57 % of the lane transient's CPU. A 1:4 deserialiser of
   the lane's own transistor latches, clocked from the buffered 6 GHz clock, passed the deser4 deck's setup,
   hold and clock-to-q checks at tt, ss_hot and ff_cold (ss_cold and ff_hot were not run) and cut a 5 ns lane
   transient at tt from 2.56 to 1.83 CPU s a UI (schematic, Intel Xeon @ 2.00GHz, 8 cores, on a branch that
   was not kept). It moved lane figures that
   the README prints, the summer eye at ss_hot from 127.9 to 128.9 mV among them, so it was not kept and the
   kit flip-flops stay.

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

Lane transient cost
   CI took about 47 minutes against its 30-minute aim, with the lane transient at 2.9 to 3.2 CPU seconds a
   UI. A 5 ns run of the ss_cold lane deck showed where the time goes: 3021 time points, every one of them
   set by the 2 ps largest step, with 3.4 Newton iterations a point at about 16 ms each (about 1500
   BSIM-CMG devices, two thirds of them in the deserialisers). Measured on that run (CPU seconds,
   difference on the summer outputs after 1.5 ns against a 1 ps run, which decides the same bits):

   - default solver, 2 ps: 200 s, 0.26 mV rms;
   - KLU, 2 ps: 177 s, the same waveforms;
   - KLU with a Newton tolerance (reltol) of 0.5 %, 2 ps: 137 s, within 0.06 mV of the default run;
   - KLU, 3 ps: 123 s, 0.65 mV rms; 5 ps: 127 s on the default solver, 1.8 mV rms;
   - trtol 14 or Gear integration: no gain, or a larger error.

   The lane transient and the characterisation's transients (tap timing, aperture and the threshold
   staircases) now run with KLU and reltol 0.5 % at their former steps. The wake run does not: under them
   its step collapsed at the idle edge at ff_cold (timestep too small on node ``iref``), as it once did at
   a longer largest step (Wake run too short for a slow bias line). The characterisation at tt gave
   the same figures to 0.001 mV and 0.001 ps (threshold offset 0.309 against 0.308 mV) in 321 instead of
   352 CPU seconds. The earlier slicer bench on the lane's top failed its operating points under KLU ("op
   simulation(s) aborted"), and a reltol of 0.5 % alone gave it no gain (461 against 413 CPU s at tt,
   figures within 0.02 mV), so it kept the default settings. The slicer block bench runs with KLU and a
   reltol of 0.5 %, and a reltol of 1e-4 moved its 1 ps offsets by at most 0.04 mV. The first run that went wrong in the other direction is kept in mind:
   KLU on the kit's extracted flip-flops needed gmin stepping (Kit flip-flops too slow to simulate); with
   the schematic flip-flops the default solver steps there too, and both complete.

Solver-chosen step in the lane transient
   A 5 ns run of the tt lane deck of commit 8b7decc (codes 13, 12, 39) at a fixed 2 ps step takes 2983 time
   points and 10,160 Newton iterations, and its summer outputs lie 0.23 mV rms from a 1 ps run after 1.5 ns.
   With the largest step raised to 10 ps the solver chose about 5 ps and cut the iterations to 5,188, but
   the summer outputs moved 4.3 mV rms and the clock pin edges 3.2 ps. Gear integration (order 2) took
   10,337 iterations at 2 ps with 0.90 mV rms, and 7,880 at a 3 ps bound with 1.8 mV rms. The truncation
   tolerance scales with the Newton tolerance of 0.5 %, five times the default, so a free step grows
   wherever the circuit allows. Tightening it (trtol 1 with a 10 ps bound), and gear with a 10 ps bound,
   stopped the run with a time step too small on ``iref`` at 0.59 and 0.35 ns. The lane, companion and trip
   runs therefore stay trapezoidal at a fixed 2 ps. A Newton tolerance of 1 % saved 3 % of the iterations
   and 2 % with an abstol of 1 nA saved 12 %, moving the summer outputs by up to 0.07 and 0.24 mV, which is
   more than the error-path figures resolve, so neither is used. The CPU seconds of one and the same deck
   moved by up to 40 % with the machine's load, so the iterations decide.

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

Characterisation store keyed on the bench's name
   In the clean-clone run of commit 9f4d74c the lane and model benches stored ten characterisations, two a
   corner, and each bench ran its own. Signoff heads each bench's cell list with a comment that names the
   bench, and the store's key took in every line. The key now leaves out comment lines, and a unit test
   gives two cell lists that differ only in that line. In the run of commit cca6b79 every model bench read
   the lane bench's result.

Characterisation handed to a bench on another channel
   The store of commit cca6b79 lay two folders above each run folder and was keyed on the corner header,
   the cells, the routed tops and the bench sources, but not on the channel, the transmitter, .spiceinit,
   the OSDI models or the simulator. Model benches of four modified channels, started side by side with run
   folders under one parent, shared one stored result, and two of them trained on a characterisation made
   on another channel, while each of them run alone stopped in its own characterisation. The model bench
   also printed figures that the lane bench had measured. The store and its tests are removed, and every
   bench characterises at its own corner in its own run folder and prints its own ``char_cpu_s``.

Error-path check passed a stuck error path
   Where the threshold lay above every 1 (ff_hot and ff_cold), every checked decision was expected 0, so a
   stuck-at-0, swapped or late error path passed alike. The check now refuses to judge unless it holds at
   least eight expected ones and eight expected zeros, and a unit test feeds it levels that all lie below
   the threshold.

Bench measurements without tests
   The odd-first pairing, the even-bit position in the words, the slower of the two tap edges, the larger of
   the two eye-centre offsets and the scale of the coupling offset, clock delay, latch delay and tap step
   sat inline in the bench, where no test saw them. Each is now a function in ``tekpeak.lanemeasure`` with a
   known-answer test, both orders where it picks a worst, and garbled input. Each was broken once on a copy
   (pairing reversed, even bit k taken at position 2k, fastest edge, smaller offset, and a factor of 2 in
   the rest), and a test failed every time.

Held latches solve to their metastable point
   In the operating point for the tap table the StrongARMs are precharged and the SR latches hold, and the
   solver returned each latch at its metastable point (0.32 V on both outputs), so the tap pair saw no
   decision. A 100 kOhm pull on the output did not move it. Each latch is now set or reset through its own
   input, pulled down by 1 kOhm as a StrongARM decision pulls it. The summers see only the latch outputs.

DC sweep over the DAC codes fell back to gmin stepping at every code
   With the DAC switches jumping between codes, Newton's method found no start from the previous code, and
   a sweep of 64 tap codes took 147 CPU seconds. The code bits now ramp linearly between whole codes and
   the sweep runs in quarter codes, which takes 13 CPU seconds and matches single operating points within
   0.01 %.

Wake transient stalled at the idle edges
   The time step collapsed at node ``iref`` just after idle was set or released (timestep 1e-23 s), with
   or without the channel, with gear integration and with 20 fF on ``iref``. A reltol of 1e-4 clears it.
   The clock buffer, which idle also gates, is left out of the wake run, because its switching at release
   sits on the supply current that measures the tails. The slicer clocks hold their static levels there.

Singular matrix on the clock buffer's dummy load
   The clock buffer's dummy load on ``ckn`` has drain, source and bulk on one supply, and whichever of
   its two devices is off reports a singular matrix on its internal nodes while an operating point is
   sought with the slicer clocks static. ngspice then reaches the operating point by gmin stepping. The
   run check now leaves out a singular matrix that names device-internal nodes alone, or that falls inside
   gmin stepping that completes, and voids the run on any other. A lone operating point runs under source
   stepping, which takes half the time.

CTLE impulse response started before time 0
   An inverse transform of a CTLE code's swept response put 0.4 % of its energy before time 0, because the
   block answers faster than one sample, and the truncated FIR missed the sweep by 3 to 7 % at every
   frequency. The 96 taps are now a least-squares fit to the sweep up to 40 GHz, within 0.7 % below 30 GHz
   and 1.4 % at 40 GHz. The channel passes next to nothing above 40 GHz.

StrongARM response to a narrow pulse remembered the last decision
   The aperture was first read from the StrongARM's differential output at a fixed instant after the
   clock, with a 2 mV, 4 ps pulse swept across the edge. The previous decision left 0.5 mV at the outputs
   at the start of the next evaluation, as large as the pulse's own effect. The aperture is now the instant
   at which a data edge of 120 mV in 25 ps, crossing zero at a swept offset from the clock pin edge, turns
   the decision from the new level to the old one. Rising and falling edges flip together to 0.5 ps at tt,
   and the mean of the two is the sampling instant.

Tap timing pattern stuck the odd path at ss_hot
   The tap deck sent 0011, so every other odd bit followed an even bit of the same value, and the tap at
   code 32 pushed those decisions the wrong way. At ss_hot the odd latch stopped toggling after its first
   decision. The pattern is now 0110 with the even path on the even bits, so the tap helps every odd
   decision at any tap code.

Summer eye read after the clock edge carried the kickback
   Reading the eye at the clock pin edge plus the aperture (11.5 ps at tt) put the transistor summer
   output inside the StrongARM's kickback: it stalls near 65 mV from 2 to 10 ps after the edge while the
   model, which has no kickback, rises to 81 mV, and the model's eye came out 21 % above the transistors'.
   The eye is read at the clock pin edge, as the plan defines it. The error-path checks need the level at
   the sampling instant, so they extrapolate it from the slope over the aperture before the edge.

Model eye 11.6 % above the transistors' at tt
   Over the 70 ps before each ckp edge the transistor even summer output lags the model's by 1.5 to 2.0
   ps and is 2.5 % smaller. The model's summer is a one-pole recursion y[n] = y[n-1] + a (x[n] - y[n-1]),
   whose delay at low frequency is (1 - a) / a samples, 0.28 ps for the measured 91 GHz pole against the
   pole's own 1.75 ps, so the model leads by about 1.5 ps. At the clock edge the signal still rises
   (the eye centre is 13.7 ps later), and the lead shows as height. The parameter file states the
   measured pole, and the fix belongs in the model's summer, where it is open.

Error threshold table provisional
   The table was the DC curve of ``tekpeak.threshold``. Its clocked staircase check disagreed with the
   curve at tt (6 decisions of 0 and 2 of 1 where 3 of each are needed), so the lane bench left the check
   out and the error-path figures rested on the DC curve. At tt the error slicer decided 1 on 18 of the 64
   even 1s, against 35 whose level at the sampling instant lies above the curve's 86.9 mV at code 25,
   which puts its trip a few mV above the curve. The three notes below close it.

Threshold codes beyond the summer's swing
   After the summers were resized to 100 fins, the threshold DAC's full scale (degeneration of 11 kOhm an
   LSB) put codes 60 to 63 past the summer's largest differential output (216 mV at tt): the error summer's
   outputs never crossed, and the characterisation stopped at code 61. The degeneration is now 17.6 kOhm
   an LSB, so code 63 lies at 168 mV at tt (2.67 mV a code), inside the 80 % point of the summer's swing.
   ``python3 -m tekpeak.threshold`` at tt, ss_hot and ss_cold.

Clocked threshold moved with the last decisions at ss_hot
   The staircase alternated levels about the DC point from the centre out. At ss_hot the clocked trips
   sat 2.5 mV below the curve at code 16 and 2.7 and 3.8 mV above it at codes 32 and 48, and the code 32
   check lay 2.15 mV off the line through the other two. The decisions showed why: the first decisions
   near the centre repeated the same value and the trip followed them, by about 2.5 mV either way. The
   staircase now ramps up (decided 0 until it trips) and then down (decided 1 until it trips), and the
   threshold is the mean of the two trips, which random data sees; half their difference is printed as
   the hysteresis. At ss_hot the three clocked thresholds then lie 0.05, 0.44 and 0.60 mV above the DC
   curve and the hysteresis is 2.3 to 2.6 mV; at tt it is under 0.35 mV. The curve takes the offset and
   gain of the line through codes 16 and 48, and code 32 must lie within 1 mV of it.

Model refused a negative threshold at code 0
   The model's parameter check refused any negative threshold, and the clocked offset at code 0 came out
   at -0.26 mV at tt, so the model stopped before training. Code 0 sits at the error slicer's own offset,
   which may lie either side of 0: the check now takes code 0 within 10 mV of 0 and the table rising.

Error path disagreed with the summer level by up to 11 mV
   The first lane run on the trained codes at tt (signoff sim, lane bench) decided the data without error,
   but 2 of 82 checked error decisions disagreed with the even summer's level against the threshold (113.6
   and 112.9 mV decided 0 against 102.8 mV at code 39), and their replay through the logic's word stage
   counted the same 2. A rerun of the lane's first 16 ns with the error summer's outputs saved showed the
   error summer tracking the even one within 1 mV rms, and its StrongARM deciding by its own input. The
   miss lay in the bench's level: it extrapolated the even summer output in a straight line over the
   11.4 ps aperture, and where the output still curves at the clock edge the line overshot by up to 10 mV.
   A quadratic through three samples over the aperture (``tekpeak.lanemeasure.extrapolated_level``)
   splits the error decisions of the whole tt run at 102.6 and 103.5 mV, about the curve's 102.8 mV. The
   band left out about the threshold is now the characterisation's hysteresis plus 1.5 mV instead of a
   fixed 10 mV, which left too few expected ones (4 of 8 needed) once the levels were right.

Error path trips late in data at the slow corners
   The sign-off run on the trained codes decided every data bit right at every corner, but the error-path
   check, with the quadratic level and the hysteresis band, disagreed on 5 of 108 decisions at ss_hot
   (threshold 115.0 mV at code 39, decided 0 up to 127.6 mV and 1 from 121.0 mV), 4 of 115 at ss_cold
   (141.2 mV at code 52, 0 up to 149.4 and 1 from 143.0 mV) and 1 of 120 at ff_cold (84.3 mV at code 37,
   1 from 82.5 mV). A rerun of the first 16 ns at ss_hot with the error summer's outputs saved showed the
   error summer following the even one (x = 0.903 y - 99.6 mV, 2.5 mV rms about the line), and its
   StrongARM deciding 0 up to x = +14.3 mV and 1 only from x = +10.2 mV at its own input. In data the
   error slicer decides 0 on most cycles, and at ss_hot its trip climbs about 10 mV, where the clocked
   ramps, with 12 zeros before the trip, found 2.7 mV of hysteresis. The miss therefore lies in the slicer,
   not in the threshold table or the bench's level. The row stays on the pending list after three
   recorded attempts: a straight-line level with a 10 mV band, the quadratic level with the hysteresis
   band, and wider reset devices in the StrongARM (Slicers and latch, StrongARM memory at ss_hot).

Singular matrix before completed stepping
   With the 8-fin reset devices, the threshold staircase at ff_cold stopped the lane bench on "singular
   matrix: check node iref". The line was the operating point's first Newton attempt, and ngspice then
   ran dynamic gmin stepping to completion. The log check forgave a singular matrix inside completed
   stepping but not the one that starts it. It now forgives that one too, and still fails one that an
   analysis passes without stepping (``tests/test_ngspice.py``).

Wake run too short for a slow bias line
   The wake measurement ran 5.8 ns of idle and 16 ns awake. With the summers' bias decoupling at 50 pF
   instead of 0.5 pF, tried as a planted fault for the idle exit row, the current was still moving at both
   ends, and at a longer largest step the transient stopped at the idle edge (timestep too small at node
   iref). The run now stretches both spans 5 and then 25 times while the current moves at either end, and
   keeps the 20 ps largest step. With that capacitor the current still moved after 25 times (400 ns awake),
   and the fault was not kept (see Planted faults).
   In the first sign-off run with the resized threshold DAC the wake run's operating point failed at
   ss_cold (timestep too small at the initial point, node iref) under the tighter relative tolerance of
   1e-4 that an earlier revision had needed at the idle edge. Without it every corner runs, and the wake
   times at tt, ss_hot, ff_hot and ff_cold equal those of the runs with it to four digits.

Error-path check against a signal the slicer never sees
   The check compared each error decision with the even summer's output y at the sampling instant less the
   threshold curve h(code). The error slicer decides on its own summer's output x, which tracks y - h
   within about 1 mV rms at tt and 2.5 mV rms at ss_hot, while about 26 of the ones lie within 4 mV of h,
   so a correct lane could not pass once the band shrank to the slicer's hysteresis. The check now reads
   x at the error slicer's pins at its own clock pin edge plus the aperture, from a companion run with the
   even data and error StrongARMs held in reset and the even latch on the lane run's replayed decisions
   (datasheet, Error-path check). The tracking of x against y - h is its own figure and row.

Quadratic level reading off by up to 34 mV at ss_hot with the RC routes
   With the routes' resistance the ckp trunk edge at ss_hot rises over about 60 ps and the aperture grew
   to 13.6 ps, and over the aperture before the edge the summer output still climbs steeply and curves. The
   quadratic through three samples there read y at the sampling instant 33.6 mV under to 26.5 mV over its
   kick-free level (16.3 mV rms) at ss_hot and within 4.0 mV (2.6 mV rms) at tt, against the companion
   run's y (first lane runs on the RC routes, schematic, outside sign-off). The eye still uses it for the
   model comparison, and the bench prints its error.

Replayed decisions as PWL sources
   The companion's even latch was first driven by PWL voltage sources, about 7,000 corners each after
   thinning to 0.5 mV. Every corner is a breakpoint, so the run took 54,000 time points against the lane
   run's 17,000 and 2.8 CPU seconds a UI against 2.5 for the whole lane (ss_hot). A B source with pwl() of
   time sets no breakpoints and takes 1.0 to 1.1 CPU seconds a UI; its latch toggles and levels agreed
   with the PWL run's within 0.1 ps and 0.17 mV over 6 ns.

Aperture deck late after the RC routes
   On the netlists with route resistance the aperture deck at ss_hot found no data edge early enough to
   read its delay to the slicer pins, because it plans its edges on the lane's insertion delay to the
   far end of the ckp route, which its lumped clock load reaches about 9 ps sooner. The coarse aperture
   sweep now starts at -24 ps.

Error slicer judged on its own summer at tt and ss_hot
   The first lane bench runs with the companion (``signoff sim``, tt and ss_hot, schematic, commit
   f1eb985) decided every data bit right and put no 1 on a data zero. At tt the error slicer decided 1
   from x = +2.6 mV and 0 up to +4.4 mV above its offset, wider than the 0.40 mV hysteresis of the
   characterisation's ramps on a 15 ps clock, and 3 of 53 decisions disagreed. At ss_hot it decided 0 on
   all 29 ones with x above its offset, up to +13.2 mV, and 19 of 67 disagreed. The band is not widened
   for this. The trip follows the last decisions (StrongARM memory at ss_hot, and the review's V1), and
   the row stays open until the StrongARM and its clock are replaced. The tracking of x against y - h
   reached 3.0 and 3.8 mV (1.13 and 1.29 LSB), which misses the new ``error_tracking`` row. On the ones,
   x follows y with a slope of 0.965 (tt) and 0.963 (ss_hot), reads +0.9 and +1.2 mV at y = h, and
   scatters by 1.0 and 1.4 mV rms about that line. The slope is the error summer's lower gain
   (Tap 4 % lower in the error summer).

Error slicer trips above the isolated StrongARM's offset in the lane
   With the StrongARM that forgets its last decision, the clean-clone CI run of commit 4ef4b89
   (schematic) decided every data bit right and put no 1 on a data zero at all five corners, and the error
   path agreed with its summer at tt, ss_hot, ff_hot and ff_cold, but at ss_cold one of 52 judged error
   decisions disagreed: x = +1.68 mV above the trip that the check takes, decided 0, against a band of
   1.52 mV. The check takes the error slicer's trip at its pins from the aperture deck, an isolated data
   StrongARM on sources at the summer's common mode, which trips within 0.01 mV of zero. A fit over the
   judged ones of that run (a trip offset o and a shift d of the sampling instant against the slope of x
   there) separates the decisions best with o = +1.5 to +1.9 mV and d = 0.25 to 0.5 ps at ss_cold, and
   with o = +1.05 mV at tt and ss_hot: in the lane the error slicer trips above the isolated StrongARM,
   by up to the band at tt and ss_hot and beyond it at ss_cold. The error summer carries the threshold
   DAC's current on one output, so its two outputs may present unequal impedances to the StrongARM's
   common-mode kick, which would give a differential offset that grows with the code (code 48 at ss_cold
   against 36 to 39 at tt and ss_hot); this cause is not measured yet. The staircase's own searches read the error slicer's trip at
   its pins 1 ps before the clock edge, +1.2 to +3.5 mV over the corners and codes 16 to 48, which is not
   the sampling instant and cannot stand in. The aperture deck's offset is the edge slope (4.8 mV/ps) times
   half the gap between its rising and falling flips, each found to the 0.25 ps step, so that trip is known
   only to about 0.6 mV either way, which the band's level margin does not list. Run again by hand at
   ss_cold on the folder of the sign-off run at commit 40365f7, with its slicer's latch outputs loaded
   equally (10 route units each) or swapped (8 and 12), the deck read the same 0.004 mV, so the latch's
   load does not move that trip by a step. The band is not widened; the next attempt measures the error
   slicer's trip in place at its sampling instant without the kick, finer than the aperture deck's step,
   and takes it in the check.

Error slicer trip moved by its own kick
   Slow ramps through the error slicer's trip, in the lane without deserialisers at the trained codes of
   the sign-off run of commit ba09483 (ss_cold and tt, schematic, run by hand on that run's netlists),
   showed where the trip lies. Read in the live run at the sampling instant, which carries the slicer's
   kick, x turned the decision within 0.2 mV of zero, so the StrongARM itself trips where the isolated
   one does. Read in a run with the even data and error StrongARMs held, as the companion reads it, x
   turned the decision at +0.5 to +0.6 mV. The kick's differential part at the error slicer pins is about
   -0.5 mV at the sampling instant, so the kick-free level that the check reads lies that far below the
   input that the slicer decides on. Over the PRBS7 decisions of that run at ss_cold, every trip from
   +0.37 to +1.14 mV separates the decisions outside the band, and the isolated trip did not. The check
   now takes the trip from those ramps at every corner (``tekpeak.errortrip``, datasheet, Error slicer
   trip in place). By hand it read +0.45 to +0.61 mV at the five corners, and in the clean-clone sign-off
   run of commit 69d8450 +0.45 to +0.60 mV, where every judged error decision agrees and ``errors`` is 0 at
   every corner. The band is unchanged. This was the second recorded attempt on ``prbs_errors`` with this
   StrongARM, and it meets the row.
   The clocked lane sits 17 to 31 mV below the dc solution at the error slicer pins at the same injection
   (straight lines through the first wide ramps of the sign-off run of commit 69d8450), so the first ramps
   missed the trip, and at ff_hot the zero lay beyond a 120 mV pad ramp.
   A first wide ramp now moves the injection onto the clocked zero before a second places the fine ramp.

Trip ramp refused a decision that turned back at doubled loads
   In ``make doubled`` at commit 0f5d71a (schematic, doubled wire and route loads) the error slicer's ramp
   at ss_hot decided 0, 1, 0 and then 1 on four consecutive probes about its flip, 0.17 mV apart at the pins,
   so its rising side changed three times. ``tekpeak.errortrip`` accepts exactly one change, so the trip
   was not measured, the error-path check could not run and the lane bench stopped there. It stopped with
   a traceback from the replayed words, whose levels were left unset, instead of printing why ``errors``
   was not printed. The companion's failure takes the same path. A flip whose decisions turn back within
   three steps of the ramp is now one flip at the middle of their span, with half the span as the
   resolution and the number of changes printed as ``error_trip_turns``, and the replayed words report an
   unchecked error path as a reason, as the lane's check does (unit tests in tests/test_errortrip.py and
   tests/test_lane.py). In the
   same run the ``history`` bench at ss_hot found -0.08 mV decided 0 above -0.34 mV decided 1 in one
   search and refused it, so at ss_hot the decisions about a trip turn back over 0.2 to 0.3 mV with
   doubled loads, against 0.17 mV ramp steps and a 0.1 mV overlap allowed in the history search.

   A turn-back within three steps spans at least three steps, 0.29 mV of resolution, and the check wants
   under a tenth of the band (0.11 to 0.15 mV), so every such flip was still refused, and the trip
   figures were printed before their check. A first ramp whose resolution is not under that limit is now
   followed by a second ramp over both of its flips, in 26 periods each way with steps of about
   0.024 mV, whose flips must lie within the first ramp's spans. The trip figures are printed once the
   check has passed, and a refused check is printed as unmet with its span while the lane figures that
   do not depend on it stand. On the circuits of commit 7f0afa7 the lane bench at doubled loads at
   ss_hot flipped cleanly on the first ramp (resolution 0.0975 mV against a limit of 0.107 mV, no
   error). With the second ramp forced there, the rising side turned back over 0.435 to 0.585 mV (7
   changes), between two levels of the first ramp, so the first ramp's bracket held, and the trip read
   0.484 against 0.510 mV. At tt the forced second ramp read 0.577 against 0.562 mV, with a resolution
   of 0.013 mV, for 79 CPU s more. The history bench's refusal at doubled ss_hot is not a turn-back:
   two probes of the data slicer after -150 mV, 0.26 mV apart, left its latch at 0.79 and 0.64 of vdd a
   period later, slowly going to 1, and +0.45 mV read only 0.87 of vdd. An unresolved probe bounds the
   trip from neither side, so finer probes would not resolve it. The history bench now prints the
   refused search as unmet with its reason, leaves ``memory_mv`` unprinted, and prints every figure that
   does not need that trip. Runs: lane and history benches, schematic, on AMD EPYC with 8 cores shared
   with other runs.

Slicer decisions unresolved at doubled loads at ss
   In ``make doubled`` at commit ea61393 (schematic, doubled wire and route loads) the slicer bench stopped
   at ss_hot and ss_cold with no up flip after 60 probes. At ss_hot every run of the 51 failed. In 45 of
   them 3 to 14 of the 60 probes were unresolved at the record, the decision just above the trip after a
   0 among them, so the search never counted its up flip and cycled between the same levels. In the
   other 6 no probe was unresolved, but the search still did not end within its 60 probes, and those
   records were not analysed further. At
   ss_cold the nominal run failed the same way (9 unresolved). The history bench at ss_hot found the data
   latch at 0.64 to 0.87 of vdd a period after decisions within 0.5 mV of the trip, and the first tap loop
   reached 89.6 ps at ss_hot against the 70 ps that design review R1 allows at the slow corners. The
   StrongARM and SR latch regenerate too slowly on a small input with doubled loads at the slow corners.
   The nominal run at doubled ss_hot at gear 4 ps, the step before, found no up flip either (one probe
   unresolved), so the step does not cause it. No fix is made here: the offset and memory rows have no
   doubled-load figure at ss_hot (offset also at ss_cold), and the datasheet's margin table reports them
   as missed.

Tracking of the error summer split into gain, offset and scatter
   A straight line x = a (y - h) + b through the judged decisions of the sign-off run of commit ba09483
   (schematic, every corner, fitted by hand on that run's companion levels) has a = 0.923 (ss_cold) to
   0.983 (ff_hot) and b = +1.7 to +2.8 mV. About the line the decisions scatter by 0.6 to 1.6 mV rms and
   0.9 to 2.7 mV at worst, the largest at ss_cold against an LSB of 2.70 mV there. The gain is the error
   summer's (Tap 4 % lower in the error summer), and with y - h from -27 to +23 mV it alone moves x by
   up to 2 mV at ss_cold. It falls with the code: DC sweeps of the injection into the term at ss_cold,
   on the lane without deserialisers at CTLE code 15 and tap code 10, put the error summer's slope at
   x = 0 against the even summer's at 1.000 at code 0, 0.988 at code 16, 0.969 at code 32 and 0.946 at
   code 48. Both summers see the same input, so the loss is the threshold DAC's output devices, whose
   conductance grows with their current. The offset is partly the error slicer's kick-free trip of about +0.5 mV (Error
   slicer trip moved by its own kick) and partly the threshold table, whose staircase reads its trips 1 ps
   before the clock edge. The row ``error_tracking`` therefore needs the error summer's gain matched to the
   even summer's within about 2 %, the table's offset removed, and less scatter at ss_cold. No circuit
   change has been tried for it yet. The next attempt steers the threshold current between two cascoded
   sinks, one on each output, so that both outputs see a cascode whatever the code.

Threshold staircase read the summer before its sampling instant
   The staircase read the even summer output 1 ps before the ckp crossing at the slicer pins, to stay clear
   of the data slicer's kick, but the slicers decide at the aperture, 6.6 to 13.3 ps after that crossing,
   and by then the summer has moved on from the odd slot's step and the prior. Its clocked thresholds lay
   0.7 to 3.1 mV above the DC curve at code 0, and the model's table took that offset. The lane did not
   show it: regressions of x on y over the judged decisions of the sign-off run of commit 69d8450 (by hand,
   on that run's companion levels, x read 1 to 2 ps late to remove the error summer's lag of the next
   note) put the error slicer's flip within -0.9 to +1.5 mV of the DC curve, and the table's offset was
   most of the +2.0 to +3.8 mV offset of the tracking figure. Read at the sampling instant in the live
   run, the summer carries the even data slicer's kick, -9 to -15 mV on average at the ones (lane run less
   companion, same run, at tt, ss_cold and ff_hot).
   Tried and not kept, the first recorded attempt on ``error_tracking``: the staircase held the even data
   StrongARM in reset (its clock spur loaded by a StrongARM on quiet, its latch held at 1), left the error
   StrongARM live and read the even summer at the characterised aperture after each crossing, interpolated
   from the points already run at the next stop. A first version that stopped the run a second time in
   each period failed at ff_cold code 32 with a time step too small at 4.46 ns. With the apertures and
   common modes of the 69d8450 run (``python3 -m tekpeak.threshold``, five corners, schematic) the clocked
   offsets at code 0 fell to -0.36 to +0.02 mV. The size of the hysteresis had to be taken as its
   magnitude, because the trips after a 0 and after a 1 then lay within 0.1 mV of each other, either way
   round. Lane runs at commit 44d8dd3 (schematic, ``make lane`` at tt, ff_hot and ff_cold, ``signoff sim``
   at ss_cold) tracked within 1.23, 0.82, 1.25 and 1.70 LSB against 1.79, 1.13, 1.65 and 2.37 before, with
   0 errors at tt, ff_hot and ff_cold. At ss_cold the logic trained err code 51 against 48 before, and the
   error path disagreed twice: two decisions read 2.3 and 2.0 mV below the trip were 1. x rose at about
   1.7 mV/ps at both, and with the decisions' instant taken 1.5 ps after the characterised aperture every
   decision of that run agrees (0.75 to 2.0 ps leave none outside the band), so the slicers sample later on
   the lane's clock than the aperture deck, with its own clock and capacitive loads, finds. The row
   ``prbs_errors``, met before, was missed at ss_cold with 4 errors, so the staircase went back to its
   reading 1 ps before the crossing. The next attempt measures the aperture in place, on the clock buffer
   with the lane's clock loads and routes, and then reads the staircase there.
   The same runs met a lane transient at ss_hot (codes 14, 9 and 37) whose operating point klu did not
   find, through dynamic and true gmin stepping and source stepping, while the sparse solver found it at
   once (a 200 ps run by hand in that folder); the lane and companion runs now repeat on the sparse solver
   where klu finds no operating point and print ``lane_sparse_solver``. On 1.5 ns of ff_hot the sparse
   solver took 55 CPU s against klu's 41.

Error summer lagged the even summer by 1 to 2 ps
   In the same regressions the scatter about the line fell from 2.9 to 0.4 mV at worst at ss_cold when x
   was read 2 ps late, and from 0.8 to 0.2 mV at ff_hot when read 1 ps late: the error summer's output
   lags the even summer's. Both see the same CTLE spur and equal routes to equal StrongARMs, so the lag is
   the threshold DAC's output devices on the error summer's outputs, each output carrying a 64-fin
   cascode drain and an 80-fin pmos drain (one of each a dummy). A companion run of 16 ns at ss_cold
   (by hand on the 69d8450 run's netlists, code 48, both summers read kick-free) measured the lag at
   1.75 ps, 0.25 ps with the threshold devices removed, 1.0 ps with all four halved and the pmos replica
   halved with them, and 0.5 ps with all four quartered, where the quartered pmos source delivered 17 %
   less current and the gain against the even summer fell from 0.955 to 0.944. Smaller devices trade the
   lag for gain and threshold accuracy.
   Tried and not kept: a delay route at the end of the error slicer's clock spur, 6 um of M2 at minimum
   width (the ckn dummy's spur with the same route), which took the lag to 0.0 ps at ss_cold and 0.25 ps
   at ff_hot in the same runs and delayed the error slicer's pin by 1.25 to 1.62 ps over the corners
   (clkbuf deck). It slowed the edges at ss_hot to 20.1 ps at the even slicer pin and 20.8 ps at the error
   slicer pin, past the 20 ps the clock must keep, so the clock buffer's last three stages and couplers
   grew by 1.22 with it (18.0 and 18.6 ps, 316 against 288 uW at ss_hot). With the staircase of the note
   before, lane runs of commit 0baa7ad (schematic, ``make lane`` and ``signoff sim``) tracked within
   0.83 LSB at ss_hot and 0.68 LSB at ff_hot, with gains of 0.958 and 0.975, no lag left and offsets of
   +0.9 and +1.2 mV, but at ss_cold (code 51) the tracking was 1.31 LSB and the error path disagreed once,
   on one of the two bits that disagree without the route (note before), so that miss is the aperture's,
   not the route's. The same tree stopped the tt characterisation (the tap timing runs' latches did not
   toggle alike, not traced) and failed the staircase at ff_cold code 16 with a time step too small, and
   the route and the larger buffer cost 12 % more clock power, so the clock went back to the buffer and
   spurs of 69d8450. The lag stays for the next attempt, with the aperture measured in place.

Shorter tail moved the odd latch's delay
   With 24 bits after the compared ones instead of 40 the lane run ended at 26.47 ns instead of 27.8 ns and
   was identical to the longer one up to 26.15 ns, so every figure read over the compared bits was unchanged
   (``signoff sim`` lane at tt and ss_hot, commit a13982a, against 8b7decc). The odd slicer and latch's
   median delay from ckn to qo moved from 34.27 to 35.41 ps at tt and from 50.50 to 52.86 ps at ss_hot. It
   takes every toggle of the run, and the delays form two groups (rising qo 36.6 to 37.8 ps and falling
   32.9 to 34.3 ps at tt), so losing three toggles moved the median from one group to the other. The tail
   stays at 40 bits. The saving would have been 16 of 334 UI of the lane run.

Characterisation
----------------

Threshold search chasing the coupling drift
   In the tt characterisation the search after a 1 at threshold code 16 never closed its bracket to
   0.5 mV. Once the search after a 0 had ended, every prior went out at +0.6 V of pad level, the slots'
   mean rose, and the term's coupling capacitors charged towards it, so the even summer fell by about as
   much between two probes as the next probe's pad level was raised to catch up. Fourteen probes in a row
   landed about 0.4 mV under their aim, each decided 0 just below the bracket's low end, until the run's
   40 pairs were spent (schematic, ``signoff sim`` model at tt, commit add14c6, ``stair_16.log``). The bracket had
   reached 0.72 mV, inside the 1 mV that the trip accepts. A search now ends after three probes in a row
   that leave its bracket as wide as it was, which gave the same trip in 28 pairs.

Threshold sweep cut short of code 60 at ff_hot
   The DC threshold sweep of the characterisation was cut from 450 to 250 mV of input, where code 63 had
   crossed by 120 mV at tt and 150 mV at ss_hot. At ff_hot the error summer of code 60 did not cross zero
   within 250 mV, so the lane bench of the clean-clone run of commit aaf78c6 stopped in its characterisation
   and printed no figure there. The sweep is back at 450 mV.

Sign-off time rose with the benches' own characterisations
   Clean-clone ``.ci/run`` took 101.9 minutes at commit a184543 on an earlier 8-core CI machine, and on
   one AMD EPYC with 8 cores 40.6 minutes at 8b7decc (the benches of a184543), 29.7 at 351e4a8 and 25.0 at
   cca6b79, where the model bench read the lane bench's characterisation. With the store removed and the
   slicer bench at 3 ps the run of commit 2fea545 took 33.9 minutes on the same kind of machine (spec check
   1,595 s against 1,149, faults 392 s against 319), with the lane, model and history figures of the
   README's results table as the cca6b79 run printed them, at every corner. The lane, model, slicer and history benches took 9,772 CPU
   seconds against 6,855. The model benches took 238 to 277 CPU seconds against 31 to 33, the slicer
   benches 371 to 537 against 282 to 402, and the lane benches 1,069 to 1,156 against 878 to 970, part of
   it the scatter of a machine loaded by more concurrent characterisations.

Receive logic
-------------

Tap trained 2 to 3 LSB off the first post-cursor
   The first sequencer stepped h and the tap by the sign of the votes summed over a block of three words
   and declared convergence when the codes stayed within 4 LSB. Against the training testbench's
   stand-in, code 0 ended at tap 20 against a post-cursor of 22.5 LSB and code 7 at 12 against 9.4. The
   sign of a block sum follows the median of the vote, not its mean, and the wide window accepted a slow
   climb. The votes are now integrated and a code steps when its integrator reaches 6 or -6. Convergence
   needs a range of at most 2 LSB and at most 1 LSB between the oldest and newest of 16 steps, and both
   codes then take the middle of their range. Every code then trained within 2 LSB on that stand-in. The
   gear shift in the next note replaced this window.

Trained tap off the first post-cursor on the model
   In the logic bench on the analytic tt file the trained tap missed the model's first post-cursor by more
   than 2 LSB at three codes (51 against 63 at code 0, 48 against 45 at code 2, 42 against 39 at code 3).
   At code 0 the post-cursor (101 mV) lies beyond the DAC's full scale (99 mV), so the tap should end at
   the rail. It started from 0, stepped 1 LSB every seven words at best, and reached 51 when the 512-word
   time-out ended the adaptation. Codes 2 and 3 started from the larger tap of the code before. Near its
   balance point the tap's vote sum over a whole PRBS7 period is only 2 to 5 out of 64 votes (computed
   from eye-mode summer samples at code 2), so the sum of a three-word block mostly reflects which
   patterns the block happens to hold. The tap crept down slowly, and the 16-step window took a pause in
   the creep for convergence 3 LSB high. An eye-mode regression of the summer samples had
   confirmed the model's post-cursor at code 1 within 0.7 LSB, so the miss lay in the adaptation.

   The adaptation now shifts gear. Each code starts with 4 LSB steps on three-word blocks and halves its
   step at every turn. Once both codes step by 1 LSB, the votes are summed over 16-word blocks, which cover
   the PRBS7 period on the even bits, and a code steps by the sign of the sum. Adaptation ends after two
   blocks in which no code carried on in its direction, and each code keeps whichever of its last two
   values had the smaller vote sum. Settling waits only after a change of codes. In the logic bench every
   code now trains within 2 LSB, with code 0 held at 63, in 4,168 words for all 16 codes and the kept one.
   In 16 train runs of the model on the same file with its seed set to 1 to 16 (2,000 bits each), 15 met
   the case, and the 16th had code 4 at 3 LSB below. At codes 2 to 5 the balance point of the sign-sign
   tap vote lies 1 to 1.5 LSB below the post-cursor, because the vote equalises the medians, not the
   means, of the two d_prev groups among the 64 patterns of a period. That leaves little margin inside
   2 LSB at those codes.

   A dead transmitter now costs more words, because a loop that receives no vote never turns and runs to
   its time-out at every code. Training with the transmitter off takes 8,418 words on the stand-in and on
   the model, against 2,018 before on the stand-in.

Tap dead zone on a clustered channel
   With only three cursors and 1 mV of noise the even bits decided 1 fall into separate clusters, and the
   threshold settles in the gap at their median. The tap vote stays balanced for any tap that keeps the
   clusters on their own side of the gap, so the tap ended anywhere in that range, up to 4 LSB from the
   post-cursor (codes 0 and 9 to 12), and the case was kept as an expected failure. With the fine blocks of
   the gear shift every tap of that stand-in ends within 2 LSB (2 below at codes 8, 10 and 11), and the
   case passes. A gap wider than 2 LSB would still stop the tap at its near edge. No dithered threshold has
   been tried.

Checker counted errors on clean data
   The checker's testbench left one clock without a new word between two steps, which repeats a word and
   breaks the sequence, so eight errors were counted on clean PRBS7. The testbench now sends a word on
   every clock.

Unpacked arrays as function arguments
   Icarus 13.0 refuses subroutine ports with unpacked dimensions, so arrays passed to functions are packed.

Latch check through read_slang
   The slang frontend turns an incomplete ``always_comb`` assignment into a combinational loop rather than
   a latch cell, while an ``always @(*)`` block gives ``$_DLATCH_P_``. The synthesis target therefore
   runs ``check -assert`` (loops) and refuses every latch cell type, and ``tests/cases/latch_case.sv``
   shows it failing.

Vote count and error count too slow for the word clock
   In the first run of the logic through the asap7 flow the worst setup slack at the slow corner was
   -1.52 ns after floorplan and -1.37 ns after the clock tree, with 1.33 ns of word clock. The path ran
   from the word register through the eight conditional increments of the training votes, the vote sums,
   the gear and step of both codes into tap_code, 2.67 ns in all. The votes are now counted by a new block,
   ``rx_votes``, a load at a time on the ck1g5 edge that captures it, and the two loads of a word are
   summed on the ck750 edge that loads the word, so the votes reach the sequencer with the word and the
   settling count is unchanged. The logic bench gave the same codes and word counts in every case after
   the change. The next run showed the checker's error count (a serial count of 16 mismatches ahead of a
   16-bit add) at -0.31 ns and the score of a code (16 x eye - tap_share x tap against the best score) at
   -0.21 ns after placement, and the code step itself at -0.17 ns after the clock tree. The checker now
   counts mismatches as an adder tree against the expected word, which it keeps one word ahead in a
   register instead of forming it from the generator state, and adds them to its count as a
   carry-select sum (the upper byte's increment formed from the register alone). The product
   tap_share x tap is registered (the tap is steady
   for the whole eye search before a code is scored), and every step a code can take is formed from the
   code and gear registers, so that the votes only select one. The logic bench again gave the same codes
   and word counts in every case.

Model
-----

Clock edge missed on an exact sample
   The slicer decided when its instant fell in the interval from the previous sample to the present one,
   with both bounds computed in floating point. With noise and jitter off during the phase scan, an instant
   that fell exactly on a sample lay outside both intervals, and the run stopped with an edge passed
   without a decision. The slicer now decides at the first sample at or after its instant and clamps the
   interpolation fraction.

Deserialiser word held the next decision
   The output flops loaded three UI after each ck1g5 pin edge while decisions entered the shift register as
   soon as they were made, so the ckp decision after the word was already in it and the pairing assertion
   stopped the run. Decisions now shift in on the falling edge of the clock that made them, and the word
   loads 1.5 UI plus the clock insertion delay after the pin edge, between the last shift of the word and
   the next one on both paths.

Pairing assertion after idle
   After idle the shift register still held the four decisions from before it, consecutive but old, and
   the first load tripped the pairing assertion. The assertion now applies once four decisions have shifted
   in since the clock restarted.

Model run at 10 us a sample
   Verilator evaluated every combinational block at every time step of the testbench, because those blocks
   read variables written by a waiting process (the bench settings, and the parameter arrays loaded by the
   testbench's main initial block). The ring buffers also used signed modulo. The bench settings are now
   taken on the sample clock inside ``lane_model``, the parameters load in an initial block that never
   waits, the buffers use masks, and the C++ is built at -O2. A train run takes 1.6 us a sample, 7.3 CPU
   seconds in all.

Trained tap off the first post-cursor
   The logic bench's tap case failed at codes 0, 2 and 3 on the analytic tt file. The miss lay in the
   training sequencer, and the note under Receive logic gives its cause and fix.

Doubled wire loads
------------------

First doubled run
   ``make doubled`` at commit f154cad (a copy of the project under build/doubled, netlisted with 0.30 fF
   on every local net and a route unit of 0.4 fF, then ``signoff run --only spec``) stopped the lane and
   model benches at tt, ff_hot and ff_cold (too few early edges to read the delay to the slicer pins),
   the lane bench at ss_hot (the odd latch did not toggle alike with and without the tap) and the
   kickback deck at ss_hot (bracket failed). The causes:

   - The aperture run of the characterisation and the slicer bench draw their own route loads, which
     were written as fixed capacitances and so stayed at the estimated loads while the lane's clock
     path, measured in place, carried the doubled ones. The aperture run's planned clock edges then
     missed the real ones by enough to leave fewer than two early data edges. Both decks now take the
     route unit from build/spice/routes.spice, which the build writes from CROUTE.
   - In the tap timing run the whole lane and the reference lane without deserialisers started the odd
     latch in opposite states at ss_hot, so the lane toggled at 586 ps and the reference at 178 ps; every
     later toggle matched within 4.6 ps. The toggles are now matched from the first pair within 5 ps
     (``tekpeak.lanemeasure.matched_toggles``, with tests), and any later difference still stops the run.
   - The kickback deck's pad bracket of +-4 mV no longer held the even slicer's trip at ss_hot. It is now
     +-8 mV with the same ten halvings.

Second doubled run
   At commit 8696609 every bench ran at tt, ss_cold, ff_hot and ff_cold, and the kickback deck at all
   five corners. At ss_hot the characterisation stopped the lane and model benches: the StrongARM's
   decisions interleave early and late over 2.5 ps about the aperture's flip (12.3 to 14.8 ps), against
   1 ps accepted, because its memory near metastability (StrongARM memory at ss_hot) grows with the load
   on its output nodes. Every data bit was right at the four corners that ran. The error path disagreed
   on 1, 20, 1 and 3 bits (tt, ss_cold, ff_hot, ff_cold), and the model's eye lay 20.9 % above the
   transistors' at ss_cold, past its 20 % row. The datasheet's margin tables give every row at both loads.

Planted faults
--------------

Pad capacitance slip absorbed by the model
   The first planted fault meant to move a model row entered both pad capacitors as 1.5 pF instead of
   150 fF. With the tap timing run at 1.35 ns the characterisation stopped (2 rising and 1 falling tap
   steps where 2 of each are needed), so the run now lasts 1.7 ns. The model bench at tt then trained at
   CTLE code 15, tap 16 and threshold 30 and found 0 errors in 100,000 bits: the lane absorbs the extra
   5 dB at 6 GHz at tt. The input bench's return loss row catches the slip (-1.74 dB against -10 dB at
   tt), so it stays as a fault aimed at that row. The fault aimed at the model is now a swap of two code
   bits in the threshold DAC, whose falling threshold table the model refuses. Signoff does not count
   that as a catch, because the model bench then prints no value for the row, so the fault is listed as
   open until a slip moves a model row by its value.

Bias decoupling slip too slow to simulate
   A 50 pF decoupling capacitor on the summers' bias line (0.5 pF drawn) was tried for the idle exit row.
   Its wake run did not settle within 25 times the normal spans, and the model's slicers decide by sign
   on a summer output scaled by the bias share, so errors would stop long before the bias reaches 90 %.
   It was not kept.

Slips tried against the model rows at ss_hot
   Seven more slips were planted in a copy and run through the model bench at ss_hot, the corner with the
   smallest eye (``signoff sim`` of bench model, at commit c06b28d with the faults applied):

   - the four CTLE segment capacitors a decade low (3.07 to 17.9 fF): trained at CTLE code 15, tap 8,
     0 errors in 100,000 bits;
   - the summer's tap pair at 320 fins instead of 32: the tap loop went from 53.5 to 65.4 ps and the
     summer pole from 63 to 28 GHz; trained at 14, 8, 0 errors;
   - the SR latch's two drive pull-ups at 2 fins instead of 16: the aperture run stopped (the decisions
     did not flip inside the read window);
   - the CTLE tail reference at 200 fins instead of 20 (a tenth of the tail current), and both CTLE loads
     at 22.5 instead of 225 Ohm: the tap timing run stopped (the odd latch did not toggle alike with and
     without the tap, because the tap outweighs the signal);
   - both summer loads at 27 Ohm: the summer's response does not fall 3 dB inside the sweep;
   - the summer tail at 33 fins instead of 330: the odd latch never toggled in the tap timing run, which
     then stopped on an empty array; it now says so.

   The model's rows have wide margins at every corner (at ss_hot a summer eye of 77.6 mV on the
   transistors against a noise of 1.8 mV rms and a slicer offset of 1.2 mV), so a slip that leaves every
   block measurable leaves the model error-free, and a slip large enough to close the eye stops a
   measurement first, which signoff counts as no catch. The idle exit row moves only with a bias line
   some hundreds of times slower, too slow to simulate (see above). None of these slips moved a model row
   by its value.

Idle exit out of reach of a bias slip
   The model scales both summers' outputs by a share of 1 - exp(-t ln 10 / wake) after release, and its
   slicers decide by sign, so errors stop once the share lifts the inner eye clear of the slicer offset
   and noise, long before the bias settles. Model runs on the ss_hot parameter file of the sign-off run
   at 3febcca, with only the wake changed, put the first error-free word at 2 word clocks for a wake of
   50 ns, 5 for 300 ns, 47 for 3 us and 175 for 10 us (20,000 bits each, trained at CTLE code 14, tap 8).
   The row therefore needs a wake near 4 us at ss_hot, about 850 times the drawn 4.7 ns, while the wake
   run stretches its spans at most 25 times (400 ns awake). A 5 pF decoupling capacitor on the summers'
   bias line (0.5 pF drawn), a slip of the decimal point, was run through the model bench at ss_hot (at
   commit 555805f with the fault applied): the wake rose from 4.70 to 28.0 ns, the lane trained at CTLE
   code 12, tap 10, and found 0 errors in 100,000 bits and the first error-free word 2 word clocks after
   release. It was not kept.

   The same file shows how wide the model's margins are. With 20,000 bits each, it trained without
   errors with a summer offset of 90 mV, a noise of 20 mV rms, the error thresholds scaled by 0.01
   (trained at CTLE code 0, tap 5), or the coupling corner at 2 GHz. It failed with a summer offset of
   120 mV (3,150 errors, not trained) and with a tap delay of 170 ps instead of 91 ps (2 errors, not
   trained). Of the parameters tried, only an offset near 100 mV at the summer output or a tap delay
   longer by about a unit interval moved a row.

CTLE tail slip caught by the model at ss_hot
   The n-side tail of the CTLE drawn with 100 fins instead of 200 is the fault kept for the model rows.
   That tail sinks roughly half the current of the other, and the difference flows through the
   degeneration chain between the sources, so the CTLE output sits off zero, the more so at the codes
   that switch in more degeneration, and clips early on one side. At ss_hot its static transfer read
   21 mV at 0 V in at code 0 and 55 mV at code 14, where it clipped at -69 and +169 mV. The model bench was
   run at every corner at commit 555805f with the fault applied:

   .. list-table::
      :header-rows: 1

      * - corner
        - result
      * - ss_hot
        - not trained, codes 0, 7,648 errors in 100,000 bits, idle exit at 511 of the 512 word clocks
          watched, wake 4.74 ns
      * - tt
        - trained at CTLE code 1, tap 47, threshold 63, 0 errors, 2 word clocks, wake 3.86 ns
      * - ss_cold
        - trained at CTLE code 2, tap 58, threshold 63, 0 errors, 2 word clocks, wake 4.87 ns
      * - ff_hot
        - stopped in the tap timing run (no toggle within 5 ps of the reference run)
      * - ff_cold
        - stopped as at ff_hot

   The row fails by its value at ss_hot only. The summer offset that the characterisation hands the
   model is measured behind the real CTLE at code 0, so it carries the CTLE's offset as well (35.1 mV at
   ss_hot, the summer gain times 21 mV), and the model adds it to a CTLE output that already holds that
   offset. With the summer offset set to 0 in the ss_hot parameter file the model still did not train
   and found 2,191 errors in 100,000 bits, so the catch does not rest on the double count.

   In the sign-off run at commit 94e6c98 signoff reported the row as an error, not a failure, because
   two of its five runs (ff_hot and ff_cold) gave no value, so the fault does not count as caught and is
   listed in the pending list. The tap timing run pairs each latch toggle with one of the reference run
   within 5 ps, and with the CTLE this far off balance the faulted lane toggles elsewhere.
