lna core current from the reference
vdd supply 0 {vdd}

* reference, as the testbench fixture feeds it
ireference supply iref 300u
rreference supply iref 1meg
creference supply iref 1p
xcbias iref 0 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* enable rises at 10 ns through 1 kohm, so the run starts from power-down, with gain high
venable drive 0 pulse(0 {vdd} 10n 1n 1n 1 2)
renable drive en 1k
rgain supply gain 1k

* gate bias through rb, cascode gates decoupled as in the macro
xrb iref g 0 sky130_fd_pr__res_high_po_0p35 l=9.1
xccas vcas 0 sky130_fd_pr__cap_mim_m3_1 w=22.67 l=27.6
xccash vcash 0 sky130_fd_pr__cap_mim_m3_1 w=22.67 l=27.6 m=3
xccasl vcasl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* drain held at the supply, source on the dc resistance of ls
rdrain supply d 10
rsource s 0 1

xcore g s d vcas vcash vcasl iref en gain supply 0 lna_core

.control
save v(supply) v(d) v(iref)
tran 0.1n 200n 0 0.1n
let last = length(time) - 1
let core_ma = 1e3 * (v(supply)[last] - v(d)[last]) / 10
let iref_headroom_v = v(supply)[last] - v(iref)[last]
echo "core_ma = $&core_ma"
echo "iref_headroom_v = $&iref_headroom_v"
.endc
.end
