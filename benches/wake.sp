lna wake-up from enable with a -40 dBm tone
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

vdd supply 0 {vdd}
* enable rises at 100 ns, so the settled window from 0.6 us leaves 500 ns
venable drive 0 pulse(0 {vdd} 100n 1n 1n 10u 20u)
* gain stays high, as an enabled chip would hold it
vgain gain_drive 0 {vdd}
xfixture supply supply drive gain_drive enable rfin rfout fixture

* -40 dBm available from 50 ohm
vtone source 0 sin(0 6.325m 2.44g)
rsource source rfin 50
rload rfout 0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save v(rfout) v(enable) v(supply)
tran 20p 0.8u 0 20p
wrdata wake.txt v(rfout) v(enable) v(supply)
.endc
.end
