.subckt lna rfin lg ls ld rfout en gain iref vdd vss

* leaf cells
xclamp rfin vss lna_clamp
xcore g ls ld vcas vcash vcasl iref en gain vdd vss lna_core

* Each mim below is the array that layout/lna.tcl draws, in units of at most 30 um a side,
* with its metal3 bottom plate (c1) on the quieter node.

* input coupling and gate bias
* cblk: 3 pF keeps rb (cblk + cgs) near 35 ns and is a short at 2.44 GHz
xcblk g lg sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 m=2
* rb: 10 kohm, high against the 50 ohm source for noise, low enough for wake-up
xrb iref g vss sky130_fd_pr__res_high_po_0p35 l=9.1
* cbias: 3 pF on the mirror node decouples the reference line
xcbias iref vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 m=2

* output tank and match
* rd: 1.4 kohm, in parallel with lt's own loss gives a tank near 550 ohm
xrd ld vdd vss sky130_fd_pr__res_high_po_1p41 l=4.9
* cout: 0.45 pF, series arm of the l-section from the tank to 50 ohm
xcout rfout ld sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
* rbl: 2 kohm gives rfout a dc level and the output port loss at low frequency
xrbl rfout vss vss sky130_fd_pr__res_high_po_0p69 l=3.2

* cascode gates
* Each cascode gate has a mim of its own, because a switch between a gate and a shared
* capacitor would leave that cascode with a resistive gate. ccas and ccash keep the 16
* fingers a pF that ccas gave the whole cascode before the gain step (13 ohm at 2.44 GHz for
* 80 fingers), so high gain keeps its gain.
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.67 l=27.6
xccash vcash vss sky130_fd_pr__cap_mim_m3_1 w=22.67 l=27.6 m=3
* ccasl: the one unit left free above cblk, since m3 only dumps into vdd
xccasl vcasl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* supply decoupling
* csup: 20 pF against the 1 nH supply lead
xcsup vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11
* The lead and csup alone resonate near 1.1 GHz with a q near 25. rdamp, near
* sqrt(1 nH / 20 pF), in series with cdamp at three times csup damps that peak to about
* 4 dB, and a cdamp equal to csup would still leave 10 dB.
xrdamp vdd damp sky130_fd_pr__res_generic_po w=20 l=3.1
xcdamp damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=33
.ends lna
