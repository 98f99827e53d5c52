* swing integrator excursion and swing limits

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
* The 104 uA segment starts with VINT held on the low limit, so its first decisions are zeros,
* and the 6 uA segment starts on the high limit, so its first decisions are ones. Each current
* steps 0.6 cycle after a clock edge. VINT winds down from VREF at IFLOOR / Cint per cycle in
* the 0 uA segment, 14 mV a cycle with Cint at cap high, so it reaches the low limit from
* VREF at 1.98 V within its 80 cycles. SUM drifts up meanwhile, as IFLOOR has no way out
* once VINT sits on its limit, so the 104 uA segment gives 16 cycles to bring SUM back
* before the zero and one decisions that it reads.
.param edge_zero=14
.param edge_top=94
.param edge_over=110
.param edge_bottom=128
.param edge_end=136
.param tzero={tedge + (edge_zero + 0.6)*period}
.param ttop={tedge + (edge_top + 0.6)*period}
.param tover={tedge + (edge_over + 0.6)*period}
.param tbottom={tedge + (edge_bottom + 0.6)*period}
.param tstop={tedge + edge_end*period}
iin sense 0 pwl(0 50u {tzero} 50u {tzero+2n} 0 {ttop} 0 {ttop+2n} 104u {tover} 104u
+ {tover+2n} 120u {tbottom} 120u {tbottom+2n} 6u)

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
.csparam plan_edge_zero={edge_zero}
.csparam plan_edge_top={edge_top}
.csparam plan_edge_over={edge_over}
.csparam plan_edge_bottom={edge_bottom}
.csparam plan_edge_end={edge_end}

.control
set num_threads=1
save v(vint) v(sum) v(vref) v(bit) @m.xint.xlmh.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xint.xlml.msky130_fd_pr__nfet_01v8_lvt[id]
run
let ilimh = abs(@m.xint.xlmh.msky130_fd_pr__pfet_01v8_lvt[id])
let iliml = abs(@m.xint.xlml.msky130_fd_pr__nfet_01v8_lvt[id])
linearize v(vint) v(sum) v(vref) v(bit) ilimh iliml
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

* 50 uA window, direct levels, SUM's largest swing within a cycle, and its settled level
* at the end of each cycle with IDAC in and out of SUM
let first = 8
let window_max = 0
let window_min = 10
let sum_on = 0
let sum_off = 0
let count_on = 0
let count_off = 0
let swing = 0
let k = first
while k lt plan_edge_zero
  let from = edge_index[k]
  let to = edge_index[k+1]
  if vecmax(vint[from,to]) gt window_max
    let window_max = vecmax(vint[from,to])
  end
  if vecmin(vint[from,to]) lt window_min
    let window_min = vecmin(vint[from,to])
  end
  let end_sum = sum[to - 5]
  if decision[k]
    let sum_on = sum_on + end_sum
    let count_on = count_on + 1
  else
    let sum_off = sum_off + end_sum
    let count_off = count_off + 1
  end
  if vecmax(sum[from,to]) - vecmin(sum[from,to]) gt swing
    let swing = vecmax(sum[from,to]) - vecmin(sum[from,to])
  end
  let k = k + 1
end
if count_on = 0 | count_off = 0
  echo "swing: no IDAC state change in the 50 uA window"
  quit 1
end
let sum_step = swing*1e3
let sum_settled = (sum_on/count_on - sum_off/count_off)*1e3

* highest level, from the last zero decision at 104 uA
* A zero taken with VINT at VREF is the worst case at this input, so the rise that follows the
* decision is added to VREF.
let rise = -1
let k = plan_edge_top + 1
while k lt plan_edge_over
  if decision[k] = 0 & decision[k+1] = 1
    let from = edge_index[k]
    let rise = vecmax(vint[from,edge_index[k+1] + settle]) - vint[from]
    let rise_ref = vref[from]
  end
  let k = k + 1
end
if rise lt 0
  echo "swing: no zero decision followed by a one at 104 uA"
  quit 1
end

* lowest level, from the last one decision at 6 uA
let fall = -1
let k = plan_edge_bottom + 1
while k lt plan_edge_end - 1
  if decision[k] = 1 & decision[k+1] = 0
    let from = edge_index[k]
    let fall = vint[from] - vecmin(vint[from,edge_index[k+1] + settle])
    let fall_ref = vref[from]
  end
  let k = k + 1
end
if fall lt 0
  echo "swing: no one decision followed by a zero at 6 uA"
  quit 1
end
let vint_max = rise_ref + rise
if window_max gt vint_max
  let vint_max = window_max
end
let vint_min = fall_ref - fall
if window_min lt vint_min
  let vint_min = window_min
end

* limit levels, where the current each limit sends into the OTA first reaches 1 uA
let limit_low = -1
let from = edge_index[plan_edge_zero]
let to = edge_index[plan_edge_top + 1]
let index = from
while index lt to
  if iliml[index] ge 1u
    let limit_low = vint[index]
    let index = to
  end
  let index = index + 1
end
let limit_high = -1
let from = edge_index[plan_edge_over]
let to = edge_index[plan_edge_bottom + 1]
let index = from
while index lt to
  if ilimh[index] ge 1u
    let limit_high = vint[index]
    let index = to
  end
  let index = index + 1
end
if limit_low lt 0
  echo "swing: the low limit never conducted 1 uA at 0 uA"
  quit 1
end
if limit_high lt 0
  echo "swing: the high limit never conducted 1 uA at 120 uA"
  quit 1
end

* report
let margin_high = (limit_high - vint_max)*1e3
let margin_low = (vint_min - limit_low)*1e3
echo "vint_max_v = $&vint_max"
echo "vint_min_v = $&vint_min"
echo "limit_high_v = $&limit_high"
echo "limit_low_v = $&limit_low"
echo "margin_high_mv = $&margin_high"
echo "margin_low_mv = $&margin_low"
echo "sum_step_mv = $&sum_step"
echo "sum_settled_mv = $&sum_settled"
.endc

.end
