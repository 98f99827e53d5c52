* swing_step overload recovery of the integrator

.param period=25n
.param tedge=5n
.param trel={tedge + 1.2*period}

* supplies
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* sense device
rsd sense sdref 100k
vsdref sdref 0 0.6
csd sense 0 2p

* bias current, returned to 0.7 V
ibias vddb ibias 10u
rbias ibias bref 10meg
vbref bref 0 0.7
cbias ibias 0 0.5p

* clock and power-down through kit cells
vclk clksrc 0 pulse(0 {vdd} {tedge} 200p 200p {period/2-200p} {period})
rclk clksrc clkin 100
xclkdrv clkin 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
vpd pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+200p} 0)
rpd pdsrc pdin 100
xpddrv pdin 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2

* nominal codes, IFLOOR_CODE = 100 and IDAC_CODE = 10
xtie 0 0 vddb vddb tiehi tielo sky130_fd_sc_hd__conb_1

* sensed current
* VINT winds down onto the low limit at 0 uA and up onto the high limit at 120 uA, and each
* overload ends in a step to 50 uA. Each current steps 0.6 cycle after a clock edge. The 0 uA
* hold lasts 80 cycles, as VINT winds down from VREF at IFLOOR / Cint (14 to 18 mV a cycle),
* and the 120 uA hold 30 cycles, as VINT winds up at 15 uA / Cint (41 to 53 mV a cycle).
* Each step to 50 uA is followed for 30 cycles: during the low hold IFLOOR lifts SUM, which
* nothing sinks once VINT sits on its limit, and the first one decision came 210 to 310 ns
* after the step at tt, ss_cold and ff_hot (make records).
.param edge_low=11
.param edge_release_low=91
.param edge_high=131
.param edge_release_high=161
.param edge_end=191
.param tlow={tedge + (edge_low + 0.6)*period}
.param trelease_low={tedge + (edge_release_low + 0.6)*period}
.param thigh={tedge + (edge_high + 0.6)*period}
.param trelease_high={tedge + (edge_release_high + 0.6)*period}
.param tstop={tedge + edge_end*period}
iin sense 0 pwl(0 50u {tlow} 50u {tlow+2n} 0 {trelease_low} 0 {trelease_low+2n} 50u {thigh} 50u
+ {thigh+2n} 120u {trelease_high} 120u {trelease_high+2n} 50u)

* blocks
xbias vdd 0 ibias vref vsref vlh vll pref pgate ibp ibo pda pdab wake wakeb laisense_bias
xcore vdd 0 sense sense sum vref vsref pref pgate ibp sws swd pdab pdsb tiehi tielo tielo tiehi
+ tielo laisense_core
xint vdd 0 sum sum vint vref vlh vll ibo pda pdab pds pdsb laisense_integrator
xcmp vdd 0 vint vref ckc pds q qb laisense_comparator
xclk vdd 0 clk pd q qb ckc ckd bit sws swd pda pdab pds pdsb wake wakeb laisense_clocking

* next stages of BIT and CKD
xlbit bit 0 0 vddb vddb nbit sky130_fd_sc_hd__inv_1
xlckd ckd 0 0 vddb vddb nckd sky130_fd_sc_hd__inv_1

.options klu
.tran 0.1n {tstop} 0 2n
.csparam plan_period={period}
.csparam plan_tedge={tedge}
.csparam plan_vdd={vdd}
.csparam plan_edge_low={edge_low}
.csparam plan_edge_release_low={edge_release_low}
.csparam plan_edge_high={edge_high}
.csparam plan_edge_release_high={edge_release_high}
.csparam plan_edge_end={edge_end}

.control
set num_threads=1
save v(vint) v(sum) v(vref) v(bit)
run
linearize v(vint) v(sum) v(vref) v(bit)
let vint = v(vint)
let sum = v(sum)
let vref = v(vref)
let bit = v(bit)
let step = time[1] - time[0]
let last = length(time) - 1
let period = plan_period
let tedge = plan_tedge
let half = plan_vdd/2
let settle = 12n/step

* sample each decision a little after its edge, once BIT has been retimed
let edges = plan_edge_end + 1
let decision = vector(edges)*0
let edge_index = vector(edges)*0
let k = 0
while k lt edges
  let edge_index[k] = floor((tedge + k*period)/step + 0.5)
  let probe = edge_index[k] + settle
  if probe gt last
    let probe = last
  end
  let decision[k] = bit[probe] gt half
  let k = k + 1
end

* low limit: level and ringing over the last four cycles of the hold, how far VINT went past
* that level, and the time from the step to 50 uA to the first one decision
* Ringing is taken about the straight line through the window's end points, because VINT
* and SUM still creep while the first stage saturates.
let from = edge_index[plan_edge_low]
let hold = edge_index[plan_edge_release_low - 4]
let to = edge_index[plan_edge_release_low]
let hold_low = vint[to]
let ramp = (vector(to - hold + 1))/(to - hold)
let trend = vint[hold] + (vint[to] - vint[hold])*ramp
let ring_vint_low = (vecmax(vint[hold,to] - trend) - vecmin(vint[hold,to] - trend))*1e3
let trend = sum[hold] + (sum[to] - sum[hold])*ramp
let ring_sum_low = (vecmax(sum[hold,to] - trend) - vecmin(sum[hold,to] - trend))*1e3
let over_low = (hold_low - vecmin(vint[from,to]))*1e3
let recovery_low = -1
let k = plan_edge_release_low + 1
while k lt plan_edge_high
  if decision[k] & recovery_low lt 0
    let recovery_low = (k - plan_edge_release_low - 0.6)*period*1e9
  end
  let k = k + 1
end
let after = edge_index[plan_edge_release_low + 1]
let sum_after_low = vecmax(abs(sum[after,edge_index[plan_edge_high]] - vref[after]))*1e3

* high limit, the same
let from = edge_index[plan_edge_high]
let hold = edge_index[plan_edge_release_high - 4]
let to = edge_index[plan_edge_release_high]
let hold_high = vint[to]
let ramp = (vector(to - hold + 1))/(to - hold)
let trend = vint[hold] + (vint[to] - vint[hold])*ramp
let ring_vint_high = (vecmax(vint[hold,to] - trend) - vecmin(vint[hold,to] - trend))*1e3
let trend = sum[hold] + (sum[to] - sum[hold])*ramp
let ring_sum_high = (vecmax(sum[hold,to] - trend) - vecmin(sum[hold,to] - trend))*1e3
let over_high = (vecmax(vint[from,to]) - hold_high)*1e3
let recovery_high = -1
let k = plan_edge_release_high + 1
while k lt plan_edge_end
  if decision[k] eq 0 & recovery_high lt 0
    let recovery_high = (k - plan_edge_release_high - 0.6)*period*1e9
  end
  let k = k + 1
end
let after = edge_index[plan_edge_release_high + 1]
let sum_after_high = vecmax(abs(sum[after,edge_index[plan_edge_end]] - vref[after]))*1e3
if recovery_low lt 0
  echo "swing_step: no one decision after the step from 0 uA"
  quit 1
end
if recovery_high lt 0
  echo "swing_step: no zero decision after the step from 120 uA"
  quit 1
end

* report
echo "vint_hold_low_v = $&hold_low"
echo "vint_ring_low_mv = $&ring_vint_low"
echo "sum_ring_low_mv = $&ring_sum_low"
echo "vint_overshoot_low_mv = $&over_low"
echo "recovery_low_ns = $&recovery_low"
echo "sum_after_low_mv = $&sum_after_low"
echo "vint_hold_high_v = $&hold_high"
echo "vint_ring_high_mv = $&ring_vint_high"
echo "sum_ring_high_mv = $&ring_sum_high"
echo "vint_overshoot_high_mv = $&over_high"
echo "recovery_high_ns = $&recovery_high"
echo "sum_after_high_mv = $&sum_after_high"
.endc

.end
