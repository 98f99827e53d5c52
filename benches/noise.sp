laisense input-referred noise

.param vdd=1.8

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* bias current, returned to 0.7 V
IBIAS vddb ibias 10u
RBIAS ibias bref 10meg
VBREF bref 0 0.7
CBIAS ibias 0 0.5p

* sense device at mid-scale, the noise input
IIN sensedev 0 dc 50u ac 1
RSD sensedev sdref 100k
VSDREF sdref 0 0.6
CSD sensedev 0 2p

* static logic: running, IDAC held into SUM, nominal codes, comparator idle
XTIE1 0 0 vddb vddb pdab pda sky130_fd_sc_hd__conb_1
XTIE2 0 0 vddb vddb pdsb pds sky130_fd_sc_hd__conb_1
XTIE3 0 0 vddb vddb wakeb wake sky130_fd_sc_hd__conb_1
XTIE4 0 0 vddb vddb swd sws sky130_fd_sc_hd__conb_1
XTIE5 0 0 vddb vddb floor2 floor1 sky130_fd_sc_hd__conb_1
XTIE6 0 0 vddb vddb dac1 floor0 sky130_fd_sc_hd__conb_1
XTIE7 0 0 vddb vddb spare1 dac0 sky130_fd_sc_hd__conb_1
XTIE8 0 0 vddb vddb spare2 ckc sky130_fd_sc_hd__conb_1

* front end
XBIAS vdd 0 ibias vref vsref vlh vll pref pgate ibp ibo pda pdab wake wakeb laisense_bias
XCORE vdd 0 sensedev sensedev sum vref vsref pref pgate ibp sws swd pdab pdsb floor2 floor1 floor0
+ dac1 dac0 laisense_core
XINT vdd 0 sum sum vint vref vlh vll ibo pda pdab pds pdsb laisense_integrator
XCMP vdd 0 vint vref ckc pds q qb laisense_comparator

* DC servo
* The inductor across Cint closes the integrator loop at DC only, so VINT sits at SUM's
* level and the OTA carries the net current. It is noiseless and leaves the integrator's
* transfer untouched above 1 kHz, so V(VINT) over the input current is 1/(s Cint) there.
LSERVO vint sum 1g

.options sparse
.control
set num_threads=1
noise v(vint) iin dec 20 10k 2.5meg 1
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let in_rms_na = inoise_total * 1e9
let filter_na = inoise_total_r.xbias.xrf.rbody * 1e9
echo "in_rms_na = $&in_rms_na"
echo "filter_resistor_na = $&filter_na"
if filter_na le 0
  echo "noise: the line filter resistor shows no noise"
  quit 1
end
.endc
.end
