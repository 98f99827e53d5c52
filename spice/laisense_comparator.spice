* laisense comparator

.subckt laisense_comparator VDD VSS INP INN CKC PDS Q QB

* StrongARM core
XM0 TAIL CKC VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
+ $ clocked tail, twice the pair's width for a fast decision
XM1 XM INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
+ $ low-Vt pair for VINT down at 0.5 V at ss_cold, short so the latch current is not starved; offset is absorbed by the loop
XM2 XP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
+ $ matched to XM1
XM3 OUTM OUTP XM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
+ $ cross-coupled NMOS, low Vt: with regular devices Vtn + |Vtp| nearly fills 1.62 V at ss_cold and the latch regenerates slowly
XM4 OUTP OUTM XP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
+ $ matched to XM3
XM5 OUTM OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
+ $ cross-coupled PMOS, low Vt for the same reason, shortest lvt length
XM6 OUTP OUTM VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
+ $ matched to XM5

* precharge while CKC is low
XM7 OUTM CKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 as=0.17 ad=0.17 ps=1.78 pd=1.78
+ $ output reset
XM8 OUTP CKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 as=0.17 ad=0.17 ps=1.78 pd=1.78
+ $ output reset
XM9 XM CKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 as=0.17 ad=0.17 ps=1.78 pd=1.78
+ $ inner node reset, removes memory of the last decision
XM10 XP CKC VDD VDD sky130_fd_pr__pfet_01v8 W=0.6 L=0.15 as=0.17 ad=0.17 ps=1.78 pd=1.78
+ $ inner node reset

* SR latch
* Inverters isolate the StrongARM from the latch: a gate input whose other inputs hold
* the last decision loads one side more than the other and adds hysteresis.
XBM OUTM VSS VSS VDD VDD SETN sky130_fd_sc_hd__inv_1
XBP OUTP VSS VSS VDD VDD RSTN sky130_fd_sc_hd__inv_1
XSET RSTN QB PDS VSS VSS VDD VDD Q sky130_fd_sc_hd__nor3_1
XRST SETN Q VSS VSS VSS VDD VDD QB sky130_fd_sc_hd__nor3_1

* estimated wire loads
CW1 OUTM VSS 3f
CW2 OUTP VSS 3f
CW3 XM VSS 1f
CW4 XP VSS 1f
CW5 TAIL VSS 2f
CW6 Q VSS 3f
CW7 QB VSS 3f
.ends laisense_comparator
