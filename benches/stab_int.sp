* stab_int integrator loop phase margin

* supply
vdd vdd 0 {vdd}
vintsup vdd vdd_int 0
.csparam supply={vdd}

* bias input, 10 uA defined at 0.7 V
ibias vdd ibias 10u
rbias ibias ibias_ret 10meg
vbias_ret ibias_ret 0 0.7
cbias ibias 0 0.5p

* sense device
iin sense 0 0
rsense sense sense_ret 100k
vsense_ret sense_ret 0 0.6
csense sense 0 2p

* static logic from tie cells: active, nominal codes, comparator idle
xtie_pda 0 0 vdd vdd pdab pda sky130_fd_sc_hd__conb_1
xtie_pds 0 0 vdd vdd pdsb pds sky130_fd_sc_hd__conb_1
xtie_wake 0 0 vdd vdd wakeb wake sky130_fd_sc_hd__conb_1
xtie_code_a 0 0 vdd vdd ifloor2 ifloor1 sky130_fd_sc_hd__conb_1
xtie_code_b 0 0 vdd vdd idac1 ifloor0 sky130_fd_sc_hd__conb_1
xtie_code_c 0 0 vdd vdd tie_spare idac0 sky130_fd_sc_hd__conb_1
xtie_ckc 0 0 vdd vdd tie_spare2 ckc sky130_fd_sc_hd__conb_1

* IDAC steering, into SUM with bitsrc high and into the dump node with it low
vbit bitsrc 0 0
xdrv_sws bitsrc 0 0 vdd vdd sws sky130_fd_sc_hd__inv_2
xdrv_swd sws 0 0 vdd vdd swd sky130_fd_sc_hd__inv_2

* blocks
xbias vdd 0 ibias vref vsref vlh vll pref pgate ibp ibo pda pdab wake wakeb laisense_bias
xcore vdd 0 sense sense sum vref vsref pref pgate ibp sws swd pdab pdsb ifloor2 ifloor1 ifloor0 idac1 idac0 laisense_core
xint vdd_int 0 sum inm vint vref vlh vll ibo pda pdab pds pdsb laisense_integrator
xcmp vdd 0 vint vref ckc pds q qb laisense_comparator
xload_q q 0 0 vdd vdd q_load sky130_fd_sc_hd__inv_1
xload_qb qb 0 0 vdd vdd qb_load sky130_fd_sc_hd__inv_1

* Tian probe between SUM and the OTA input
vprobe sum inm dc 0 ac 1
iprobe 0 sum dc 0 ac 0

* DC servo, a measuring aid
* The inductor across Cint closes the integrator loop at DC only, so the OTA output carries
* the net current into SUM, as it does while VINT ramps, and vservo sets where VINT sits
* against SUM within its excursion. The inductor resonates with Cint near 2 Hz and adds less
* than 1e-5 to the admittance across Cint from 1 kHz up, so the loop gain there is untouched.
lservo vint servo 1g
vservo servo sum dc 0

.control
set num_threads=1
let pm_worst = 1000
let pm_sum = 1000
let pm_dump = 1000

* VINT's excursion about SUM reaches 0.43 V at ff_hot and less at tt and ss_cold (swing bench)
foreach bit 1 0
  if $bit = 1
    set state = sum
    alter vbit dc=$&supply
  else
    set state = dump
    alter vbit dc=0
  end

  foreach offset -0.45 0 0.45
    alter vservo dc=$offset
    if $offset < 0
      set place = low
    end
    if $offset = 0
      set place = mid
    end
    if $offset > 0
      set place = high
    end

    foreach current 0 20u 50u 100u 120u
      echo "stab_int: IDAC into $state, VINT $place, Iin = $current"
      alter iin dc=$current
      set point = {$state}_{$place}_iin_{$current}

      * find the operating point
      op
      let idd_ua = i(vintsup)*1e6
      let vint_v = v(vint)
      let sum_v = v(sum)
      echo "vint_v_$point = $&vint_v"
      if $offset = 0
        if $current = 0
          echo "idd_int_ua_$state = $&idd_ua"
          echo "sum_v_$state = $&sum_v"
        end
      end

      * inject a voltage at the break
      alter @vprobe[acmag]=1
      alter @iprobe[acmag]=0
      ac dec 40 1k 10g
      set voltage_run = $curplot
      let vx = v(sum)
      let vy = v(inm)

      * inject a current at the break
      alter @vprobe[acmag]=0
      alter @iprobe[acmag]=1
      ac dec 40 1k 10g

      * combine the two runs into the loop gain
      let tv = -{$voltage_run}.vx/{$voltage_run}.vy
      let ti = (1 - i(vprobe))/i(vprobe)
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
        echo "stab_int: no unity-gain crossing at $point"
        quit 1
      end
      if phase_ugf > 999
        echo "stab_int: no phase at the crossing at $point"
        quit 1
      end
      if gain_1k < -999
        echo "stab_int: no gain at 1 kHz at $point"
        quit 1
      end

      * report this point
      * A margin above 180 deg means the phase rose from its low-frequency value, which points to
      * a right-half-plane pole from a second loop around the OTA, so stop rather than report it.
      let pm = 180 + phase_ugf
      if pm > 180
        echo "stab_int: loop phase rises above 0 deg at $point"
        quit 1
      end
      let ugf_mhz = ugf/1e6
      echo "pm_$point = $&pm"
      echo "ugf_mhz_$point = $&ugf_mhz"
      if pm < pm_worst
        let pm_worst = pm
      end
      if $bit = 1
        if pm < pm_sum
          let pm_sum = pm
        end
      else
        if pm < pm_dump
          let pm_dump = pm
        end
      end
      destroy all
    end
  end
end

* a state that measured no point must not pass
if pm_sum > 999
  echo "stab_int: no margin measured with IDAC into SUM"
  quit 1
end
if pm_dump > 999
  echo "stab_int: no margin measured with IDAC in the dump node"
  quit 1
end

echo "pm_sum_deg = $&pm_sum"
echo "pm_dump_deg = $&pm_dump"
echo "pm_deg = $&pm_worst"
.endc

.end
