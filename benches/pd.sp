lna power-down supply current at either gain level
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

* each copy has a supply of its own, and the reference another, so i(vdd_*) leaves it out
vdd_high supply_high 0 {vdd}
vdd_low supply_low 0 {vdd}
vreference reference 0 {vdd}
venable drive 0 0
vgain gain_drive 0 {vdd}

xfixture_high supply_high reference drive gain_drive enable_high rfin_high rfout_high fixture
rsource_high rfin_high 0 50
rload_high rfout_high 0 50
xfixture_low supply_low reference drive drive enable_low rfin_low rfout_low fixture
rsource_low rfin_low 0 50
rload_low rfout_low 0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=12
save i(vdd_high) i(vdd_low)
tran 1n 1u 0 1n
wrdata pd.txt i(vdd_high) i(vdd_low)
.endc
.end
