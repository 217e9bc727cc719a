Design review
=============

The plan of the lane was reviewed before design work by reading and hand calculation, without simulation.
Each fault below was shown with a failing case. The plan carries every fix, and no requirement was eased.
A second reading of the plan added two cases (S1 and S2).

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
     - Not built yet. The logic bench will carry a case whose top codes over-equalize.
   * - R6
     - The error threshold adapted once goes stale when the CTLE code changes the low-frequency gain, and
       the tap random-walks.
     - high
     - The threshold and the tap adapt together at every code until both dither within 2 LSB.
     - Not built yet. The logic bench will check the trained tap against the model's first post-cursor.
   * - R7
     - The eye-only score keeps code 0, whose large tap is the first margin lost to a late tap.
     - medium
     - A code is scored by its eye less a share of its trained tap (a register field, 1/2 at reset).
     - Not built yet. The logic bench will carry a case where eye and score pick different codes.
   * - R8
     - Characterisation, training and faults repeated at every corner put CI at 250 to 330 CPU minutes.
     - medium
     - The lane bench runs no long model run, the slicer bench loops its seeds in one deck, and no fault
       is aimed at the lane bench. The CPU time of every bench is kept in the datasheet.
     - The lane bench prints ``cpu_s_per_bit`` of its transient. The datasheet keeps the ledger.
   * - S1
     - With the transmitter off and an offset that reads 0 V as 0, no bit is decided 1, the threshold never
       moves and the eye search finds every threshold clean, so training reports ``trained``.
     - high
     - A code counts as closed unless its window holds both ones and zeros on each path, and ``trained``
       is set only after the PRBS7 checker, which rejects all-zero data, runs clean.
     - Not built yet. The logic bench will carry a case with the transmitter off.
   * - S2
     - No row exercises the transistor error path or its bit alignment with the logic. Swapped error
       slicer inputs or a late error nibble pass every row, yet sign-sign LMS would adapt the wrong way.
     - high
     - Nibble pairing is defined (see the datasheet, Deserialiser words). The lane bench compares every
       error-slicer decision with the even summer's voltage against the threshold and counts
       disagreements in ``errors``. Replaying the three nibbles through the logic's word stage waits for
       the logic.
     - The lane bench's ``error_path_errors`` figure, summed into ``errors``.
