sense path settling: mirror and comparators after a falling 2x step at a 5 na target
.param iref=5n
vsup vsup 0 {vdd}
* no series resistance, which made op and transients fail with nan at the supply
vidd vsup vdd 0
ven en 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 vdd 0
vtrim0 trim0 vdd 0
iref 0 iref {iref}
rirefpar iref 0 100G
cirefpar iref 0 100f

* sense current into dm, 7.07 to 3.54 na at 20 us with a 100 ns edge
isense vdd dm pwl(0 7.07n 20u 7.07n 20.1u 3.54n)
* drain junction of the monitor cascode, which the core puts on dm
* its channel is shorted, because an off device here leaks more than the step at fast and 100 c
xjunction dm dm dm vdd sg13_lv_pmos w=2u l=0.13u ng=1

* the servo's floor input
xfloor ifl ifl vdd vdd sg13_lv_pmos w=2u l=1u ng=1

xmirror vdd 0 en iref trim2 trim1 trim0 dm ifl nhi nnom nlo bhi bnom blo lkm_mirror
xcomphi vdd 0 en nhi flag_hi bhi lkm_comp
xcompnom vdd 0 en nnom flag_nom bnom lkm_comp
xcomplo vdd 0 en nlo flag_lo blo lkm_comp
cloadhi flag_hi 0 10f
cloadnom flag_nom 0 10f
cloadlo flag_lo 0 10f

.control
tran 0.05u 80u
let half = v(vdd)[0] / 2
set half = $&half
meas tran lofall when v(flag_lo)=$half fall=1
meas tran nomfall when v(flag_nom)=$half fall=1
meas tran hifall when v(flag_hi)=$half fall=1
let lo_us = (lofall - 20u) * 1e6
let nom_us = (nomfall - 20u) * 1e6
let hi_us = (hifall - 20u) * 1e6
echo "hi_fall_us = $&hi_us"
echo "nom_fall_us = $&nom_us"
echo "lo_fall_us = $&lo_us"
.endc
.end
