* laisense clocking

.subckt laisense_clocking VDD VSS CLK PD Q QB CKC CKD BIT SWS SWD PDA PDAB PDS PDSB WAKE WAKEB

* raw power-down
XPDB PD VSS VSS VDD VDD PDAB sky130_fd_sc_hd__inv_2
XPDA PDAB VSS VSS VDD VDD PDA sky130_fd_sc_hd__inv_2

* clock gating at the first gate
* An integrated clock gate takes PD only while CLK is low. A plain gate passed a runt
* pulse when PD fell with CLK high, and the decimator counted it as a whole cycle.
XGATE CLK PDAB VSS VSS VDD VDD CK sky130_fd_sc_hd__dlclkp_1

* power-down synchroniser
* PD sets all four stages at once; after release zeros shift in, so PDS falls on the
* fourth rising clock edge.
XS1 CK VSS PDAB VSS VSS VDD VDD S1 sky130_fd_sc_hd__dfstp_1
XS2 CK S1 PDAB VSS VSS VDD VDD S2 sky130_fd_sc_hd__dfstp_1
XS3 CK S2 PDAB VSS VSS VDD VDD S3 sky130_fd_sc_hd__dfstp_1
XS4 CK S3 PDAB VSS VSS VDD VDD PDSI sky130_fd_sc_hd__dfstp_1
XPDSB PDSI VSS VSS VDD VDD PDSB sky130_fd_sc_hd__inv_2
XPDS PDSB VSS VSS VDD VDD PDS sky130_fd_sc_hd__inv_2

* wake-up boost window, from release until PDS falls
XWAKE PDSB PDA VSS VSS VDD VDD WAKE sky130_fd_sc_hd__nor2_1
XWAKEB WAKE VSS VSS VDD VDD WAKEB sky130_fd_sc_hd__inv_1

* comparator clock, held low until PDS falls
XCKC CK PDSB VSS VSS VDD VDD CKC sky130_fd_sc_hd__and2_1

* decimator clock
XCKD CK VSS VSS VDD VDD CKD sky130_fd_sc_hd__buf_2

* BIT retimed a few ns after the rising edge
* The comparator's delay depends on its overdrive, so its latch is sampled by a flip-flop
* on a delayed clock, and every IDAC pulse is exactly one clock period long. The delay
* must outlast the comparator by 1 ns at every corner, or a decision reaches BIT a cycle
* late. dlygate4sd3 hardly slows at ss_cold while the comparator does, so the chain ends
* in clkdlybuf4s50 cells, which slow with the logic. A much longer delay widens the
* integrator's swing.
XDL1 CK VSS VSS VDD VDD CKD1 sky130_fd_sc_hd__dlygate4sd3_1
XDL2 CKD1 VSS VSS VDD VDD CKD2 sky130_fd_sc_hd__dlygate4sd3_1
XDL3 CKD2 VSS VSS VDD VDD CKD3 sky130_fd_sc_hd__dlygate4sd3_1
XDL4 CKD3 VSS VSS VDD VDD CKD4 sky130_fd_sc_hd__clkdlybuf4s50_1
XDL5 CKD4 VSS VSS VDD VDD CKD5 sky130_fd_sc_hd__clkdlybuf4s50_1
XDL6 CKD5 VSS VSS VDD VDD CKD6 sky130_fd_sc_hd__clkdlybuf4s50_1
XDL7 CKD6 VSS VSS VDD VDD CKD7 sky130_fd_sc_hd__clkdlybuf4s50_1
XDL8 CKD7 VSS VSS VDD VDD CKR sky130_fd_sc_hd__clkdlybuf4s50_1
XRT CKR Q PDSB VSS VSS VDD VDD BITI BITN sky130_fd_sc_hd__dfrbp_1
XBIT BITI VSS VSS VDD VDD BIT sky130_fd_sc_hd__buf_2

* IDAC switch drivers
XSWS BITI VSS VSS VDD VDD SWS sky130_fd_sc_hd__inv_2
XSWD BITN VSS VSS VDD VDD SWD sky130_fd_sc_hd__inv_2

* estimated wire loads
CW1 CK VSS 10f
CW2 CKC VSS 10f
CW3 SWS VSS 20f
CW4 SWD VSS 20f
CW5 PDSI VSS 3f
CW6 BITI VSS 3f
CW8 CKR VSS 3f
CW7 BITN VSS 3f
.ends laisense_clocking
