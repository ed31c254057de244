flag settling after a 2x leakage step through a 5 na target
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=5u
vsup vsup 0 {vdd}
vwell wsrc 0 pwl(0 {vnw} 1u {vnw})
* enabled from 2 to 3 us, so that every transient starts from the disabled state
* a 100 ns edge let ngspice stop at the reference pin in some runs
ven ensrc 0 dc 0 pwl(0 0 2u 0 3u {vdd})
* the three copies, for each flag's charge
.save all @n.xdut.xmirror.xmcchi.nsg13_lv_pmos[ids] @n.xdut.xmirror.xmccnom.nsg13_lv_pmos[ids] @n.xdut.xmirror.xmcclo.nsg13_lv_pmos[ids]

* ramp from 0.65x to 1.6x of the target for the 1x trip
.control
set target = 5n
set lowfactor = 0.65
set highfactor = 1.6
.endc
.include target.inc
.include hold.inc

.control
if $feasible = 0
  quit 1
end

* the 1x trip first, from a slow ramp up and down after the start-up hold (hold.inc)
alter iref dc = $target
let rampup = $hold + 150u
set rampup = $&rampup
let rampturn = $hold + 170u
set rampturn = $&rampturn
let rampend = $hold + 320u
set rampend = $&rampend
alter @vwell[pwl] = [ 0 $vnwstart $hold $vnwstart $rampup $vnwstop $rampturn $vnwstop $rampend $vnwstart ]
alter vwell dc = $vnwstart
* transients at reltol 1e-4: at the default some runs stopped at the reference pin during
* the enable edge, and the dc searches at the slow corner are too slow at 1e-4
option reltol = 1e-4
tran 0.2u $rampend 0 50n
option reltol = 1e-3
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
wrdata settle_sweep.txt leak v(flag_hi) v(flag_nom) v(flag_lo) v(vdd)
let half = v(vdd)[0] / 2
set half = $&half
let ramptd = $hold - 10u
set ramptd = $&ramptd
meas tran nomup find leak when v(flag_nom)=$half td=$ramptd rise=1
meas tran nomdown find leak when v(flag_nom)=$half td=$ramptd fall=1
let nomtrip = sqrt(nomup * nomdown)
let low = nomtrip / sqrt(2)
let high = nomtrip * sqrt(2)
set low = $&low
set high = $&high

* vnw of the step's ends, with the ip disabled
dc vwell 1.8 1.2 -0.002
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
meas dc vnwlow when leak=$low
meas dc vnwhigh when leak=$high
set vnwlow = $&vnwlow
set vnwhigh = $&vnwhigh

* step up at the end of the hold and back 100 us later, 100 ns edges
alter vwell dc = $vnwlow
let upend = $hold + 100n
set upend = $&upend
let down = $hold + 100u
set down = $&down
let downend = $down + 100n
set downend = $&downend
let stepend = $hold + 200u
set stepend = $&stepend
alter @vwell[pwl] = [ 0 $vnwlow $hold $vnwlow $upend $vnwhigh $down $vnwhigh $downend $vnwlow $stepend $vnwlow ]
option reltol = 1e-4
tran 0.1u $stepend 0 50n
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
let copyhi = abs(@n.xdut.xmirror.xmcchi.nsg13_lv_pmos[ids])
let copynom = abs(@n.xdut.xmirror.xmccnom.nsg13_lv_pmos[ids])
let copylo = abs(@n.xdut.xmirror.xmcclo.nsg13_lv_pmos[ids])
wrdata settle_step.txt leak v(flag_hi) v(flag_nom) v(flag_lo) v(vdd) v(xdut.vg) v(xdut.d1) v(xdut.d2) v(xdut.xservo.o) copyhi copynom copylo
.endc
.end
