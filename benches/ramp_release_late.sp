laisense first release after a supply ramp, PD falling just before a rising edge
* PD falls a fifth of a period (5 ns) before a rising edge of CLK that the clock gate still
* passes, 0.1 us after VDD has reached its range. The WAKE boost is then about 15 ns
* shorter than with PD falling 5 ns after an edge, and at ss_cold and 70 uA this release wakes
* later than the 1000 ns row allows.
.param iin=70u
.param thold=0.1u
.param pdphase=-0.2
.include ramp_release.spi
.end
