* laisense input stage

.subckt laisense_input VDD VSS SENSE SENSEK SUM VSREF IBP PDAB PD

* take the bias from IBP
XBIAS_DIODE IBP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ takes the 10 uA, lvt keeps IBP near 0.75 V at ss_cold, short L so the line wakes in 15 ns
XTAIL_REF TAIL_REF IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ 5 uA, half of BIAS_DIODE
XTAIL_SENSE TAIL_SENSE IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ 5 uA, same as TAIL_REF

* compare SENSEK with VSREF
* The resistor between the split tails carries no DC current. It lowers Gm to about 17 uS,
* so a small gate capacitance sets the crossover and the gate still slews at the 5 uA tail current.
XIN_REF MIRROR_REF VSREF TAIL_REF VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ lvt leaves 0.2 V across the tails at ss_cold with the inputs at 0.6 V
XIN_SENSE MIRROR_SENSE SENSEK TAIL_SENSE VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ matched to IN_REF
* The degeneration resistor is drawn as eight segments, and each segment's ends add
* about 1 kOhm, so it is written here as drawn.
XDEGEN1 TAIL_REF DEGEN1 VSS sky130_fd_pr__res_high_po w=0.35 l=7.16
+ $ 65 kOhm in all at tt, 8.1 kOhm a segment
XDEGEN2 DEGEN1 DEGEN2 VSS sky130_fd_pr__res_high_po w=0.35 l=7.16
+ $ same as XDEGEN1
XDEGEN3 DEGEN2 DEGEN3 VSS sky130_fd_pr__res_high_po w=0.35 l=7.16
+ $ same as XDEGEN1
XDEGEN4 DEGEN3 DEGEN4 VSS sky130_fd_pr__res_high_po w=0.35 l=7.16
+ $ same as XDEGEN1
XDEGEN5 DEGEN4 DEGEN5 VSS sky130_fd_pr__res_high_po w=0.35 l=7.16
+ $ same as XDEGEN1
XDEGEN6 DEGEN5 DEGEN6 VSS sky130_fd_pr__res_high_po w=0.35 l=7.16
+ $ same as XDEGEN1
XDEGEN7 DEGEN6 DEGEN7 VSS sky130_fd_pr__res_high_po w=0.35 l=7.16
+ $ same as XDEGEN1
XDEGEN8 DEGEN7 TAIL_SENSE VSS sky130_fd_pr__res_high_po w=0.35 l=7.16
+ $ same as XDEGEN1

* mirror into the gate node
XMIRROR_REF MIRROR_REF MIRROR_REF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ long and narrow for output resistance and low noise
XSINK GATE MIRROR_REF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ 1:1, pulls the gate down when SENSEK rises
XMIRROR_SENSE MIRROR_SENSE MIRROR_SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ matched to MIRROR_REF
XFOLD MIRROR_UP MIRROR_SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ 1:1 with MIRROR_SENSE
XMIRROR_UP MIRROR_UP MIRROR_UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ lvt and wide, so SOURCE pulls the gate to 1.35 V at 1.62 V
XSOURCE GATE MIRROR_UP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ 1:1, L=2 sets the DC gain near 30 dB

* hold SENSE with the common-gate device
XCASCODE SUM GATE SENSE VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=8 ad=17.4 as=21.75 pd=122.32 ps=152.9
+ $ gate at 1.27 V at ss_cold with 104 uA, L=0.5 has the lowest threshold of the lvt lengths
XCOMP VSS GATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ 0.7 pF, puts the crossover near 3 MHz with 69 deg at Iin = 0

* keep the loop alive at zero input
* The sink and the twin each copy KEEP_DIODE, the twin through its own regular-Vt diode,
* so the setting device drops out of their difference. Regular-Vt devices cannot take
* their gate from the lvt IBP line over the corners, hence the extra diode.
XKEEP_FEED KEEP_BIAS IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
+ $ sets about 4.5 uA, its error is common to the sink and the twin
XKEEP_DIODE KEEP_BIAS KEEP_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ $ Vgs near the 0.6 V of SENSE, long for output resistance
XKEEP_SINK SENSE KEEP_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ $ matched to KEEP_DIODE, puts the second pole near 10 MHz
XKEEP_PULL KEEP_GATE KEEP_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ $ matched to KEEP_SINK, 48 um2 for the pair's offset
XKEEP_REF KEEP_GATE KEEP_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ regular-Vt diode for the twin, 50 um2, W/L = 8 keeps KEEP_GATE at 0.37 V at ss_cold
XKEEP_TWIN SUM KEEP_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ matched to KEEP_REF, returns the sink current to SUM

* power down
XOFF_BIAS IBP PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum, lifts every IBP mirror off
XOFF_GATE GATE PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ lifts the gate to VDD in 10 ns, the sensed current keeps its path
XOFF_UP MIRROR_UP PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum
XOFF_REF MIRROR_REF PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum
XOFF_SENSE MIRROR_SENSE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum
XOFF_KEEP KEEP_BIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum
XOFF_TWIN KEEP_GATE PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum, holds the twin off

.ends laisense_input
