Design review
=============

The plan of the lane was reviewed before design work by reading and hand calculation, without simulation.
Each fault below was shown with a failing case. The plan carries every fix, and no requirement was eased.
A second reading of the plan added two cases (S1 and S2). The built lane was then reviewed in turn
(second table), and the new error slicer scheme was reviewed by hand before it was drawn (E1 to E5).
D1 to D4 are what the run with doubled wire loads broke; D1, D2 and D4 have no fix. F1 is what the
logic's layout broke. The trained lane was reviewed next (V1 to V10), and a reading of those fixes added
W1 to W5. The slicer and error-path work was reviewed next (A1 to A8), and the sign-off cost work last
(B1 to B5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The first DFE tap loop was budgeted at 70 ps at tt. At ss it grows to 88 to 96 ps against a short
       half-period of 78 ps, so the tap lands after the sampling edge and the slow-corner eye closes.
     - high
     - The loop is budgeted at ss against 80 ps (1 % duty error, 2 ps skew). It must settle to 90 % within
       70 ps at ss_hot and ss_cold, which is 52 ps at tt (StrongARM 20, SR latch 10, tap and summer 22).
     - The lane bench prints ``tap_loop_ps`` at every corner (36.9 ps at ss_hot on the schematic). The
       summer eye rows at ss_hot and ss_cold.
   * - R2
     - A 20 MHz coupling corner lets the PRBS7 running disparity move the baseline by up to 50 mV at the
       summer, and a source that starts at its first bit charges the coupling capacitors to 0.2 V.
     - high
     - The high-pass corner is at most 1.3 MHz at tt and 2 MHz at ff. The transmitter sits at 0 V
       differential until its first bit, so the capacitors start uncharged.
     - The lane bench prints ``coupling_offset_mv`` at bit 30.
   * - R3
     - A conductance-binary degeneration bank puts 3.7 dB into its top step, and the ss corner stretches
       every step by 1.5 to 1.7 times.
     - high
     - The code maps to a nearly linear degeneration (series R_S segments), with C_S chosen per code. The
       Python budget computes every code's boost at ss_hot, ss_cold, tt and ff before sizing.
     - ``tekpeak.budget`` and its tests. The ctle bench rows at ss_hot and ss_cold.
   * - R4
     - The model has no clock path, so its eye centre ignores the clock buffer delay and the transistor
       lane samples about 25 ps late.
     - high
     - The clock buffer's insertion delay and the StrongARM aperture are measured at each corner. Until the
       model exists, the lane bench sets its sampling phase from the measured front-end pulse response
       and the measured clock insertion delay.
     - The lane bench prints ``clock_delay_ps`` and ``edge_offset_ps`` (the sampling edge against the
       centre of the open span). The model agreement row waits for the model.
   * - R5
     - The unsigned tap rails at 0 on the over-equalized top codes, and training stops with ``failed``.
     - high
     - A tap at a rail is held and its code is scored as it stands. Training fails only when no code
       opens an eye.
     - The logic bench case ``tap_rail_held`` (a channel whose codes 8 to 15 over-equalize: their taps
       are held at 0 and the lane still trains).
   * - R6
     - The error threshold adapted once goes stale when the CTLE code changes the low-frequency gain, and
       the tap random-walks.
     - high
     - The threshold and the tap adapt together at every code, in gears from 4 LSB steps down to
       16-word blocks of 1 LSB, until neither keeps moving the same way.
     - The logic bench case ``tap_against_post_cursor`` (every code's tap within 2 LSB of the model's
       first post-cursor, or at the rail where that lies beyond full scale) and the training trace plot.
   * - R7
     - The eye-only score keeps code 0, whose large tap is the first margin lost to a late tap.
     - medium
     - A code is scored by its eye less a share of its trained tap (a register field, 1/2 at reset).
     - The logic bench case ``score_against_eye`` (the eye alone would keep CTLE code 0 with a tap of 40,
       the score keeps code 7 with a tap of 1).
   * - R8
     - Characterisation, training and faults repeated at every corner put CI at 250 to 330 CPU minutes.
     - medium
     - The lane bench runs no long model run, the slicer bench loops its seeds in one deck, and no fault
       is aimed at the lane bench. The CPU time of every bench is kept in the datasheet.
     - The lane bench prints ``cpu_s_per_ui`` of its transient. The datasheet keeps the ledger from the
       ``.ci/run`` sign-off run.
   * - S1
     - With the transmitter off and an offset that reads 0 V as 0, no bit is decided 1, the threshold never
       moves and the eye search finds every threshold clean, so training reports ``trained``.
     - high
     - A code counts as closed unless its window holds both ones and zeros on each path, and ``trained``
       is set only after the PRBS7 checker, which rejects all-zero data, runs clean.
     - The logic bench cases ``transmitter_off`` and ``transmitter_off_no_noise`` (both end ``failed``
       with the codes at reset), and the unit test of the training on the stand-in lane.
   * - S2
     - No row exercises the transistor error path or its bit alignment with the logic. Swapped error
       slicer inputs or a late error nibble pass every row, yet sign-sign LMS would adapt the wrong way.
     - high
     - Nibble pairing is defined (see the datasheet, Deserialiser words). The lane bench compares every
       error-slicer decision with the error summer's level against the threshold measured in place, and
       replays the three deserialiser words of the transistor lane through rx_logic's word stage. Wrong
       words and disagreeing error bits are added to ``errors``.
     - The lane bench's ``error_path_errors``, ``replay_wrong_words`` and ``replay_error_bits_wrong``
       figures, all summed into ``errors``, and the error-path check's unit tests.

Review of the built lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - No device carried junction geometry, so ``show`` printed cjst and cjdt of 0 on every transistor and
       every drain node was too fast. With junctions the CTLE's code 0 read 1.04 dB at ss_hot.
     - high
     - Every device and every kit flip-flop gets ASEJ, ADEJ, PSEJ and PDEJ from nfin (datasheet,
       Operating conditions), and every block was resized and rerun with them.
     - ``tests/test_junctions.py`` (every device kind of the netlists, a bare device caught); every
       figure of the datasheet comes from runs with junctions.
   * - L2
     - The error slicer's threshold pair lay above every decided 1 (194 mV at code 35 against a main
       cursor of 88 mV at tt), moved with the source resistance, kicked back about 9 mV into the data
       slicer's node and had about 12 mV of offset sigma.
     - high
     - A separate error summer on the even path, a copy of the even summer sharing its tap, with the
       threshold injected symmetrically from a thermometer-coded DAC, decided by a plain StrongARM. The
       scheme was reviewed before it was drawn (E1 to E5).
     - The kickback row ``error_path_kickback`` (at most 0.5 mV at codes 0, 32 and 63, every corner), the
       slicer bench's ``error_sigma_mv`` and the threshold curve measured in place by the characterisation.
   * - L3
     - ``error_path_mismatches`` passed when every checked decision was expected 0, so a stuck-at-0, swapped
       or late error path passed.
     - high
     - The check needs at least eight expected ones and eight expected zeros.
     - ``tests.test_lane`` (a case with every level below the threshold fails).
   * - L4
     - The ctle and input decks, the block decks and the lane bench's tap and threshold decks fed or loaded
       their blocks from stand-ins (an ideal diode, an ideal common mode, a 24-fin pair on an ideal tail).
     - high
     - The sign-off decks run the lane without deserialisers, the block decks the lane's front end, and the
       tap loop is measured in the whole lane from the real StrongARM and SR latch.
     - The ctle and input rows at every corner. The tap loop figure of the characterisation (at most 70 ps
       at ss).
   * - L5
     - With the lane's real clock loads ckn led ckp by 3.9 ps at ss_hot, past 2 ps.
     - medium
     - Matched output stages and a dummy inverter on ckn for the clock pins that ckp has in addition.
     - The clkbuf block deck at the five corners and four crossings, and the lane bench's clock figures
       from ``tekpeak.clocking`` with its tests.
   * - L6
     - At ss_hot the summer tail sat at 0.107 V and carried 1.0 mA against 1.6 mA at its bias density, so
       the CTLE's output common mode set the summer's current.
     - high
     - The CTLE loads and the summer pair were resized so that the bias sets every tail's current.
     - The ctle, summer and dac6 block decks print each tail's vds against its vdsat at ss_hot, ss_cold and
       ff_hot (at least 50 mV of margin).
   * - L7
     - With the odd-first pairing, the even-bit position, the worse-edge or larger-offset pick reversed, or
       a factor of 2 in the coupling offset, clock delay, latch delay or tap step, every test still passed.
     - medium
     - Each measurement is a function of ``tekpeak.lanemeasure`` with known-answer, both-orders and
       garbled-input tests.
     - ``tests/test_lanemeasure.py``; each planted bug was seen to fail a test.
   * - L8
     - The ctle deck seeded its worst compression at -1 dB, figures lacked the run that made them, block
       tables had empty corners, and the library reason was wrong for the SR latch, deserialiser and clock
       buffer.
     - low
     - Compression is seeded from the first counted code and printed as a size, and is no longer in
       ``as_printed``. Every figure names its run. The library reason was rewritten.
     - The ctle deck (a 1.2 Vppd check run prints 3.0 dB), the datasheet and README tables.
   * - E1
     - All of the threshold current into outp pulled the error summer's common mode down by h/2 (0.35 V at
       ss_cold against 0.465 V on the even summer), so the error StrongARM's offset moved with the code.
     - high
     - The threshold current is sunk from outp and sourced into outn, with dummies for equal capacitance.
     - The operating point at ss_cold and ff_hot with error and tap codes at 63.
   * - E2
     - Two tap DACs would make LMS fit the error summer's tap, not the data summer's (21 % sigma between
       two DACs, a residual of 12.6 mV sigma at ff_cold).
     - high
     - One tap DAC: the error summer's tap tail hangs on the even summer's tap gate.
     - The slicer bench's tap difference between the two summers over its seeds.
   * - E3
     - A third summer pair on the CTLE outputs costs 0.4 dB of top boost at ss_hot.
     - medium
     - The CTLE was resized with all three summers and their routes as its load.
     - The ctle rows at ss_hot and ss_cold with the lane's own load.
   * - E4
     - Referring the error slicer's offset to the even summer output with the error summer's pair in it
       misses 4 mV by construction (4.7 mV at code 0).
     - medium
     - The row holds the error StrongARM's own offset at its input with its threshold path and DAC, at code
       0 and mid-scale. The whole-path figure is printed beside it.
     - The slicer bench (``error_sigma_mv``) and the datasheet's whole-path figure.
   * - E5
     - The binary threshold DAC could be non-monotonic at 31 to 32 (step sigma 0.84 LSB).
     - low
     - The three upper bits are thermometer-coded (``err_dec``) and the units degenerated.
     - The slicer bench's worst DNL over its seeds.
   * - D1
     - With doubled wire loads (``make doubled`` at commit 8696609) the StrongARM's decisions at ss_hot
       interleave early and late over 2.5 ps about the aperture's flip (12.3 to 14.8 ps), against the 1 ps
       that the characterisation accepts, so the lane and model benches give no figure at ss_hot.
     - high
     - None kept. The StrongARM's memory at ss_hot (design notes) grows with the load on its output
       nodes; 8-fin reset devices cut it from 1.7 to 0.06 mV alone but moved tt and ss_cold in the lane.
     - The doubled run's lane and model benches at ss_hot.
   * - D2
     - With doubled loads the model's eye lies 20.9 % above the transistors' at ss_cold, past the 20 %
       row, and the error path disagrees on 20 of 120 checked bits there and on 1 at tt, so the typical
       PRBS row misses with 2 errors (all data bits right at every corner that ran).
     - medium
     - None made; both rows stand as figures of the doubled run in the datasheet's margin tables.
     - The doubled run's lane bench at ss_cold.
   * - D3
     - Decks that draw their own routes (the characterisation's aperture run, the slicer bench) kept
       fixed route capacitors, so the doubled switch missed them and the aperture run's planned clock
       edges missed the lane's; the tap timing run and the kickback deck assumed the estimated loads.
     - medium
     - Every route load takes ``croute`` from the build; latch toggles are matched after start-up; the
       kickback bracket is +-8 mV (design notes, Doubled wire loads).
     - The second doubled run at commit 8696609 (every bench ran at tt, ss_cold, ff_hot and ff_cold).
   * - D4
     - With doubled loads the clock skew between ckp and ckn reaches -1.9 ps at tt and -2.6 ps at ss_cold,
       past the plan's 2 ps, because ckp carries 40 um of route against 30 um on ckn and doubling widens
       the difference.
     - low
     - None made: the lane's decisions stay right, and the skew is no row. A dummy route load on ckn
       that balances the two would be the fix.
     - The doubled run's lane bench (``clock_skew_ps``) in the margin table.
   * - F1
     - The first run of the logic through the asap7 flow missed setup at the slow corner by 1.37 ns after
       the clock tree: the training sequencer counted the eight votes of a word and stepped both codes in
       one 1.33 ns word clock, and the checker counted 16 mismatches and added them in the same clock.
     - high
     - Votes counted a load at a time in ``rx_votes`` and summed with the word, the expected word kept one
       word ahead, adder trees and a carry-select sum, the tap cost registered, every code step formed
       from registers (design notes, Vote count and error count too slow for the word clock).
     - The flow bench's setup, hold and violation rows; the logic bench and the RTL tests gave the same
       codes and word counts as before.

Review of the trained lane
--------------------------

The lane was reviewed again with training, the model, the doubled loads and the logic's layout in place,
when every data bit was right at every corner and only ``prbs_errors`` was unmet. The reviewers read the
circuits, benches and measurement code and ran small decks at one corner each. A second reading of their
fixes added W1 to W5. V6, V9, V10 and W5, and the model's part of W3, belong to the model and margins
work that follows this one and are not fixed here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - At ss_hot the StrongARM kept about 9 mV of its last decision on the lane's clock (edges of 32 and
       38 ps, 4-fin resets, no equaliser), and the data slicer decided a +-5 mV alternating input wrongly
       on every edge.
     - high
     - Resets of 8 fins, equalisers across the outputs and across the internal nodes, and a clock buffer
       that gives edges of at most 20 ps at every slicer pin at ss_hot (design notes, StrongARM memory on
       the lane's clock).
     - The ``history`` bench's rows ``slicer_memory`` (at most 1 mV) and ``slicer_alternating`` (0 wrong)
       at every corner, and the clkbuf deck's edges at the slicer pins.
   * - V2
     - The slicer, kickback and threshold benches clocked their StrongARMs from an ideal 15 ps edge, and
       the slicer bench fed the summers through 600 Ohm from behavioural sources.
     - high
     - The three benches run on the lane without deserialisers (``lane_static``), with its clock buffer,
       clock loads, RC routes, term and CTLE.
     - ``slicer_offset`` rows, ``error_path_kickback`` and the characterisation's threshold checks at
       every corner.
   * - V3
     - The threshold staircase probed after decisions of a few mV, so its hysteresis missed the memory
       that data leaves, and the error-path band was built on it.
     - high
     - Every probe follows a decision of each sign of equal size, the largest the summer reaches at that
       code; the centre is the mean of the trips after a 0 and after a 1, the hysteresis their difference.
     - The characterisation's threshold figures; ``slicer_memory`` bounds the hysteresis.
   * - V4
     - The level at the sampling instant, read from a quadratic over the aperture, was up to 4.1 mV off
       the kick-free level at ss_hot.
     - medium
     - Levels are read from a companion run with the even data and error StrongARMs held in reset and
       the even latch on the replayed decisions; the quadratic's distance from it is printed.
     - The companion's agreement checks in the lane bench and their unit tests.
   * - V5
     - At ss_hot only 6 expected ones lay clear of the band against 8 needed, so the check could not
       judge.
     - high
     - Each error decision is judged against the error summer's own output; every decision on a data zero
       must be 0; the run grows by whole PRBS7 periods, chosen from the model's levels before the
       transient.
     - ``prbs_errors`` at every corner; the unit tests of a swapped, late, stuck and offset error path.
   * - V6
     - At ss_cold with the trained codes the odd summer's tap pair has -14.1 mV of vds - vdsat.
     - medium
     - Not fixed here; the model and margins work sizes the tap pairs and Nsource at the trained codes.
     - Waits for that work.
   * - V7
     - CI took 78 to 87 minutes: the flow started 22nd and the two model faults reran five corners one
       after another.
     - high
     - The lock lists the flow first, the flow takes the cores it finds, and each model fault is aimed at
       ``model_errors_ss_hot``, one corner of the project's configuration.
     - The CPU ledger of the datasheet, from the clean-clone CI run.
   * - V8
     - Routes carried capacitance and no resistance; 415 Ohm on the CTLE's output route took 0.84 dB of
       boost at ss_hot.
     - high
     - Every route is two pi sections of the platform's per-layer values, with its layer and width in the
       floorplan sketch; the CTLE trunk and input routes are widened.
     - ``ctle`` and ``input`` rows at every corner with the RC routes.
   * - V9
     - The summer compresses 0.79 dB at 0.45 Vppd at tt, and the model's summer is linear.
     - medium
     - Not fixed here; the model and margins work carries the summer's static transfer.
     - Waits for that work.
   * - V10
     - The code score separates the upper codes by one eye code.
     - medium
     - Not fixed here; the model and margins work repeats each eye search and prints the pick's margin.
     - Waits for that work.
   * - W1
     - Judging error decisions against the even summer less the threshold cannot pass a correct lane
       once the band shrinks, because the error slicer decides on its own summer.
     - high
     - As V5, and the tracking of the error summer against the even summer less the threshold is a
       figure of its own.
     - ``error_tracking`` (at most 1 LSB) at every corner; missed at every corner and pending, with one
       recorded attempt that was not kept (design notes, Threshold staircase read the summer before its
       sampling instant).
   * - W2
     - The threshold sits at the median of the model's ones, which lie above the transistors'.
     - medium
     - The lane bench prints the ones decided 1 and the transistors' median of the ones against the
       threshold, and chooses the run length from the model's levels scaled to the transistors'.
     - The lane bench's printed figures at every corner.
   * - W3
     - RC clock routes with more load at the far end of ckp than of ckn give about 2 ps of skew at the
       slicer pins.
     - medium
     - Both trunks end in two equal spurs (a dummy StrongARM and clock inverters on ckn), and the clkbuf
       deck measures at every slicer pin. The model's delay for each path waits for the model work.
     - The clkbuf deck's skew and edges at the slicer pins.
   * - W4
     - At threshold codes 32 and 48 a +150 mV prior is out of the summer's reach, so the priors of the
       two signs were unequal.
     - medium
     - Priors of both signs have the size the summer reaches at that code; the history bench runs the
       error slicer at code 8.
     - The characterisation's threshold checks and the history bench.
   * - W5
     - The model's one-pole summer leads the transistors by about 1.5 ps at 16 samples a UI.
     - medium
     - In part here: the characterisation reads the CTLE at the summer pins, so the route sits in the
       CTLE's fit. The summer's discretisation waits for the model work.
     - ``model_eye_agreement`` at every corner.

Review of the slicer and error-path work
----------------------------------------

The lane was reviewed once more when every binding row was met at every corner (commit 8b7decc), with the
StrongARM's equalisers, the clock buffer's 20 ps edges at the slicer pins, the RC routes, the history
bench, the slicer benches on the lane's own top and the error-path check that judges each error decision
against the error summer's kick-free level and the error slicer's trip in place. The reviewers read the
circuits, decks, bench code and documents, ran the unit tests, and put a model slicer through the trip
ramp and the check together. A1 to A7 belong to the work on the sampling instant that follows this one
and are not fixed here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - A1
     - The companion, the threshold staircase and the trip in place read x and y at the aperture that the
       aperture deck finds with clkbuf driving lumped capacitors. The slicers in the lane sample 0.75 to
       2.0 ps later, where x rises at about 1.7 mV/ps, so a level is read 1.3 to 3.4 mV off against a band
       of 1.16 to 1.52 mV. At commit 44d8dd3 (ss_cold, error code 51) two decisions read 2.3 and 2.0 mV
       below the trip were decided 1.
     - high
     - Not fixed here. Each slicer's sampling instant is to be measured in place on the lane's clock tree,
       and every level read there.
     - Waits for the work on the sampling instant.
   * - A2
     - The error slicer's trip in place is subtracted from x and never judged. A model slicer with 3 mV of
       offset (trip 3.08 mV) or +-3.9 mV of memory (hysteresis 3.92 mV) passes the ramp and the check
       with 0 errors.
     - medium
     - Not fixed here. The trip is to be gated against the isolated StrongARM's offset plus the self-kick,
       and its hysteresis against the band's hysteresis term.
     - Waits for the work on the sampling instant.
   * - A3
     - The level margin of 1.0 mV is stated as kick, timing and companion terms that add to 1.14 to
       1.24 mV, and the companion's odd-summer shift (0.51 mV at tt, 0.63 mV at ff_cold) is over its
       share while the code rejects it only above the whole margin.
     - medium
     - Not fixed here. The margin is to become a linear budget with every term printed and gated at its
       share.
     - Waits for the work on the sampling instant.
   * - A4
     - When the slicer bench stopped drawing the tap DAC, data_sigma_mv fell from 4.04 to 2.38 mV at
       ss_cold, although a static tap cannot move a trip read at the slicer's own pins. The levels were
       read 1 ps before the clock edge while still carrying part of the odd slot's step.
     - high
     - Not fixed here. A seed with only the tap DAC drawn must leave the pin-referred trips within the
       bench's resolution, then the tap DAC is drawn again.
     - Waits for the work on the sampling instant.
   * - A5
     - The StrongARM block deck clocks its slicer from an ideal 15 ps pulse, and the aperture deck loads
       clkbuf with lumped capacitors (the cause of A1).
     - medium
     - Not fixed here. Both decks are to take the lane's clock tree after clkbuf.
     - Waits for the work on the sampling instant.
   * - A6
     - The history bench knows each trip to about +-0.1 mV but prints memory to 0.001 mV, and at ss_hot
       with doubled loads it refused a 0.26 mV turn-back against a 0.05 mV tolerance and printed nothing.
     - low
     - Not fixed here. Memory is to be printed with its resolution and the tolerance set from the measured
       scatter.
     - Waits for the work on the sampling instant.
   * - A7
     - Routes leave out via resistance. A single-cut stack adds about 83 Ohm at the clock driver and 63 Ohm
       at each pin, which could take the ss_hot clock edge from 18.8 ps to the 20 ps limit.
     - medium
     - Not fixed here. A via stack is to be placed at each route end with its cut count on the route line.
     - Waits for the work on the sampling instant.
   * - A8
     - The clean-clone sign-off run of commit a184543 took 101.9 minutes on its 8-core machine against
       CI's 120-minute limit. The flow ran every OpenROAD step on one thread, because signoff starts a
       command bench with OMP_NUM_THREADS=1, which ``nproc`` honours, and the layout fault reran it alone
       after the spec check. The slicer bench ran 51 transients on the whole front end, and the lane
       transient took 2.7 to 2.9 CPU s a UI.
     - high
     - Partly fixed. The flow takes every core that the run may use and prints its threads and elapsed
       time, the slicer bench runs on the slicer block with one staircase a seed, the error slicer's fine
       ramp is 26 ckp periods each way, the history bench searches +-5 mV in six runs, a stalled
       threshold search ends and the flow's idle threads sleep. The characterisation also ran once a corner
       for the lane and model benches, which B1 removed. On one machine the run fell from 40.6 to 25.0 minutes and the layout
       fault from 917 to 317 s, but the benches' CPU fell by 27 %, not half. The lane transient's step, an
       own-latch deserialiser, a shorter kickback deck and a shorter threshold sweep were tried and not
       kept (design notes).
     - The CPU ledger of the datasheet, from clean-clone CI runs of commits 8b7decc, 351e4a8 and cca6b79
       on one machine, beside the run of a184543; the flow bench's ``flow_threads`` and
       ``flow_elapsed_s``.

Review of the sign-off cost work
--------------------------------

The lane was reviewed after the sign-off cost work (commit 768e25e): the flow on every core, the slicer
block bench with one staircase a seed, a shorter trip ramp and history search, and a characterisation run
once a corner and read by the other bench. The reviewers read the changed benches, ran small cases and
compared the slicer bench's step with converged runs. Minor items fixed with these: flow/run says why the
layout fault's flow takes every core, comments on the trip's distance from the ramp's centre and on the
code that passes the threshold sweep's end match the runs, the design notes on the slicer bench's solver
and tap DAC match the code, and tests/test_characterise.py runs every test when run directly.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The model bench printed a characterisation that the lane bench had measured, from a store two
       folders above the run folder whose key left out the channel, the transmitter, .spiceinit, the OSDI
       models and the simulator. Model benches of four modified channels with run folders under one parent
       shared one result, and two trained on a characterisation made on another channel.
     - high
     - The store and its tests are removed. Every bench characterises at its own corner in its own run
       folder and prints its own ``char_cpu_s``. No cut of repeated work inside the characterisation was
       made.
     - The model bench's ``char_cpu_s`` and ``cpu_char_*`` figures at every corner of the sign-off run;
       the characterisation logs in each model bench's run folder.
   * - B2
     - The trip ramp accepted a flip that turns back within three steps, at least 0.29 mV of resolution,
       while the check wants under a tenth of the band (0.11 to 0.15 mV), so every such flip was refused,
       the trip figures were printed before their check, and the doubled-load report at ss_hot could not
       be made.
     - high
     - A second ramp over the first ramp's flips in steps of about 0.024 mV where the first does not
       resolve, the trip figures printed after the check, a refused check printed as unmet with its span
       beside the figures that stand without it, the history bench's refused search printed the same way,
       and ``make doubled`` run again.
     - tests/test_errortrip.py (the doubled-load pattern 0, 1, 0, 1 and a clean flip with known answers,
       the joined ramps, a refused wide turn-back, ``measure_trip`` on a scripted lane), tests/test_lane.py
       and tests/test_history.py; the datasheet's Margins at doubled wire loads.
   * - B3
     - The slicer bench's 4 ps gear step read offsets 2 to 8 % high (up to 10 % at ff_cold on the largest
       seeds), 0.2 mV of the error slicer's 0.33 mV margin at ff_hot.
     - medium
     - The bench runs trapezoidal at 3 ps, within 0.16 mV of 1 ps runs on the largest seeds at tt, ff_hot
       and ff_cold, against the bench's 0.25 mV resolution.
     - Design notes, Slicer offsets against the integration step; the slicer rows of the sign-off run.
   * - B4
     - Eight slips of the generated staircase (reading instant, transition time, level source alternation,
       source impedance factor, column order, steering window, direction sign, steering latch) passed all
       37 slicer tests.
     - medium
     - The generated staircase and source deck run through ngspice on a scripted block with known trips.
     - tests/test_staircase.py, which fails on each slip (design notes, Staircase tests passed timing and
       source slips).
   * - B5
     - signoff prints a pending row's reason only under a key of one of its checks, so the rows with keys
       that name no check appeared in no CI log.
     - medium
     - ``.ci/run`` prints signoff/pending whole at its end, whatever the run's outcome.
     - The CI log of the final run.
