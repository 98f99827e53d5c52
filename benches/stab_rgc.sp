* stab_rgc regulated-cascode loop phase margin

* supply
vdd vdd 0 {vdd}

* bias input, 10 uA defined at 0.7 V
ibias vdd ibias 10u
rbias ibias ibias_ret 10meg
vbias_ret ibias_ret 0 0.7
cbias ibias 0 0.5p

* sense device
* Its capacitance is a parameter, so the datasheet's range can be swept with --at.
.param csense=2p
iin sense 0 0
rsense sense sense_ret 100k
vsense_ret sense_ret 0 0.6
csense sense 0 {csense}

* static logic from tie cells: active, IDAC held into SUM, nominal codes
xtie_pda 0 0 vdd vdd pdab pda sky130_fd_sc_hd__conb_1
xtie_pds 0 0 vdd vdd pdsb pds sky130_fd_sc_hd__conb_1
xtie_wake 0 0 vdd vdd wakeb wake sky130_fd_sc_hd__conb_1
xtie_sw 0 0 vdd vdd swd sws sky130_fd_sc_hd__conb_1
xtie_code_a 0 0 vdd vdd ifloor2 ifloor1 sky130_fd_sc_hd__conb_1
xtie_code_b 0 0 vdd vdd idac1 ifloor0 sky130_fd_sc_hd__conb_1
xtie_code_c 0 0 vdd vdd tie_spare idac0 sky130_fd_sc_hd__conb_1

* blocks
xbias vdd 0 ibias vref vsref vlh vll pref pgate ibp ibo pda pdab wake wakeb laisense_bias
xcore vdd 0 sense sensek sum vref vsref pref pgate ibp sws swd pdab pdsb ifloor2 ifloor1 ifloor0 idac1 idac0 laisense_core

xint vdd 0 sum sum vint vref vlh vll ibo pda pdab pds pdsb laisense_integrator
xcmp vdd 0 vint vref ckc pds q qb laisense_comparator
xtie_ckc 0 0 vdd vdd tie_spare2 ckc sky130_fd_sc_hd__conb_1

* DC servo, a measuring aid
* The inductor across Cint closes the integrator loop at DC only, so the OTA holds SUM at
* its working level and carries the net current. It leaves the integrator untouched above
* 1 kHz, where SUM sees the OTA and Cint as in the channel.
lservo vint sum 1g

* Tian probe at the SENSEK port, current injected on the SENSE side
vprobe sensek sense dc 0 ac 1
iprobe 0 sense dc 0 ac 0

.control
set num_threads=1
let pm_worst = 1000

foreach current 0 5u 20u 50u 100u
  echo "stab_rgc: Iin = $current"
  alter iin dc=$current
  op

  * voltage injection
  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
  ac dec 40 1k 1g
  set voltage_run = $curplot
  let va = v(sense)
  let vb = v(sensek)

  * current injection
  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 40 1k 1g

  * combine the two runs into the loop gain
  let tv = -{$voltage_run}.va/{$voltage_run}.vb
  let ti = (1 + i(vprobe))/(-i(vprobe))
  let loop_gain = (tv*ti - 1)/(tv + ti + 2)
  let gain_db = db(loop_gain)
  let phase_deg = 180/pi*cph(loop_gain)

  * measure, each result starts from a value that marks a failed meas
  let ugf = -1
  let phase_ugf = 1000
  let gain_1k = -1000
  meas ac ugf when gain_db=0 fall=1
  meas ac phase_ugf find phase_deg when gain_db=0 fall=1
  meas ac gain_1k find gain_db at=1e3
  if ugf < 0
    echo "stab_rgc: no unity-gain crossing at Iin = $current"
    quit 1
  end
  if phase_ugf > 999
    echo "stab_rgc: no phase at the crossing at Iin = $current"
    quit 1
  end
  if gain_1k < -999
    echo "stab_rgc: no gain at 1 kHz at Iin = $current"
    quit 1
  end

  * report this input level
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  echo "pm_iin_$current = $&pm"
  echo "ugf_mhz_iin_$current = $&ugf_mhz"
  echo "gain_1k_db_iin_$current = $&gain_1k"
  if pm < pm_worst
    let pm_worst = pm
  end
  destroy all
end

echo "pm_deg = $&pm_worst"
.endc

.end
