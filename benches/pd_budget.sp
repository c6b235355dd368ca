lna power-down current, device by device, at both gain levels
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

* the conditions of benches/pd.sp, gain high and then low
vdd supply 0 {vdd}
vreference reference 0 {vdd}
venable drive 0 0
vgain gain_drive 0 {vdd}
xfixture supply reference drive gain_drive enable rfin rfout fixture
rsource rfin 0 50
rload rfout 0 50

.control
* pmos groups
* Every pmos has its well on vdd, so its junctions and gate-induced leakage count. Its channel
* counts too where its source is on vdd, which leaves out the series pmos of each select gate.
set divider_heads = ( xmcas xmheadh xmheadl )
set enable_inverters = ( xmi1p xmi2p )
set decode_gates = ( xmslowp xmi3p xmi4p xmi5p xmhp1 xmhp3 xmi6p xmlp1 xmlp3 xmi7p )
set decode_series = ( xmhp2 xmlp2 )

foreach level high low
  tran 1n 1u 0 1n
  let total_na = -1e9 * i(vdd)[length(i(vdd)) - 1]

  * operating-point currents at the last step, which need the schematic's device names
  let cascode_na = 1e9 * (@m.xfixture.xlna.xcore.xm2a.msky130_fd_pr__nfet_01v8[id] + @m.xfixture.xlna.xcore.xm2b.msky130_fd_pr__nfet_01v8[id])
  let cascode_junction_na = -1e9 * (@m.xfixture.xlna.xcore.xm2a.msky130_fd_pr__nfet_01v8[ibd] + @m.xfixture.xlna.xcore.xm2b.msky130_fd_pr__nfet_01v8[ibd])
  let m3_na = 1e9 * @m.xfixture.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[id]
  let m3_junction_na = -1e9 * @m.xfixture.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[ibd]
  let head_pmos_na = 0
  foreach device $divider_heads
    let head_pmos_na = head_pmos_na + 1e9 * (@m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[id] + @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[igidl] + @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[igisl] - @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[ibd] - @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[ibs])
  end
  let inverter_pmos_na = 0
  foreach device $enable_inverters
    let inverter_pmos_na = inverter_pmos_na + 1e9 * (@m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[id] + @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[igidl] + @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[igisl] - @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[ibd] - @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[ibs])
  end
  let decode_pmos_na = 0
  foreach device $decode_gates
    let decode_pmos_na = decode_pmos_na + 1e9 * (@m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[id] + @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[igidl] + @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[igisl] - @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[ibd] - @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[ibs])
  end
  foreach device $decode_series
    let decode_pmos_na = decode_pmos_na + 1e9 * (@m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[igidl] + @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[igisl] - @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[ibd] - @m.xfixture.xlna.xcore.{$device}.msky130_fd_pr__pfet_01v8[ibs])
  end
  let listed_na = cascode_na + cascode_junction_na + m3_na + m3_junction_na + head_pmos_na + inverter_pmos_na + decode_pmos_na

  * the listed devices must account for the supply current, or the budget misses a path
  if abs(listed_na - total_na) > 0.02 * abs(total_na)
    echo "error: with gain $level the listed devices carry $&listed_na nA of $&total_na nA"
    quit 1
  end
  echo "total_{$level}_na = $&total_na"
  echo "cascode_{$level}_na = $&cascode_na"
  echo "cascode_junction_{$level}_na = $&cascode_junction_na"
  echo "m3_{$level}_na = $&m3_na"
  echo "m3_junction_{$level}_na = $&m3_junction_na"
  echo "head_pmos_{$level}_na = $&head_pmos_na"
  echo "inverter_pmos_{$level}_na = $&inverter_pmos_na"
  echo "decode_pmos_{$level}_na = $&decode_pmos_na"
  alter vgain dc=0
end
.endc
.end
