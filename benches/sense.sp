* sense sense-node deviation over the input range

* supply
vdd vdd 0 {vdd}

* bias input, 10 uA defined at 0.7 V
ibias vdd ibias 10u
rbias ibias ibias_ret 10meg
vbias_ret ibias_ret 0 0.7
cbias ibias 0 0.5p

* sense device, SENSEK joined at the device
iin sense 0 0
rsense sense sense_ret 100k
vsense_ret sense_ret 0 0.6
csense sense 0 2p

* static logic from tie cells: active, IDAC held into SUM, nominal codes
xtie_pda 0 0 vdd vdd pdab pda sky130_fd_sc_hd__conb_1
xtie_pds 0 0 vdd vdd pdsb pds sky130_fd_sc_hd__conb_1
xtie_wake 0 0 vdd vdd wakeb wake sky130_fd_sc_hd__conb_1
xtie_sw 0 0 vdd vdd swd sws sky130_fd_sc_hd__conb_1
xtie_code_a 0 0 vdd vdd ifloor2 ifloor1 sky130_fd_sc_hd__conb_1
xtie_code_b 0 0 vdd vdd idac1 ifloor0 sky130_fd_sc_hd__conb_1
xtie_code_c 0 0 vdd vdd tie_spare idac0 sky130_fd_sc_hd__conb_1

* blocks
* The bias, integrator and comparator files are named here for the drawn core's own
* configuration, where they are not cells. Where they are, their copies are dropped.
.include ../spice/laisense_bias.spice
.include ../spice/laisense_integrator.spice
.include ../spice/laisense_comparator.spice
xbias vdd 0 ibias vref vsref vlh vll pref pgate ibp ibo pda pdab wake wakeb laisense_bias
xcore vdd 0 sense sense sum vref vsref pref pgate ibp sws swd pdab pdsb ifloor2 ifloor1 ifloor0 idac1 idac0 laisense_core

xint vdd 0 sum sum vint vref vlh vll ibo pda pdab pds pdsb laisense_integrator
xcmp vdd 0 vint vref ckc pds q qb laisense_comparator
xtie_ckc 0 0 vdd vdd tie_spare2 ckc sky130_fd_sc_hd__conb_1

* DC servo, a measuring aid
* The inductor across Cint closes the integrator loop at DC only, so the OTA holds SUM at
* its working level and carries the net current. It leaves the integrator untouched above
* 1 kHz, where SUM sees the OTA and Cint as in the channel.
lservo vint sum 1g

.control
set num_threads=1

* sweep the sensed current
dc iin 0 100u 2u

* measure, each result starts from a value that marks a failed meas
let sense_max = -1
let sense_min = -1
let sense_level_v = -1
meas dc sense_max max v(sense)
meas dc sense_min min v(sense)
meas dc sense_level_v find v(sense) at=50u
if sense_max < 0
  echo "sense: no maximum of V(SENSE)"
  quit 1
end
if sense_min < 0
  echo "sense: no minimum of V(SENSE)"
  quit 1
end
if sense_level_v < 0
  echo "sense: no V(SENSE) at 50 uA"
  quit 1
end

* report
let deviation_mv = (sense_max - sense_min)*1000
echo "deviation_mv = $&deviation_mv"
echo "sense_level_v = $&sense_level_v"
.endc

.end
