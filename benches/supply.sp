supply current at held vnw points with a 150 na target, and with the 1x node at its threshold
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=150n
vsup vsup 0 {vdd}
vwell wsrc 0 pwl(0 1.2 150u 1.2 150.1u 1.5 250u 1.5 250.1u 1.8 350u 1.8)
* enabled at 2 us, so that every transient starts from the disabled state
ven ensrc 0 dc 0 pwl(0 0 2u 0 2.1u {vdd})
* an added reference ramp for the threshold search
irefstep 0 iref dc 0 pwl(0 0 1 0)

.control
* each level settles for 90 us, then 10 us are averaged
alter vwell dc = 1.2
tran 0.2u 350u 0 50n
let idd = xdut:vdd#branch
meas tran idd12 avg idd from=140u to=150u
meas tran idd15 avg idd from=240u to=250u
meas tran idd18 avg idd from=340u to=350u
let shown = idd12 * 1e6
echo "idd_ua = $&shown"
let shown = idd15 * 1e6
echo "idd_ua = $&shown"
let shown = idd18 * 1e6
echo "idd_ua = $&shown"

* the 1x node resting at its threshold, at vnw 1.5 v, after 400 us of start-up
* a dc sweep cannot pass the fold of the schmitt stage, so the threshold comes from a slow ramp
alter @vwell[pwl] = [ 0 1.5 40u 1.5 ]
alter vwell dc = 1.5
alter iref dc = 5u
op
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
let low = 0.5 * leak
let high = 2 * leak
set low = $&low
set high = $&high
alter iref dc = 0
alter irefstep dc = $low
alter @irefstep[pwl] = [ 0 $low 400u $low 700u $high 720u $high 1020u $low ]
tran 0.5u 1020u 0 50n
let half = v(vdd)[0] / 2
set half = $&half
meas tran timeup when v(flag_nom)=$half td=390u fall=1
meas tran timedown when v(flag_nom)=$half td=390u rise=1
let thresholdup = $low + ($high - $low) * (timeup - 400u) / 300u
let thresholddown = $high - ($high - $low) * (timedown - 720u) / 300u
let threshold = sqrt(thresholdup * thresholddown)
let offset = 1.05 * threshold
set threshold = $&threshold
set offset = $&offset

* from just above it, the reference steps to the threshold and is held
alter irefstep dc = $offset
alter @irefstep[pwl] = [ 0 $offset 400u $offset 400.1u $threshold 500u $threshold ]
tran 0.2u 500u 0 50n
let idd = xdut:vdd#branch
meas tran iddrest avg idd from=490u to=500u
let shown = iddrest * 1e6
echo "idd_rest_ua = $&shown"
let shown = $threshold * 1e9
echo "rest_target_na = $&shown"
.endc
.end
