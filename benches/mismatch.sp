laisense block figures for the model

* Every figure comes from one run, so all of them share one mismatch draw.
.param vdd=1.8
.param period=25n
.param iin_dc=0
.param bit_state=0
.param floor_state=1
.param toggle=0

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* bias current, returned to 0.7 V
IBIAS vddb ibias 10u
RBIAS ibias bref 10meg
VBREF bref 0 0.7
CBIAS ibias 0 0.5p

* sense device, with SENSEK joined at the device as in the channel
IIN sensedev 0 {iin_dc}
VMETER sense sensedev 0
RSD sensedev sdref 100k
VSDREF sdref 0 0.6
CSD sensedev 0 2p

* SUM held at VREF, standing in for the integrator
ESUM sumsrc 0 vref 0 1
VAM sumsrc sum 0

* static logic
XTIE1 0 0 vddb vddb pdab pda sky130_fd_sc_hd__conb_1
XTIE2 0 0 vddb vddb pdsb pds sky130_fd_sc_hd__conb_1
XTIE3 0 0 vddb vddb wakeb wake sky130_fd_sc_hd__conb_1
XTIE4 0 0 vddb vddb dac1 dac0 sky130_fd_sc_hd__conb_1
XTIE5 0 0 vddb vddb spare1 floor1 sky130_fd_sc_hd__conb_1
XTIE6 0 0 vddb vddb spare2 floor0 sky130_fd_sc_hd__conb_1
VFLOOR floorsrc 0 {floor_state*vdd}
XFLOOR floorsrc 0 0 vddb vddb floor2 sky130_fd_sc_hd__buf_1

* IDAC steering, driven like the clocking block drives it
* A one toggles every cycle, so each pulse has both of its edges.
VBIT bitsrc 0 pulse({bit_state*vdd} {(1-toggle)*bit_state*vdd + toggle*vdd} {period} 100p 100p
+ {period-100p} {2*period})
VBITN bitnsrc 0 pulse({(1-bit_state)*vdd} {(1-toggle)*(1-bit_state)*vdd} {period} 100p 100p
+ {period-100p} {2*period})
XBUFB bitsrc 0 0 vddb vddb biti sky130_fd_sc_hd__buf_1
XBUFN bitnsrc 0 0 vddb vddb bitn sky130_fd_sc_hd__buf_1
XDRVS biti 0 0 vdd vdd sws sky130_fd_sc_hd__inv_2
XDRVD bitn 0 0 vdd vdd swd sky130_fd_sc_hd__inv_2

* blocks
XBIAS vdd 0 ibias vref vsref vlh vll pref pgate ibp ibo pda pdab wake wakeb laisense_bias
XCORE vdd 0 sense sensedev sum vref vsref pref pgate ibp sws swd pdab pdsb floor2 floor1 floor0
+ dac1 dac0 laisense_core
XIBO ibo ibo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Cint replica
* The same 16 MIM units as Cint, ramped by 0.1 V, so the mean current gives Cint at this
* corner. The integrator's own Cint cannot be reached with its OTA off, because the reset
* switch that holds the output stage off also shorts Cint.
XREP1 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP2 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP3 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP4 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP5 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP6 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP7 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP8 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP9 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP10 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP11 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP12 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP13 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP14 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP15 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XREP16 crep 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
VCREP crep 0 pwl(0 0.8 {4*period} 0.8 {68*period} 0.9)

.options klu method=gear
.csparam plan_period={period}
.csparam tran_stop={70*period}
.csparam charge_from={4.5*period}
.csparam charge_to={68.5*period}
.csparam cint_from={5*period}
.csparam cint_to={67*period}
.csparam cint_slope={0.1/(64*period)}

.control
set num_threads=1

* Iin = 0, IDAC into the dump node
op

* Iin = 0, IDAC into SUM
alterparam bit_state=1
reset
op

* Iin = 0, IFLOOR off
alterparam bit_state=0
alterparam floor_state=0
reset
op

* Iin = 100 uA
alterparam floor_state=1
alterparam iin_dc=100u
reset
op

* 64 cycles of alternating pulses, Iin = 0
* The charge is the integral of SUM's current, whose spikes at the IDAC edges last well under
* a nanosecond. With time steps of up to 0.5 ns the integral read +15.7 fC a pulse at tt on
* the extracted core, +3.7 fC with steps of up to 0.1 ns, and +3.0 fC with steps of up to
* 0.05 ns and a relative tolerance of 1e-5. Gear integration with steps of up to 0.1 ns reads
* +2.9 fC, and it carried through a mismatch draw on which the trapezoidal rule stopped on
* a time step too small (method=gear in the options above).
alterparam iin_dc=0
alterparam toggle=1
reset
tran 0.02n $&tran_stop 0 0.1n
meas tran charge integ i(vam) from=$&charge_from to=$&charge_to
meas tran cint_current avg i(vcrep) from=$&cint_from to=$&cint_to
let charge_held = charge
let cint_current_held = cint_current
set pulse_run = $curplot
echo "pulse run in plot $pulse_run"

* model parameters, gathered in the const plot
* Each operating point writes a plot of its own, op1 to op4 in the order above. The input
* stage is described against the current out of SENSE, which the sense device's own
* resistance makes differ from the source current by the loss at SENSE's level.
setplot const
let current_a = op1.vam#branch
let current_b = op2.vam#branch
let current_c = op3.vam#branch
let current_d = op4.vam#branch
let sensed_a = op1.vmeter#branch
let sensed_b = op2.vmeter#branch
let sensed_c = op3.vmeter#branch
let sensed_d = op4.vmeter#branch
let gain = (current_d - current_a) / (sensed_d - sensed_a)
let leakage = current_c - gain * sensed_c
let ifloor = gain * sensed_a + leakage - current_a
let idac = current_a - current_b + gain * (sensed_b - sensed_a)
let loss_zero = 0 - sensed_a
let loss_full = 100e-6 - sensed_d
let expected = 64 * plan_period * current_a - 32 * plan_period * idac
let pulse_charge = -({$pulse_run}.charge_held - expected) / 32
let cint = -{$pulse_run}.cint_current_held / cint_slope
print gain leakage ifloor idac pulse_charge cint plan_period loss_zero loss_full > blocks.txt
let idac_ua = idac * 1e6
let ifloor_ua = ifloor * 1e6
echo "block_idac_ua = $&idac_ua"
echo "block_ifloor_ua = $&ifloor_ua"
.endc
.end
