monitored current after a 2x well step around 5 na, core and servo with their loads
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=5u
vsup vsup 0 {vdd}
vwell wsrc 0 pwl(0 {vnw} 1u {vnw})
* enabled from 2 to 3 us, so that every transient starts from the disabled state
* a 100 ns edge let ngspice stop at the reference pin in some runs
ven ensrc 0 dc 0 pwl(0 0 2u 0 3u {vdd})
.save all @n.xdut.xmirror.xms.nsg13_hv_nmos[ids] @n.xdut.xmirror.xmcchi.nsg13_lv_pmos[ids] @n.xdut.xmirror.xmccnom.nsg13_lv_pmos[ids] @n.xdut.xmirror.xmcclo.nsg13_lv_pmos[ids]

* 3.54 na and 7.07 na, the settle step's ends
.control
set target = 5n
set lowfactor = 0.7071
set highfactor = 1.4142
.endc
.include target.inc
.include hold.inc

.control
if $feasible = 0
  quit 1
end

* up at the end of the hold, down 200 us later, 100 ns edges
alter iref dc = $target
alter vwell dc = $vnwstart
let upend = $hold + 100n
set upend = $&upend
let down = $hold + 200u
set down = $&down
let downend = $down + 100n
set downend = $&downend
let stepend = $hold + 400u
set stepend = $&stepend
alter @vwell[pwl] = [ 0 $vnwstart $hold $vnwstart $upend $vnwstop $down $vnwstop $downend $vnwstart $stepend $vnwstart ]
* transients at reltol 1e-4: at the default some runs stopped at the reference pin during
* the enable edge, and the dc searches at the slow corner are too slow at 1e-4
option reltol = 1e-4
tran 0.1u $stepend 0 50n
let monitored = abs(@n.xdut.xmirror.xms.nsg13_hv_nmos[ids])
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
let copyhi = abs(@n.xdut.xmirror.xmcchi.nsg13_lv_pmos[ids])
let copynom = abs(@n.xdut.xmirror.xmccnom.nsg13_lv_pmos[ids])
let copylo = abs(@n.xdut.xmirror.xmcclo.nsg13_lv_pmos[ids])
wrdata wellstep.txt monitored leak v(xdut.vg) v(vdd) v(xdut.d1) v(xdut.d2) v(xdut.xservo.o) copyhi copynom copylo
.endc
.end
