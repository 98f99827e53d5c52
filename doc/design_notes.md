# Design notes

Each entry is a failure met while the channel was designed, with its cause and the fix that the design now carries. Figures come from the schematic unless they are said to come from the extracted core. Figures quoted with a bench name (channel, noise, sense) come from `signoff sim signoff/laisense.toml BENCH`; the others come from scratch decks of single blocks, outside the repository, at tt unless a corner is named.

## Input stage and current cells

| Failure | Cause | Fix |
|---|---|---|
| A regular-Vt IBP diode left IBP at 0.3 V, and a regular steering switch would not turn on at ss_cold. | pfet_01v8 has a threshold near 1.1 V at ss_cold. | Low-Vt devices for the bias mirrors, cascodes and switches. The IDAC and IFLOOR units stay regular-Vt, because pfet_01v8_lvt has almost twice the threshold mismatch per area. |
| The regulating amplifier took 270 to 370 ns to settle after release. | A long-L IBP line and 1.7 pF on the common-gate gate. | Split tails with 60 kOhm between them, 0.7 pF on the gate, L = 1 on the IBP line. |
| IFLOOR came out 27% high, and the IDAC ratio 1% low. | A density-scaled width of 2.6 um falls in another model bin, and unequal finger widths shift the ratio. | IFLOOR units of W = 1.86 um, and 10.4 um fingers in every IDAC unit and the reference. |
| The common-gate gate sat too high at ss_cold. | The lvt threshold rises as L shrinks. | L = 0.5 (the lowest threshold of the lvt lengths) and W = 120 um. |
| The dump node rang by 90 to 200 mV. | A shunt regulator and a flipped voltage follower both lacked phase margin or headroom. | A 400 um weak-inversion follower whose gate is set by a replica and a slow servo, with 3.4 pF on the gate. |
| The SUM clamp oscillated with 2.6 V peak to peak, or leaked microamperes. | A resistor-loaded clamp and followers without headroom. | A current-mode threshold with low-Vt followers, whose mirror passes only current above 10 uA. |
| Power-down leaked 0.78 uA at ff_hot. | SUM at VDD leaked through the off low-Vt switch and the dump follower. | An NMOS on PDAB in the follower's drain, 39 nA left. |
| The filtered IDAC line moved by 60 mV when SUM was released, and IDAC then stayed high for microseconds. | In power-down the dump servo pulled its follower's gate to VDD and took microseconds to bring it down, so the boost ran with no path for IDAC and the units sat in triode. When SUM let go the units entered saturation and their channel charge landed on the line. | Power-down pulls the follower gate low, so DUMP has a path from the first nanoseconds, and the servo tail runs at 10 uA so that the gate settles in about 300 ns. |

## Bias

| Failure | Cause | Fix |
|---|---|---|
| The wake-up boost never acted. | The boost node's pull-up was driven by the wrong polarity of WAKE, so it fought the boost sink. | The pull-up acted in power-down only. It was later replaced by the park switches below. |
| The filtered line jumped by 30 to 60 mV when the boost ended. | The boost device sat on the line with its drain rising to VDD, and its channel charge moved onto the line. | The boost device is diode-connected on its own node and joins the line through a switch, so its gate leaves the line with it. |
| Every sink dipped at release, and the references took 400 ns. | Power-down switches in the sources of the sinks, and a large boost device on the IBIAS line, coupled their gate charge into the IBIAS line. | The input diode stays on in power-down, and the switches sit above the bottom devices (see the cascoded sinks below). |
| IDAC at ff_hot came out 2.1% low. | About 14 nA of leakage through the power-down pull-up and the bypass switches dropped 2.6 mV across a 142 kOhm filter resistor. | High-Vt bypass PMOS and a shorter filter resistor (14 kOhm today). |
| The noise bench read 62 to 66 nA rms at tt. | VSREF came from a resistor string fed by a short mirror device. The sense node follows VSREF, so its noise drove current through the sense device's 100 kOhm and 2 pF. | VREF and VSREF come from a resistor divider on VDD, which adds only its own thermal noise. Note that the SENSE level now follows VDD (0.530 V at ss_cold, 0.665 V at ff_hot in the channel bench); the sense-deviation row bounds only its movement with Iin. |
| VREF and VSREF moved by 10 to 20 mV at the bit rate, and VREF took 300 ns to settle after release. | 0.1 pF on a 45 kOhm divider does not hold against the OTA's and the comparator's kickback, and 2 pF does not settle within the wake-up window. | 2 pF on each, and a ten times stronger divider of the same ratio joined during the 4-cycle boost window. |
| The noise bench read 46 nA rms at tt after the divider change. | The IDAC reference ran at 10 uA, so the shot noise of its NMOS sink and the reference's own noise were multiplied by 10 into IDAC. The filter resistor's kT/C on the 4.4 pF line adds 24 nA that a larger resistor does not reduce. | The reference runs at 40 uA, and 6 pF of MIM sits on the line beside the unit gates with a 14 kOhm filter resistor (the same 150 ns). The noise bench then read 34.0 nA at 27 C and 34.7 nA at 85 C. The IBIAS input diode, whose noise the mirrors still multiply by 10 into IDAC, is now the largest term. |
| The IDAC line settled for microseconds after release, and the channel's 50 uA segment read 2.75% low. | With a 0.7 us filter every kick of the wake-up (the boost's level error, SUM's release) stayed on the line for microseconds. A longer bypass did not help, because IDAC switching moved PREF while the line was bypassed. | A 150 ns filter, and the fixes to the dump node above. |
| IDAC read 1.9% low at ss_cold and 1.2% high at ff_hot (transfer error 1.80 and 1.05 %FS). | The PREF sink sat at Vds 0.295 V at ss_cold and 0.836 V at ff_hot against the IBIAS diode's 0.671 and 0.573 V, and its output conductance moved its current. A follower lifting the node alone would have made ff_hot about 3% high. | Every sink is made of input units (W 64 / L 8) under the same low-Vt cascode, whose gate sits on the IBIAS pin, and the input diode has that cascode too. Each bottom device sits at 0.15 to 0.18 V, and IDAC reads 99.81 to 100.19 uA. |
| IBP and IBO came out 6.2 to 8.1 uA, and every block biased from them ran 20 to 38% low. | Sinks of W 13.5 / L 1 copied an L = 8 diode. | Sinks of whole input units at the diode's L. |
| A power-down switch above the low-Vt cascode kicked IBIAS by 90 mV at release. | The cascode sat in strong inversion with no current, and its channel charge moved onto the IBIAS line. | The switch sits between the bottom device and its cascode. |
| Cascodes of W 768 / L 4 on the pin loaded the IBIAS line with 30 pF and kicked it by 44 mV. | Too much gate on the pin. | Cascodes twice the unit width at L = 1.5. |
| IDAC came out 0.17% high. | One 128 um finger on the input cascode against 64 um fingers on the sinks. | Equal 64 um fingers everywhere. |
| Above the filter corner the input-referred supply current reached 354 uA/V at 720 kHz. | The 6 pF line capacitor returned to VSS while the unit gates return to VDD. | The capacitor returns to VDD. The overlap of the cascodes still couples VDD into the IBIAS line, so 15 uA/V remain at 1 MHz at ss_cold. Narrower cascodes (96 and 64 um) and a separately biased cascode line each traded it for IDAC error or a larger release kick. |
| The boost pulled PGATE 115 mV below its working level while WAKE was high, and IDAC was still 9% high at the reported wake-up. | A short boost diode sized at tt, with the line pulled to VDD in power-down. | PD parks the line 0.3 V above its level through the boost diode and a 0.3 uA trickle, the boost diode is made of twelve reference fingers, and the boost sink (L = 5.2) ends WAKE with a channel charge that cancels most of the release kick. The balance is delicate: L from 4.8 to 5.6 worked, and a cascode width change moved ff_hot between 625 and 1025 ns. IDAC now settles in 725 to 975 ns on the extracted core (make corners), not the 400 ns aimed for. |
| A cascoded boost sink coupled PBOOST's return to its park level into IBIAS (35 fC). | The cascode's overlap. | No cascode, and the switch at PBOOST. |
| Regular-Vt keep-alive devices on the low-Vt IBP line sat below threshold at ss_cold. | pfet_01v8 needs more gate drive than the IBP line gives there. | The twin has its own regular-Vt diode, fed by an NMOS copy of the sink's diode. |
| The first IDAC wake-up bench read current limited by headroom. | It held IDAC into a SUM that was still pulled up, and VINT ramped into its limit once IDAC was off its final value. | IDAC is steered as the clocking block steers it, a resistor across Cint keeps VINT in range, and the bench fails when SUM leaves its level. |

## Integrator

| Failure | Cause | Fix |
|---|---|---|
| The recycling mirror ratio fell to 2.9 instead of 4. | The L = 0.25 devices saw about 1 V on the diode side and 0.2 V on the output side. | The diode side is cascoded. |
| IBO sat at 0.27 V at ss_cold, below what the bias block's sink needs. | A W 4 / L 1 pfet diode needed 1.35 V of gate drive at 10 uA. | W 8 / L 0.5. |
| The folding sources sat at the edge of saturation at ss_cold. | A plain diode set the PMOS cascode bias. | A triode device with a cascode replica sets it. |
| The loop showed a right-half-plane pole with the real bias block. | The swing limit devices had their gates on VREF, and their overlap capacitance from VINT into the high-impedance VREF closed a positive loop through the non-inverting input. | The limit devices take their gates from the cascode bias lines, and the stability bench stops on a rising phase. |
| Clamps from VINT to a rail either leaked or gave way, and a first limiter latched. | 0.1 V between the linear range and the limit, and an OTA able to drive 250 uA. | A small pair compares VINT with its own limits and starves the recycling diode on the outward side only, after a 2 uA dead zone. |
| The high swing limit conducted from VINT 1.03 V at ss_cold and 1.10 V at tt, while VINT reached 1.12 to 1.24 V at 90 uA. It took 26 to 47 uA every cycle and SUM dipped 70 to 86 mV. | VLH and VLL came from a 5 uA string fed by IBO, which the bias block delivered 20 to 38% low. | VLH and VLL are taps of the VREF divider, so they track VREF. The swing bench holds both onsets more than 100 mV outside VINT's excursion. |
| SUM stepped 70 to 95 mV at every IDAC edge and settled in 11 ns. | A single-stage OTA carried Cint's ramp current through its own Gm (1.3 to 1.9 mS large-signal), and more Gm pushed its crossover past the non-dominant poles. | A two-stage OTA: the recycling folded cascode drives an output stage with Miller compensation (class AB since the failure below on the dump state). |
| After that, SUM still peaked 45 to 55 mV within 1 ns of each IDAC edge. | The IDAC edge is faster than the loop. | 3 pF of MIM from SUM to VSS. A load on VINT helped less. |
| The folding sources sat 38 mV from triode at ss_cold. | The triode replica's drop was too small. | XPCR is 1 um wide instead of 1.5 um (67 mV of margin at ss_cold). |
| The low swing limit rang at every comparator kick during wind-down (15 to 20 mV at ss_cold, 250 mV with IBO at 6 uA). | Two mirrors of a few uA, one with an 80 um gate, gave the limit pair a gain of about 128, so its loop crossed over above the mirror poles. | Each limit pair drives the output stage's input through one mirror (a low-Vt diode on the low side). The step response of benches/swing_step.sp shows no ringing. |
| At ff, 85 C and 1.62 V, with Cint at cap low, both swing limits sat inside VINT's excursion (margins -1.8 and -11.7 mV), and at ss, -40 C, 1.62 V with res and cap low they stood 38 and 25 mV outside it (make crossings, swing bench, extracted core). | Taps at 0.805 and 0.135 VDD lose a fixed share of the margin as VDD falls, while VINT's excursion about VREF does not shrink with VDD and grows as Cint falls. | Taps at 0.885 and 0.05 VDD. At ff_hot with VDD at 1.62 V the margins read 125 and 113 mV (make crossings). The swing bench's 0 uA hold grew from 40 to 80 cycles, since VINT did not reach the low limit at ff with cap high within 40, and its 104 uA segment from 4 to 16 cycles, since SUM then needs a few cycles to come back from its drift. |
| The low limit lost its hold in deep overload, and VINT fell to 3 to 60 mV at ss_cold. | SUM drifts far above VREF, and the first stage then pushes about 160 uA into the output stage's input. | The low limit's mirror reaches 260 uA. |
| In the channel's overload steps VINT runs past its limits towards the rails: at tt to 0.4 mV with Iin at 0 and to 1.80 V with Iin at 120 uA (4 mV and 1.80 V with the class-A output stage, 61 mV and 1.80 V with the earlier taps at 0.805 and 0.135 VDD). | Once VINT sits on a limit, SUM drifts (IFLOOR has no way out below the range, about 340 mV), and the first stage then drives the output stage's input harder than the limit mirrors can pull back. | Open. Recovery to a correct word stays 581 ns from 0 uA and 381 ns from 120 uA at every corner (make records, extracted core). |
| With the 80-cycle hold at 0 uA, the swing_step bench found no one decision within the 10 cycles it followed after the step to 50 uA (tt, extracted core). | SUM had drifted up during the longer hold, and 45 uA needs several cycles to bring it back before VINT rises. | The bench follows each step to 50 uA for 30 cycles; the first one came 235 to 310 ns after the step from 0 uA (make records). |
| A deck read comparator decisions as raw BIT voltages. | ngspice takes `>` in a `.control` line as output redirection. | `gt` and `lt` in comparisons. |
| With IDAC in the dump node the phase margin fell to 46.5, 51.6 and 41.9 deg at tt, ss_cold and ff_hot (120 uA, VINT 0.42 V above SUM, `signoff sim signoff/laisense.toml stab_int` on the extracted core), below the 55 deg row. stab_int had tied SWS low, so it only simulated IDAC into SUM, where it read 60.9, 64.1 and 56.5 deg over the same sweep. | The class-A output stage pulled VINT up with a fixed 240 uA. With IDAC dumped the stage sources Cint's current, so XOUT fell to about 125 uA at 120 uA, and the output pole fell with its gm towards the loop's crossover (120 to 210 MHz in that state, same runs). | stab_int drives the steering switches from a source through two inverters and sweeps both states, Iin from 0 to 120 uA and VINT 0.45 V either side of SUM, which covers its excursion of up to 0.43 V at ff_hot; pm_integrator_sum and pm_integrator_dump in signoff/laisense.toml hold each state. The output stage is class AB (next section). |

### Output stage in both steering states

The output stage must source up to 115 uA into Cint with IDAC in the dump node and sink up to 105 uA with IDAC in SUM. A floating pair between the folded cascode's two output drains (XFN and XFP, between GP and GN) drives a low-Vt PMOS and a regular NMOS, and two bias stacks copy its translinear loops, so the stage's gm stays near gm_n + gm_p whichever way it drives. The figures below are the worst over both states at tt / ss_cold / ff_hot on the extracted core. The first four attempts ran in scratch copies of the stab_int deck in signoff's run folders, the fourth on an eight-point subset of the sweep (Iin 0 and 120 uA, VINT 0.42 V either side of SUM, both states) that held the worst point of every full sweep run here. The last two come from `signoff sim signoff/laisense.toml stab_int` and, for the crossing, `signoff sim benches/records.toml stab_int --corner ss_rc_low`. Every attempt but the last swept VINT 0.42 V either side of SUM, and the last 0.45 V.

| Attempt | Phase margin (deg) | Integrator supply at tt, IDAC into SUM at 0 uA | Verdict |
|---|---|---|---|
| The class-A stage as it was | 46.5 / 51.6 / 41.9 | 477 uA | Misses the row |
| Class A with the pull-up 44% wider | 61.3 / 64.3 / 57.1 | 581 uA | Rejected: the active current would reach about 867 uA against 850 |
| The pull-up's gate coupled to the NMOS gate through 1.5 pF, biased from IBO through 200 kOhm | 45.6 / 36.0 / 44.5 | 477 uA | Rejected: the 1 pF gate of the L = 0.5 pull-up loaded the high-impedance node more than its gm helped |
| Floating pair, low-Vt output devices, 1 pF of Miller compensation split over the two gates with 1.5 kOhm each | 66.2 / 59.1 / 69.6 | about 540 uA | Rejected: the output rested at 307, 161 and 537 uA, because the L = 0.15 NMOS and the L = 0.35 PMOS sit at a higher drain voltage than their diode replicas, and the low-Vt NMOS leaks 270 nA with 1.98 V across it at ff_hot (a device-level deck), as it would in power-down with VINT at VDD |
| Regular-Vt NMOS output, narrow low-Vt PMOS, 1.5 pF (1 pF on GN with 1.5 kOhm, 0.5 pF on GP with 2.4 kOhm), full sweep | 68.0 / 62.3 / 67.8 | 394 uA | Every channel row met at every corner (SUM step 20.3 / 21.0 / 25.6 mV), but 50.1 deg at ss, -40 C, 1.62 V with R and C low, and the PMOS stack's sink sat at 76 mV at ss_cold |
| The same with 1 pF on each gate, and the floating pair and its replicas twice as wide | 81.1 / 80.3 / 78.7, and 67.3 at ss, -40 C, 1.62 V with R and C low | 407 uA | The design (make corners and make crossings) |

At the twelve crossings of 1.62 and 1.98 V with -40 and 85 C at tt, ss_cold and ff_hot the margin reads 74.2 to 86.8 deg, the lowest at ff with R and C low, -40 C and 1.62 V (`signoff sim signoff/laisense.toml stab_int --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-40,85`, run once outside CI). The rest current of the output still moves with the corner (120 uA at ss_cold, 180 uA at tt, 230 uA at ff_hot), since the output devices see VINT on their drains and the replicas their own gate voltage. The phase margin holds at every corner and crossing run, so the replicas were not cascoded to match.

## Comparator and clocking

| Failure | Cause | Fix |
|---|---|---|
| The comparator showed about 7 mV of hysteresis. | The StrongARM outputs drove NAND inputs whose capacitance depends on the latch's state, so the last decision loaded one side more. | Inverters buffer both outputs into a NOR latch. |
| Settled words at 50 uA spread over 2 to 5 around their mean of 3.6, so the wake-up measure never found a settled window. | BIT was retimed on the falling edge, half a cycle after the decision. That excess loop delay widened the integrator's swing beyond one IDAC step, and the bitstream clustered. | BIT is retimed by a flip-flop on the clock delayed by three kit delay cells (a few ns), which keeps every IDAC pulse one period long with little excess delay. |
| The decimator counted one cycle more than the bench after release. | PD fell while CLK was high, and the plain gating NAND passed a runt pulse. | The clock is gated by the kit's integrated clock gate, which takes PD only while CLK is low. |
| At ss_cold every change of decision examined reached BIT a clock late (52 of 52), the bitstream clustered and VINT's swing grew from 0.40 to 0.64 V. At tt the setup margin was 0.1 to 0.3 ns. | The retiming clock came through three dlygate4sd3 cells, which barely slow at ss_cold (1.6 ns after CLK), while the latch settled 2.0 to 2.9 ns after CLK. With regular-Vt latch devices Vtn + abs(Vtp) nearly fills 1.62 V at -40 C, so the StrongARM regenerated slowly (about 0.7 ns more for each decade less overdrive). | Low-Vt cross-coupled devices and a wider, minimum-length input pair, and five clkdlybuf4s50 cells after the delay gates, which slow with the logic. The retiming clock now comes 2.6, 3.5 and 4.8 ns after CLK at ff_hot, tt and ss_cold (four cells left 0.9 ns of margin at ff_hot on the extracted core), and the channel bench prints late_decisions and retime_margin_ns. |

## Decimator

| Failure | Cause | Fix |
|---|---|---|
| The d_cosim library was written as a hidden file, and a failed Verilator run still exited with 0. | vlnggen names its output after a .v argument, and the sources are .sv. | The Makefile builds in a cleared folder, checks that the library exists and renames it. |

## Model

| Failure | Cause | Fix |
|---|---|---|
| The transfer error from block figures read 0.74 and 0.66 %FS at ss_cold and ff_hot (nominal, extracted core) against the channel's 0.09 and 0.18, through a leakage of -0.61 and +0.53 uA. | The block bench took the input stage's gain and leakage against the sense device's source current, so they held the current that the device's 100 kOhm passes at SENSE's level (0.53 V at ss_cold, 0.67 V at ff_hot, where the device is returned to 0.6 V). The channel takes its error against the current out of SENSE. | The block bench measures the current out of SENSE with a meter, as the channel does, takes gain and leakage against it, and writes the device's loss at 0 and 100 uA for the model bench, which runs the model at the current that the channel's device delivers. The leakage then reads 6, 55 and -169 nA. |
| The model bench's first run at ss_cold simulated its decks at 1.8 V. | The decks set vdd for plain runs, after the corner's header. | The bench writes the header's parameters again after each deck's body, so the corner's are the last definitions. |
| Icarus stopped reading the parameter file with an operand width error. | It cannot take a string as a case expression. | The names are compared in an if chain. |

The model charges each one with the pulse charge over a period, as the block bench measures it on alternating pulses. In the channel a run of ones has only one pair of edges, so at 90 uA (densities near 0.85) the model reads 0.09 to 0.19 %FS below the transistors (make model, extracted core), the largest difference of the three currents.

## Benches and run time

| Failure | Cause | Fix |
|---|---|---|
| The first channel run took 10.8 CPU minutes at tt, against 5. | ngspice cuts trtol from 7 to 1 when XSPICE devices are present, and a 50 ps print step capped the time step. | `.options xtrtol=7 klu`, a 2 ns maximum step, and a shorter plan. The bench then took 5.4 to 8.3 CPU minutes at tt. With the repaired blocks, `xtrtol=3` (below) and the extracted core it took 22.8 to 23.6 CPU minutes a corner, and with the class-AB integrator output stage it takes 7.4 to 9.6 (make corners). It stands in signoff/pending. The XSPICE override was compared with the default on one 2.2 us run at tt: the bitstreams part after 35 cycles, as two runs of a delta-sigma loop at different time steps do, and both hold 33 ones in the 93 cycles compared. |
| The channel bench reported Cint as 7.27 pF where the integrator holds 8.04 pF. | Its replica MIM was drawn before the integrator's unit size was fixed. | The replica is the integrator's 16 units of 15.7 um. |
| Parameters in braces and results of earlier analyses were not seen inside `.control`. | ngspice evaluates braces only on cards, and each analysis writes its own plot. | `.csparam` for timing, and results gathered in the const plot. |
| With `xtrtol=7` the retiming flip-flop missed one decision in the ninth cycle after each release at ss_cold, 2.4 ns after its input had settled, and the bench counted two late decisions. | The trapezoidal rule rang on the flip-flop's internal nodes at the loose truncation tolerance. The same 16-cycle deck captured the decision at the default tolerance, at `xtrtol=4` and at `xtrtol=3`. | `xtrtol=3` in the channel rig. It costs about a third more CPU time. A channel run at the default tolerance did not finish within signoff's 30 minutes at ss_cold. |
| The mismatch bench read a nominal transfer error of 0.52 %FS at tt on the extracted core, from a pulse charge of +15.7 fC a pulse (-5.0 fC on the schematic), while the channel's nominal error is 0.01 %FS. | The charge is the integral of SUM's current, whose spikes at the IDAC edges last well under a nanosecond, and the transient took steps of up to 0.5 ns. The same deck read +3.7 fC with steps of up to 0.1 ns, and +3.0 fC with 0.05 ns and a relative tolerance of 1e-5 (scratch runs of the deck at tt). | The pulse transient takes steps of up to 0.1 ns. The nominal error at tt now reads 0.08 %FS on the extracted core (make corners). The figures at ss_cold and ff_hot then still read 0.74 and 0.66 %FS, for the reason given under Model above. |
| One mismatch draw of 30 (sample 21, schematic, tt) stopped with a time step too small at node dac0 once the pulse transient's steps were capped at 0.1 ns. | The trapezoidal rule, on that draw's switching edges. | The mismatch deck integrates with Gear, which carried through that draw (scratch run of its deck) and reads +2.9 fC a pulse on the nominal extracted core against 3.0 fC at the tightest tolerances. |
| The mismatch bench read Cint as -28 mA of current once the two-stage integrator was in. | With PDS low the integrator's output stage was not held off, and the source that held VINT fed it. The reset switch that holds it off also shorts Cint. | Cint is read from a replica of its 16 MIM units, as in the channel bench. |
| The sense bench took 230 s at tt once the real integrator loaded SUM, against 8 s in a plain ngspice run of the same deck. | signoff's ngspice start-up file sets `ngbehavior=hsa`, under which every point of a DC sweep here fell back to gmin stepping (75,000 Newton iterations against 1,100). The figures agree to five digits. | The sweep steps by 2 uA. The bench takes about 100 s. |
| make corners reported 15 failures in a sweep where every row was met. | The logic benches print their rows as 'met: 0' without 'on the schematic', which the sweep did not take as met, and the sweep ran them at every corner although no corner bears on them. | The sweep reads both forms and runs a bench with no_corners once, with tests of both. |

## Layout

| Failure | Cause | Fix |
|---|---|---|
| The extracted degeneration and clamp offset resistors came out 10 to 12% above the schematic. | The resistors are drawn as 8 and 10 segments, and each segment's ends add about 1 kOhm that a single schematic device does not have. | The schematic writes both as their drawn segments, and the segment lengths give the old values (65 and 76 kOhm at tt). LVS compares the summed lengths. |
| Devices landed 0.5 um off their computed places. | Tcl integer division (15 / 2 gave 7). | Sizes are converted to doubles first. |
| mcon spacing errors at guard-ring corners. | The left and bottom ring via strips overlapped at the corner. | One ring bar per device carries vias. |
| N-well and hvi.5 spacing errors. | PMOS wells of one net were placed 0.3 um apart. | Wells of one net abut, and other wells keep 1.3 um. |
| metal1 spacing at diode ties of L = 2 devices. | The tie stub missed the gate bar by 0.05 um. | The tie runs from inside the pad to the far edge of the strip. |
| metal2 and metal3 spacing at the code switches and between links. | Tracks overshot their end vias, riser pads sat at strip ends, and links were 0.4 um apart. | Tracks end at the via enclosure, riser pads are centred along the feature, and links sit on a 0.7 um pitch. |
| LVS found TAIL_SENSE shorted to MIRROR_UP. | A gate tied to two strips formed two wiring groups, so a track reached both and ran into another net's track. | Tied strips and their gate form one group. |
| LVS found wrong widths in the clamp mirrors. | A short strip pattern repeated over 6 and 14 strips put drains on the wrong net. | The strip lists are written out in full. |


## Aims out of reach

The rows below stand in signoff/pending. Each was attempted at least three times, and the attempts are recorded here with their figures. Unless a run is named, the figures come from `signoff sim signoff/laisense.toml noise supply bias idac_wake --corner tt,ss_cold,ff_hot` on scratch copies of the extracted design, with only the change named.

### Noise stretch and supply rejection at ss_cold

The two aims share one cause. The noise at tt, 27 C (31.05 nA) is led by the IBIAS input diode (20.4 nA, which the mirrors multiply by 10 into IDAC), then the line filter resistor's kT/C on the PGATE line (15.8 nA), the IBP and IBO sinks (12.2 nA), the reference (6.7 nA) and the IDAC units (6.4 nA) (.noise contributions of a scratch deck). At ss_cold and 1 MHz, 1 V on VDD moves the IBIAS pin by 10.5 mV through the overlap of the cascodes, whose drains follow VDD. With the pin held still in a scratch deck the supply figure falls from 15.3 to 5.9 uA/V. Every fix below slows the IBIAS line's or the PGATE line's recovery from the wake-up kicks, so IDAC settles later after release. No attempt is kept, because each makes the IDAC wake-up settling worse, which is already missed. The bias figures (IDAC, IBP, IBO) were unchanged in every attempt. No MIM was added; the capacitors are low-Vt MOS gates.

| Attempt | Noise tt 27 / 85 C (nA) | Supply tt / ss_cold / ff_hot (uA/V) | IDAC settling tt / ss_cold / ff_hot (ns) |
|---|---|---|---|
| The design | 31.0 / 31.3 | 6.6 / 15.3 / 5.5 | 700 / 950 / 750 |
| Cascode gates on their own line, fed from IBIAS through 300 kOhm with 20 pF to VSS | 30.9 / 31.1 | 2.7 / 7.46 / 1.8 | 1125 / 1175 / 1125, still moving |
| The same, with the resistor bypassed while WAKE is high | 30.9 / 31.1 | 2.7 / 7.46 / 1.8 | 975 / 950 / 950, still moving |
| 40 pF on the IBIAS pin | 28.8 / 29.0 | 3.2 / 9.62 / 2.1 | 1100 / 1175 / 1175 |
| 40 pF on the pin, disconnected in PD and WAKE | 28.8 / 29.0 | 3.4 / 11.2 / 2.5 | SUM saturated at tt and ss_cold: the capacitor had no defined level at power-on |
| 20 pF more on PGATE and the filter resistor at a third (same 150 ns) | 27.1 / 27.3 | 4.0 / 11.7 / 4.1 | 1225 / 1200 / 1175 |
| The same, with the boost path scaled by 3 | 26.0 / 26.1 | 3.0 / 9.44 / 3.8 | 1225 / 1225 / 1225 |
| The same, with the boost sink at its old size and 80 pF on the IBIAS pin | 23.4 / 23.6 | 2.4 / 4.53 / 4.0 | 875 / 950 / 1075 |
| The same, with the pin capacitor disconnected in PD and WAKE | 23.5 / 23.7 | 1.7 / 7.62 / 3.5 | SUM saturated at tt and ss_cold |
| The same, with the pin capacitor disconnected only while WAKE is high | 23.5 / 23.6 | 2.2 / 5.15 / 3.9 | 1050 / 1150 / 800 |

The best noise figure, 23.4 nA, and the best supply figure, 4.5 uA/V, both come with an 80 pF gate on the IBIAS pin (9600 um2, larger than the drawn core) and IDAC settling 1075 ns at ff_hot. Meeting both aims without that loss needs the boost and its release kick balanced again at all three corners for the slower lines.

### IDAC settling after release

IDAC must settle within 0.25% of its final value 400 ns after release, and before READY. It settles after 725, 975 and 775 ns at tt, ss_cold and ff_hot (idac_wake bench, extracted core, make corners), and at ss_cold after READY (850 ns). The attempts below ran with the class-A integrator output stage, with which the same bench read 700, 950 and 750 ns. The boost charges the PGATE line during WAKE, and what is left when WAKE ends decays with the line filter's 150 ns. These schemes were tried (Bias section above):

| Attempt | IDAC settling tt / ss_cold / ff_hot |
|---|---|
| A short boost diode sized at tt, with the line pulled to VDD in power-down | PGATE 115 mV below its level while WAKE was high, IDAC 9% high at the reported wake-up |
| PD parks the line 0.3 V above its level through a twelve-finger boost diode and a 0.3 uA trickle, and the boost sink's channel charge cancels the release kick (L = 5.2) | 700 / 950 / 750 ns, the design |
| The boost sink's L from 4.8 to 5.6, and other cascode widths | ff_hot moved between 625 and 1025 ns, with the other corners no better |

The slower IBIAS and PGATE lines of the noise and supply attempts above made it worse in every case (875 to 1225 ns).

### Channel bench CPU time

The project budgets the channel bench at 5 CPU minutes a corner. With the core extracted it took 23 to 28 CPU minutes while the integrator had its class-A output stage, which the attempts below ran with, and takes 7.4 to 9.6 CPU minutes with the class-AB stage (make corners). In a 1.2 us scratch copy of the deck at tt there are 3510 equations, about 138 accepted and 47 rejected time points a cycle (all rejections on truncation error, none on convergence), and device evaluation takes 79% of the time at about 3.8 ms an iteration. Steps of 10 to 100 ps fill about 4 ns after every clock edge, and only 187 steps sit at the 2 ns cap, so neither the maximum step (at most about 3% fewer points) nor the saved vectors matter. The attempts:

| Attempt | CPU | Figures | Verdict |
|---|---|---|---|
| `xtrtol=7`, a 2 ns maximum step and a shorter plan (Benches and run time above) | 5.4 to 8.3 min at tt, before the repaired blocks | The retiming flip-flop missed a decision at ss_cold | `xtrtol=3` kept, a third slower |
| `method=gear` with `xtrtol=7` (scratch copy, tt) | 266 s against 212 s | More iterations and rejected points | Rejected |
| `itl4=30`, and abstol 1e-10 with vntol 1e-5 (scratch copy, tt) | no gain | Identical time points | Rejected |
| Device bypass (`bypass=1`), full deck | 19.1 min against 28.5 min at ss_cold, run side by side (17.6 min at tt) | late_decisions 0, retime margin within 0.04 ns, transfer error 0.0186 and 0.0842 %FS against 0.0100 and 0.076, but the 50 uA segment's error moved by 0.023 and 0.039 %FS | Not adopted: the segment errors moved, and it was not run at ff_hot |
| Device bypass with `xtrtol=5`, full deck at tt | 13.4 min | The 90 uA segment's error moved from +0.007 to +0.171 %FS | Rejected |

These runs used a trial decimator that counted from the fifth edge (see the wake-up attempts below), which does not change the analog time steps. The best figure, 19.1 CPU minutes, is still almost four times the budget, because the whole channel, with the drawn core extracted and the kit's standard cells in transistors, is solved at about 140 time points a cycle for 357 cycles.

### Wake-up stretch

The wake-up row (1000 ns) is met with 445 ns at every corner, but the stretch bar of 400 ns needs the first word, which appears about 250 ns after the release, within 1 LSB of the settled mean. At 50 uA it reads 1 against 3.6 at tt. SUM, Cint and the comparator are all released on the fourth edge, and SUM then falls about 0.78 V from its power-down level through Cint, which leaves -0.3 to -0.5 V on Cint (1.1 to 1.6 IDAC pulses of charge). The loop has no leakage, so only the input works that charge off, and the first window also holds two samples taken before the first decision. The attempts, on scratch copies with the channel bench (extracted core):

| Attempt | First words after the cold and the warm release | Wake-up tt / ss_cold / ff_hot | Verdict |
|---|---|---|---|
| The decimator counts from the fifth edge, so that its first window holds the first eight decisions | 2 4 4 at tt | 495 ns at tt, full bench | Rejected: the release charge stays, and the second word comes 50 ns later |
| The comparator clocked first on the fifth edge | 2 3 4 at tt | 445 ns at tt, shortened deck | Rejected: the release charge stays |
| SUM's pull-up and the integrator's output stage released on the second edge, with Cint still shorted until the fourth, so that the output stage brings SUM to VREF as a follower (Cint then holds +7 to +49 mV at the fourth edge) | 3 3 4 and 3 3 4 at tt, 3 3 3 and 3 3 3 at ss_cold, 3 3 4 and 2 4 4 at ff_hot | 245 / 245 / 445 ns, full bench at every corner | Stretch still missed after the warm release at ff_hot. Every row met, transfer error 0.0065 / 0.080 / 0.175 %FS, retime margin 2.03 / 2.20 / 1.45 ns, IDAC settling 700 / 975 / 775 ns |
| The same, with Cint released on the falling edge before the fourth, so that it holds half a cycle of input at the first decision | 3 3 and 3 3 at tt and ff_hot | shortened deck only | Not adopted: not yet run on the full bench at every corner |

The best figure on the full bench is 245 ns at tt and ss_cold and 445 ns at ff_hot (the third attempt). The last attempt is the candidate for a later change, and it must then pass the full channel, idac_wake, powerdown and swing benches at every corner.
