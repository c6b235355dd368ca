.subckt lna_core g s d vcas vcash vcasl iref en gain vdd vss

* input pair
* m1: 80 fingers of 5 um, 400 um for the input match at 3.0 mA
* m1 and the cascodes sit in rows of their own, so x is a contacted diffusion in each and a
* metal net between
* x takes the 0.33 um stripes shared by two fingers, s the others and the 0.31 um outer ones
xm1 x g s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=80 m=80 ad=0.825 as=0.861 pd=5.33 ps=5.59

* steering cascodes
* m1 always sees 80 fingers of cascode, 20 of m2a and 60 of m2b in high gain or of m3 in low
* gain, so x and the input match stay, and the step is 20 log10(80 / 20) of identical fingers
* x takes the shared stripes in both rows. m2a's groups lie inside the cascode row, so m2b
* takes the outer d stripes, and m3's outer stripes are vdd.
* m2a: on whenever en is high, the low-gain share
xm2a d vcas x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=20 m=20 ad=0.825 as=0.825 pd=5.33 ps=5.33
* m2b: the rest of the high-gain cascode
xm2b d vcash x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=60 m=60 ad=0.873 as=0.825 pd=5.68 ps=5.33
* m3: dumps three quarters of m1's current into vdd in low gain
xm3 vdd vcasl x vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=60 m=60 ad=0.873 as=0.825 pd=5.68 ps=5.33

* bias mirror
* mb: 8 of m1's fingers for 1:10, its drain held near m1's by a replica of m2
xmb mirror iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=8 m=8 ad=0.825 as=1.006 pd=5.33 ps=6.65
xmbc iref cascode mirror vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=8 m=8 ad=1.006 as=0.825 pd=6.65 ps=5.33

* cascode gates
* Each divider sits at one vgs of a replica diode plus the drop on its lower resistor, a share
* of the supply headroom that keeps m1's drain 0.25 to 0.45 v up across the corners. Every
* diode runs at 20 uA a finger, and every divider has a switch under its diode, a real one in
* the switched dividers and an always-on dummy in the others, so all four levels match.
* The switch sits under the diode, where its gate sees the whole supply, because above the
* diode its source would sit 0.7 V up and it would barely conduct at ss_cold.
xmcas top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica cascode divider
* a diode of its own, so the mirror closes within a few ns of enable while the discharged
* cascode gates still load their own dividers
xrtop top cascode vss sky130_fd_pr__res_high_po_0p35 l=28
xrcas cascode mirror_replica vss sky130_fd_pr__res_high_po_0p35 l=20
xmrepm mirror_replica mirror_replica mirror_foot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.55 as=1.55 pd=10.62 ps=10.62
xmfootm mirror_foot enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcas divider
xrtopv top vcas vss sky130_fd_pr__res_high_po_0p35 l=28
xrcasv vcas vcas_replica vss sky130_fd_pr__res_high_po_0p35 l=20
xmrepv vcas_replica vcas_replica vcas_foot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.55 as=1.55 pd=10.62 ps=10.62
xmfootv vcas_foot enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switched dividers
* Each has a head of its own like xmcas, half of vcas's resistance and twice its diode and
* foot, with the lengths set so that the heads' 590 ohm keep the ratio. That gives a time
* constant near 30 ns on the gate's mim. Both ends open when off, because a foot left on a
* diode would draw from it and lower the gate it serves. The two fingers of each diode and
* of each foot share their drain stripe.
xmheadh high_top high_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtoph high_top vcash vss sky130_fd_pr__res_high_po_0p35 l=13.85
xrcash vcash high_replica vss sky130_fd_pr__res_high_po_0p35 l=9.75
xmreph high_replica high_replica high_foot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=2 m=2 ad=0.825 as=1.55 pd=5.33 ps=10.62
xmfooth high_foot high_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=2 m=2 ad=0.33 as=0.58 pd=2.33 ps=4.58
xmheadl low_top low_off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrtopl low_top vcasl vss sky130_fd_pr__res_high_po_0p35 l=13.85
xrcasl vcasl low_replica vss sky130_fd_pr__res_high_po_0p35 l=9.75
xmrepl low_replica low_replica low_foot vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 mult=2 m=2 ad=0.825 as=1.55 pd=5.33 ps=10.62
xmfootl low_foot low_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=2 m=2 ad=0.33 as=0.58 pd=2.33 ps=4.58

* low-gain tie
* In steady low gain, once the outgoing divider is released, two pmos tie vcasl to vcas, so
* the two dividers' mismatch no longer sets the split between m2a and m3. It took the step's
* spread over mismatch from 0.54 to 0.16 dB at tt. The tie opens while both dividers are on,
* because it would otherwise share a charged gate with a discharged one.
xmtie1 vcas high_on tie_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.24 as=0.66 pd=8.62 ps=4.33
xmtie2 tie_mid low_off vcasl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=0.66 as=1.24 pd=4.33 ps=8.62

* power-down switches
* iref diverter: 2 um sinks the 300 uA at 0.13 V
xmdiv iref enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate and cascode pull-downs: minimum width, they only hold nodes
xmgate g enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmvcas vcas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmcascode cascode enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* switched gate pull-downs, wider to release the outgoing gate within a few ns
xmpullh vcash high_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpulll vcasl low_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable and gain decode
* static cmos, pmos long and narrow for leakage, nmos minimum
xmi1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2p enable enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2n enable enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gain delay
* the delayed gain holds the outgoing divider on until the incoming gate is up (make before
* break), about three of the switched dividers' time constants at ss_hot
* slow stage: long devices into a mos capacitor, then two inverters to square the edge
xmslowp slow gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmslown slow gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdelay vss slow vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi3p late slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi3n late slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi4p late_b late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi4n late_b late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi5p gain_b gain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi5n gain_b gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* high-gain select
* high_off = not (en and (gain or late)), so the divider comes on at once and goes off late
xmhn1 high_off en high_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhn2 high_n gain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhn3 high_n late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhp1 high_off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhp2 high_off gain high_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhp3 high_p late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi6p high_on high_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi6n high_on high_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* low-gain select
* low_off = not (en and (gain_b or late_b))
xmln1 low_off en low_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmln2 low_n gain_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmln3 low_n late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlp1 low_off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlp2 low_off gain_b low_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlp3 low_p late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi7p low_on low_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi7n low_on low_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends lna_core
