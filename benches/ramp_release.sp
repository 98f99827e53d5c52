laisense first release after a supply ramp

* timing plan
* VDD and VDDB ramp from 0 in tramp, with 10 uA into IBIAS and CLK running from the start.
* PD follows VDD up through its buffer and stays high for at least thold after the ramp
* ends; it falls a fifth of a period after the next rising edge, as in the channel bench,
* and 24 windows follow at a steady Iin. The words of windows 13 to 24 give the settled
* mean that the first words are held to. Every other bench releases from a settled
* power-down, so this is the one case that shows the power-down lines still parking.
.param vdd=1.8
.param iin=70u
.param tramp=1u
.param thold=0.1u
.param period=25n
.param tedge=5n
.param nrel={ceil((tramp+thold-tedge)/period)}
.param trel={tedge + (nrel + 0.2)*period}
* one release only; the rig's plan prints it twice
.param trel2={trel}
.param tstop={tedge + (nrel + 1)*period + (9 + 8*23)*period + 20n}

* supplies, ramped from 0
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDDB vddb 0 pwl(0 0 {tramp} {vdd})

* sense current and power-down
IIN sensedev 0 {iin}
VPD pdsrc 0 pwl(0 0 {tramp} {vdd} {trel} {vdd} {trel+200p} 0)

* device, drivers, loads and the run
.include channel_rig.spi
.end
