lna power-down current, device by device
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

* the conditions of benches/pd.sp
vdd supply 0 {vdd}
vreference reference 0 {vdd}
venable drive 0 0
xfixture supply reference drive drive enable rfin rfout fixture
rsource rfin 0 50
rload rfout 0 50

.control
tran 1n 1u 0 1n
let total_na = -1e9 * i(vdd)[length(i(vdd)) - 1]

* operating-point currents at the last step, which need the schematic's device names
let stack_na = 1e9 * @m.xfixture.xlna.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
let m2_drain_junction_na = -1e9 * @m.xfixture.xlna.xcore.xm2.msky130_fd_pr__nfet_01v8[ibd]
let vcas_pmos_na = 1e9 * (@m.xfixture.xlna.xcore.xmcas.msky130_fd_pr__pfet_01v8[id] + @m.xfixture.xlna.xcore.xmcas.msky130_fd_pr__pfet_01v8[igidl] - @m.xfixture.xlna.xcore.xmcas.msky130_fd_pr__pfet_01v8[ibd] - @m.xfixture.xlna.xcore.xmcas.msky130_fd_pr__pfet_01v8[ibs])
let inverter_pmos_na = 1e9 * (@m.xfixture.xlna.xcore.xmi1p.msky130_fd_pr__pfet_01v8[id] + @m.xfixture.xlna.xcore.xmi1p.msky130_fd_pr__pfet_01v8[igidl] - @m.xfixture.xlna.xcore.xmi1p.msky130_fd_pr__pfet_01v8[ibd] - @m.xfixture.xlna.xcore.xmi1p.msky130_fd_pr__pfet_01v8[ibs])
let listed_na = stack_na + m2_drain_junction_na + vcas_pmos_na + inverter_pmos_na

* the listed devices must account for the supply current, or the budget misses a path
if abs(listed_na - total_na) > 0.02 * abs(total_na)
  echo "error: the listed devices carry $&listed_na nA of $&total_na nA"
  quit 1
end
echo "total_na = $&total_na"
echo "stack_na = $&stack_na"
echo "m2_drain_junction_na = $&m2_drain_junction_na"
echo "vcas_pmos_na = $&vcas_pmos_na"
echo "inverter_pmos_na = $&inverter_pmos_na"
.endc
.end
