* laisense bias

.subckt laisense_bias VDD VSS IBIAS VREF VSREF VLH VLL PREF PGATE IBP IBO PDA PDAB WAKE WAKEB

* IBIAS input
* The input diode stays on in power-down: IBIAS keeps flowing from outside and returns to
* VSS here, so the NMOS gate line holds its level and needs no charge at wake-up.
XMN0 NA0 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=8 as=18.6 ad=18.6 ps=128.6 pd=128.6
+ $ W/L = 8 holds the pin at 0.57 to 0.67 V, 512 um2 for the match of every sink
XMC0 IBIAS IBIAS NA0 VSS sky130_fd_pr__nfet_01v8_lvt W=128 L=1.5 nf=2 as=37.1 ad=37.1 ps=256.6 pd=256.6
+ $ low-Vt cascode on the pin, leaves XMN0 a drain of 0.15 to 0.18 V

* unit sinks
* Every sink is made of input units with the same cascode, so its bottom device sits at
* the input's drain voltage whatever its load. The power-down switch sits between the two:
* above the cascode it left the low-Vt device in strong inversion with no current, and
* its channel charge kicked the IBIAS line by 90 mV at release. The IDAC reference runs at
* 40 uA so that the mirror into IDAC multiplies its noise by 2.5, not 10.
XMN1 NA1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=256 L=8 nf=4 as=74.2 ad=74.2 ps=512.6 pd=512.6
+ $ four units, 40 uA into the IDAC and IFLOOR reference, its ratio is the IDAC absolute error
XMS1 NA1 PDAB NC1 VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
+ $ power-down switch, 2 mV at 40 uA
XMC1 PREF IBIAS NC1 VSS sky130_fd_pr__nfet_01v8_lvt W=512 L=1.5 nf=8 as=148 ad=148 ps=1025 pd=1025
+ $ four unit cascodes, still saturated with PREF at 0.3 V at ss_cold
XMN2 NA2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=8 as=18.6 ad=18.6 ps=128.6 pd=128.6
+ $ one unit, 10 uA into IBP
XMS2 NA2 PDAB NC2 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
+ $ power-down switch
XMC2 IBP IBIAS NC2 VSS sky130_fd_pr__nfet_01v8_lvt W=128 L=1.5 nf=2 as=37.1 ad=37.1 ps=256.6 pd=256.6
+ $ unit cascode
XMN3 NA3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=8 as=18.6 ad=18.6 ps=128.6 pd=128.6
+ $ one unit, 10 uA into IBO
XMS3 NA3 PDAB NC3 VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
+ $ power-down switch
XMC3 IBO IBIAS NC3 VSS sky130_fd_pr__nfet_01v8_lvt W=128 L=1.5 nf=2 as=37.1 ad=37.1 ps=256.6 pd=256.6
+ $ unit cascode

* VREF and VSREF divider from VDD
* A divider of one resistor type holds its ratio over the R corners and adds only its own
* thermal noise. A string fed from the IBIAS mirror put the mirror's noise on VSREF, which
* the sense node follows into the sense device's 100 kOhm and 2 pF, about 30 nA rms.
XPDIV DIVTOP PDA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
+ $ power-down switch, about 300 Ohm against 180 kOhm
XRVH DIVTOP VLH VSS sky130_fd_pr__res_high_po w=0.35 l=21.94
+ $ 20.7 kOhm at 330 Ohm/sq, VLH = 0.885 VDD puts the high limit's onset over 100 mV above VINT's excursion at 1.62 V
XRV0 VLH VREF VSS sky130_fd_pr__res_high_po w=0.35 l=78.76
+ $ 74.3 kOhm
XRV1 VREF VSREF VSS sky130_fd_pr__res_high_po w=0.35 l=26.5
+ $ 25 kOhm, VREF = 0.47 VDD
XRV2 VSREF VLL VSS sky130_fd_pr__res_high_po w=0.35 l=54.06
+ $ 51 kOhm, VSREF = 0.33 VDD
XRVL VLL VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.54
+ $ 9 kOhm, VLL = 0.05 VDD puts the low limit's onset over 100 mV below VINT's excursion at 1.62 V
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
* The line capacitor returns to VDD like the unit gates, so the units' Vsg holds above the
* filter corner when VDD moves.
XRF PREF PGATE VSS sky130_fd_pr__res_high_po w=0.35 l=14.8
+ $ 14 kOhm, with 10.4 pF on the line a 150 ns time constant, 1 MHz corner
XCF VDD PGATE sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6
+ $ 6 pF beside the 4.4 pF of unit gates, cut the filter's own kT/C noise from 25 to 16 nA
XTB1 PREF WAKE PGATE VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
+ $ bypass, NMOS half, a few kOhm so PREF and the line fall together
XTB2 PREF WAKEB PGATE VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
+ $ bypass, PMOS half, high Vt for little leakage onto the filtered line
XTB3 PREF PDA PGATE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
+ $ joins both sides of the filter in power-down

* wake-up boost
* In power-down the boost diode, fed by an always-on trickle, parks the whole line about
* 0.3 V above its working level, so every release starts from the same state and the
* boost moves a quarter of the charge it would from VDD. While WAKE is high the boost
* sink pulls the line down to where the boost diode and the reference share the current
* at a common density. On its own that level sits 15 mV above the working level. The
* release kick of the unit sinks raises every sink current during WAKE and brings the
* line to within about 15 mV of its working level at every corner when SUM is released.
* The diode's gate leaves the line with it: a boost device left on the line dumps its
* channel charge there when its drain rises.
XMPB PBOOST PBOOST VDD VDD sky130_fd_pr__pfet_01v8 W=124.8 L=2.9 nf=12 as=18.1 ad=18.1 ps=137.7 pd=137.7
+ $ twelve reference fingers, so its level tracks the reference over the corners
XMNB NAB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=190 L=5.2 nf=3 as=55.1 ad=55.1 ps=380.6 pd=380.6
+ $ 43 uA, L = 5.2: its channel charge at the end of WAKE cancels what is left of the release kick
XMSB NAB WAKE PBOOST VSS sky130_fd_pr__nfet_01v8 W=32 L=0.15 as=9.28 ad=9.28 ps=64.58 pd=64.58
+ $ boost enable
XMNP PBOOST IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
+ $ park trickle, 0.3 uA, never switched so it never kicks the IBIAS line
XTD1 PBOOST WAKE PGATE VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
+ $ joins the boost diode to the line, NMOS half
XTD2 PBOOST WAKEB PGATE VDD sky130_fd_pr__pfet_01v8_hvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
+ $ joins the boost diode to the line, PMOS half, high Vt for little leakage
XTD3 PBOOST PDA PGATE VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
+ $ parks the line in power-down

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
CW10 NAB VSS 5f
.ends laisense_bias
