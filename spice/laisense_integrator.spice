* laisense integrator

.subckt laisense_integrator VDD VSS SUM INM VINT VREF VLH VLL IBO PDA PDAB PDS PDSB

* bias from IBO
XPREF IBO IBO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6          $ reference diode, keeps IBO above 0.4 V at ss_cold, small gate for a fast wake-up
XPB1 TAILG IBO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 5 uA into the tail diode
XNTB TAILG TAILG VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.5 ad=0.499 as=0.499 pd=4.02 ps=4.02  $ tail diode
XPB2 VBN IBO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 5 uA into the NMOS cascode bias
XNCB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ weak diode puts VBN a Vdsat above the cascode gate need
XNB3 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ copy of XNCB, 5 uA out of the PMOS cascode bias
XPCR VBQ VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ runs in triode, its drop leaves the folding sources 65 mV above Vdsat at ss_cold
XPCB VBP VBP VBQ VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ cascode replica

* first stage, recycling folded cascode
* INM drives the A and B halves that fold into the output branch's source side, so GP and GN
* rise with SUM and the inverting output stage closes the loop.
XN1A X INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.5 ad=4.87 as=4.87 pd=34.4 ps=34.4    $ low Vt keeps the tail in saturation at VREF 0.77 V
XN1B DP1 INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.5 ad=4.87 as=4.87 pd=34.4 ps=34.4  $ same as XN1A
XN2A Y VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.5 ad=4.87 as=4.87 pd=34.4 ps=34.4   $ same as XN1A
XN2B DP2 VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.5 ad=4.87 as=4.87 pd=34.4 ps=34.4 $ same as XN1A
XNT TAIL TAILG VSS VSS sky130_fd_pr__nfet_01v8 w=19.3 l=0.5 ad=5.59 as=5.59 pd=39.9 ps=39.9     $ about 75 uA tail, sets gm1 and with Cc the loop crossover
XP3B DPX1 DP1 VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.25 ad=1.62 as=1.62 pd=12 ps=12          $ short L keeps the mirror pole high
XPC3 DP1 VBP DPX1 VDD sky130_fd_pr__pfet_01v8 w=6.16 l=0.25 ad=1.79 as=1.79 pd=13.1 ps=13.1     $ holds XP3B at the drain voltage of XP3A
XP3A Y DP1 VDD VDD sky130_fd_pr__pfet_01v8 w=22.4 l=0.25 ad=6.5 as=6.5 pd=45.6 ps=45.6          $ 4x XP3B
XP4B DPX2 DP2 VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.25 ad=1.62 as=1.62 pd=12 ps=12          $ same as XP3B
XPC4 DP2 VBP DPX2 VDD sky130_fd_pr__pfet_01v8 w=6.16 l=0.25 ad=1.79 as=1.79 pd=13.1 ps=13.1     $ same as XPC3
XP4A X DP2 VDD VDD sky130_fd_pr__pfet_01v8 w=22.4 l=0.25 ad=6.5 as=6.5 pd=45.6 ps=45.6          $ same as XP3A
XPC1 NL VBP X VDD sky130_fd_pr__pfet_01v8 w=18.8 l=0.25 ad=5.45 as=5.45 pd=38.4 ps=38.4         $ folded cascode
XPC2 GP VBP Y VDD sky130_fd_pr__pfet_01v8 w=18.8 l=0.25 ad=5.45 as=5.45 pd=38.4 ps=38.4         $ same as XPC1
XNC1 NL VBN NM1 VSS sky130_fd_pr__nfet_01v8 w=9.38 l=0.25 ad=2.72 as=2.72 pd=19.6 ps=19.6       $ low-voltage cascode mirror
XNC2 GN VBN NM2 VSS sky130_fd_pr__nfet_01v8 w=9.38 l=0.25 ad=2.72 as=2.72 pd=19.6 ps=19.6       $ same as XNC1
XNM1 NM1 NL VSS VSS sky130_fd_pr__nfet_01v8 w=9.38 l=0.5 ad=2.72 as=2.72 pd=19.6 ps=19.6        $ 40 uA, 55 mV above Vdsat at tt
XNM2 NM2 NL VSS VSS sky130_fd_pr__nfet_01v8 w=9.38 l=0.5 ad=2.72 as=2.72 pd=19.6 ps=19.6        $ same as XNM1

* output stage, class AB
* A class-A stage with a fixed pull-up lost its transconductance while it sourced Cint's
* current with IDAC in the dump node. Here a floating pair (XFN, XFP) between the two cascode
* drains sets both output gates, so both output devices stay on and add their gm whichever
* way the stage drives.
* The two bias stacks copy the loops VGS(XOUT) + VGS(XFN) and VSG(XOUTP) + VSG(XFP) at 9 uA
* a finger, which puts 180 uA through the output at rest at tt (120 at ss_cold, 230 at ff_hot,
* where the output's drain voltage and shared fingers lift it above 16 x 9 uA).
XOUT VINT GN VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.4 pd=68.6 ps=77.2         $ regular Vt, leaks 0.2 nA against 270 nA for low Vt with VINT at VDD in power-down
XOUTP VINT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=16 ad=4.64 as=5.22 pd=36.6 ps=41.2  $ low Vt leaves GP 0.2 V above GN at ss_cold, narrow so GP stays below the cascode at ff_hot
XFN GP FNG GN VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2        $ low Vt, works with 0.2 V across it
XFP GN FPG GP GP sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2            $ own well on GP, L = 1 keeps its leakage with VDD across it in power-down to tens of nA
XBN1 VBF IBO VDD VDD sky130_fd_pr__pfet_01v8 w=7.2 l=0.5 ad=2.09 as=2.09 pd=15 ps=15                 $ 9 uA into the NMOS stack
XBN2 VBF VBF NS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6            $ one finger of XFN
XBN3 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ one finger of XOUT
XBP1 VBFP TAILG VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=0.5 ad=0.899 as=0.899 pd=6.78 ps=6.78        $ 1.8x XNTB, 9 uA out of the PMOS stack
XBP2 VBFP VBFP PS PS sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6             $ one finger of XFP, own well
XBP3 PS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ one finger of XOUTP

* Miller compensation, 1 pF on each gate
* With 1.5 pF the margin fell to 50 deg at ss, -40 C and 1.62 V with R and C low.
XRZN GN GZN VSS sky130_fd_pr__res_high_po w=0.69 l=2                                                 $ 1.5 kOhm
XCCN1 GZN VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCCN2 GZN VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XRZP GP GZP VSS sky130_fd_pr__res_high_po w=0.69 l=4                                                 $ 2.4 kOhm
XCCP1 GZP VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCCP2 GZP VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* power-down switches
* PDS holds GN low and GP high through power-down and the four wake-up cycles, so the output
* stage stays off while the core pulls SUM and VINT up. The floating pair's gates are
* switched off the stacks and clamped at the same time, which keeps it from shorting the two
* clamps, and the stacks stay biased so the pair is back within about 10 ns of release at tt.
XPD1 IBO PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum
XPD2 DP1 PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum
XPD3 DP2 PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum
XPD4 VBP PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum
XND1 TAILG PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XND2 VBN PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum
XND3 NL PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ minimum
XND5 GN PDS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ minimum
XPD6 GP PDSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum
XSN VBF PDS FNG VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ passes VBF, 1.14 V or more
XSP VBFP PDSB FPG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ passes VBFP, 1.11 V or less
XND7 FNG PDS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum
XPD8 FPG PDSB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum
XND6 VBF PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum
XPD7 VBFP PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum

* swing limit
* Past VLH (below VLL) a pair steers its 20 uA (25 uA) into LDH (LN). Above a 3 uA dead zone that
* current is mirrored into GN (out of GP) to pull VINT back, and it only ever acts against
* the outward drive. The mirrors take the gate with more headroom for their drains, and the
* floating pair carries their pull to the other gate. Below the range SUM drifts far above
* VREF and the first stage can push about 160 uA into the gates, so the low mirror reaches 260 uA. Above the range the SUM
* clamp bounds the drive, and the high mirror reaches 150 uA.
* The pair gates on VINT stay small: VLH and VLL are taps of the VREF divider.
XLH1 LDH VINT LHT VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6              $ wide for a sharp split
XLH2 VDD VLH LHT VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6               $ same as XLH1
XLHT LHT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ 4x XNCB, 20 uA
XLDH LDH LDH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ low Vt leaves XLH1 room to conduct with VINT near VDD
XLTH LDH IBO VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38           $ 3 uA dead zone, takes the pair's tail of current inside the normal range
XLMH GN LDH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=20.6 ps=41.2      $ 9x
XLL1 LN VINT LLT VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6           $ low Vt keeps XPB5 out of triode with its gate near 0.25 V at ss_cold
XLL2 VSS VLL LLT VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6           $ same as XLL1
XPB5 LLT IBO VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6                 $ 25 uA
XLTL LN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.1 ad=0.122 as=0.122 pd=1.42 ps=1.42           $ 3 uA dead zone, as XLTH
XLN LN LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ low Vt keeps LN low, so XLL1 stays saturated with VINT near VSS
XLML GP LN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.4 pd=51.5 ps=77.2       $ 12x
XPD5 LDH PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ minimum
XND4 LN PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ minimum

* reset switch
XRN VINT PDS SUM VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6     $ 100 Ohm class to keep Cint near zero at release
XRP VINT PDSB SUM VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ same, and the only half that conducts near VDD

* Cint, 16 units of W = L = 15.7 um, 8.04 pF (9.07 pF cap high, 7.07 pF cap low)
* The bottom plates sit on VINT, the top plates on SUM.
XCI1 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI2 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI3 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI4 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI5 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI6 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI7 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI8 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI9 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI10 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI11 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI12 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI13 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI14 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI15 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCI16 SUM VINT sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* SUM load, 3 pF in Cint units
* The IDAC edge reaches SUM faster than the loop answers. Without this load SUM peaked
* 45 to 55 mV within a nanosecond of each edge, and a load on VINT did less, because
* the output stage then had to answer through Cc.
XCS1 SUM VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCS2 SUM VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCS3 SUM VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCS4 SUM VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCS5 SUM VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCS6 SUM VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* estimated wire loads
CWVINT VINT VSS 80f $ Cint bottom plate to substrate and routing
CWSUM SUM VSS 15f $ Cint top plate routing
CWINM INM VSS 5f
CWX X VSS 3f
CWY Y VSS 3f
CWDP1 DP1 VSS 2f
CWDP2 DP2 VSS 2f
CWDPX1 DPX1 VSS 1f
CWDPX2 DPX2 VSS 1f
CWNL NL VSS 3f
CWGN GN VSS 5f
CWGP GP VSS 5f
CWGZN GZN VSS 3f
CWGZP GZP VSS 3f
CWVBF VBF VSS 2f
CWVBFP VBFP VSS 2f
CWNS NS VSS 1f
CWPS PS VSS 1f
CWFNG FNG VSS 2f
CWFPG FPG VSS 2f
CWTAIL TAIL VSS 3f
CWTAILG TAILG VSS 10f
CWVBN VBN VSS 10f
CWVBP VBP VSS 10f
CWVBQ VBQ VSS 2f
CWIBO IBO VSS 10f
CWLDH LDH VSS 3f
CWLN LN VSS 2f
CWLHT LHT VSS 2f
CWLLT LLT VSS 2f

.ends laisense_integrator
