laisense dump-node servo phase margin

.param vdd=1.8
.param iin_dc=5u
.param bit_state=0

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* bias current, returned to 0.7 V
IBIAS vddb ibias 10u
RBIAS ibias bref 10meg
VBREF bref 0 0.7
CBIAS ibias 0 0.5p

* sense device, carrying what the integrator needs to stay balanced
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

* IDAC steering, into SUM while bit_state is 1 and into the dump node otherwise
VBIT bitsrc 0 {bit_state*vdd}
XDRVS bitsrc 0 0 vdd vdd sws sky130_fd_sc_hd__inv_2
XDRVD sws 0 0 vdd vdd swd sky130_fd_sc_hd__inv_2

* blocks
XBIAS vdd 0 ibias vref vsref vlh vll pref pgate ibp ibo pda pdab wake wakeb laisense_bias
XCORE vdd 0 sensedev sensedev sum vref vsref pref pgate ibp sws swd pdab pdsb floor2 floor1 floor0
+ dac1 dac0 laisense_core
XINT vdd 0 sum sum vint vref vlh vll ibo pda pdab pds pdsb laisense_integrator
XCMP vdd 0 vint vref ckc pds q qb laisense_comparator

* DC servo
* The inductor across Cint is a measuring aid, as in the noise bench: it closes the
* integrator loop at DC only, so SUM sits at its working level.
LSERVO vint sum 1g

* loop probe
* The servo loop (the servo pair, DUMP_GATE and the replica follower) lies inside the core
* with no port at which it can be broken. The probe drives the servo's reference input
* VREF instead, and the closed-loop response of REPLICA is turned into the loop gain,
* T = H/(1 - H). Both inputs of the servo pair see the same gain well below the pole of
* its mirror, which lies above 100 MHz.
IPROBE 0 vref dc 0 ac 1

.control
set num_threads=1
let pm_worst = 1000
let ugf_worst = -1

foreach state 0 1
  if $state = 0
    alterparam bit_state=0
    alterparam iin_dc=5u
    echo "stab_dump: IDAC into the dump node"
  else
    alterparam bit_state=1
    alterparam iin_dc=105u
    echo "stab_dump: IDAC into SUM"
  end
  reset
  op
  let dump_v = v(xcore.xcells.dump)
  let replica_offset_mv = 1000*(v(xcore.xcells.replica) - v(vref))
  echo "dump_v_state_$state = $&dump_v"
  echo "replica_offset_mv_state_$state = $&replica_offset_mv"

  * closed-loop response and loop gain
  ac dec 40 1k 1g
  let closed = v(xcore.xcells.replica)/v(vref)
  let loop_gain = closed/(1 - closed)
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
    echo "stab_dump: no unity-gain crossing in state $state"
    quit 1
  end
  if phase_ugf > 999
    echo "stab_dump: no phase at the crossing in state $state"
    quit 1
  end
  if gain_1k < 20
    echo "stab_dump: loop gain at 1 kHz below 20 dB in state $state, the servo is not in control"
    quit 1
  end

  * report this state
  let pm = 180 + phase_ugf
  if pm > 180
    echo "stab_dump: loop phase rises above 0 deg in state $state"
    quit 1
  end
  let ugf_mhz = ugf/1e6
  echo "pm_state_$state = $&pm"
  echo "ugf_mhz_state_$state = $&ugf_mhz"
  echo "gain_1k_db_state_$state = $&gain_1k"
  if pm < pm_worst
    let pm_worst = pm
    let ugf_worst = ugf_mhz
  end
  destroy all
end

echo "pm_deg = $&pm_worst"
echo "ugf_mhz = $&ugf_worst"
.endc
.end
