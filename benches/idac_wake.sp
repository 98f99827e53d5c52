laisense IDAC settling after wake-up

* timing plan
* PD is released after four cycles, the clocking block ends WAKE and releases SUM on the
* fourth rising edge after that, and the run goes on for 1.6 us. The settled IDAC is the
* mean of the last 12 cycles.
.param vdd=1.8
.param period=25n
.param tedge=5n
.param trel={tedge + 4.2*period}
.param tstop={trel + 64*period}

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* bias current, returned to 0.7 V
IBIAS vddb ibias 10u
RBIAS ibias bref 10meg
VBREF bref 0 0.7
CBIAS ibias 0 0.5p

* sense device
* It carries the nominal IDAC, so the integrator stays near its midpoint once IDAC flows
* into SUM.
VMETER sense sensedev 0
IIN sensedev 0 100u
RSD sensedev sdref 100k
VSDREF sdref 0 0.6
CSD sensedev 0 2p

* clock and power-down through kit cells
VCLK clksrc 0 pulse(0 {vdd} {tedge} 200p 200p {period/2-200p} {period})
RCLK clksrc clkin 100
XCLKDRV clkin 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2
VPD pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+200p} 0)
RPD pdsrc pdin 100
XPDDRV pdin 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2

* IDAC steering
* IDAC goes to the dump node until SUM is released, as the clocking block's reset BIT
* sends it, and into SUM from then on.
XSWS pds 0 0 vdd vdd sws sky130_fd_sc_hd__buf_2
XSWD pds 0 0 vdd vdd swd sky130_fd_sc_hd__inv_2

* static codes: IDAC code 10, IFLOOR off
XTIE1 0 0 vddb vddb dac1 dac0 sky130_fd_sc_hd__conb_1
XTIE2 0 0 vddb vddb spare1 floor2 sky130_fd_sc_hd__conb_1
XTIE3 0 0 vddb vddb spare2 floor1 sky130_fd_sc_hd__conb_1
XTIE4 0 0 vddb vddb spare3 floor0 sky130_fd_sc_hd__conb_1

* blocks
* The ammeter VAM takes every current that leaves the core at SUM. Added to the current out
* of SENSE it gives IDAC plus the keep-alive twin less the keep-alive sink.
XBIAS vdd 0 ibias vref vsref vlh vll pref pgate ibp ibo pda pdab wake wakeb laisense_bias
XCORE vdd 0 sense sensedev sumcore vref vsref pref pgate ibp sws swd pdab pdsb floor2 floor1 floor0
+ dac1 dac0 laisense_core
VAM sumcore sum 0
XINT vdd 0 sum sum vint vref vlh vll ibo pda pdab pds pdsb laisense_integrator
XCMP vdd 0 vint vref ckc pds q qb laisense_comparator
XCLK vdd 0 clk pd q qb ckc ckd bit swsclk swdclk pda pdab pds pdsb wake wakeb laisense_clocking
XLBIT bit 0 0 vddb vddb nbit sky130_fd_sc_hd__inv_1

* DC servo, a measuring aid
* A resistor across Cint makes the integrator a lossy one with its pole near 1 MHz. With no
* bitstream to balance it, what IDAC and the sense current leave at SUM then moves VINT by
* tens of mV instead of ramping it into its limit. An inductor here cannot carry the current
* change between power-down and the run. The ammeter at SUM reads IDAC either way.
RSERVO vint sum 20k

.options klu
.tran 0.2n {tstop} 0 1n
.csparam plan_period={period}
.csparam plan_release={trel}

.control
set num_threads=1
save i(vam) i(vmeter) v(pgate) v(pds) v(sum) v(vref)
run

* form IDAC from the two ammeters
let idac = i(vam) + i(vmeter)

* take the settled value from the last 12 cycles
let final_from = plan_release + 52*plan_period
let final_to = plan_release + 64*plan_period
let idac_final = 0
meas tran idac_final avg idac from=$&final_from to=$&final_to
if idac_final < 10e-6
  echo "idac_wake: no settled IDAC"
  quit 1
end

* find where SUM is released
let release_sum = -1
meas tran release_sum when v(pds)=0.9 fall=1
if release_sum < plan_release
  echo "idac_wake: PDS never fell after release"
  quit 1
end

* check that the integrator held SUM, or the current at SUM is not IDAC
* IDAC far from its final value ramps VINT into its limit, after which SUM drifts and the
* units lose their headroom.
let hold_from = release_sum + 30n
let sum_high = 1
let sum_low = -1
meas tran sum_high max v(sum) from=$&hold_from to=$&final_to
meas tran sum_low min v(sum) from=$&hold_from to=$&final_to
let vref_level = -1
meas tran vref_level avg v(vref) from=$&final_from to=$&final_to
let sum_excursion_mv = abs(sum_high - vref_level)*1000
if abs(sum_low - vref_level)*1000 > sum_excursion_mv
  let sum_excursion_mv = abs(sum_low - vref_level)*1000
end
echo "sum_excursion_mv = $&sum_excursion_mv"
if sum_excursion_mv > 30
  echo "idac_wake: SUM left its working level after release, so the integrator saturated"
  quit 1
end

let pgate_release = 0
let pgate_final = 0
meas tran pgate_release find v(pgate) at=$&release_sum
meas tran pgate_final avg v(pgate) from=$&final_from to=$&final_to
if pgate_final < 0.1
  echo "idac_wake: no settled PGATE"
  quit 1
end

* average each cycle and keep the last one outside 0.25 percent
let cycle = 0
let settle = 0
let worst_late = 0
while cycle < 52
  let cycle_from = plan_release + cycle*plan_period
  let cycle_to = cycle_from + plan_period
  let cycle_mean = 1
  meas tran cycle_mean avg idac from=$&cycle_from to=$&cycle_to
  if cycle_mean = 1
    echo "idac_wake: no mean in cycle $&cycle"
    quit 1
  end
  let error = abs(cycle_mean/idac_final - 1)
  if error > 0.0025
    let settle = (cycle + 1)*plan_period
  end
  if cycle_to > plan_release + 400n
    if error > worst_late
      let worst_late = error
    end
  end
  let cycle = cycle + 1
end

* report
let idac_settle_ns = settle*1e9
let idac_final_ua = idac_final*1e6
let idac_error_400ns_pct = worst_late*100
let pgate_release_mv = (pgate_release - pgate_final)*1000
let release_ns = (release_sum - plan_release)*1e9
echo "idac_settle_ns = $&idac_settle_ns"
echo "idac_final_ua = $&idac_final_ua"
echo "idac_error_400ns_pct = $&idac_error_400ns_pct"
echo "pgate_release_mv = $&pgate_release_mv"
echo "sum_release_ns = $&release_ns"
.endc
.end
