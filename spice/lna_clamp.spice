* grounded-gate esd clamp on the rf pad
.subckt lna_clamp pad vss

* 200 um in all, the width that the pad's esd rating needs (2 kV human body model, 1.33 A,
* Section 1 of A Novel Electrostatic Discharge (ESD) Protection Device by Current Feedback
* Using 0.18 um Process), in twenty 10 um fingers that turn on evenly
* l = 0.18 um, one step above minimum, for an even trigger across the fingers
* the drawn row alternates source and drain stripes with sources at both ends, so each of
* the ten 0.3 um drain stripes is shared by two fingers (ad = 10 x 0.3 / 2, pd = 10 + 0.3)
* inner source stripes are shared the same way, and the two outer fingers each own a whole
* 0.295 um end stripe (as = 2.95, ps = 2 x (10 + 0.295))
xm1 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=2.95 ps=20.59
xm2 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm3 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm4 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm5 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm6 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm7 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm8 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm9 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm10 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm11 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm12 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm13 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm14 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm15 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm16 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm17 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm18 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm19 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=1.5 ps=10.3
xm20 pad vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.18 nf=1 ad=1.5 pd=10.3 as=2.95 ps=20.59

* no wire load here, because LVS refuses an ideal capacitor and the extraction supplies it
.ends lna_clamp
