* laisense bias

.subckt laisense_bias VDD VSS IBIAS VREF VSREF VLH VLL PREF PGATE IBP IBO PDA PDAB WAKE WAKEB

* IBIAS input
* The input diode stays on in power-down: IBIAS keeps flowing from outside and returns to
* VSS here, so the NMOS gate line holds its level and needs no charge at wake-up. The
* power-down switches sit on the drain side for the same reason.
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=8 as=18.6 ad=18.6 ps=128.6 pd=128.6
+ $ W/L = 8 holds the pin at 0.57 to 0.67 V, near PREF, 512 um2 for the 1:1 PREF mirror match

* PREF sink, 40 uA into the IDAC and IFLOOR reference
* The IDAC reference runs at 40 uA so that the mirror into IDAC multiplies its noise by
* 2.5, not 10. This sink's shot noise and the reference's own noise dominated otherwise.
XMN1 PREFS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=256 L=8 as=74.2 ad=74.2 ps=512.6 pd=512.6
+ $ four input diodes, its error is the IDAC absolute error
XMS1 PREF PDAB PREFS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
+ $ power-down switch, a few mV across it with PREF near 0.3 V at ss_cold

* IBP and IBO sinks, 10 uA each
XMN2 IBPS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=13.5 L=1 as=3.92 ad=3.92 ps=27.58 pd=27.58
+ $ short and small, 10 percent accuracy is enough for a bias
XMS2 IBP PDAB IBPS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
+ $ power-down switch
XMN3 IBOS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=13.5 L=1 as=3.92 ad=3.92 ps=27.58 pd=27.58
+ $ short and small, like the IBP sink
XMS3 IBO PDAB IBOS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
+ $ power-down switch

* VREF and VSREF divider from VDD
* A divider of one resistor type holds its ratio over the R corners and adds only its own
* thermal noise. A string fed from the IBIAS mirror put the mirror's noise on VSREF, which
* the sense node follows into the sense device's 100 kOhm and 2 pF, about 30 nA rms.
XPDIV DIVTOP PDA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
+ $ power-down switch, about 300 Ohm against 180 kOhm
XRVH DIVTOP VLH VSS sky130_fd_pr__res_high_po w=0.35 l=37.1
+ $ 35 kOhm at 330 Ohm/sq, VLH = 0.81 VDD
XRV0 VLH VREF VSS sky130_fd_pr__res_high_po w=0.35 l=63.6
+ $ 60 kOhm
XRV1 VREF VSREF VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
+ $ 25 kOhm, VREF = 0.47 VDD
XRV2 VSREF VLL VSS sky130_fd_pr__res_high_po w=0.35 l=21.2
+ $ 20 kOhm, VSREF = 0.33 VDD
XRVL VLL VSS VSS sky130_fd_pr__res_high_po w=0.35 l=42.4
+ $ 40 kOhm, VLL = 0.22 VDD
XPFAST FASTTOP WAKEB VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
+ $ powers a ten times stronger divider of the same ratio during the boost
XRW0 FASTTOP FASTREF VSS sky130_fd_pr__res_high_po w=3.5 l=100.6
+ $ 9.5 kOhm, the main divider's geometry ten times wider
XRW1 FASTREF FASTSREF VSS sky130_fd_pr__res_high_po w=3.5 l=26.5
+ $ 2.5 kOhm
XRW2 FASTSREF FASTBOT VSS sky130_fd_pr__res_high_po w=3.5 l=63.6
+ $ 6 kOhm
XNFAST FASTBOT WAKE VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
+ $ lower end of the fast divider
XSFR FASTREF WAKE VREF VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
+ $ joins the fast tap to VREF during the boost
XSFS FASTSREF WAKE VSREF VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
+ $ joins the fast tap to VSREF during the boost
XCV1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
+ $ 2 pF holds VREF against the OTA's and the comparator's kickback
XCV2 VSREF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
+ $ 2 pF, so the sense node does not follow the switching into the sense device

* IDAC line filter
* The filter corner is a compromise. A slower line filters the reference better, but it
* holds every kick of the wake-up (the boost's level error, the units' channel charge
* when SUM is released, the first IDAC switching) for microseconds, and the filter
* resistor's own kT/C noise on the line does not fall with a larger resistor.
XRF PREF PGATE VSS sky130_fd_pr__res_high_po w=0.35 l=14.8
+ $ 14 kOhm, with 10.4 pF on the line a 150 ns time constant, 1 MHz corner
XCF PGATE VSS sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
+ $ 6 pF beside the 4.4 pF of unit gates, cut the filter's own kT/C noise from 25 to 16 nA
XTB1 PREF WAKE PGATE VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
+ $ bypass, NMOS half, a few kOhm so PREF and the line fall together
XTB2 PREF WAKEB PGATE VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
+ $ bypass, PMOS half, high Vt for little leakage onto the filtered line

* power-down pull-ups on both sides of the filter
XMPU1 PREF PDAB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
+ $ charges PREF to VDD in power-down, high Vt for little leakage
XMPU2 PGATE PDAB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
+ $ charges the filtered line to VDD, so every release starts from the same state

* wake-up boost
* A short diode sized to sit at the reference's level at 150 uA joins the line while WAKE
* is high and pulls it to its working level, not past it. Its gate leaves the line with
* it: a boost device left on the line dumps its channel charge there when its drain
* rises. Its width was chosen at tt, and the 150 ns filter removes what it leaves at
* the other corners.
XMPB PBOOST PBOOST VDD VDD sky130_fd_pr__pfet_01v8 W=33 L=0.5 nf=4 as=5.3 ad=5.3 ps=37.2 pd=37.2
+ $ near the reference's Vsg at 150 uA, small gate
XTD1 PBOOST WAKE PGATE VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
+ $ joins the boost diode to the line, NMOS half
XTD2 PBOOST WAKEB PGATE VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
+ $ joins the boost diode to the line, PMOS half, high Vt for little leakage
XMNB PBOOSTS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=290 L=1 as=84.1 ad=84.1 ps=580.6 pd=580.6
+ $ about 150 uA by scaling from the IBP sink, short so it loads the IBIAS line little
XMSB PBOOST WAKE PBOOSTS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
+ $ boost enable
XMPBU PBOOST PDAB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
+ $ holds the boost diode off in power-down

* estimated wire loads
CW1 IBIAS VSS 20f
CW2 PREF VSS 30f
CW3 PGATE VSS 60f
CW4 VREF VSS 40f
CW5 VSREF VSS 30f
CW15 VLH VSS 5f
CW16 VLL VSS 5f

CW6 IBP VSS 20f
CW7 IBO VSS 20f
CW8 DIVTOP VSS 10f
CW12 FASTTOP VSS 10f
CW13 FASTREF VSS 10f
CW14 FASTSREF VSS 10f
CW9 PBOOST VSS 15f
CW10 PBOOSTS VSS 5f
.ends laisense_bias
