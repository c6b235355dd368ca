.subckt lna rfin lg ls ld rfout en iref vdd vss

* leaf cells
xclamp rfin vss lna_clamp
xcore gate ls ld vcas iref en vdd vss lna_core

* input coupling and gate bias
* cblk: 3 pF keeps rb (cblk + cgs) near 35 ns and is a short at 2.44 GHz
xcblk gext lg sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
* rb: 10 kohm, high against the 50 ohm source for noise, low enough for wake-up
xrb iref gext vss sky130_fd_pr__res_high_po_0p35 l=9.1
* m1 gate poly, 48 ohm/sq x 5 um / (12 x 0.15 um) per finger over 80 fingers
rgate_estimate gext gate 1.67
* cbias: 3 pF on the mirror node decouples the reference line
xcbias iref vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* output tank and match
* rd: 1.4 kohm, in parallel with lt's own loss gives a tank near 550 ohm
xrd ld vdd vss sky130_fd_pr__res_high_po_1p41 l=4.9
* cout: 0.45 pF, series arm of the l-section from the tank to 50 ohm
xcout rfout ld sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
* rbl: 2 kohm gives rfout a dc level and the output port loss at low frequency
xrbl rfout vss vss sky130_fd_pr__res_high_po_0p69 l=3.2

* cascode gate and supply decoupling
* ccas: 2 pF, 33 ohm at 2.44 GHz on m2's gate
xccas vcas vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* csup: 20 pF against the 1 nH supply lead
xcsup vdd vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* mim bottom plates, metal3 to substrate at 12.4 aF/um2 plus fringe
* the kit's extraction puts the metal3 bottom plate on c1, so every mim here has c1
* on the quieter node, and cbias, ccas and csup need no estimate with c1 on vss
cbottom_cblk lg vss 25f
cbottom_cout ld vss 5f

* wire estimates between the leaves and the passives
cwire_gate gext vss 10f
cwire_ld ld vss 10f
cwire_rfout rfout vss 5f
.ends lna
