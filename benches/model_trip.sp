1x trip of the whole circuit for the model: a slow leakage ramp through the 1x trip, up and back down
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=5u
* the trim code, 0 to 7, is the parameter code, from the model testbench or from --at
vcode code 0 {code}
vsup vsup 0 {vdd}
vwell wsrc 0 dc {vnw} pwl(0 {vnw} 1 {vnw})
* enabled from 2 to 3 us, so that every transient starts from the disabled state
ven ensrc 0 dc 0 pwl(0 0 2u 0 3u {vdd})

* target in the middle of the reach, ramp from 0.8 to 1.25 times it
.control
set target = 0
set lowfactor = 0.8
set highfactor = 1.25
.endc
.include target.inc
.include hold.inc

.control
if $feasible = 0
  quit 1
end

* trim pins: trim2 is held from ground, trim1 and trim0 from vdd
let codes = v(code)
let code = codes[0]
let bit2 = floor(code / 4)
let bit1 = floor((code - 4 * bit2) / 2)
let bit0 = code - 4 * bit2 - 2 * bit1
let supplies = v(vsup)
let level2 = bit2 * supplies[0]
let level1 = (bit1 - 1) * supplies[0]
let level0 = (bit0 - 1) * supplies[0]
alter vtrim2 dc = $&level2
alter vtrim1 dc = $&level1
alter vtrim0 dc = $&level0

* the start-up hold (hold.inc) for the servo to start, then up in 300 us and back: at the slow corner ramps of 100 us
* gave rising and falling trips -5% apart and a mean 1.9% higher than ramps of 300 us (+4.5% apart)
* the reference is set so that the trim code's design 1x trip, (9 + code) / 12 of it, is the target
let reference = $target * 12 / (9 + code)
let shown = reference * 1e9
echo "iref_na = $&shown"
alter iref dc = $&reference
alter vwell dc = $vnwstart
let rampup = $hold + 300u
set rampup = $&rampup
let rampturn = $hold + 310u
set rampturn = $&rampturn
let rampend = $hold + 610u
set rampend = $&rampend
alter @vwell[pwl] = [ 0 $vnwstart $hold $vnwstart $rampup $vnwstop $rampturn $vnwstop $rampend $vnwstart ]
option reltol = 1e-4
tran 0.2u $rampend 0 50n
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
wrdata model_trip.txt leak v(flag_nom) v(vdd) v(vnw)
.endc
.end
