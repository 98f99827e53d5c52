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

Every analog block is a hand-written SPICE subcircuit of kit devices and kit standard cells (spice/), and the decimator is synthesisable SystemVerilog (rtl/) that joins the ngspice run through d_cosim and Verilator.

## Results

Each figure below comes from the schematic (no block is drawn yet) and names the run that made it. The runs are `signoff sim signoff/laisense.toml BENCH --corner CORNER`, whose benches are listed in signoff/laisense.toml. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).

| Figure | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| Mean word error at 10, 50 and 90 uA | at most 0.5 LSB | 0.098 | 0.243 | 0.078 | channel | schematic |
| Transfer error against (Iin - 5 uA)/100 uA, corrected density | at most 2.5 %FS | 0.079 | 1.80 | 1.05 | channel | schematic |
| Transfer error under mismatch, worst of 30 samples | at most 2.5 %FS | 1.33 | | | mismatch | schematic block figures and the model equation |
| Sense-node deviation over 0 to 100 uA | at most 15 mV | 2.97 | 3.27 | 2.86 | sense | schematic |
| Input-referred noise, 10 kHz to 2.5 MHz, at 27 C and 85 C | at most 40 nA rms (stretch 25) | 34.0, 34.7 | | | noise | schematic, estimated from .noise |
| Wake-up, worse of a cold release and a release after 1 us of PD | at most 1000 ns (stretch 400) | 445 | 645 | 445 | channel | schematic |
| Power-down supply current, sensed current excluded | at most 2 uA at ff_hot | | | 0.71 | powerdown | schematic |
| Active supply current, sensed current excluded | at most 850 uA at tt | 478 | 423 | 510 | channel | schematic |
| Phase margin of the integrator, worst over Iin 0 to 100 uA | at least 55 deg | 68.2 | 70.2 | 67.4 | stab_int | schematic |
| Phase margin of the regulated cascode, worst over Iin 0 to 100 uA | at least 55 deg | 67.9 | 66.5 | 67.4 | stab_rgc | schematic |
| Model agreement | at most 0.5 %FS | | | | model | not built yet |
| SENSE level at 50 uA (reported) | | 0.598 V | 0.530 V | 0.665 V | channel | schematic |
| SENSE minimum during wake-up (reported) | | 0.570 V | 0.462 V | 0.646 V | channel | schematic |
| IBIAS pin level (reported) | | 0.618 V | 0.671 V | 0.573 V | channel | schematic |
| Cint from the replica MIM (reported) | | 8.04 pF | 9.07 pF | 7.07 pF | channel | schematic |

The transfer error at ss_cold is the largest of the binding figures. There IDAC reads about 2% low because its reference node sits near 0.3 V, where the NMOS sink that feeds it loses current (see the design notes). The stretch rows for noise and wake-up are missed. The channel bench took 5.4 and 8.3 CPU minutes at tt in two runs on its own, and 5.7 to 6.1 at each corner with the three corners in parallel, against the plan's budget of 5. The run time of this shared machine varies by that much from run to run, and the bench is over budget either way.

Rows that are not met, and every part that is not built yet, are listed with their reasons in [signoff/pending](signoff/pending). The design choices and the failures met on the way are in [doc/design_notes.md](doc/design_notes.md), and the review of the plan in [doc/design_review.rst](doc/design_review.rst).

## Getting started

You need the tools of the workplace image: ngspice 45 with XSPICE and d_cosim, Verilator, Python 3 with venv, GNU make, a C++ compiler, the sky130A kit under `$PDK_ROOT`, and the sign-off tool `signoff` (see below). Two commands do all the set-up:

```
make typ IIN=40u    # builds the decimator and runs the channel at 27 C and 1.8 V for one current
make test           # builds everything, runs the tests of the measurement code and signs off
```

`make typ` prints the current out of SENSE, the corrected density against the ideal, the mean word and the supply current. IIN takes SPICE notation (40u, 4e-5) from 0 to 120 uA; anything else is refused before a simulation starts.

| Target | What it does |
|---|---|
| `make` | Builds the decimator's d_cosim library into build/decimator/ |
| `make typ IIN=40u` | Runs the channel at tt for one current |
| `make corners` | Runs every bench at tt, ss_cold and ff_hot, and the mismatch bench with 30 samples |
| `make test` | Runs the pytest suite of tools/, then `signoff run` on signoff/laisense.toml, then prints signoff/pending |
| `make layout`, `pex`, `model`, `rtl`, `sta`, `envelope` | Not built yet; they say so and exit with an error |
| `make clean` | Removes build/ |

## Sign-off

`signoff` is the project's sign-off tool and is required: `make test` and `.ci/run` call `signoff run signoff/laisense.toml`. The last line of a run is its verdict, and only `SIGNOFF PASS` is signed off. While rows stand in signoff/pending the verdict reads `SIGNOFF OPEN`. The locked limits are in signoff/laisense.limits.toml, an exact copy of the project's locked file. `signoff help` is the manual.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V) and ground |
| SENSE | analog in | Force pin. The sense device sinks Iin from it. |
| SENSEK | analog in | Kelvin pin of the regulating amplifier. Join it to SENSE at the sense device. |
| IBIAS | analog in | 10 uA into the pin, held near 0.6 V. Keep it flowing in power-down: it returns to VSS inside and is never drawn from VDD. |
| CLK | in | 40 MHz clock. The comparator decides on the rising edge. |
| PD | in | Power-down, high to power down. Hold it high while VDD ramps. |
| IFLOOR_CODE[2:0] | in | Static. IFLOOR = 1.25 uA x code, nominal 3'b100 (5 uA). |
| IDAC_CODE[1:0] | in | Static. IDAC = 50 + 25 x code uA, nominal 2'b10 (100 uA). |
| BIT | out | Bitstream, 1 while IDAC flows into the summing node |
| WORD[2:0] | out | Ones of BIT in each window of 8 cycles, saturated at 7 |
| READY | out | High once the word is valid after power-down (after 4 windows) |

After PD falls the bias and the amplifiers wake at once, and SUM, Cint and the comparator are released on the fourth clock edge. The decimator's windows end on the 10th, 18th, 26th and 34th edges after release (250, 450, 650 and 850 ns), and READY rises with the fourth word.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit per block, and the top level laisense.spice |
| rtl/ | The decimator and its d_cosim wrapper |
| benches/ | ngspice decks run by signoff, and the deck behind `make typ` |
| tools/ | Python measurement code (channel figures, model equation, transfer error from block figures) |
| tests/ | pytest tests of tools/, with their cases |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design notes and the design review |
| .ci/run | The CI script |
