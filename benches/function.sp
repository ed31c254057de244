function of the whole circuit over a slow leakage ramp
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=5u
vsup vsup 0 {vdd}
vwell wsrc 0 pwl(0 {vnw} 1u {vnw})
* enabled from 2 to 3 us, so that every transient starts from the disabled state
* a 100 ns edge let ngspice stop at the reference pin in some runs
ven ensrc 0 dc 0 pwl(0 0 2u 0 3u {vdd})

* target in the middle of the corner's own reach
.control
set target = 0
set lowfactor = 0.4
set highfactor = 1.85
.endc
.include target.inc
.include hold.inc

.control
if $feasible = 0
  quit 1
end

* start-up and hold, ramp up, hold, ramp down
alter iref dc = $target
alter vwell dc = $vnwstart
let rampup = $hold + 300u
set rampup = $&rampup
let rampturn = $hold + 320u
set rampturn = $&rampturn
let rampend = $hold + 620u
set rampend = $&rampend
alter @vwell[pwl] = [ 0 $vnwstart $hold $vnwstart $rampup $vnwstop $rampturn $vnwstop $rampend $vnwstart ]
* transients at reltol 1e-4: at the default some runs stopped at the reference pin during
* the enable edge, and the dc searches at the slow corner are too slow at 1e-4
option reltol = 1e-4
tran 0.2u $rampend 0 50n
option reltol = 1e-3
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
let target = leak * 0 + $target
wrdata function.txt leak target v(flag_hi) v(flag_nom) v(flag_lo) v(vdd)

* the top of the iref range, where the corner reaches 1.85 times it
set target = 5u
.endc
.include target.inc

.control
if $feasible = 1
  alter iref dc = $target
  alter vwell dc = $vnwstart
  alter @vwell[pwl] = [ 0 $vnwstart $hold $vnwstart $rampup $vnwstop $rampturn $vnwstop $rampend $vnwstart ]
  option reltol = 1e-4
  tran 0.2u $rampend 0 50n
  let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
  let target = leak * 0 + $target
  wrdata function_top.txt leak target v(flag_hi) v(flag_nom) v(flag_lo) v(vdd)
else
  echo "the corner does not reach 1.85 times a 5 uA target"
end
.endc
.end
