laisense first release after a supply ramp
* PD falls a fifth of a period after a rising edge of CLK, as in the channel bench, at
* least 0.1 us after VDD has reached its range.
.param iin=70u
.param thold=0.1u
.param pdphase=0.2
.include ramp_release.spi
.end
