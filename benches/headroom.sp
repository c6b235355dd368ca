lna bias voltages and saturation margins in both gain modes
.include spice/inductor.spice
.include spice/match.spice
.include benches/fixture.spice

* the conditions of benches/tran.sp without the tone
vdd supply 0 {vdd}
venable drive 0 {vdd}
vgain gain_drive 0 {vdd}
xfixture supply supply drive gain_drive enable rfin rfout fixture
rsource rfin 0 50
rload rfout 0 50

.control
* margins above vdsat need the schematic's device names

* high gain
op
let core_ma = 1e3 * @m.xfixture.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let divider_ua = 1e6 * @m.xfixture.xlna.xcore.xmcas.msky130_fd_pr__pfet_01v8[id]
let high_divider_ua = 1e6 * @m.xfixture.xlna.xcore.xmheadh.msky130_fd_pr__pfet_01v8[id]
let vcas_v = v(xfixture.xlna.vcas)
let vcash_v = v(xfixture.xlna.vcash)
let vcasl_high_v = v(xfixture.xlna.vcasl)
let m1_drain_v = v(xfixture.xlna.xcore.x) - v(xfixture.ls)
let mirror_drain_v = v(xfixture.xlna.xcore.mirror)
let iref_headroom_v = v(xfixture.vdd) - v(xfixture.iref)
let m1_margin_mv = 1e3 * (m1_drain_v - @m.xfixture.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2a_margin_mv = 1e3 * (v(xfixture.ld) - v(xfixture.xlna.xcore.x) - @m.xfixture.xlna.xcore.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
let m2b_margin_mv = 1e3 * (v(xfixture.ld) - v(xfixture.xlna.xcore.x) - @m.xfixture.xlna.xcore.xm2b.msky130_fd_pr__nfet_01v8[vdsat])
let mb_margin_mv = 1e3 * (mirror_drain_v - @m.xfixture.xlna.xcore.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let mbc_margin_mv = 1e3 * (v(xfixture.iref) - mirror_drain_v - @m.xfixture.xlna.xcore.xmbc.msky130_fd_pr__nfet_01v8[vdsat])
echo "core_ma = $&core_ma"
echo "divider_ua = $&divider_ua"
echo "high_divider_ua = $&high_divider_ua"
echo "vcas_v = $&vcas_v"
echo "vcash_v = $&vcash_v"
echo "vcasl_high_v = $&vcasl_high_v"
echo "m1_drain_v = $&m1_drain_v"
echo "mirror_drain_v = $&mirror_drain_v"
echo "iref_headroom_v = $&iref_headroom_v"
echo "m1_margin_mv = $&m1_margin_mv"
echo "m2a_margin_mv = $&m2a_margin_mv"
echo "m2b_margin_mv = $&m2b_margin_mv"
echo "mb_margin_mv = $&mb_margin_mv"
echo "mbc_margin_mv = $&mbc_margin_mv"

* low gain
alter vgain dc=0
op
let core_low_ma = 1e3 * @m.xfixture.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let m3_low_ma = 1e3 * @m.xfixture.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[id]
let low_divider_ua = 1e6 * @m.xfixture.xlna.xcore.xmheadl.msky130_fd_pr__pfet_01v8[id]
let vcas_low_v = v(xfixture.xlna.vcas)
let vcasl_v = v(xfixture.xlna.vcasl)
let vcash_low_v = v(xfixture.xlna.vcash)
let m1_drain_low_v = v(xfixture.xlna.xcore.x) - v(xfixture.ls)
let m1_low_margin_mv = 1e3 * (m1_drain_low_v - @m.xfixture.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2a_low_margin_mv = 1e3 * (v(xfixture.ld) - v(xfixture.xlna.xcore.x) - @m.xfixture.xlna.xcore.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
let m3_low_margin_mv = 1e3 * (v(xfixture.vdd) - v(xfixture.xlna.xcore.x) - @m.xfixture.xlna.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat])
echo "core_low_ma = $&core_low_ma"
echo "m3_low_ma = $&m3_low_ma"
echo "low_divider_ua = $&low_divider_ua"
echo "vcas_low_v = $&vcas_low_v"
echo "vcasl_v = $&vcasl_v"
echo "vcash_low_v = $&vcash_low_v"
echo "m1_drain_low_v = $&m1_drain_low_v"
echo "m1_low_margin_mv = $&m1_low_margin_mv"
echo "m2a_low_margin_mv = $&m2a_low_margin_mv"
echo "m3_low_margin_mv = $&m3_low_margin_mv"
.endc
.end
