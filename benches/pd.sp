lna power-down supply current
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

* the reference has a supply of its own, so i(vdd) leaves it out
vdd supply 0 {vdd}
vreference reference 0 {vdd}
venable drive 0 0
xfixture supply reference drive enable rfin rfout fixture

rsource rfin 0 50
rload rfout 0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save i(vdd)
tran 1n 1u 0 1n
wrdata pd.txt i(vdd)
.endc
.end
