# laisense

laisense is a current sensor for a handset power amplifier, built as a hard macro on SKY130. The amplifier's sense device sinks a current Iin (0 to 120 uA) out of the SENSE pin. laisense holds SENSE near 0.6 V with a regulated cascode, integrates Iin minus a floor current IFLOOR against a switched feedback current IDAC in a first-order current-mode delta-sigma loop, and gives the bitstream (density d = (Iin - IFLOOR)/IDAC) and a 3-bit word every 8 cycles of its 40 MHz clock. The word sets how many parallel PA cells are active. A power-down pin, a defined wake-up and a READY flag let the sensor follow transmit bursts.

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

Every analog block is a hand-written SPICE subcircuit of kit devices and kit standard cells (spice/), and the decimator is synthesisable SystemVerilog (rtl/) that joins the ngspice run through d_cosim and Verilator. The core, which holds the input stage and the IFLOOR and IDAC cells, is drawn by a Magic script (layout/core.tcl), and every bench simulates Magic's extraction of it. The other blocks are simulated as schematics.

![The drawn core, 99.7 um by 70.9 um](doc/core_layout.png)

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every figure at every corner with its source, and the plots of the transfer curve, the wake-up, the noise and the supply rejection.

Every figure below comes from `signoff sim` on signoff/laisense.toml at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). The extracted column simulates Magic's extraction of the drawn core with every other block as a schematic, and was made by `make corners` ([doc/corners.md](doc/corners.md)). The schematic column simulates every block as a schematic, and was made by `python3 tools/sweep.py corners --schematic --doc doc/corners_schematic.md` ([doc/corners_schematic.md](doc/corners_schematic.md)). The margin is the distance of the worst extracted figure from its limit. Noise is estimated from .noise, because ngspice has no periodic noise analysis.

| Figure | Limit | Schematic tt / ss_cold / ff_hot | Extracted tt / ss_cold / ff_hot | Margin | Bench |
|---|---|---|---|---|---|
| Mean word error at 10, 50 and 90 uA | at most 0.5 LSB | 0.049 / 0.044 / 0.045 | 0.050 / 0.096 / 0.044 | 0.40 LSB | channel |
| Transfer error against (Iin - 5 uA)/100 uA, corrected density | at most 2.5 %FS | 0.053 / 0.115 / 0.180 | 0.014 / 0.099 / 0.211 | 2.29 %FS | channel |
| Transfer error under mismatch, worst of 30 samples at tt | at most 2.5 %FS | 1.14 | 0.90 | 1.60 %FS | mismatch (block figures and the model equation) |
| Sense-node deviation over 0 to 100 uA | at most 15 mV | 3.18 / 3.50 / 2.98 | 3.11 / 3.76 / 2.78 | 11.2 mV | sense; core_sense in signoff/laisense_core.toml |
| Input-referred noise, 10 kHz to 2.5 MHz, tt at 27 and 85 C, IBIAS noiseless | at most 40 nA rms (stretch 25) | 31.1, 31.4 | 31.0, 31.3 | 8.7 nA (stretch missed by 6.3) | noise |
| Wake-up, worse of a cold release and a release after 1 us of PD, both at 50 uA from a settled power-down | at most 1000 ns (stretch 400) | 445 / 445 / 445 | 445 / 445 / 445 | 555 ns (stretch missed by 45) | channel |
| Power-down current from VDD at ff_hot, sensed current excluded (the 10 uA into IBIAS flows on top) | at most 2 uA | 1.32 | 1.34 | 0.66 uA | powerdown |
| Active supply current at tt, sensed current excluded | at most 850 uA | 721 | 713 | 137 uA | channel |
| Phase margin of the integrator, worst over both steering states, Iin 0 to 120 uA and VINT 0.45 V either side of SUM | at least 55 deg | 81.2 / 80.4 / 78.8 | 81.1 / 80.3 / 78.7 | 23.7 deg | stab_int |
| Phase margin of the regulated cascode, worst over Iin 0 to 100 uA | at least 55 deg | 69.9 / 69.7 / 68.6 | 71.2 / 71.8 / 70.0 | 15.0 deg | stab_rgc |
| Model density against the transistors' corrected density at 10, 50 and 90 uA | at most 0.5 %FS | | 0.089 / 0.092 / 0.146 | 0.35 %FS | model (`make model`, model against the extracted core) |

The model row compares the SystemVerilog model, fed by block benches at each corner, with the channel on the extracted core. Its figures and the mismatch row's extracted figure come from the same `make corners` run, and the sign-off run of `.ci/run` repeats them. The logic rows hold at one setting, because no analog corner bears on them, and come from `signoff sim signoff/laisense.toml rtl reset flow`:

| Figure | Limit | Value | Bench |
|---|---|---|---|
| Failed checks of the decimator's bench around the model | 0 | 0 of 3044 | rtl (`make rtl`) |
| Samples with an unknown output in the reset test | 0 | 0 of 3400 | reset (`make rtl`) |
| Router violations of the routed decimator | 0 | 0 | flow (`make sta`) |
| Setup slack, worst of the slow and fast Liberty corners, 5% derate | at least 0 ns | 4.53 ns | flow |
| Hold slack, worst of the slow and fast Liberty corners, 5% derate | at least 0 ns | 0.156 ns | flow |

The figures below have no locked row. They are the design's own aims, printed by the benches named on the extracted core in the same `make corners` run (doc/corners.md); the area comes from the CI run of signoff/laisense_core.toml.

| Figure | Aim | Extracted tt / ss_cold / ff_hot | Bench |
|---|---|---|---|
| Decisions that reach BIT a cycle late | 0 | 0 / 0 / 0 | channel (late_decisions) |
| Margin of the retiming clock over the comparator's latch | at least 1 ns | 1.67 / 1.79 / 1.17 ns | channel (retime_margin_ns) |
| Largest step of SUM within a cycle | at most 30 mV | 20.4 / 19.4 / 25.7 mV | channel (sum_step_mv) |
| Swing limits outside VINT's excursion, high and low | at least 100 mV | 293 and 283 / 258 and 252 / 282 and 293 mV | swing |
| IBP and IBO | within 5% of 10 uA | 10.02 and 10.01 / 10.00 and 9.99 / 10.03 and 10.02 uA | bias |
| IDAC at SUM's level | within 0.3% of 100 uA | 99.98 / 99.81 / 100.18 uA | bias, mismatch |
| Input-referred supply current, worst of 100 kHz, 1 MHz and 2.5 MHz | at most 10 uA/V | 6.6 / 15.3 / 5.5 uA/V (missed at ss_cold) | supply |
| IDAC within 0.25% of its final value after release | within 400 ns, and before READY (850 ns) | 725 / 975 / 775 ns (missed) | idac_wake |
| Phase margin of the dump-node servo | at least 55 deg | 84.1 / 85.3 / 84.1 deg | stab_dump |
| SENSE level at 50 uA (reported) | | 0.600 / 0.531 / 0.668 V | channel |
| SENSE minimum during wake-up, release at 50 uA (reported, lower at lower currents) | | 0.557 / 0.462 / 0.633 V | channel |
| IBIAS pin level (reported) | | 0.620 / 0.673 / 0.575 V | channel |
| Cint from the replica MIM (reported) | | 8.04 / 9.07 / 7.07 pF | channel |
| Area of the drawn core (reported) | | 99.7 um x 70.9 um, 7070 um2 | signoff/laisense_core.toml |

The active current is 713 uA at tt (extracted, `make corners`). The integrator draws 407 uA of it with IDAC into SUM at 0 uA (stab_int, idd_int_ua_sum, extracted, `make corners`), against 477 uA with the class-A output stage that the class-AB stage replaced. The integrator's phase margin is the worst over both steering states of IDAC, since its output stage sinks Cint's current in one and sources it in the other. Each state also has a row of the project's own (pm_integrator_sum and pm_integrator_dump in signoff/laisense.toml), with 83.5 / 82.5 / 80.6 deg into SUM and 81.1 / 80.3 / 78.7 deg dumped. The stretch rows for noise and wake-up are missed and stand in signoff/pending. The worst of the 30 mismatch samples reads 0.90 %FS on the extracted core, within the design's own aim of 1.0 %FS, since the block bench takes the input stage against the current out of SENSE and no longer counts the sense device's loss at SENSE's level as leakage (doc/design_notes.md).

At the four crossings of the ranges (slow and cold, fast and hot at 1.62 V, and R and C low and high against the transistors), every row is met on the extracted core ([doc/crossings.md](doc/crossings.md), `make crossings`). The thinnest phase margin there is the integrator's, 67.3 deg at ss, -40 C and 1.62 V with R and C low. The integrator's margin was also run once at the twelve crossings of 1.62 and 1.98 V with -40 and 85 C at tt, ss_cold and ff_hot, where it reads 74.2 to 86.8 deg (`signoff sim signoff/laisense.toml stab_int --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-40,85`). The swing limits moved to 0.885 and 0.05 VDD after the first crossing runs, which found them inside VINT's excursion at ff, 85 C and 1.62 V. The crossings are not locked corners, so they run in `make crossings` and not in CI.

The project budgets the channel bench at 5 CPU minutes a corner. With the core extracted it took 7.4 to 9.6 CPU minutes a corner in the run behind the table, in which up to four simulations shared the 8 cores, against 22.8 to 28.1 with the class-A integrator output stage. It stands in signoff/pending. The tighter XSPICE time-step tolerance that the retiming flip-flop needs adds about a third, and the model bench runs the channel deck again at each corner. The attempts to cut it are recorded in the design notes.

Every part of the specification is built. The aims that are missed and the missed stretch rows are listed with their best figures in [signoff/pending](signoff/pending), and their attempts are recorded under "Aims out of reach" in the design notes. The design choices and the failures met on the way are in [doc/design_notes.md](doc/design_notes.md), and the review of the design in [doc/design_review.rst](doc/design_review.rst). The runs at the crossings of the ranges are in [doc/crossings.md](doc/crossings.md), and the overload and long power-down records in [doc/records.md](doc/records.md).

## Getting started

You need the tools of the workplace image: ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog 13, Magic, Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default /opt/orfs/flow), Python 3 with venv, GNU make, a C++ compiler, the sky130A kit under `$PDK_ROOT`, and the sign-off tool `signoff` (see below). Two commands do all the set-up:

```
make typ IIN=40u    # builds the decimator and runs the channel at 27 C and 1.8 V for one current
make test           # builds everything, runs the tests of the measurement code and signs off
```

`make typ` prints the current out of SENSE, the corrected density against the ideal, the mean word and the supply current. It simulates the schematic of every block, the core included. IIN takes SPICE notation (40u, 4e-5, 40U) from 0 to 120 uA; anything else is refused before anything is built.

| Target | What it does |
|---|---|
| `make` | Builds the decimator's d_cosim library into build/decimator/ and draws the core into build/layout/ |
| `make typ IIN=40u` | Runs the channel at tt for one current |
| `make test` | Runs the pytest suite of tools/, then `signoff run` on both configurations in signoff/, then prints signoff/pending |
| `make corners` | Runs every bench at tt, ss_cold and ff_hot, and the mismatch bench with 30 samples, and writes doc/corners.md. It goes on after a failure and fails at the end if any run failed. |
| `make crossings` | Runs each block's short bench and the channel at the crossings of the ranges, and writes doc/crossings.md |
| `make records` | Runs the overload steps, a wake-up after 20 us of power-down and the integrator's limit steps at the three corners, and writes doc/records.md |
| `make layout` | Draws the core, checks its DRC and LVS, and plots doc/core_layout.png |
| `make pex` | Extracts the core and runs its benches on the extraction at every corner |
| `make model` | Runs the model bench at tt, ss_cold and ff_hot: the block benches write the model's parameters, the SystemVerilog model runs in Icarus at 10, 50 and 90 uA, and the channel runs on the extracted core for comparison (about 30 CPU minutes a corner) |
| `make rtl` | Runs the decimator's self-checking bench around the model and its reset test in Icarus |
| `make sta` | Routes the decimator with ORFS on sky130_fd_sc_hd and times it at the slow and fast corners (about 3 minutes) |
| `make envelope` | Runs the model under a random envelope at 3.84 Mcps and prints the word's in-band quantization floor (PARAMETERS=file selects the parameter file) |
| `make plots` | Draws the datasheet's plots into doc/plots/ from finished runs (matplotlib is installed into build/plot_venv) |
| `make clean` | Removes build/ |

`make corners`, `crossings` and `records` take JOBS=N (default 4) for the number of simulations run at once.

## Sign-off

`signoff` is the project's sign-off tool and is required: `make test` and `.ci/run` call `signoff run` on signoff/laisense.toml, of kind models, which holds every row of the specification, and on signoff/laisense_core.toml, of kind analog, which holds the drawn core's DRC, LVS and its own sense-deviation row. The last line of a run is its verdict, and only `SIGNOFF PASS` is signed off. While rows stand in signoff/pending the verdict reads `SIGNOFF OPEN`. The locked limits are in signoff/laisense.limits.toml and signoff/laisense_core.limits.toml, exact copies of the project's locked files. `signoff help` is the manual.

Four faults are planted by the sign-off runs, each a patch applied to a copy of the project:

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/clock_gate_polarity.patch | The clock gate takes the wrong polarity of power-down | powerdown_current (powerdown bench) |
| tests/faults/idac_unit_finger.patch | IDAC unit A drawn and netlisted with a sixth finger, so IDAC reads about 105 uA | transfer_error_mismatch (the model's transfer error from block figures) |
| tests/faults/decimator_saturation_wrap.patch | The decimator's saturation at 7 is lost, so 8 ones wrap to 0 | logic_bench (rtl bench) |
| tests/faults/layout_cascode_swap.patch | One finger of the current cell array wired to the wrong unit | LVS in signoff/laisense_core.toml |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| SENSE | analog in | Force pin. The sense device sinks Iin from it. |
| SENSEK | analog in | Kelvin pin of the regulating amplifier. Join it to SENSE at the sense device. |
| IBIAS | analog in | 10 uA into the pin, held near 0.6 V. Keep it flowing in power-down: it returns to VSS inside and is never drawn from VDD. |
| CLK | in | 40 MHz clock. The comparator decides on the rising edge. |
| PD | in | Power-down, high to power down. Hold it high while VDD ramps and for at least 20 us after VDD has reached its range before the first release. A sooner first release can miss the 1000 ns wake-up row: at ss_cold, with PD falling 5 ns before a rising edge of CLK 0.1 us after a 1 us ramp, it woke in 1030 ns at 70 uA and 1230 ns at 80 uA. Held 20 us, it woke in 430 ns at 50, 70 and 80 uA at that point of the cycle (ramp_release_late bench, extracted core). |
| IFLOOR_CODE[2:0] | in | Static. IFLOOR = 1.25 uA x code, nominal 3'b100 (5 uA). |
| IDAC_CODE[1:0] | in | Static. IDAC = 50 + 25 x code uA, nominal 2'b10 (100 uA). |
| BIT | out | Bitstream, 1 while IDAC flows into the summing node |
| WORD[2:0] | out | Ones of BIT in each window of 8 cycles, saturated at 7 |
| READY | out | High once the word is valid after power-down (after 4 windows) |

After PD falls the bias and the amplifiers wake at once, and SUM, Cint and the comparator are released on the fourth clock edge. The decimator's windows end on the 10th, 18th, 26th and 34th edges after release (250, 450, 650 and 850 ns), and READY rises with the fourth word. BIT follows each rising edge of CLK by a few ns, most at the slow corner, and each IDAC pulse lasts exactly one period.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, and the top level laisense.spice |
| layout/ | The Magic script that draws the core, and the script that plots it |
| rtl/ | The decimator and its d_cosim wrapper |
| model/ | The real-number SystemVerilog model of the channel, and its Icarus tops for the model bench and the envelope record |
| tb/ | The decimator's self-checking bench around the model, its reset test, and the script that runs them |
| flow/ | The ORFS configuration, constraints and script that route and time the decimator |
| benches/ | ngspice decks run by signoff, the records and crossings configuration, and the deck behind `make typ` |
| tools/ | Python measurement code (channel and record figures, model equation, transfer error from block figures), the model bench, the envelope record, the datasheet plots and the sweeps behind `make corners`, `crossings` and `records` |
| tests/ | pytest tests of tools/, with their cases and the planted faults |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| doc/ | The datasheet and its plots, design notes, the design review, the corner, crossing and record runs, and the layout plot |
| .ci/run | The CI script |
