lna gain during a 0 dBm tone and its recovery after it
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

vdd supply 0 {vdd}
venable drive 0 {vdd}
xfixture supply supply drive drive enable rfin rfout fixture

* -40 dBm available from 50 ohm throughout
vtone source middle sin(0 6.325m 2.44g)
rsource source rfin 50
rload rfout 0 50

* The large tone is 626.2 mV in phase with the small one, so that the two add to 632.5 mV
* open-circuit, 0 dBm available, while both are on. It rises from 100 to 102 ns and falls
* from 298 to 300 ns.
venvelope envelope 0 pwl(0 0 100n 0 102n 1 298n 1 300n 0)
blarge middle 0 v = v(envelope) * 626.175m * sin({2 * pi * 2.44g} * time)

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save v(rfin) v(rfout)

* 10 ps steps, as in the tran and compression benches, so that gain_0_db reads as theirs. At
* 20 ps the trapezoidal rule's shift of the tone reads both gains 0.04 dB apart from these and
* the recovery within 0.001 dB, at two thirds of the time.
tran 10p 1.3u 0 10p
wrdata overload.txt v(rfin) v(rfout)
.endc
.end
