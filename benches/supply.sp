supply current at held vnw points with a 150 na target, and with the 1x node at its threshold
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=150n
vsup vsup 0 {vdd}
vwell wsrc 0 pwl(0 1.2 150u 1.2 150.1u 1.5 250u 1.5 250.1u 1.8 350u 1.8)
* enabled from 2 to 3 us, so that every transient starts from the disabled state
* a 100 ns edge let ngspice stop at the reference pin in some runs
ven ensrc 0 dc 0 pwl(0 0 2u 0 3u {vdd})

* sense copy and window sink of the 1x comparator
.save all @n.xrep.nsg13_lv_pmos[ids] @n.xdut.xmirror.xmccnom.nsg13_lv_pmos[ids] @n.xdut.xmirror.xmwcnom.nsg13_lv_nmos[ids]

.control
* each level settles for 90 us, then 10 us are averaged
alter vwell dc = 1.2
* transients at reltol 1e-4: at the default some runs stopped at the reference pin during
* the enable edge, and the dc searches at the slow corner are too slow at 1e-4
option reltol = 1e-4
tran 0.2u 350u 0 50n
option reltol = 1e-3
let idd = i(vidd)
meas tran idd12 avg idd from=140u to=150u
meas tran idd15 avg idd from=240u to=250u
meas tran idd18 avg idd from=340u to=350u
let shown = idd12 * 1e6
echo "idd_ua = $&shown"
let shown = idd15 * 1e6
echo "idd_ua = $&shown"
let shown = idd18 * 1e6
echo "idd_ua = $&shown"

* the 1x node resting at its threshold, at vnw 1.5 v
* the reference node moves slowly at nanoamperes, so the threshold is found from one op:
* the reference at which the 1x window sinks exactly the sense copy that it compares
alter @vwell[pwl] = [ 0 1.5 40u 1.5 ]
alter vwell dc = 1.5
let high = v(vsup)[0]
alter ven dc = $&high
op
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
set leak = $&leak
alter iref dc = $leak
op
let copy = abs(@n.xdut.xmirror.xmccnom.nsg13_lv_pmos[ids])
let sink = abs(@n.xdut.xmirror.xmwcnom.nsg13_lv_nmos[ids])
let threshold = $leak * copy / sink
set threshold = $&threshold
alter ven dc = 0

* started from the disabled state at that reference and held
alter iref dc = $threshold
option reltol = 1e-4
tran 0.2u 800u 0 50n
let idd = i(vidd)
meas tran iddrest avg idd from=790u to=800u
let shown = iddrest * 1e6
echo "idd_rest_ua = $&shown"
let shown = $threshold * 1e9
echo "rest_target_na = $&shown"
meas tran reststage avg v(xdut.xcompnom.o1) from=790u to=800u
echo "rest_stage_v = $&reststage"
.endc
.end
