start-up from enable with the leakage at 0.55x and 1.8x of a 5 na target
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=5u
vsup vsup 0 {vdd}
vwell wsrc 0 {vnw}
ven ensrc 0 dc {vdd} pwl(0 0 10u 0 11u {vdd})

* the servo is settled when the monitored current it sets is
.save all @n.xdut.xmirror.xms.nsg13_hv_nmos[ids]

* leakage at 0.55x and 1.8x of a 5 na target
.control
set target = 5n
set lowfactor = 0.55
set highfactor = 1.8
.endc
.include target.inc

.control
if $feasible = 0
  quit 1
end

* enable at 10 us, each leakage in turn
alter iref dc = $target
alter vwell dc = $vnwstart
* transients at reltol 1e-4: at the default some runs stopped at the reference pin during
* the enable edge, and the dc searches at the slow corner are too slow at 1e-4
option reltol = 1e-4
tran 0.2u 700u 0 50n
let servo = abs(@n.xdut.xmirror.xms.nsg13_hv_nmos[ids])
wrdata startup_low.txt servo v(flag_hi) v(flag_nom) v(flag_lo) v(vdd)
alter vwell dc = $vnwstop
tran 0.2u 700u 0 50n
let servo = abs(@n.xdut.xmirror.xms.nsg13_hv_nmos[ids])
wrdata startup_high.txt servo v(flag_hi) v(flag_nom) v(flag_lo) v(vdd)
.endc
.end
