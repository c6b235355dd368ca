.subckt lna_core g s d vcas iref en vdd vss

* input pair
* m1: 80 fingers of 5 um, 400 um for the input match at 3.0 mA
* m1 and m2 sit in rows of their own, so x is a contacted diffusion in each and a metal net between
* x takes the 0.33 um stripes shared by two fingers, s the others and the 0.31 um outer ones
xm1 x g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=80 m=80 ad=0.825 as=0.861 pd=5.33 ps=5.59
* m2: same fingers as m1, with d on the outer stripes
xm2 d vcas x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=80 m=80 ad=0.861 as=0.825 pd=5.59 ps=5.33

* bias mirror
* mb: 8 of m1's fingers for 1:10, its drain held near m1's by a replica of m2
xmb mirror iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=8 m=8 ad=0.825 as=1.006 pd=5.33 ps=6.65
xmbc iref cascode mirror vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=8 m=8 ad=1.006 as=0.825 pd=6.65 ps=5.33

* cascode gates
* each divider sits at one vgs of the replica plus the drop on its lower resistor, a share of
* the supply headroom that keeps m1's drain 0.25 to 0.45 v up across the corners
* the replica cascode has a divider of its own, so the mirror closes within a few ns of enable
* while ccas still charges, and the reference can't drive iref above its bias
xmcas top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtop top cascode vss sky130_fd_pr__res_high_po_0p35 l=28
xrcas cascode replica vss sky130_fd_pr__res_high_po_0p35 l=20
xrtopv top vcas vss sky130_fd_pr__res_high_po_0p35 l=28
xrcasv vcas replica vss sky130_fd_pr__res_high_po_0p35 l=20
xmrep replica replica vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=2 m=2 ad=0.825 as=1.55 pd=5.33 ps=10.62

* power-down switches
* iref diverter: 2 um sinks the 300 uA at 0.13 V
xmdiv iref enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate and cascode pull-downs: minimum width, they only hold nodes
xmgate g enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmvcas vcas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcascode cascode enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* enable inverters
* pmos long and narrow for leakage, nmos minimum
xmi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends lna_core
