lna gain compression against the input level in low gain
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

vdd supply 0 {vdd}
venable drive 0 {vdd}

* one fixture a level in low gain, each tone from 50 ohm at 2 sqrt(2 50 P) open-circuit peak
xfixture_m40 supply supply drive 0 enable_m40 rfin_m40 rfout_m40 fixture
vtone_m40 source_m40 0 sin(0 6.325m 2.44g)
rsource_m40 source_m40 rfin_m40 50
rload_m40 rfout_m40 0 50
xfixture_m25 supply supply drive 0 enable_m25 rfin_m25 rfout_m25 fixture
vtone_m25 source_m25 0 sin(0 35.57m 2.44g)
rsource_m25 source_m25 rfin_m25 50
rload_m25 rfout_m25 0 50
xfixture_m20 supply supply drive 0 enable_m20 rfin_m20 rfout_m20 fixture
vtone_m20 source_m20 0 sin(0 63.25m 2.44g)
rsource_m20 source_m20 rfin_m20 50
rload_m20 rfout_m20 0 50
xfixture_m15 supply supply drive 0 enable_m15 rfin_m15 rfout_m15 fixture
vtone_m15 source_m15 0 sin(0 112.5m 2.44g)
rsource_m15 source_m15 rfin_m15 50
rload_m15 rfout_m15 0 50
xfixture_m10 supply supply drive 0 enable_m10 rfin_m10 rfout_m10 fixture
vtone_m10 source_m10 0 sin(0 200m 2.44g)
rsource_m10 source_m10 rfin_m10 50
rload_m10 rfout_m10 0 50
xfixture_m5 supply supply drive 0 enable_m5 rfin_m5 rfout_m5 fixture
vtone_m5 source_m5 0 sin(0 355.7m 2.44g)
rsource_m5 source_m5 rfin_m5 50
rload_m5 rfout_m5 0 50
xfixture_0 supply supply drive 0 enable_0 rfin_0 rfout_0 fixture
vtone_0 source_0 0 sin(0 632.5m 2.44g)
rsource_0 source_0 rfin_0 50
rload_0 rfout_0 0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save v(rfout_m40) v(rfout_m25) v(rfout_m20) v(rfout_m15) v(rfout_m10) v(rfout_m5) v(rfout_0)

* 100 ns for the gate's bias to follow the rectified swing, then 50 ns of whole cycles
tran 10p 150n 0 10p
wrdata linearity_low.txt v(rfout_m40) v(rfout_m25) v(rfout_m20) v(rfout_m15) v(rfout_m10) v(rfout_m5) v(rfout_0)
.endc
.end
