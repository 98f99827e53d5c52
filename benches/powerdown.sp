laisense power-down current

.param vdd=1.8
.param period=25n

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* device under test, held in power-down with the clock running
.include ../spice/laisense.spice
XDUT vdd 0 sense sensedev ibias clk pd floor2 floor1 floor0 dac1 dac0 bit word2 word1 word0
+ ready laisense

* sense device carrying 100 uA through the power-down path
VMETER sense sensedev 0
IIN sensedev 0 100u
RSD sensedev sdref 100k
VSDREF sdref 0 0.6
CSD sensedev 0 2p

* bias current keeps flowing from outside
IBIAS vddb ibias 10u
RBIAS ibias bref 10meg
VBREF bref 0 0.7
CBIAS ibias 0 0.5p

* clock and power-down through kit cells
VCLK clksrc 0 pulse(0 {vdd} 5n 200p 200p {period/2-200p} {period})
RCLK clksrc clkin 100
XCLKDRV clkin 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
XTIE 0 0 vddb vddb tiehi tielo sky130_fd_sc_hd__conb_1
RPD tiehi pd 1

* nominal codes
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

.options klu
.control
set num_threads=1
save i(vdd) i(vmeter) v(sense)
tran 1n 1u 0 2n
meas tran idd_total avg i(vdd) from=0.5u to=1u
meas tran isense avg i(vmeter) from=0.5u to=1u
meas tran vsense avg v(sense) from=0.5u to=1u
let idd = (-idd_total - isense) * 1e6
echo "idd_ua = $&idd"
echo "sense_pd_v = $&vsense"
.endc
.end
