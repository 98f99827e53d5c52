Design review
=============

The plan of laisense was reviewed against its specification before any circuit was drawn,
and again later by reading. Each finding below came with a concrete failing case worked
through the plan. The table gives the fix that the design carries and the test or run that
covers it. The figures in the fix column come from the schematic, in the benches named in
the last column. A run that is not built yet is named as such, and its row stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 12 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The bench's 10 MOhm across IBIAS, returned to ground, takes 63 to 72 nA, so IDAC and
       IFLOOR come out 0.6 to 0.7% low and the transfer error at 90 uA grows by up to 0.65% FS.
     - costs transfer error
     - IBIAS is defined at 0.7 V and the bench returns its 10 MOhm to 0.7 V. The bias block
       holds the pin at 0.57 to 0.68 V over the corners with a diode of W/L = 8, so at most
       13 nA (0.13%) flows through the bench resistor.
     - ``channel`` (transfer_error_pct) at every corner
   * - 2
     - Correcting the density by Cint times the change of VINT alone, with a nominal Cint,
       misses SUM's step between BIT states and the 7.1 to 9.0 pF spread of Cint.
     - costs model agreement
     - The correction uses Cint times the change of V(VINT) - V(SUM) at the same clock phase,
       with Cint measured in the same run by a replica MIM, and each segment follows a
       16-cycle gap.
     - ``tests/test_measure.py`` and ``tests/test_channel_post.py`` (known answers of the
       correction); model agreement is not built yet
   * - 3
     - With PD released at 90 uA the settled word is 6.8, so a pinned modulator saturating at 7
       passes the wake-up measure.
     - wake-up not measured
     - PD is released at 50 uA (mean word 3.6), the segments run 50, 90 and 10 uA, and the wake
       measure refuses a stretch whose settled mean is more than 1 LSB from the ideal word.
     - ``channel`` (wake_ns); ``test_wake_pinned_sequence_fails``
   * - 4
     - A 0.6 V reference from IBIAS through res_high_po moves by about 55 mV over the corners,
       which moves the current through the sense device's 100 kOhm by 0.55% FS, and puts SUM at
       0.93 V at ss_cold.
     - costs transfer error and headroom
     - Iin is the current measured out of SENSE. The movement of SENSE with Iin has its own
       row, and the held level is printed. Headroom is set with VREF at its ss_cold value.
     - ``channel`` (sense_level_v), ``sense`` (deviation_mv)
   * - 5
     - An nfet_01v8 input device needs its gate near 1.45 V at ss_cold, leaving the amplifier
       0.15 to 0.2 V below a 1.62 V supply.
     - margin on sense deviation
     - The input device is nfet_01v8_lvt.
     - ``sense`` at ss_cold
   * - 6
     - PD gates the clock, so a decimator that only sees PD through a synchroniser freezes with
       READY high and flags a stale word after release.
     - breaks READY
     - PD clears the decimator at once and is released through a two-flop synchroniser.
     - ``channel`` (READY must be high in every measured segment); the RTL bench and the reset
       test are not built yet
   * - 7
     - If SUM's pull-up and Cint's short let go before the OTA regulates, SUM and VINT fall at
       65 mV/ns and SENSE collapses.
     - costs wake-up
     - The bias, the OTA and the amplifier wake on raw PD. SUM, Cint and the comparator are
       released 4 cycles later by PD synchronised in kit flip-flops.
     - ``channel`` (wake_ns, sense_wake_min_v)
   * - 8
     - Beyond full scale VINT winds up, SUM falls onto SENSE, and a later step to 50 uA gives
       about 4 cycles of zeros with READY high.
     - margin, recovery
     - A clamp from VDD holds SUM 150 mV below VREF, and VINT's swing is limited.
     - overload recovery make target, not built yet
   * - 9
     - With 50 um2 per IDAC unit the worst of 30 mismatch samples reaches 1.35 to 1.7% FS where
       1.0% was budgeted.
     - costs transfer error under mismatch
     - About 150 um2 of gate per IDAC unit and a mirror reference at the units' density.
     - ``mismatch`` (30 samples at tt)
   * - 10
     - From a cold release a 4.9 pF mirror line charged by 10 uA takes 735 ns at ss_cold, so the
       first clean word comes at 1050 ns.
     - costs wake-up at ss_cold
     - A 150 uA boost through a short diode sized to sit at the reference's level charges the
       line during the 4-cycle wake-up window, and the line filter's 150 ns time constant
       removes what is left before the fourth word.
     - ``channel`` (wake_ns) at every corner
   * - 11
     - The noise table ignored flicker and the mirror ratio. The IBIAS input device alone,
       multiplied by 10 into IDAC, gives about 21 nA and 31 to 38 nA in all.
     - margin on noise
     - An RC filter on the IDAC mirror line, bypassed during the boost, with 6 pF of MIM
       beside the unit gates because the filter resistor's own kT/C noise does not fall with a
       larger resistor. The reference runs at 40 uA, so that the mirror into IDAC multiplies
       by 2.5, and VSREF comes from a resistor divider, whose noise the sense node would
       otherwise carry into the sense device. The noise deck prints the filter resistor's own
       contribution and fails if it is zero.
     - ``noise`` at 27 and 85 C
   * - 12
     - A wake-up soon after a burst finds the mirror line still charged. The boost drives it
       towards five times its level, and the filter leaves IDAC about twice its value 850 ns
       later. The wake-up row starts with PD high and never sees this.
     - costs wake-up after a burst
     - Raw PD pulls the mirror line to VDD on both sides of the filter, so every release starts
       from the same state. The boost pulls the line through a diode sized to land at its
       working level rather than past it, and the filter settles in 150 ns. wake_ns is the
       worse of a cold release and a release after a burst with PD high for 1 us.
     - ``channel`` (wake_cold_ns, wake_warm_ns, wake_ns)
   * - 13
     - The specification judges transfer error with the core extracted, and sense deviation and
       noise extracted, but the rows sit in a configuration of kind models, which simulates the
       schematic. Coupling in the drawn core would not be seen, and a DRC or LVS error in the
       core would gate nothing.
     - rows judged on the wrong netlist
     - A second configuration of kind analog for laisense_core runs the channel, sense and noise
       benches on the extracted core at the same limits. It needs the drawn core and a locked
       limits file of its own.
     - not built yet, listed in ``signoff/pending``
