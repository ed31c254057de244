trip points of the three flags over a slow leakage ramp, up and back down
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=5u
vsup vsup 0 {vdd}
vwell wsrc 0 dc {vnw} pwl(0 {vnw} 1 {vnw})
* enabled from 2 to 3 us, so that every transient starts from the disabled state
* a 100 ns edge let ngspice stop at the reference pin in some runs
ven ensrc 0 dc 0 pwl(0 0 2u 0 3u {vdd})

* target in the middle of the reach, ramp from half the 0.75x trip to 1.7 times the 1.3x trip
.control
set target = 0
set lowfactor = 0.375
set highfactor = 2.21
.endc
.include target.inc
.include hold.inc

.control
if $feasible = 0
  quit 1
end

* the start-up hold (hold.inc) for the servo to start, then up in 150 us and back, slow against the flag delay
alter iref dc = $target
alter vwell dc = $vnwstart
let rampup = $hold + 150u
set rampup = $&rampup
let rampturn = $hold + 160u
set rampturn = $&rampturn
let rampend = $hold + 310u
set rampend = $&rampend
alter @vwell[pwl] = [ 0 $vnwstart $hold $vnwstart $rampup $vnwstop $rampturn $vnwstop $rampend $vnwstart ]
* transients at reltol 1e-4: at the default some runs stopped at the reference pin during
* the enable edge, and the dc searches at the slow corner are too slow at 1e-4
option reltol = 1e-4
tran 0.2u $rampend 0 50n
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
let target = leak * 0 + $target
wrdata trip.txt leak target v(flag_hi) v(flag_nom) v(flag_lo) v(vdd)
.endc
.end
