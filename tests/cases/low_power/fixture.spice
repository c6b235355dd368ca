* an attenuator in the fixture's place, series 50 ohm then 200 ohm shunt at rfout
.subckt fixture supply reference drive gain_drive en rfin rfout pad=100f reference_current=300u
ireference reference 0 {reference_current}
rquiescent supply 0 1k
renable drive en 1k
rgain gain_drive gain 1k
rseries rfin rfout 50
rshunt rfout 0 200
.ends fixture
