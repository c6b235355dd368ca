lna two-tone intercept at -30 dBm a tone
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

vdd supply 0 {vdd}
venable drive 0 {vdd}
xfixture supply supply drive drive enable rfin rfout fixture

* -30 dBm available a tone from 50 ohm, 5 MHz apart, both on the 5 MHz grid of the window
vlow source middle sin(0 20m 2.440g)
vhigh middle 0 sin(0 20m 2.445g)
rsource source rfin 50
rload rfout 0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save v(rfout)

* the products lie 60 dB or more under the tones, inside the default newton tolerance, so
* the tolerances are tightened and trtol holds the step at 10 ps (within 0.2 dB of 2.5 ps)
option reltol=1e-6 vntol=1e-10 abstol=1e-16 trtol=1000

* 50 ns to settle, then one 200 ns beat
tran 10p 250n 0 10p
wrdata iip3.txt v(rfout)
.endc
.end
