lna board supply ripple to the macro's vdd and to rfout
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

* the ripple rides on the board supply, ahead of the supply lead
vdd supply 0 dc {vdd} ac 1
venable drive 0 {vdd}
xfixture supply supply drive drive enable rfin rfout fixture

rsource rfin 0 50
rload rfout 0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
ac dec 200 10meg 6g
wrdata supply.txt v(xfixture.vdd) v(rfout)
.endc
.end
