* laisense current cells

.subckt laisense_cells VDD VSS SUM VREF PREF PGATE IBP SWS SWD PDAB PD PDSB
+ IFLOOR_CODE2 IFLOOR_CODE1 IFLOOR_CODE0 IDAC_CODE1 IDAC_CODE0

* derive the nmos bias
XNBIAS_FEED NBIAS IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.6 l=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
+ $ 2 uA from the IBP line
XNBIAS_DIODE NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ 2 uA reference for the sinks below
XOFF_NBIAS NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum

* bias the cascodes
XCAS_DIODE VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ narrow lvt diode overdriven 0.3 V past the unit cascodes, which leaves the units 0.3 V of drain
XCAS_SINK VCASP NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ 2 uA
XOFF_CAS VCASP PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum

* switch the codes in the cascode gates
XPASS_IDAC0 CAS_IDAC0 IDAC_CODE0 VCASP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum, passes VCASP while the bit is high
XLIFT_IDAC0 CAS_IDAC0 IDAC_CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum, lifts the line to VDD while the bit is low
XPASS_IDAC1 CAS_IDAC1 IDAC_CODE1 VCASP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum, passes VCASP while the bit is high
XLIFT_IDAC1 CAS_IDAC1 IDAC_CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum, lifts the line to VDD while the bit is low
XPASS_FLOOR2 CAS_FLOOR2 IFLOOR_CODE2 VCASP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum, passes VCASP while the bit is high
XLIFT_FLOOR2 CAS_FLOOR2 IFLOOR_CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum, lifts the line to VDD while the bit is low
XPASS_FLOOR1 CAS_FLOOR1 IFLOOR_CODE1 VCASP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum, passes VCASP while the bit is high
XLIFT_FLOOR1 CAS_FLOOR1 IFLOOR_CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum, lifts the line to VDD while the bit is low
XPASS_FLOOR0 CAS_FLOOR0 IFLOOR_CODE0 VCASP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum, passes VCASP while the bit is high
XLIFT_FLOOR0 CAS_FLOOR0 IFLOOR_CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum, lifts the line to VDD while the bit is low

* set the mirror reference
XREF REF_SOURCE PREF VDD VDD sky130_fd_pr__pfet_01v8 w=83.2 l=2.9 nf=8 ad=12.06 as=15.08 pd=85.5 ps=106.9
+ $ eight unit fingers of 10.4 um, 40 uA at the unit current density
XREF_CAS PREF VCASP REF_SOURCE VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ 1.6 unit cascodes, same density

* source the idac units
XIDAC1 IDAC_SOURCE1 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=2.9 nf=5 ad=9.048 as=9.048 pd=64.14 ps=64.14
+ $ 25 uA, 151 um2 of gate for the ratio sigma, five fingers of the reference finger
XIDAC2 IDAC_SOURCE2 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=2.9 nf=5 ad=9.048 as=9.048 pd=64.14 ps=64.14
+ $ same as IDAC1
XIDAC3 IDAC_SOURCE3 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=2.9 nf=5 ad=9.048 as=9.048 pd=64.14 ps=64.14
+ $ same as IDAC1
XIDAC4 IDAC_SOURCE4 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=2.9 nf=5 ad=9.048 as=9.048 pd=64.14 ps=64.14
+ $ same as IDAC1
XIDAC5 IDAC_SOURCE5 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=52 l=2.9 nf=5 ad=9.048 as=9.048 pd=64.14 ps=64.14
+ $ same as IDAC1
XIDAC_CAS1 IDAC_DRAIN VCASP IDAC_SOURCE1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ lvt, 0.23 V across it at ss_cold with SUM at 0.98 V
XIDAC_CAS2 IDAC_DRAIN VCASP IDAC_SOURCE2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ same as IDAC_CAS1
XIDAC_CAS3 IDAC_DRAIN CAS_IDAC0 IDAC_SOURCE3 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ same as IDAC_CAS1
XIDAC_CAS4 IDAC_DRAIN CAS_IDAC1 IDAC_SOURCE4 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ same as IDAC_CAS1
XIDAC_CAS5 IDAC_DRAIN CAS_IDAC1 IDAC_SOURCE5 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ same as IDAC_CAS1

* steer the idac
XSTEER_SUM SUM SWS IDAC_DRAIN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ $ lvt, 80 mV across it at 100 uA at ss_cold
XSTEER_DUMP DUMP SWD IDAC_DRAIN VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
+ $ matched to STEER_SUM

* source the ifloor units
XFLOOR1 FLOOR_SOURCE1 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.86 l=2.9 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
+ $ 1.25 uA, width set for the narrow-width shift of this model bin
XFLOOR2 FLOOR_SOURCE2 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.86 l=2.9 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
+ $ same as FLOOR1
XFLOOR3 FLOOR_SOURCE3 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.86 l=2.9 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
+ $ same as FLOOR1
XFLOOR4 FLOOR_SOURCE4 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.86 l=2.9 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
+ $ same as FLOOR1
XFLOOR5 FLOOR_SOURCE5 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.86 l=2.9 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
+ $ same as FLOOR1
XFLOOR6 FLOOR_SOURCE6 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.86 l=2.9 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
+ $ same as FLOOR1
XFLOOR7 FLOOR_SOURCE7 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.86 l=2.9 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
+ $ same as FLOOR1
XFLOOR_CAS1 SUM CAS_FLOOR2 FLOOR_SOURCE1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ 1/20 of a unit cascode
XFLOOR_CAS2 SUM CAS_FLOOR2 FLOOR_SOURCE2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ same as FLOOR_CAS1
XFLOOR_CAS3 SUM CAS_FLOOR2 FLOOR_SOURCE3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ same as FLOOR_CAS1
XFLOOR_CAS4 SUM CAS_FLOOR2 FLOOR_SOURCE4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ same as FLOOR_CAS1
XFLOOR_CAS5 SUM CAS_FLOOR1 FLOOR_SOURCE5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ same as FLOOR_CAS1
XFLOOR_CAS6 SUM CAS_FLOOR1 FLOOR_SOURCE6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ same as FLOOR_CAS1
XFLOOR_CAS7 SUM CAS_FLOOR0 FLOOR_SOURCE7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
+ $ same as FLOOR_CAS1

* hold the dump node
* A wide follower in weak inversion keeps DUMP within 50 mV of VREF from 0 to 125 uA and
* answers in about a nanosecond. A scaled replica and a slow servo set its gate.
XDUMP_FOLLOW DUMP_RETURN DUMP_GATE DUMP DUMP sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
+ $ wide for weak inversion up to 155 uA, own well
XDUMP_OFF DUMP_RETURN PDAB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 30 mV in use, opens the lvt follower in power-down
XDUMP_STAND DUMP IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
+ $ 30 uA keeps the follower in its fast range with IDAC in SUM
XREPLICA VSS DUMP_GATE REPLICA REPLICA sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
+ $ two follower fingers, 1/10 of DUMP_FOLLOW
XREPLICA_FEED REPLICA IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ $ 7.5 uA, centres DUMP on VREF over 0 to 125 uA
XSERVO_TAIL SERVO_TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ $ 10 uA, brings DUMP_GATE from its power-down level in about 300 ns
XSERVO_REF SERVO_MIRROR VREF SERVO_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ lvt keeps the tail above 0.25 V
XSERVO_IN DUMP_GATE REPLICA SERVO_TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ matched to SERVO_REF
XSERVO_LOAD SERVO_MIRROR SERVO_MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ long L for servo gain
XSERVO_OUT DUMP_GATE SERVO_MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ $ matched to SERVO_LOAD
XSERVO_CAP VDD DUMP_GATE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ $ 3.4 pF holds DUMP_GATE against the follower gate charge at each IDAC edge, lvt stays inverted
* Power-down pulls DUMP_GATE low, not high. The follower then holds DUMP low as soon as
* it wakes, so IDAC has a path during the boost and the units stay saturated. From
* VDD the slow servo took microseconds, the units sat in triode, and their channel charge
* kicked the filtered line when SUM was released.
XOFF_DUMP DUMP_GATE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum

* clamp SUM below VREF
* The pair splits at 140 mV below VREF. Only the pull current above CLAMP_THRESH reaches
* the output mirror, so CLAMP_OUT sits with its gate at VDD in normal operation.
XCLAMP_FOLLOW VDD SUM CLAMP_SUM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ shifts SUM into the range of the pmos pair
XCLAMP_FSINK CLAMP_SUM NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ 2 uA
XCLAMP_FREF VDD VREF CLAMP_TAP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ matched to CLAMP_FOLLOW
* The offset resistor is written as its ten drawn segments, whose ends add about 1 kOhm each.
XCLAMP_OFFSET1 CLAMP_TAP OFFSET1 VSS sky130_fd_pr__res_high_po w=0.35 l=6.63
+ $ 76 kOhm in all at tt, 150 mV at 2 uA
XCLAMP_OFFSET2 OFFSET1 OFFSET2 VSS sky130_fd_pr__res_high_po w=0.35 l=6.63
+ $ same as XCLAMP_OFFSET1
XCLAMP_OFFSET3 OFFSET2 OFFSET3 VSS sky130_fd_pr__res_high_po w=0.35 l=6.63
+ $ same as XCLAMP_OFFSET1
XCLAMP_OFFSET4 OFFSET3 OFFSET4 VSS sky130_fd_pr__res_high_po w=0.35 l=6.63
+ $ same as XCLAMP_OFFSET1
XCLAMP_OFFSET5 OFFSET4 OFFSET5 VSS sky130_fd_pr__res_high_po w=0.35 l=6.63
+ $ same as XCLAMP_OFFSET1
XCLAMP_OFFSET6 OFFSET5 OFFSET6 VSS sky130_fd_pr__res_high_po w=0.35 l=6.63
+ $ same as XCLAMP_OFFSET1
XCLAMP_OFFSET7 OFFSET6 OFFSET7 VSS sky130_fd_pr__res_high_po w=0.35 l=6.63
+ $ same as XCLAMP_OFFSET1
XCLAMP_OFFSET8 OFFSET7 OFFSET8 VSS sky130_fd_pr__res_high_po w=0.35 l=6.63
+ $ same as XCLAMP_OFFSET1
XCLAMP_OFFSET9 OFFSET8 OFFSET9 VSS sky130_fd_pr__res_high_po w=0.35 l=6.63
+ $ same as XCLAMP_OFFSET1
XCLAMP_OFFSET10 OFFSET9 CLAMP_REF VSS sky130_fd_pr__res_high_po w=0.35 l=6.63
+ $ same as XCLAMP_OFFSET1
XCLAMP_RSINK CLAMP_REF NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ 2 uA
XCLAMP_TAIL CLAMP_TAIL IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ 5 uA
XCLAMP_INSUM CLAMP_MIRROR CLAMP_SUM CLAMP_TAIL CLAMP_TAIL sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ $ weak inversion for a sharp split, own well
XCLAMP_INREF VSS CLAMP_REF CLAMP_TAIL CLAMP_TAIL sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
+ $ matched to CLAMP_INSUM
XCLAMP_DIODE CLAMP_MIRROR CLAMP_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ small diode
XCLAMP_PULL CLAMP_GATE CLAMP_MIRROR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ $ times 4, up to 20 uA
XCLAMP_THRESH CLAMP_GATE IBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ $ 10 uA, half of the full pull
XCLAMP_SENSE CLAMP_GATE CLAMP_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ $ diode for the excess pull current
XCLAMP_OUT SUM CLAMP_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
+ $ times 12, up to 120 uA, a plain pfet leaks pA with its gate at VDD
XOFF_CLAMP CLAMP_GATE PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
+ $ minimum

* pull SUM up in power-down
XPULLUP SUM PDSB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ $ 120 uA with 0.1 V across it at ss_cold, L=0.5 for low leakage

.ends laisense_cells
