stability of the servo loop, opened at vg, by voltage and current injection (tian), iref 5 na and 5 ua
.include ../spice/lkm_top.spice
.param iref=5n
vsup vsup 0 {vdd}
* no series resistance, which made op and transients fail with nan at the supply
vidd vsup vdd 0
vwell vnw 0 {vnw}
ven en 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 vdd 0
vtrim0 trim0 vdd 0
iref 0 iref {iref}
rirefpar iref 0 100G
cirefpar iref 0 100f

* the wiring of lkm_top with the loop opened at vg: the servo drives vgs, the pair and monitor take vgc
xcore vdd vnw vgc vcas d1 d2 dm lkm_core
xservo vdd 0 vnw en vgs vcas d1 d2 ifl lkm_servo
xmirror vdd 0 en iref trim2 trim1 trim0 dm ifl nhi nnom nlo bhi bnom blo lkm_mirror
xcomphi vdd 0 en nhi flag_hi bhi lkm_comp
xcompnom vdd 0 en nnom flag_nom bnom lkm_comp
xcomplo vdd 0 en nlo flag_lo blo lkm_comp
cloadhi flag_hi 0 10f
cloadnom flag_nom 0 10f
cloadlo flag_lo 0 10f

* probe: series voltage injection, then current injection into the load side
vprobe vgs vgc dc 0 ac 1
iprobe 0 vgc dc 0 ac 0

.control
* iref 5 na: ac1 voltage injection, ac2 current injection
op
ac dec 20 1m 1g
let tv = -v(vgs) / v(vgc)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1m 1g
let ti = -i(vprobe) / (i(vprobe) + 1)
let tv = ac1.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let mag = abs(loop)
let ph = 180 / pi * cph(loop)
meas ac unity when mag=1 fall=1
meas ac phase find ph at=unity
let margin = 180 + phase
echo "iref_na = 5"
echo "unity_hz = $&unity"
echo "phase_margin_deg = $&margin"

* iref 5 ua: ac3 voltage injection, ac4 current injection
alter iref dc = 5u
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
op
ac dec 20 1m 1g
let tv = -v(vgs) / v(vgc)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1m 1g
let ti = -i(vprobe) / (i(vprobe) + 1)
let tv = ac3.tv
let loop = (tv * ti - 1) / (tv + ti + 2)
let mag = abs(loop)
let ph = 180 / pi * cph(loop)
meas ac unity when mag=1 fall=1
meas ac phase find ph at=unity
let margin = 180 + phase
echo "iref_na = 5000"
echo "unity_hz = $&unity"
echo "phase_margin_deg = $&margin"
.endc
.end
