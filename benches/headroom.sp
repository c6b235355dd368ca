lna bias voltages and saturation margins
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

* the conditions of benches/tran.sp without the tone
vdd supply 0 {vdd}
venable drive 0 {vdd}
xfixture supply supply drive drive enable rfin rfout fixture
rsource rfin 0 50
rload rfout 0 50

.control
op

* margins above vdsat need the schematic's device names
let core_ma = 1e3 * @m.xfixture.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let divider_ua = 1e6 * @m.xfixture.xlna.xcore.xmcas.msky130_fd_pr__pfet_01v8[id]
let vcas_v = v(xfixture.xlna.vcas)
let m1_drain_v = v(xfixture.xlna.xcore.x) - v(xfixture.ls)
let mirror_drain_v = v(xfixture.xlna.xcore.mirror)
let iref_headroom_v = v(xfixture.vdd) - v(xfixture.iref)
let m1_margin_mv = 1e3 * (m1_drain_v - @m.xfixture.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2_margin_mv = 1e3 * (v(xfixture.ld) - v(xfixture.xlna.xcore.x) - @m.xfixture.xlna.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let mb_margin_mv = 1e3 * (mirror_drain_v - @m.xfixture.xlna.xcore.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let mbc_margin_mv = 1e3 * (v(xfixture.iref) - mirror_drain_v - @m.xfixture.xlna.xcore.xmbc.msky130_fd_pr__nfet_01v8[vdsat])
echo "core_ma = $&core_ma"
echo "divider_ua = $&divider_ua"
echo "vcas_v = $&vcas_v"
echo "m1_drain_v = $&m1_drain_v"
echo "mirror_drain_v = $&mirror_drain_v"
echo "iref_headroom_v = $&iref_headroom_v"
echo "m1_margin_mv = $&m1_margin_mv"
echo "m2_margin_mv = $&m2_margin_mv"
echo "mb_margin_mv = $&mb_margin_mv"
echo "mbc_margin_mv = $&mbc_margin_mv"
.endc
.end
