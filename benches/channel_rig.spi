* laisense channel rig
* The deck that includes it brings VDD, VDDB, IIN and VPD.

* device under test
.include ../spice/laisense.spice
XDUT vdd 0 sense sensedev ibias clk pd floor2 floor1 floor0 dac1 dac0 bit word2 word1 word0
+ ready laisense

* sense device, with SENSEK joined at the device (its current IIN comes from the deck)
VMETER sense sensedev 0
RSD sensedev sdref 100k
VSDREF sdref 0 0.6
CSD sensedev 0 2p

* bias current, returned to 0.7 V
IBIAS vddb ibias 10u
RBIAS ibias bref 10meg
VBREF bref 0 0.7
CBIAS ibias 0 0.5p

* clock and power-down through kit cells (PD's source VPD comes from the deck)
VCLK clksrc 0 pulse(0 {vdd} {tedge} 200p 200p {period/2-200p} {period})
RCLK clksrc clkin 100
XCLKDRV clkin 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
RPD pdsrc pdin 100
XPDDRV pdin 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2

* nominal codes, IFLOOR_CODE = 100 and IDAC_CODE = 10
XTIE 0 0 vddb vddb tiehi tielo sky130_fd_sc_hd__conb_1
RF2 tiehi floor2 1
RF1 tielo floor1 1
RF0 tielo floor0 1
RD1 tiehi dac1 1
RD0 tielo dac0 1

* output loads
XLBIT bit 0 0 vddb vddb nbit sky130_fd_sc_hd__inv_1
XLW2 word2 0 0 vddb vddb nw2 sky130_fd_sc_hd__inv_1
XLW1 word1 0 0 vddb vddb nw1 sky130_fd_sc_hd__inv_1
XLW0 word0 0 0 vddb vddb nw0 sky130_fd_sc_hd__inv_1
XLRDY ready 0 0 vddb vddb nrdy sky130_fd_sc_hd__inv_1

* Cint replica
* The same 16 MIM units as Cint, ramped by 1 V over the run, so the mean current gives Cint
* at this corner.
XREP1 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP2 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP3 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP4 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP5 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP6 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP7 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP8 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP9 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP10 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP11 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP12 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP13 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP14 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP15 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP16 rep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
VREP rep 0 pwl(0 0 {tstop} 1)

.options xtrtol=3 klu
.tran 0.5n {tstop} 0 2n
.csparam plan_period={period}
.csparam plan_tedge={tedge}
.csparam plan_release_cold={trel}
.csparam plan_release_warm={trel2}
.csparam plan_vdd={vdd}

.control
set num_threads=1
save v(bit) v(word2) v(word1) v(word0) v(ready) v(pd) v(sense) v(xdut.vint) v(xdut.sum)
+ i(vmeter) i(vdd) i(vrep) v(ibias) v(xdut.q) v(xdut.xclk.ckr)
run
set wr_singlescale
set wr_vecnames

* Write the comparator's timing at the simulator's own time points, which resolve the
* edges far better than the 0.5 ns grid below.
wrdata channel_timing.txt v(xdut.q) v(xdut.xclk.ckr) v(xdut.sum) v(bit)
linearize v(bit) v(word2) v(word1) v(word0) v(ready) v(pd) v(sense) v(xdut.vint) v(xdut.sum)
+ i(vmeter) i(vdd) i(vrep) v(ibias)
wrdata channel.txt v(bit) v(word2) v(word1) v(word0) v(ready) v(pd) v(sense) v(xdut.vint)
+ v(xdut.sum) i(vmeter) i(vdd) i(vrep) v(ibias)
print plan_period plan_tedge plan_release_cold plan_release_warm plan_vdd > plan.txt
.endc
