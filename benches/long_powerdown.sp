laisense wake-up after a long power-down

* timing plan
* A burst of 12 windows at 50 uA, then PD for 20 us, then a release at 50 uA with 12
* windows more. The second release shows what a long power-down leaves on the bias lines.
.param vdd=1.8
.param period=25n
.param tedge=5n
.param trel={tedge + 4.2*period}
.param tfirst={tedge + 5*period}
.param tpdon={tfirst + 97.75*period}
.param trel2={tedge + 904.2*period}
.param tstop={tedge + 905*period + 97*period + 20n}

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* sense current and power-down
IIN sensedev 0 50u
VPD pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+200p} 0 {tpdon} 0 {tpdon+200p} {vdd} {trel2} {vdd}
+ {trel2+200p} 0)

* device, drivers, loads and the run
.include channel_rig.spi
.end
