slope of log monitored against log replica leakage over temperature and vnw
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=5u
vsup vsup 0 {vdd}
vwell wsrc 0 {vnw}
ven ensrc 0 {vdd}
* monitored: the channel of the sense input, which carries all that the monitor cascode delivers to the mirror
.save all @n.xdut.xmirror.xms.nsg13_hv_nmos[ids]

.control
* temperature 0 to 100 c at each held vnw
* iref at its top keeps every flag low, because a dc sweep cannot pass the fold of a schmitt stage
alter vwell dc = 1.2
dc temp 0 100 2
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
let monitored = abs(@n.xdut.xmirror.xms.nsg13_hv_nmos[ids])
wrdata slope_12.txt leak monitored
alter vwell dc = 1.5
dc temp 0 100 2
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
let monitored = abs(@n.xdut.xmirror.xms.nsg13_hv_nmos[ids])
wrdata slope_15.txt leak monitored
alter vwell dc = 1.8
dc temp 0 100 2
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
let monitored = abs(@n.xdut.xmirror.xms.nsg13_hv_nmos[ids])
wrdata slope_18.txt leak monitored
.endc
.end
