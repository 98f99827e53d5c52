laisense bias currents

.param vdd=1.8
.param iin_dc=100u
.param bit_state=1

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* bias current, returned to 0.7 V
IBIAS vddb ibias 10u
RBIAS ibias bref 10meg
VBREF bref 0 0.7
CBIAS ibias 0 0.5p

* sense device
VMETER sense sensedev 0
IIN sensedev 0 {iin_dc}
RSD sensedev sdref 100k
VSDREF sdref 0 0.6
CSD sensedev 0 2p

* static logic: running, nominal codes, comparator idle
XTIE1 0 0 vddb vddb pdab pda sky130_fd_sc_hd__conb_1
XTIE2 0 0 vddb vddb pdsb pds sky130_fd_sc_hd__conb_1
XTIE3 0 0 vddb vddb wakeb wake sky130_fd_sc_hd__conb_1
XTIE4 0 0 vddb vddb floor2 floor1 sky130_fd_sc_hd__conb_1
XTIE5 0 0 vddb vddb dac1 floor0 sky130_fd_sc_hd__conb_1
XTIE6 0 0 vddb vddb spare1 dac0 sky130_fd_sc_hd__conb_1
XTIE7 0 0 vddb vddb spare2 ckc sky130_fd_sc_hd__conb_1

* IDAC steering, into SUM while bit_state is 1
VBIT bitsrc 0 {bit_state*vdd}
XDRVS bitsrc 0 0 vdd vdd sws sky130_fd_sc_hd__inv_2
XDRVD sws 0 0 vdd vdd swd sky130_fd_sc_hd__inv_2

* blocks
* The ammeters VIBP and VIBO carry the bias block's sink currents into their loads, the
* core's IBP diode and the integrator's IBO diode. VSUM takes every current that leaves
* the core at SUM.
XBIAS vdd 0 ibias vref vsref vlh vll pref pgate ibpsink ibosink pda pdab wake wakeb laisense_bias
VIBP ibp ibpsink 0
VIBO ibo ibosink 0
XCORE vdd 0 sense sensedev sumcore vref vsref pref pgate ibp sws swd pdab pdsb floor2 floor1 floor0
+ dac1 dac0 laisense_core
VSUM sumcore sum 0
XINT vdd 0 sum sum vint vref vlh vll ibo pda pdab pds pdsb laisense_integrator
XCMP vdd 0 vint vref ckc pds q qb laisense_comparator

* DC servo
* The inductor across Cint is a measuring aid: it closes the integrator loop at DC only,
* so the OTA carries the net current into SUM and holds SUM at its working level.
LSERVO vint sum 1g

.control
set num_threads=1

* IDAC into SUM, the sense device carrying about as much
op
let ibp_ua = i(vibp)*1e6
let ibo_ua = i(vibo)*1e6
let sum_v = v(sum)
let into_a = i(vsum) + i(vmeter)

* IDAC into the dump node, no sensed current
alterparam bit_state=0
alterparam iin_dc=0
reset
op
let into_b = i(vsum) + i(vmeter)

* check and report
setplot op1
let idac_ua = (into_a - op2.into_b)*1e6
if ibp_ua < 1
  echo "bias: no current in the IBP sink"
  quit 1
end
if ibo_ua < 1
  echo "bias: no current in the IBO sink"
  quit 1
end
if idac_ua < 10
  echo "bias: no IDAC at SUM"
  quit 1
end
echo "ibp_ua = $&ibp_ua"
echo "ibo_ua = $&ibo_ua"
echo "idac_ua = $&idac_ua"
echo "sum_v = $&sum_v"
.endc
.end
