monitor against the biased pair half of the core, drains held
.include ../build/lkm_core.spice

* supplies and held drains
.param vdr={5*vdd/12} servo=1
vsup vdd 0 {vdd}
vwell vnw 0 {vnw}
vhold1 d1 0 {vdr}
vhold2 d2 0 {vdr}
vholdm dm 0 {vdr}
vcas vcas 0 {vdr - 0.4}

* ideal servo: vg moves until d1 carries the current of d2
bservo vg 0 v={vdd - servo*(0.1 - 1000*ln((abs(i(vhold1)) + 1e-18) / (abs(i(vhold2)) + 1e-18)))}
cservo vg 0 1p
.nodeset v(vg)={vdd - 0.05}
xdut vdd vnw vg vcas d1 d2 dm lkm_core

* well-facing capacitance of vd1 and vd2 on a copy whose inner drains are held
vwellac wac 0 {vnw} ac 1
vcap1 xcap.vd1 0 {vdr}
vcap2 xcap.vd2 0 {vdr}
vcapd d1c 0 {vdr}
xcap vdd wac vdd vcas d1c d1c d1c lkm_core

.control
* servo balanced
op
set pair = $&i(vhold1)
set monitor = $&i(vholdm)
let balance = i(vhold1) / i(vhold2)
let terminal_ratio = i(vholdm) * 15 / (70 * i(vhold1))
let drive = (v(vdd) - v(vg)) * 1000
echo "balance = $&balance"
echo "terminal_ratio = $&terminal_ratio"
echo "vg = $&v(vg)"
echo "vdd_minus_vg_mv = $&drive"
echo "vd1 = $&v(xdut.vd1)"
echo "vd2 = $&v(xdut.vd2)"
echo "vdm = $&v(xdut.vdm)"

* the tunnelling of the dummies on vd1 outweighs the channel of m1 at slow, 0 c,
* so the monitor is compared with m1 by the currents that vg adds over vg = vdd
alterparam servo=0
reset
op
let match = ($monitor - i(vholdm)) * 15 / (70 * ($pair - i(vhold1)))
let off_share = i(vhold1) / $pair
echo "match = $&match"
echo "off_share = $&off_share"

ac lin 1 1meg 1meg
let cwell_vd1 = abs(imag(i(vcap1))) / (2 * pi * 1e6) * 1e15
let cwell_vd2 = abs(imag(i(vcap2))) / (2 * pi * 1e6) * 1e15
echo "cwell_vd1_ff = $&cwell_vd1"
echo "cwell_vd2_ff = $&cwell_vd2"
.endc
.end
