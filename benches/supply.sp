laisense supply rejection

.param vdd=1.8

* supplies
* VDD carries the AC stimulus. The static logic runs from it as well, because the clocking
* block that drives those lines in the macro sits on VDD.
VDD vdd 0 dc {vdd} ac 0
VDDB vddb 0 {vdd}

* bias current, returned to 0.7 V
IBIAS vddb ibias 10u
RBIAS ibias bref 10meg
VBREF bref 0 0.7
CBIAS ibias 0 0.5p

* sense device at mid-scale, the reference input
IIN sensedev 0 dc 50u ac 0
RSD sensedev sdref 100k
VSDREF sdref 0 0.6
CSD sensedev 0 2p

* static logic: running, IDAC held into SUM, nominal codes, comparator idle
XTIE1 0 0 vdd vdd pdab pda sky130_fd_sc_hd__conb_1
XTIE2 0 0 vdd vdd pdsb pds sky130_fd_sc_hd__conb_1
XTIE3 0 0 vdd vdd wakeb wake sky130_fd_sc_hd__conb_1
XTIE4 0 0 vdd vdd swd sws sky130_fd_sc_hd__conb_1
XTIE5 0 0 vdd vdd floor2 floor1 sky130_fd_sc_hd__conb_1
XTIE6 0 0 vdd vdd dac1 floor0 sky130_fd_sc_hd__conb_1
XTIE7 0 0 vdd vdd spare1 dac0 sky130_fd_sc_hd__conb_1
XTIE8 0 0 vdd vdd spare2 ckc sky130_fd_sc_hd__conb_1

* blocks
XBIAS vdd 0 ibias vref vsref vlh vll pref pgate ibp ibo pda pdab wake wakeb laisense_bias
XCORE vdd 0 sensedev sensedev sum vref vsref pref pgate ibp sws swd pdab pdsb floor2 floor1 floor0
+ dac1 dac0 laisense_core
XINT vdd 0 sum sum vint vref vlh vll ibo pda pdab pds pdsb laisense_integrator
XCMP vdd 0 vint vref ckc pds q qb laisense_comparator

* DC servo
* The inductor across Cint is a measuring aid, as in the noise bench. It closes the
* integrator loop at DC only and leaves its transfer untouched above 1 kHz, so V(VINT)
* integrates whatever current reaches SUM.
LSERVO vint sum 1g

.control
set num_threads=1
op

* charge on Cint for 1 V on VDD
alter vdd acmag=1
alter iin acmag=0
ac dec 20 10k 10meg
set supply_run = $curplot
let charge_supply = v(vint) - v(sum)

* charge on Cint for 1 A out of the sense node
alter vdd acmag=0
alter iin acmag=1
ac dec 20 10k 10meg

* refer VDD to the input, each result starts from a value that marks a failed meas
* The voltage across Cint carries the integrated current at SUM. VINT alone would also
* carry SUM's own movement with VREF, which the comparator does not see.
let ratio = abs({$supply_run}.charge_supply/(v(vint) - v(sum)))*1e6
wrdata supply_sweep.txt ratio
let supply_ua_per_v_100k = -1
let supply_ua_per_v_1meg = -1
let supply_ua_per_v_2meg5 = -1
meas ac supply_ua_per_v_100k find ratio at=100k
meas ac supply_ua_per_v_1meg find ratio at=1meg
meas ac supply_ua_per_v_2meg5 find ratio at=2.5meg

* check and report
let supply_ua_per_v = supply_ua_per_v_100k
if supply_ua_per_v_1meg > supply_ua_per_v
  let supply_ua_per_v = supply_ua_per_v_1meg
end
if supply_ua_per_v_2meg5 > supply_ua_per_v
  let supply_ua_per_v = supply_ua_per_v_2meg5
end
if supply_ua_per_v_100k le 0
  echo "supply: no VINT response at 100 kHz"
  quit 1
end
if supply_ua_per_v_1meg le 0
  echo "supply: no VINT response at 1 MHz"
  quit 1
end
if supply_ua_per_v_2meg5 le 0
  echo "supply: no VINT response at 2.5 MHz"
  quit 1
end
echo "supply_ua_per_v_100k = $&supply_ua_per_v_100k"
echo "supply_ua_per_v_1meg = $&supply_ua_per_v_1meg"
echo "supply_ua_per_v_2meg5 = $&supply_ua_per_v_2meg5"
echo "supply_ua_per_v = $&supply_ua_per_v"
.endc
.end
