lna low-gain compression of a -10 dBm tone
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

* both copies in low gain, each tone from 50 ohm at 2 sqrt(2 50 P) open-circuit peak
vdd supply 0 {vdd}
venable drive 0 {vdd}
xfixture_m40 supply supply drive 0 enable_m40 rfin_m40 rfout_m40 fixture
vtone_m40 source_m40 0 sin(0 6.325m 2.44g)
rsource_m40 source_m40 rfin_m40 50
rload_m40 rfout_m40 0 50
xfixture_m10 supply supply drive 0 enable_m10 rfin_m10 rfout_m10 fixture
vtone_m10 source_m10 0 sin(0 200m 2.44g)
rsource_m10 source_m10 rfin_m10 50
rload_m10 rfout_m10 0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save v(rfout_m40) v(rfout_m10)

* 100 ns for the gate's bias to follow the rectified swing, then 50 ns of whole cycles
tran 10p 150n 0 10p
wrdata compression_low.txt v(rfout_m40) v(rfout_m10)
.endc
.end
