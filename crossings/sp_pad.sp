lna s-parameters between 50 ohm ports, with the pads of a crossing corner
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

vdd supply 0 {vdd}
venable drive 0 {vdd}
xfixture supply supply drive drive enable rfin rfout fixture pad={pad_crossing}

vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set wr_vecnames
set wr_singlescale
set numdgt=16

* decade sweep for mu, a point at 20 GHz to close the span, and the band on a 2.5 MHz grid
sp dec 100 10meg 20g
wrdata sp_sweep.txt s_1_1 s_1_2 s_2_1 s_2_2
sp lin 1 20g 20g
wrdata sp_edge.txt s_1_1 s_1_2 s_2_1 s_2_2
sp lin 33 2.40g 2.48g
wrdata sp_band.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
