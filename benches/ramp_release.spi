* laisense first release after a supply ramp: supplies, release and run
* The deck that includes it sets iin, thold and pdphase.

* timing plan
* VDD and VDDB ramp from 0 in tramp, with 10 uA into IBIAS and CLK running from the start.
* PD follows VDD up through its buffer and stays high for at least thold after the ramp
* ends; it falls pdphase periods after the rising edge of CLK nearest to it (a negative
* pdphase falls before that edge), and 24 windows follow at a steady Iin. The words of
* windows 13 to 24 give the settled mean that the first words are held to. Every other
* bench releases from a settled power-down, so this is the one case that shows the
* power-down lines still parking.
.param vdd=1.8
.param tramp=1u
.param period=25n
.param tedge=5n
.param nrel={ceil((tramp+thold-tedge)/period-pdphase)}
.param trel={tedge+(nrel+pdphase)*period}
* one release only; the rig's plan prints it twice
.param trel2={trel}
.param tstop={trel+(10+8*23)*period+20n}

* supplies, ramped from 0
VDD vdd 0 pwl(0 0 {tramp} {vdd})
VDDB vddb 0 pwl(0 0 {tramp} {vdd})

* sense current and power-down
IIN sensedev 0 {iin}
VPD pdsrc 0 pwl(0 0 {tramp} {vdd} {trel} {vdd} {trel+200p} 0)

* device, drivers, loads and the run
.include channel_rig.spi
