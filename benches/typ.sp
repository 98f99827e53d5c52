laisense typical run

* timing plan
* PD is released after four cycles, and the current is measured over windows 5 to 12.
.param vdd=1.8
.param iin=50u
.param period=25n
.param tedge=5n
.param trel={tedge + 4.2*period}
.param trel2={tedge + 400*period}
.param tstop={tedge + 5*period + 97*period + 20n}

* supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* sense current and power-down
IIN sensedev 0 {iin}
VPD pdsrc 0 pwl(0 {vdd} {trel} {vdd} {trel+200p} 0)

* device, drivers, loads and the run
.include channel_rig.spi
.end
