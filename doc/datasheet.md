# laisense datasheet

laisense is a current sensor for a handset power amplifier, built as a hard macro on SKY130 (sky130A, 1.8 V devices). The amplifier's sense device sinks a current Iin out of the SENSE pin. laisense holds SENSE at a fixed level, converts Iin minus a floor current IFLOOR into a first-order current-mode delta-sigma bitstream against a feedback current IDAC, and counts the ones of every 8 cycles of its 40 MHz clock into a 3-bit word. The word sets how many parallel PA cells are active. A power-down pin and a READY flag let it follow transmit bursts.

The density of the bitstream is

    d = (Iin - IFLOOR) / IDAC

so that with the nominal codes (IFLOOR = 5 uA, IDAC = 100 uA) the input range from 5 to 105 uA maps to d = 0 to 1, and the word is the count of ones in 8 cycles, saturated at 7. The conversion is untrimmed.

## Block diagram

```
            IBIAS   PD   CLK
              |      |    |
           [bias]----+--[clocking]----------------------+
              |                                          | CKC        CKD
SENSE  ----+--[input stage]--+-- SUM --[integrator]-- VINT --[comparator]-- BIT --[decimator]-- WORD[2:0]
SENSEK ----/                 |                                   |                           READY
                             +--[IFLOOR cells] <-- IFLOOR_CODE   |
                             +--[IDAC cells + steering] <--------+ (BIT, retimed in clocking)
                                               <-- IDAC_CODE
```

A regulated cascode holds SENSE and passes Iin to the summing node SUM. The IFLOOR cells feed a static current into SUM, and the IDAC cells feed 100 uA into SUM during every cycle whose decision was a one (into a dump node otherwise). A two-stage OTA integrates the net current on Cint (about 8 pF of MIM), a StrongARM comparator decides on each rising edge of CLK, and the clocking block retimes its decision into BIT a few ns later, so that every IDAC pulse lasts exactly one period. The decimator is synthesisable SystemVerilog.

The drawn core holds the input stage and the current cells, with the IDAC units and their mirror reference in a common-centroid array. It measures 99.7 um by 70.9 um (7070 um2, reported, not binding). The other blocks are schematics.

![The drawn core](core_layout.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| SENSE | analog in | Force pin. The sense device sinks Iin from it. |
| SENSEK | analog in | Kelvin pin of the regulating amplifier. Join it to SENSE at the sense device. |
| IBIAS | analog in | 10 uA into the pin, held at 0.58 to 0.67 V. Keep it flowing in power-down: it returns to VSS inside and is never drawn from VDD. |
| CLK | in | 40 MHz clock. The comparator decides on the rising edge. |
| PD | in | Power-down, high to power down. Hold it high while VDD ramps and for at least 20 us after VDD has reached its range before the first release. A sooner first release can miss the 1000 ns wake-up row: at ss_cold, with PD falling 5 ns before a rising edge of CLK 0.1 us after a 1 us ramp, it woke in 1030 ns at 70 uA and 1230 ns at 80 uA. Held 20 us, it woke in 430 ns at 50, 70 and 80 uA at that point of the cycle (ramp_release_late bench, extracted core). |
| IFLOOR_CODE[2:0] | in | Static. IFLOOR = 1.25 uA x code, nominal 3'b100 (5 uA). |
| IDAC_CODE[1:0] | in | Static. IDAC = 50 + 25 x code uA, nominal 2'b10 (100 uA). |
| BIT | out | Bitstream, 1 while IDAC flows into SUM |
| WORD[2:0] | out | Ones of BIT in each window of 8 cycles, saturated at 7, one word every 200 ns |
| READY | out | High once the word is valid after a release of PD |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 40 MHz |
| Bias current into IBIAS | 10 uA. The noise figures take it as noiseless, and its noise reaches the input multiplied by about 10, IDAC's mirror ratio. |
| Sensed current Iin | 0 to 120 uA (5 to 105 uA is the full scale at the nominal codes) |
| Sense device | a current source with its own output resistance (the benches use 100 kOhm to 0.6 V) and capacitance (2 pF in the benches, see the next section for the range) |

The figures below are given at three corners: tt (typical, 1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (fast, 1.98 V, 85 C, resistors and capacitors low).

## Connecting the sense device

Run SENSE and SENSEK as separate wires to the sense device and join them there. SENSEK carries no current, so the drop along the SENSE wire does not move the level that the device sees.

SENSE is held at a level taken from a divider on VDD, so it follows the supply. A real sense device has a finite output resistance, and the current that it delivers into SENSE moves by the difference between SENSE and the level that it was characterised at, divided by that resistance. laisense converts the current that leaves SENSE, so this shift appears as an offset of the word. With the benches' device (100 kOhm returned to 0.6 V) it is:

| Corner | SENSE at 50 uA | Change of a 100 kOhm device's current |
|---|---|---|
| tt | 0.600 V | 0.00 uA |
| ss_cold | 0.531 V | -0.69 uA (-0.69 %FS) |
| ff_hot | 0.668 V | +0.68 uA (+0.68 %FS) |

The levels come from the channel bench on the extracted core, and the change is (SENSE - 0.6 V)/100 kOhm. Choose a sense device whose output resistance is high against this swing of about 70 mV, or characterise its current at the SENSE level of your supply.

Under mismatch the regulating amplifier's offset moves SENSE too. In the 30 samples at tt of the mismatch run, the device's current at 0 uA moved between -0.34 and +0.31 uA, which you should add to the offsets above when you budget the word's error.

The sense level moves by at most 3.8 mV as Iin goes from 0 to 100 uA at any corner (sense bench, extracted core), so the device's resistance adds almost no gain error.

The capacitance of the sense device loads the regulating loop. Its phase margin, worst over Iin from 0 to 100 uA, is:

| Capacitance at SENSE | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5 pF | 81.4 | 82.4 | 80.2 |
| 2 pF (the benches) | 71.2 | 71.8 | 70.0 |
| 5 pF | 56.8 | 57.3 | 55.7 |
| 7 pF | 50.7 | 51.1 | 49.6 |
| 8 pF | 48.3 | 48.7 | 47.1 |
| 9 pF | 46.2 | 46.6 | 45.1 |
| 10 pF | 44.3 | 44.8 | 43.2 |
| 50 pF | 23.8 | 24.8 | 22.8 |

The margins are in degrees, from the stab_rgc bench with its `csense` parameter (`signoff sim signoff/laisense.toml stab_rgc --corner tt,ss_cold,ff_hot --at csense=...`, extracted core).

Keep the capacitance at SENSE (the sense device, its wiring and any pad) below 9 pF, where the margin stays at 45 degrees or more at every corner. The specification holds the margin to 55 degrees with the benches' 2 pF.

## Power-down and wake-up

PD high turns off the bias, the amplifiers and the current cells, gates the clock at its first gate and clears the decimator. The sensed current keeps a path through the input device, and SENSE stays within the supply. The analog blocks then draw 1.34 uA from VDD at ff_hot, 1.98 V and 85 C (powerdown bench), and the 10 uA into IBIAS keeps flowing on top of it.

After PD falls, the bias and the amplifiers wake at once. SUM, Cint and the comparator are released on the fourth rising edge of CLK, and the comparator decides first on that edge. The decimator's windows end on the 10th, 18th, 26th and 34th edges after the release (about 250, 450, 650 and 850 ns), and READY rises with the fourth word. The first window holds two samples taken before the first decision, and SUM's release from its power-down level leaves Cint with 1.1 to 1.6 cycles of IDAC charge, so the first word reads low. With the release at 50 uA, where the channel bench releases, the second word is within 1 LSB of the settled mean at every corner (wake-up 445 ns). That holds for a release from a settled power-down, with PD falling 5 ns after a rising edge of CLK: every channel bench starts from its DC operating point with PD high, and releases PD at that point of the cycle. The bench does not measure the wake-up at other currents. IDAC itself settles within 0.25% of its final value only 725, 975 and 775 ns after the release at tt, ss_cold and ff_hot (idac_wake bench), so take words from READY on. At ss_cold the last 0.25% still settles after READY rises.

![Wake-up at tt](plots/wakeup.png)

### First release after a supply ramp

Hold PD high while VDD ramps and for at least 20 us after VDD has reached its range, then release it. A sooner first release can miss the 1000 ns wake-up row.

While VDD ramps up with PD high, the PGATE line follows VDD, since its filter capacitor returns to VDD, and the 0.3 uA trickle parks it slowly. At ss_cold it read 1.40 V when a 1 us ramp ended and still 1.18 V 10 us later; released then, it fell to 0.31 V within 200 ns and runs at 0.29 V (a scratch copy of the ramp_release bench that also saved PGATE, 70 uA, 10 us hold). Until PGATE has parked, IDAC starts low after the release and the first words read high. The WAKE boost, which lasts from PD's fall to PDS's fall on the fourth rising edge that the clock gate passes, pulls PGATE down. PD is asynchronous to CLK, and the gate takes PD's fall only while CLK is low. Falling 5 ns after a rising edge, PD waits 20 ns for the next edge and gets a boost of about 95 ns; falling 5 ns before an edge that the gate still passes, it gets about 80 ns, and the first words read high for longer.

With PD falling 5 ns before a rising edge, 0.1 us after a 1 us ramp, the first release fails the 1000 ns row at ss_cold: at 70 uA the words read 5 7 7 7 6 5 against a settled mean of 5.17 and it woke in 1030 ns, and at 80 uA it woke in 1230 ns. Held 3 us, 70 uA still woke in 1030 ns; held 7 us, 80 uA did. Every run held 10 us or more met the row, at each of the three currents, but at 10 and 15 us some of the first words at 80 uA still read 7, which is 1.00 LSB above a settled mean of 6.00 and 1.08 LSB above one of 5.92, so there the row was met or missed by a single settled word. Held 20 us, every word after the first was within 1 LSB at all three currents, and the first release woke in 430 ns; the 20 us asked for above is that run's hold. With PD falling 3 ns before the edge (`--at pdphase=-0.12`), the gate still passed that edge, and the release woke in 628 ns at 70 uA held 10 us and in 428 ns at 80 uA held 20 us.

With PD falling 5 ns after a rising edge, every run met the row, and a release held 10 us woke in 445 ns at 50 and 70 uA. The channel bench releases PD at that point of the cycle too, so the 445 ns of the wake-up row, from a settled power-down, is for PD falling 5 ns after a rising edge; no release from a settled power-down was run at another point of the cycle.

The ramp_release and ramp_release_late benches ramp VDD and VDDB from 0 in 1 us, with 10 uA into IBIAS and CLK running from the start and PD following VDD through its buffer and held high. They release PD at the first instant at least the hold after the ramp that lies a fifth of a period (5 ns) after a rising edge of CLK (ramp_release) or before one (ramp_release_late); the parameter pdphase sets that point, in periods from the edge. The post reads the edge that the gate passed from the retiming clock, and the words of windows 13 to 24 give the settled mean (3.50 to 3.58 at 50 uA, 5.08 to 5.17 at 70 uA, 5.92 to 6.00 at 80 uA). The wake-up is counted from PD's fall. Runs at ss_cold on the extracted core, `signoff sim benches/records.toml ramp_release_late --corner ss_cold --at iin=70u --at thold=0.1u`, with the bench, current and hold of each row (both benches' own values are 70 uA and 0.1 us). A hold not in a table was not run.

PD falling 5 ns before a rising edge (ramp_release_late):

| PD high after the ramp | First six words at 50 uA | Wake-up at 50 uA | First six words at 70 uA | Wake-up at 70 uA | First six words at 80 uA | Wake-up at 80 uA |
|---|---|---|---|---|---|---|
| 0.1 us | 4 7 5 4 3 4 | 830 ns | 5 7 7 7 6 5 | 1030 ns, fails | 5 7 7 7 7 6 | 1230 ns, fails |
| 3 us | 4 7 4 4 4 3 | 630 ns | 5 7 7 7 5 6 | 1030 ns, fails | not run | |
| 5 us | 4 6 5 4 3 4 | 830 ns | 4 7 7 6 5 5 | 830 ns | 5 7 7 7 7 6 | 230 ns (mean 6.00) |
| 7 us | not run | | 4 7 7 5 6 5 | 830 ns | 5 7 7 7 6 6 | 1030 ns, fails |
| 10 us | 3 5 4 3 4 3 | 630 ns | 4 7 6 5 6 5 | 630 ns | 4 7 7 7 6 6 | 430 ns (mean 6.00) |
| 12 us | not run | | not run | | 4 7 6 6 6 6 | 630 ns |
| 15 us | 2 4 4 3 4 3 | 430 ns | 3 6 5 6 5 5 | 430 ns | 4 6 7 6 6 6 | 830 ns |
| 20 us | 2 3 3 4 3 4 | 430 ns | 3 5 5 5 5 5 | 430 ns | 3 6 6 6 6 5 | 430 ns |
| 30 us | not run | | not run | | 3 5 5 6 6 6 | 430 ns |

PD falling 5 ns after a rising edge (ramp_release):

| PD high after the ramp | First six words at 50 uA | Wake-up at 50 uA | First six words at 70 uA | Wake-up at 70 uA |
|---|---|---|---|---|
| 0 | 3 5 4 3 4 3 | 645 ns | 4 7 6 5 6 5 | 645 ns |
| 0.1 us | 3 5 4 4 3 4 | 645 ns | 4 7 6 5 5 5 | 645 ns |
| 1 us | 3 5 4 4 4 4 | 645 ns | 4 7 6 6 5 5 | 645 ns |
| 3 us | 3 5 4 4 3 4 | 645 ns | 4 7 5 6 5 5 | 645 ns |
| 5 us | 3 4 4 4 3 4 | 245 ns | 4 7 5 6 5 5 | 645 ns |
| 10 us | 2 4 4 3 4 4 | 445 ns | 3 6 5 6 5 5 | 445 ns |

With a 10 us ramp and PD falling 5 ns after a rising edge 0.1 us after it, 70 uA woke in 445 ns (words 4 6 6 5 5 5). No release after a ramp was run at tt or ff_hot, and no ramp other than these two.

## Performance

Every figure below is simulated in ngspice with SKY130's device models. "Extracted" means that the drawn core is simulated as Magic extracts it (capacitance only) with every other block as a schematic, "model" means the SystemVerilog model, and "RTL" and "flow" mean the decimator's logic simulation in Icarus and its OpenROAD flow. The binding rows come from the sign-off run, `signoff run signoff/laisense.toml`, in the CI run of this revision (`.ci/run`), which runs every bench at every corner that its row names. Figures in parentheses are given at corners where no row holds them, and come from `make corners` on the extracted core (doc/corners.md). Noise is estimated from .noise, because ngspice has no periodic noise analysis. The plots are drawn by `make plots` (tools/plot_datasheet.py) from the channel, model, noise and supply runs of `make corners`.

| Figure | Limit | tt | ss_cold | ff_hot | Source | Bench |
|---|---|---|---|---|---|---|
| Mean word error at 10, 50 and 90 uA | at most 0.5 LSB | 0.050 | 0.096 | 0.044 | extracted | channel |
| Transfer error against (Iin - 5 uA)/100 uA, corrected density | at most 2.5 %FS | 0.014 | 0.099 | 0.211 | extracted | channel |
| Transfer error under mismatch, worst of 30 samples | at most 2.5 %FS | 0.90 (30 samples, sigma 0.25) | | | extracted, block benches and the model's equation | mismatch |
| Model density against the transistors' corrected density | at most 0.5 %FS | 0.089 | 0.092 | 0.146 | model against extracted | model |
| Sense-node deviation over 0 to 100 uA | at most 15 mV | 3.11 | 3.76 | 2.78 | extracted | sense |
| Input-referred noise, 10 kHz to 2.5 MHz, at 27 and 85 C, IBIAS noiseless | at most 40 nA rms (stretch 25) | 31.0, 31.3 | (30.0, 30.2) | (32.1, 32.3) | extracted, .noise estimate | noise |
| Wake-up, power-down release to a word within 1 LSB of its settled mean, release at 50 uA from a settled power-down | at most 1000 ns (stretch 400) | 445 | 445 | 445 | extracted | channel |
| Power-down current drawn from VDD, sensed current excluded (the 10 uA into IBIAS flows on top) | at most 2 uA at ff_hot | (0.54) | (0.54) | 1.34 | extracted | powerdown |
| Active supply current, sensed current excluded | at most 850 uA at tt | 713 | (630) | (769) | extracted | channel |
| Phase margin of the integrator with its comparator load, worse of the two steering states | at least 55 deg | 81.1 | 80.3 | 78.7 | extracted | stab_int |
| Phase margin of the regulated cascode with the sense device | at least 55 deg | 71.2 | 71.8 | 70.0 | extracted | stab_rgc |
| Failed checks of the decimator's bench around the model | 0 | 0 | | | RTL | rtl |
| Samples with an unknown output in the reset test | 0 | 0 | | | RTL | reset |
| Router violations of the decimator | 0 | 0 | | | flow | flow |
| Setup slack, worst of the slow and fast Liberty corners, 5% derate | at least 0 ns | 4.53 | | | flow | flow |
| Hold slack, worst of the slow and fast Liberty corners, 5% derate | at least 0 ns | 0.156 | | | flow | flow |

The integrator's margin is the worst over both steering states of IDAC, Iin from 0 to 120 uA and VINT 0.45 V either side of SUM. The logic rows hold at one setting, because no analog corner bears on them: the flow times its own slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners. The wake-up and noise stretch bars are missed.

The figures below have no row in the specification. They are the design's own aims or are reported for your use. Unless a run is named, they come from `make corners` on the extracted core (doc/corners.md), which runs the same benches with `signoff sim`.

| Figure | Aim | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Decisions that reach BIT a cycle late | 0 | 0 | 0 | 0 | channel |
| Margin of the retiming clock over the comparator's latch | at least 1 ns | 1.67 | 1.79 | 1.17 | channel |
| Largest step of SUM within a cycle | at most 30 mV | 20.4 | 19.4 | 25.7 | channel |
| Swing limits outside VINT's excursion, high and low | at least 100 mV | 293, 283 | 258, 252 | 282, 293 | swing |
| IBP and IBO | within 5% of 10 uA | 10.02, 10.01 | 10.00, 9.99 | 10.03, 10.02 | bias |
| IDAC at SUM's level | within 0.3% of 100 uA | 99.98 | 99.81 | 100.18 | bias |
| Input-referred supply current, worst of 100 kHz, 1 MHz and 2.5 MHz | at most 10 uA/V | 6.6 | 15.3 (missed) | 5.5 | supply |
| IDAC within 0.25% of its final value after release | within 400 ns | 725 (missed) | 975 (missed) | 775 (missed) | idac_wake |
| Phase margin of the dump-node servo | at least 55 deg | 84.1 | 85.3 | 84.1 | stab_dump |
| SENSE level at 50 uA | | 0.600 V | 0.531 V | 0.668 V | channel |
| SENSE minimum during wake-up, release at 50 uA (lower at lower currents) | | 0.557 V | 0.462 V | 0.633 V | channel |
| IBIAS pin level | | 0.620 V | 0.673 V | 0.575 V | channel |
| Cint, from a replica of its MIM units | | 8.04 pF | 9.07 pF | 7.07 pF | channel |
| Area of the drawn core | | 99.7 x 70.9 um (7070 um2) | | | signoff/laisense_core.toml |
| Decimator, standard cells and area (fill and taps excluded) | | 55 cells, 713 um2 | | | flow |
| In-band quantization floor of the word under a random envelope, 10 kHz to 1.92 MHz | | -19.3 dBFS | | | model, `make envelope` (doc/records.md) |

## Transfer curve

![Transfer curve](plots/transfer.png)

The plot shows the corrected density of the channel on the extracted core at 10, 50 and 90 uA of the sense device's source current (channel bench, `make corners`), with the model's density at the same currents (model bench) and the ideal line. The lower panel gives each point's error against the ideal at the current that left SENSE. The model's points at 90 uA lie below the transistors', by up to 0.15 %FS at ff_hot, because the model charges every one with a pulse's switching charge, while in a run of ones only the first and last cycles switch.

## Noise and supply rejection

Input-referred noise is estimated from .noise with the integrator's loop closed at DC only, because ngspice has no periodic noise analysis. It is therefore the noise of the input stage, the current cells and the bias in their active state, not of the switched loop. The figures take the 10 uA into IBIAS as noiseless. Noise on that current reaches the input multiplied by about 10, IDAC's mirror ratio, so your reference's noise over 10 kHz to 2.5 MHz, times 10, adds to the figures as a root sum of squares.

![Input-referred noise density](plots/noise.png)

The input-referred supply current is the charge that a 1 V supply ripple puts on Cint, referred to the input as a current. Most of it comes from the IBIAS pin, which the overlap of the bias cascodes couples to VDD and the mirrors multiply into IDAC. It peaks near the IDAC line filter's 1 MHz corner.

![Supply rejection](plots/supply.png)

## Model

model/laisense_model.sv is a real-number model of the channel. On every rising edge of CLK it integrates gain x Iin + leakage - IFLOOR - BIT x (IDAC + pulse charge / period) over one period on Cint, decides on the sign of the result, and drives the decimator's RTL with that bitstream for WORD and READY. Its parameters come from a file of name and value lines, which the block benches write at each corner (the same file and names that tools/laisense_model.py reads). The block benches hold SUM at VREF, where the integrator holds it, and take the input stage's gain and leakage against the current out of SENSE.

| Block figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Input stage current gain | 1.00000 | 0.99999 | 1.00000 |
| Input stage leakage into SUM | 6.3 nA | 55.4 nA | -169.0 nA |
| IFLOOR at SUM's level | 5.003 uA | 5.129 uA | 4.849 uA |
| IDAC at SUM's level | 99.980 uA | 99.813 uA | 100.176 uA |
| Charge that each IDAC pulse gains in switching | 2.90 fC | 1.32 fC | 5.49 fC |
| Cint | 8.039 pF | 9.071 pF | 7.069 pF |
| Sense device's current lost at SENSE's level, 0 and 100 uA | -22.5, 8.7 nA | 667, 704 nA | -703, -676 nA |

`make model` runs the model bench at every corner (signoff's `model` bench, tools/model_bench.py). It runs the block benches and the channel deck on the extracted core, writes the parameters, runs the model in Icarus for 16384 cycles at the current that the channel's sense device delivers at 10, 50 and 90 uA, corrects the count by the charge left on Cint, and prints the largest difference from the channel's corrected density. The model never takes a figure from the channel run. The agreement is 0.089, 0.092 and 0.146 %FS at tt, ss_cold and ff_hot (the sign-off run). The bench takes about 9 CPU minutes a corner, almost all of it in the channel deck.

The model also serves records too long for transistors. `make envelope` runs it with a random envelope at 3.84 Mcps and gives the word's in-band quantization floor (doc/records.md).

## Decimator

The decimator (rtl/laisense_decimator.sv) synchronises PD's release in two stages, counts the ones of BIT over windows of 8 cycles, saturates the word at 7 and raises READY after four windows. Every register clears asynchronously on PD, because the clock is gated while PD is high. Its testbench (tb/laisense_tb.sv, `make rtl`) drives it from the model with currents over the whole range, saturation, PD raised in the middle of a window and released, and checks every WORD and READY against a reference count: 3044 checks, 0 failures. The reset test (tb/laisense_reset_tb.sv) holds PD high with the clock stopped, releases it, then starts the clock, and found no unknown output in any of its 3400 samples.

`make sta` runs ORFS on sky130_fd_sc_hd with a 40 MHz clock, CORNERS = slow fast and a 5% derate on every delay (flow/). The routed decimator has 55 standard cells (713 um2, without 179 fill and 25 tap cells) and no router violation. Its worst setup slack, 4.53 ns at the slow corner, is on PD's release, which is bounded at 5 ns, and its worst hold slack is 0.156 ns at the fast corner. In the channel the decimator runs as its RTL through d_cosim and Verilator, so the routed netlist is timed but not simulated with the analog blocks.

## What was not run

- ngspice has no periodic noise analysis, so the noise of the switched loop (the comparator's decisions, kT/C of the switching) is not simulated. The noise figure is the active blocks' noise from .noise.
- Only capacitance is extracted from the drawn core, and only the core is drawn. The integrator, comparator, bias and clocking blocks are schematics with estimated wire loads.
- Antenna rules were not run on the core, and density rules only on the cells marked for them (signoff's notes on signoff/laisense_core.toml).
- The channel runs for 64 cycles at each of three currents. Linearity between those points, and the word under a changing envelope, come from the model only.
- The mismatch run draws 30 samples at tt only.
- The decimator's routed netlist is not simulated with the analog blocks.
