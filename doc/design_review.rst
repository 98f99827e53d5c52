Design review
=============

The plan of laisense was reviewed against its specification before any circuit was drawn,
and again later by reading. Each finding below came with a concrete failing case worked
through the plan. The table gives the fix that the design carries and the test or run that
covers it. Rows 14 onwards come from a review of the landed channel, its operating points
and waveforms at the three corners, and its measurement code. The figures in the fix column
come from the benches named in the last column, on the schematic for rows 1 to 12 and with
the core extracted from its layout for the later rows. An aim that is still missed is said
so, and its figure stands in ``signoff/pending``.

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
     - PD parks the mirror line on both sides of the filter about 0.3 V above its working
       level, so every release starts from the same state. The boost pulls the line through a
       diode made of reference fingers, and the filter settles in 150 ns. wake_ns is the worse
       of a cold release and a release after a burst with PD high for 1 us. A release after
       20 us of PD is recorded by ``make records``.
     - ``channel`` (wake_cold_ns, wake_warm_ns, wake_ns)
   * - 13
     - The specification judges transfer error with the core extracted, and sense deviation and
       noise extracted, but the rows sit in a configuration of kind models, which simulates the
       schematic. Coupling in the drawn core would not be seen, and a DRC or LVS error in the
       core would gate nothing.
     - rows judged on the wrong netlist
     - The core is drawn by layout/core.tcl. The configuration of kind models simulates
       Magic's extraction of the core in every bench, and signoff/laisense_core.toml, of kind
       analog, holds DRC, LVS and the core's own sense-deviation row on the core alone.
     - ``signoff run`` on both configurations
   * - 14
     - The PREF sink sat at Vds 0.295 V at ss_cold and 0.836 V at ff_hot against the IBIAS
       diode's 0.671 and 0.573 V, so IDAC came out 1.9% low and 1.2% high, the whole of the
       channel's 1.80 and 1.05 %FS.
     - costs transfer error
     - Every NMOS sink is made of input units under the same low-Vt cascode, whose gate sits on
       the IBIAS pin, so each bottom device sits at the input's drain voltage (0.15 to 0.18 V).
       IDAC reads 99.81 to 100.19 uA on the extracted core.
     - ``mismatch`` (block_idac_ua) and ``bias`` at every corner, ``channel``
       (transfer_error_pct)
   * - 15
     - The 6 pF line capacitor returned to VSS while the unit gates return to VDD, so above the
       filter corner PGATE did not follow VDD: 111 uA/V at 173 kHz and 354 uA/V at 720 kHz at
       tt.
     - supply rejection
     - The line capacitor returns to VDD. What is left comes from the cascodes' overlap
       coupling VDD into the IBIAS line: 3 to 7 uA/V at tt and ff_hot, and 15 uA/V at 1 MHz at
       ss_cold, above the 10 uA/V that was aimed for.
     - ``supply`` at every corner (printed, no row); the ss_cold figure stands in
       ``signoff/pending``
   * - 16
     - The IBP and IBO sinks (W 13.5 / L 1) copied an L = 8 diode, so IBO was 7.2 uA at tt and
       6.2 uA at ss_cold. The OTA tail, the dump standby, the clamp references and the swing-
       limit string came out 20 to 38% low.
     - bias accuracy
     - Sinks of whole input units at the diode's L: IBP and IBO are 10.0 uA within 0.3% at
       every corner. The blocks biased from them now draw their design currents, so the active
       current rose to 762 uA at tt (limit 850).
     - ``bias`` at every corner
   * - 17
     - The high swing limit conducted from VINT 1.03 to 1.10 V while VINT reached 1.12 to 1.24
       V at 90 uA, so the limiter took 26 to 47 uA every cycle and SUM dipped 70 to 86 mV.
     - costs transfer error
     - VLH and VLL are taps of the VREF divider, so they track VREF. At 0.805 and 0.135 VDD
       both onsets stood 125 to 152 mV outside VINT's excursion at the three corners; at 0.885
       and 0.05 VDD, after the crossings (row 25), they stand 259 to 301 mV outside it on the
       extracted core.
     - ``swing`` (margin_high_mv, margin_low_mv) at every corner
   * - 18
     - The OTA's output mirror was in triode by 13 to 27 mV at 105 to 113 uA, its large-signal
       Gm was 1.3 to 1.9 mS, and SUM stepped 70 to 95 mV at each IDAC edge, reaching SENSE as
       4.5 to 9 mV of ripple.
     - costs transfer error and SENSE ripple
     - A two-stage OTA with Miller compensation, its output stage class AB (row 27), and 3 pF
       of MIM at SUM. SUM's largest step within a cycle is 19 to 26 mV.
     - ``channel`` and ``swing`` (sum_step_mv), ``stab_int`` at every corner
   * - 19
     - The keep-alive feed and twin were low-Vt devices of 3.2 um2, about 0.3 %FS of mismatch
       at 1 sigma, and the twin gave 3.62 uA against the sink's 3.70 uA at tt because their
       drains sat at different voltages.
     - costs transfer error under mismatch
     - The twin copies a regular-Vt diode of 50 um2, fed by an NMOS copy of the sink's own
       diode, so the setting device drops out of their difference. Twin and sink agree within
       0.05 uA at every corner.
     - ``mismatch`` (30 samples at tt); a scratch operating point for the twin against the sink
   * - 20
     - At ss_cold the comparator's latch settled 1.7 to 2.6 ns after CLK, but the retiming
       flip-flop sampled at 2.1 to 2.4 ns, so every change of decision examined reached BIT a
       clock late. At tt the margin was 0.1 to 0.3 ns.
     - breaks the modulator at ss_cold
     - Low-Vt latch devices and a wider input pair in the StrongARM, and five clkdlybuf4s50
       cells after the three delay gates, which slow with the logic. The retiming clock comes
       2.6 to 4.8 ns after CLK.
     - ``channel`` (late_decisions, retime_margin_ns) at every corner
   * - 21
     - The boost pulled PGATE 115 mV below its working level at tt while WAKE was high, and at
       the reported wake-up time IDAC was still about 9% high.
     - costs wake-up
     - PD parks the line 0.3 V above its working level, the boost diode is made of reference
       fingers, and the boost sink's own channel charge cancels most of the release kick. IDAC
       settles within 0.25% in 725 to 975 ns on the extracted core. The aim of 400 ns, and of
       settling before READY at ss_cold, is missed.
     - ``idac_wake`` at every corner (printed, no row); the miss stands in ``signoff/pending``
   * - 22
     - The sense and stab_rgc benches held SUM with an ideal 1 S servo and 100 pF in place of
       the integrator.
     - stand-in for a block
     - Both benches load the input stage with the real integrator and comparator, closed at DC
       by the noise bench's 1 GH inductor across Cint.
     - ``sense``, ``stab_rgc`` and the core's ``core_sense`` at every corner
   * - 23
     - The integrator's low swing limit rang during wind-down (40 mV at tt and 250 mV at
       ss_cold in a block run).
     - overload recovery
     - Each limit pair drives the output stage's input through one mirror, so its loop crosses
       over below the mirror poles.
     - ``make records`` (benches/swing_step.sp and the overload steps of benches/overload.sp)
   * - 24
     - The dump-node servo and follower, the SUM clamp and the swing limiter had no stability
       figure.
     - unknown margin
     - The dump servo, closed in normal operation, shows 84 to 86 deg at every corner. The
       clamp and the limiter act only in overload, and their step responses in doc/records.md
       show no ringing.
     - ``stab_dump`` at every corner; ``make records``
   * - 25
     - At the crossings of the ranges (make crossings) the swing limits sat inside VINT's
       excursion at ff, 85 C and 1.62 V with R and C low (-1.8 and -11.7 mV), and stood only
       38 and 25 mV outside it at ss, -40 C and 1.62 V with R and C low. VINT's excursion
       about VREF does not shrink with VDD and grows as Cint falls, while the taps at 0.805
       and 0.135 VDD close in on it as VDD falls. At ff, 1.98 V with R and C high the swing
       bench stopped, as its 40-cycle hold at 0 uA was too short for VINT to reach the low
       limit.
     - costs transfer error at low supply
     - The taps sit at 0.885 and 0.05 VDD. The limits stand 113 to 372 mV outside VINT's
       excursion at the four crossings. The swing bench holds 0 uA for 80 cycles. In the
       channel's overload steps VINT still runs past the limits towards the rails, and
       recovery to a correct word stays 581 ns from 0 uA and 381 ns from 120 uA.
     - ``swing`` in ``make crossings`` and at every corner; ``make records``; the crossings
       stand in ``signoff/pending`` until their corners join the locked ones
   * - 26
     - The mismatch bench read a nominal transfer error of 0.52 %FS at tt on the extracted
       core, from a pulse charge of +15.7 fC, while the channel's nominal error is 0.01 %FS.
     - mismatch figure biased by the bench
     - The charge integral of SUM's current needs time steps of 0.1 ns or less at the IDAC
       edges; the deck took up to 0.5 ns. It now takes 0.1 ns with Gear integration (+2.9
       fC, against 3.0 fC at the tightest tolerances tried, in scratch runs of the deck at tt),
       and reads 0.08 %FS nominal at tt in ``make corners``.
       At ss_cold and ff_hot the block figures still read 0.74 and 0.66 %FS against the
       channel's 0.09 and 0.18, through a leakage figure that the channel does not show.
     - ``mismatch`` at every corner and with 30 samples at tt
   * - 27
     - With IDAC dumped, which stab_int never simulated, the class-A output stage sourced
       Cint's current and the margin fell to 41.9 deg.
     - breaks pm_integrator
     - A class-AB output stage, 1 pF Miller on each gate.
     - ``stab_int``, both states, every corner
   * - 28
     - The documents gave BIT's delay as 2.6 to 4.8 ns, and the wake-up, power-down current,
       noise and SENSE's wake-up dip without their conditions.
     - misleads the user
     - Claims narrowed, the SDC allows 10 ns on bitstream.
     - ``make sta``
   * - 29
     - No document said how long PD must stay high after a supply ramp; every channel bench
       released from a settled power-down.
     - misleads the user
     - The pin rows and the datasheet give the first release's wake-up after a ramp.
     - ``ramp_release`` at ss_cold
   * - 30
     - The ramp runs released PD only 5 ns after a CLK edge; 5 ns before one, the first
       release woke in 1030 ns (ss_cold, 70 uA).
     - misleads the user
     - The documents ask for a 20 us hold.
     - ``ramp_release_late`` at ss_cold
