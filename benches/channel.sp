laisense channel

* timing plan
* Windows of the decimator end on rising edges 10, 18, 26 ... after a release. The cold
* stretch holds 32 windows (50 uA to window 12, 90 uA to 22, 10 uA to 32), then PD is
* high for about 1 us, and the warm stretch holds 6 more windows at 50 uA. Each current
* step comes three quarters of a cycle after a window ends, once the last pulse is over.
.param vdd=1.8
.param period=25n
.param tedge=5n
.param trel={tedge + 4.2*period}
.param tfirst={tedge + 5*period}
.param tstep1={tfirst + 97.75*period}
.param tstep2={tfirst + 177.75*period}
.param tcold={tfirst + 257*period}
.param tstep3={tcold + 0.75*period}
.param tpdon={tcold + 35n}
.param trel2={tedge + 303.2*period}
.param tstop={tedge + 304*period + 49*period + 20n}

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* sense current and power-down
IIN sensedev 0 pwl(0 50u {tstep1} 50u {tstep1+5n} 90u {tstep2} 90u {tstep2+5n} 10u
+ {tstep3} 10u {tstep3+5n} 50u)
VPD pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+200p} 0 {tpdon} 0 {tpdon+200p} {vdd} {trel2} {vdd}
+ {trel2+200p} 0)

* device, drivers, loads and the run
.include channel_rig.spi
.end
