* laisense integrator

.subckt laisense_integrator VDD VSS SUM INM VINT VREF VLH VLL IBO PDA PDAB PDS PDSB

* bias from IBO
XPREF IBO IBO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6          $ reference diode, keeps IBO above 0.5 V at ss_cold, small gate for a fast wake-up
XPB1 TAILG IBO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 5 uA into the tail diode
XNTB TAILG TAILG VSS VSS sky130_fd_pr__nfet_01v8 w=1.72 l=0.5 ad=0.499 as=0.499 pd=4.02 ps=4.02  $ tail diode, 1/25 of the tail
XPB2 VBN IBO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 5 uA into the NMOS cascode bias
XNCB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ weak diode puts VBN a Vdsat above the cascode gate need
XNB3 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1.5 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ copy of XNCB, 5 uA out of the PMOS cascode bias
XPCR VBQ VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58         $ runs in triode, its drop sets the folding sources' Vds
XPCB VBP VBP VBQ VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58          $ cascode replica at its current density

* input pair, split for current recycling
XN1A X VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6    $ low Vt keeps the tail in saturation at VREF 0.77 V, moderate inversion for gm
XN1B DP1 VREF TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6  $ same as XN1A
XN2A Y INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6     $ same as XN1A
XN2B DP2 INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.6 ps=48.6   $ same as XN1A
XNT TAIL TAILG VSS VSS sky130_fd_pr__nfet_01v8 w=31.5 l=0.5 ad=9.13 as=9.13 pd=63.6 ps=63.6    $ 120 uA tail, Vdsat near 0.1 V so VREF can drop to 0.73 V at ss_cold, short so TAILG charges fast at wake-up

* recycling mirrors, ratio 1:4
XP3B DPX1 DP1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ short L keeps the mirror pole high
XPC3 DP1 VBP DPX1 VDD sky130_fd_pr__pfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.6 ps=26.6  $ holds XP3B at the drain voltage of XP3A, else the short-L ratio falls to 3
XP3A Y DP1 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.25 ad=13.9 as=13.9 pd=96.6 ps=96.6     $ 4x XP3B, about 110 uA folding source
XP4B DPX2 DP2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ same as XP3B
XPC4 DP2 VBP DPX2 VDD sky130_fd_pr__pfet_01v8 w=13 l=0.25 ad=3.77 as=3.77 pd=26.6 ps=26.6  $ same as XPC3
XP4A X DP2 VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.25 ad=13.9 as=13.9 pd=96.6 ps=96.6     $ same as XP3A

* folded cascodes and output mirror
XPC1 NL VBP X VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.6 ps=80.6    $ wide for a small Vdsat under VINT 1.3 V at ss_cold
XPC2 VINT VBP Y VDD sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ same as XPC1
XNC1 NL VBN NM1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.6 ps=40.6    $ output cascode
XNC2 VINT VBN NM2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ same as XNC1
XNM1 NM1 NL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6     $ low-voltage cascode mirror, about 80 uA
XNM2 NM2 NL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6     $ same as XNM1

* power-down switches
XPD1 IBO PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum
XPD2 DP1 PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum
XPD3 DP2 PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum
XPD4 VBP PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ minimum
XND1 TAILG PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum
XND2 VBN PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ minimum
XND3 NL PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ minimum

* swing limit
* Past VLH (below VLL) a pair steers its 7 uA into LDH (LDL). Above a 2 uA dead zone that current
* is mirrored 32 times into the recycling diode on the outward side, which starves its folding
* source: the OTA stops driving VINT outward and keeps its full drive back. Inside the normal range
* nothing reaches the OTA, SUM or VINT. A clamp from VINT to a rail would have to absorb the OTA's
* 250 uA within 0.1 V of the normal range, which no device does without leaking inside it.
* Keep capacitance from VINT to VREF small: VREF is a high-impedance string, and a few tens of fF
* close a positive loop through the non-inverting input.
XLH1 LDH VINT LHT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6          $ wide for weak inversion, so the pair is steered fully off within the normal range
XLH2 VDD VLH LHT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6           $ same as XLH1
XLHT LHT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=1.5 ad=0.203 as=0.203 pd=1.98 ps=1.98       $ 1.4x XNCB, 7 uA
XLDH LDH LDH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ low Vt leaves XLH1 room to conduct with VINT near VDD
XLTH LDH IBO VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18       $ 2 uA dead zone, takes the pair's tail of current inside the normal range
XLMH DP1 LDH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.2 ps=122  $ 32x, 160 uA covers the whole tail, which XN1B takes once X collapses
XLL1 LN VINT LLT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6       $ low Vt keeps XPB5 out of triode with its gate at 0.4 V at ss_cold, wide for weak inversion
XLL2 VSS VLL LLT VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6       $ same as XLL1
XPB5 LLT IBO VDD VDD sky130_fd_pr__pfet_01v8 w=5.6 l=0.5 ad=1.62 as=1.62 pd=11.8 ps=11.8         $ 7 uA
XLTL LN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42         $ 2 uA dead zone, as XLTH
XLN LN LN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                $ turns the low limit current around, wide for a low LN under XLL1, long against leakage that XLML multiplies
XLN2 LDL LN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ 1:1
XLDL LDL LDL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ low limit current in
XLML DP2 LDL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=81.2 ps=122  $ 32x, 160 uA covers the whole tail, which XN2B takes once Y collapses
XPD5 LDH PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ minimum
XPD6 LDL PDAB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ minimum
XND4 LN PDA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ minimum

* reset switch
XRN VINT PDS SUM VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6     $ carries the OTA current while the core pulls SUM up, 100 Ohm class to keep Cint near zero at release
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

* output load for phase margin, 2.5 pF in units as Cint
XCO1 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCO2 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCO3 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCO4 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCO5 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* estimated wire loads
CWVINT VINT VSS 80f $ Cint bottom plate to substrate and routing
CWSUM SUM VSS 15f $ Cint top plate routing
CWINM INM VSS 5f
CWX X VSS 5f
CWY Y VSS 5f
CWDP1 DP1 VSS 3f
CWDP2 DP2 VSS 3f
CWDPX1 DPX1 VSS 2f
CWDPX2 DPX2 VSS 2f
CWNL NL VSS 5f
CWTAIL TAIL VSS 5f
CWTAILG TAILG VSS 10f
CWVBN VBN VSS 10f
CWVBP VBP VSS 10f
CWVBQ VBQ VSS 2f
CWIBO IBO VSS 10f
CWLDH LDH VSS 3f
CWLDL LDL VSS 3f
CWLN LN VSS 2f
CWLHT LHT VSS 2f
CWLLT LLT VSS 2f

.ends laisense_integrator
