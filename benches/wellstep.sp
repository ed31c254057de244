monitored current after a 2x well step around 5 na, core and servo with their loads
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=5u
vsup vsup 0 {vdd}
vwell wsrc 0 pwl(0 {vnw} 1u {vnw})
* enabled from 2 to 3 us, so that every transient starts from the disabled state
* a 100 ns edge let ngspice stop at the reference pin in some runs
ven ensrc 0 dc 0 pwl(0 0 2u 0 3u {vdd})
.save all @n.xdut.xmirror.xms.nsg13_hv_nmos[ids]

* 3.54 na and 7.07 na, the settle step's ends
.control
set target = 5n
set lowfactor = 0.7071
set highfactor = 1.4142
.endc
.include target.inc

.control
if $feasible = 0
  quit 1
end

* up at 400 us, down at 600 us, 100 ns edges
alter iref dc = $target
alter vwell dc = $vnwstart
alter @vwell[pwl] = [ 0 $vnwstart 400u $vnwstart 400.1u $vnwstop 600u $vnwstop 600.1u $vnwstart 800u $vnwstart ]
* transients at reltol 1e-4: at the default some runs stopped at the reference pin during
* the enable edge, and the dc searches at the slow corner are too slow at 1e-4
option reltol = 1e-4
tran 0.1u 800u 0 50n
let monitored = abs(@n.xdut.xmirror.xms.nsg13_hv_nmos[ids])
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
wrdata wellstep.txt monitored leak v(xdut.vg)
.endc
.end
