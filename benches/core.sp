monitor against the biased pair half of the core, drains held
.include ../build/lkm_core.spice

* supplies and held drains
.param vdr={5*vdd/12}
vsup vdd 0 {vdd}
vwell vnw 0 {vnw}
vhold1 d1 0 {vdr}
vhold2 d2 0 {vdr}
vholdm dm 0 {vdr}
vcas vcas 0 {vdr - 0.4}

* ideal servo, found by a sweep of vg
vservo vg 0 {vdd}
xdut vdd vnw vg vcas d1 d2 dm lkm_core

* well-facing capacitance of vd1 and vd2 on a copy whose inner drains are held
vwellac wac 0 {vnw} ac 1
vcap1 xcap.vd1 0 {vdr}
vcap2 xcap.vd2 0 {vdr}
vcapd d1c 0 {vdr}
xcap vdd wac vdd vcas d1c d1c d1c lkm_core

.control
* the tunnelling of the dummies on vd1 outweighs the channel of m1 at slow, 0 c,
* so the monitor is compared with m1 by the currents that vg adds over vg = vdd
op
set pair_off = $&i(vhold1)
set monitor_off = $&i(vholdm)
let top = v(vdd)
set top = $&top
let bottom = v(vdd) - 0.3
set bottom = $&bottom

* servo balanced: the first 0.3 v of drive hold the only balance point below vdd
dc vservo $top $bottom -1m
let misfit = ln(i(vhold1) / i(vhold2))
meas dc balanced find v(vg) when misfit=0
alter vservo dc = $&balanced
op
let balance = i(vhold1) / i(vhold2)
let match = (i(vholdm) - $monitor_off) * 15 / (70 * (i(vhold1) - $pair_off))
let terminal_ratio = i(vholdm) * 15 / (70 * i(vhold1))
let off_share = $pair_off / i(vhold1)
let drive = (v(vdd) - v(vg)) * 1000
echo "match = $&match"
echo "balance = $&balance"
echo "terminal_ratio = $&terminal_ratio"
echo "off_share = $&off_share"
echo "vg = $&v(vg)"
echo "vdd_minus_vg_mv = $&drive"
echo "vd1 = $&v(xdut.vd1)"
echo "vd2 = $&v(xdut.vd2)"
echo "vdm = $&v(xdut.vdm)"

ac lin 1 1meg 1meg
let cwell_vd1 = abs(imag(i(vcap1))) / (2 * pi * 1e6) * 1e15
let cwell_vd2 = abs(imag(i(vcap2))) / (2 * pi * 1e6) * 1e15
echo "cwell_vd1_ff = $&cwell_vd1"
echo "cwell_vd2_ff = $&cwell_vd2"
.endc
.end
