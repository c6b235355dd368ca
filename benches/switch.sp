lna gain switching with a -40 dBm tone
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

* en rises at 100 ns with gain low, gain rises at 800 ns and falls at 1.5 us, so each
* judgement has 500 ns and a settled window of 200 ns before the next edge
vdd supply 0 {vdd}
venable drive 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
vgain gain_drive 0 pulse(0 {vdd} 800n 1n 1n 699n 10u)
xfixture supply supply drive gain_drive enable rfin rfout fixture

* -40 dBm available from 50 ohm
vtone source 0 sin(0 6.325m 2.44g)
rsource source rfin 50
rload rfout 0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save v(rfout) v(enable) v(xfixture.gain) v(supply) v(xfixture.iref)
tran 20p 2.2u 0 20p
wrdata switch.txt v(rfout) v(enable) v(xfixture.gain) v(supply) v(xfixture.iref)
.endc
.end
