lna gain modes, s-parameters in both modes and noise in low gain
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

* KLU breaks .noise, so the sparse solver is selected
.options sparse

vdd supply 0 {vdd}
venable drive 0 {vdd}

* two-port copy, whose gain source the control block switches
vgain gain_drive 0 {vdd}
xfixture supply supply drive gain_drive enable rfin rfout fixture
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 1 portnum 2 z0 50

* noise copy in low gain, with a noiseless source and load as in benches/noise.sp
xfixture_noise supply supply drive 0 enable_noise rfin_noise rfout_noise fixture
vsource source 0 dc 0 ac 1
rsource source rfin_noise 50 noisy=0
rload rfout_noise 0 50 noisy=0

.control
set wr_vecnames
set wr_singlescale
set numdgt=16

* high gain at the centre, then noise and the sweeps of benches/sp.sp in low gain
* the noise spectrum is the plot before the integrated noise, whatever their numbers
sp lin 1 2.44g 2.44g
wrdata modes_high.txt s_1_1 s_1_2 s_2_1 s_2_2
alter vgain dc=0

noise v(rfout_noise) vsource lin 3 2.43g 2.45g
setplot previous
wrdata modes_low_noise.txt inoise_spectrum

sp dec 100 10meg 20g
wrdata modes_low_sweep.txt s_1_1 s_1_2 s_2_1 s_2_2
sp lin 1 20g 20g
wrdata modes_low_edge.txt s_1_1 s_1_2 s_2_1 s_2_2
sp lin 33 2.40g 2.48g
wrdata modes_low_band.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
