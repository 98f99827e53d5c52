laisense overload recovery

* timing plan
* Windows end on rising edges 10, 18, 26 ... after the release. Iin is 0 until window 8
* ends, so VINT winds down onto its low limit, then 50 uA to window 20, 120 uA to window
* 28 (beyond full scale, so VINT winds up and the SUM clamp acts), and 50 uA to window
* 40. Each step comes three quarters of a cycle after a window ends.
.param vdd=1.8
.param period=25n
.param tedge=5n
.param trel={tedge + 4.2*period}
.param tfirst={tedge + 5*period}
.param tstep1={tfirst + 65.75*period}
.param tstep2={tfirst + 161.75*period}
.param tstep3={tfirst + 225.75*period}
.param trel2={tedge + 1000*period}
.param tstop={tfirst + 321.5*period + 20n}

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* sense current and power-down
IIN sensedev 0 pwl(0 0 {tstep1} 0 {tstep1+5n} 50u {tstep2} 50u {tstep2+5n} 120u {tstep3} 120u
+ {tstep3+5n} 50u)
VPD pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+200p} 0)

* device, drivers, loads and the run
.include channel_rig.spi
.end
