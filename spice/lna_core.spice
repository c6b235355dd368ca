.subckt lna_core g s d vcas bias iref en vdd vss

* input pair
* m1: 80 fingers of 5 um, 400 um for the input match at 3.0 mA
* drain is the shared uncontacted diffusion with m2, half of 0.21 um each
xm1 x g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=80 m=80 ad=0.525 as=1.45 pd=5.21 ps=10.58
* m2: same fingers as m1, so the stack shares one diffusion per finger
xm2 d vcas x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=80 m=80 ad=1.45 as=0.525 pd=10.58 ps=5.21

* bias mirror
* mb: 9 of m1's fingers, since m1's higher vds lifts the 1:8.9 ratio to 1:10 at tt
xmb bias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=9 m=9 ad=1.45 as=1.45 pd=10.58 ps=10.58
* reference pass gate
* pmos carries the reference at 1.62 V and -40 C, where the nmos has no overdrive left
* 40 um passes 300 uA at 0.4 V above the bias node at ss and -40 C
xmpassp bias enb iref vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 10 um nmos shares the current at the fast corner
xmpassn bias enbuf iref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode gate
* l = 0.5 um keeps its off leakage near 20 pA at the whole supply
* 4 um charges ccas within 20 ns of enable, ccas hides its kilohm at rf
xmcas vcas enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down switches
* iref diverter: 2 um sinks the 300 uA at 0.13 V, so the pass gate stays off
xmdiv iref enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias, gate and cascode pull-downs: minimum width, they only hold nodes
xmbias bias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgate g enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmvcas vcas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* enable inverters
* pmos long and narrow for leakage, nmos minimum
xmi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2p enbuf enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2n enbuf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire estimates
cwire_g g vss 10f
cwire_s s vss 15f
cwire_d d vss 15f
cwire_vcas vcas vss 5f
cwire_bias bias vss 3f
cwire_iref iref vss 3f
cwire_en en vss 2f
.ends lna_core
