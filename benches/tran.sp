lna gain and supply power for a -40 dBm tone
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

vdd supply 0 {vdd}
venable drive 0 {vdd}
xfixture supply supply drive drive enable rfin rfout fixture

* -40 dBm available from 50 ohm
vtone source 0 sin(0 6.325m 2.44g)
rsource source rfin 50
rload rfout 0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save v(rfout) v(supply) i(vdd)

* the trapezoidal rule moves the tone up by (w h)^2 / 12, 0.8% at 20 ps, off the peak of
* the response, so 10 ps steps (6000) are taken
tran 10p 60n 0 10p
wrdata tran.txt v(rfout) v(supply) i(vdd)
.endc
.end
