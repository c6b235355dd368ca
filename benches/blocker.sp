lna gain of a -40 dBm tone beside a blocker at 2.0 or 5.5 GHz
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

vdd supply 0 {vdd}
venable drive 0 {vdd}

* the -40 dBm tone in every fixture, and a blocker at each level but the first, both from 50 ohm
xfixture_none supply supply drive drive enable_none rfin_none rfout_none fixture
vtone_none source_none middle_none sin(0 6.325m 2.44g)
vblocker_none middle_none 0 0
rsource_none source_none rfin_none 50
rload_none rfout_none 0 50
xfixture_m30 supply supply drive drive enable_m30 rfin_m30 rfout_m30 fixture
vtone_m30 source_m30 middle_m30 sin(0 6.325m 2.44g)
vblocker_m30 middle_m30 0 sin(0 20m 2.0g)
rsource_m30 source_m30 rfin_m30 50
rload_m30 rfout_m30 0 50
xfixture_m20 supply supply drive drive enable_m20 rfin_m20 rfout_m20 fixture
vtone_m20 source_m20 middle_m20 sin(0 6.325m 2.44g)
vblocker_m20 middle_m20 0 sin(0 63.25m 2.0g)
rsource_m20 source_m20 rfin_m20 50
rload_m20 rfout_m20 0 50
xfixture_m15 supply supply drive drive enable_m15 rfin_m15 rfout_m15 fixture
vtone_m15 source_m15 middle_m15 sin(0 6.325m 2.44g)
vblocker_m15 middle_m15 0 sin(0 112.5m 2.0g)
rsource_m15 source_m15 rfin_m15 50
rload_m15 rfout_m15 0 50
xfixture_m10 supply supply drive drive enable_m10 rfin_m10 rfout_m10 fixture
vtone_m10 source_m10 middle_m10 sin(0 6.325m 2.44g)
vblocker_m10 middle_m10 0 sin(0 200m 2.0g)
rsource_m10 source_m10 rfin_m10 50
rload_m10 rfout_m10 0 50

* out of band, above the band
xfixture_5500_m10 supply supply drive drive enable_5500_m10 rfin_5500_m10 rfout_5500_m10 fixture
vtone_5500_m10 source_5500_m10 middle_5500_m10 sin(0 6.325m 2.44g)
vblocker_5500_m10 middle_5500_m10 0 sin(0 200m 5.5g)
rsource_5500_m10 source_5500_m10 rfin_5500_m10 50
rload_5500_m10 rfout_5500_m10 0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save v(rfout_none) v(rfout_m30) v(rfout_m20) v(rfout_m15) v(rfout_m10) v(rfout_5500_m10)

* 100 ns to settle, then 50 ns that hold whole cycles of every tone (122 at 2.44 GHz, 100 at
* 2.0 GHz and 275 at 5.5 GHz)
tran 10p 150n 0 10p
wrdata blocker.txt v(rfout_none) v(rfout_m30) v(rfout_m20) v(rfout_m15) v(rfout_m10) v(rfout_5500_m10)
.endc
.end
