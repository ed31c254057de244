start-up from enable at the least leaky point, 0 c and vnw 1.8 v
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=5n
vsup vsup 0 {vdd}
vwell wsrc 0 1.8
ven ensrc 0 dc {vdd} pwl(0 0 10u 0 11u {vdd})
.save all @n.xdut.xmirror.xms.nsg13_hv_nmos[ids]

.control
option temp = 0
tran 1u 4m
let servo = abs(@n.xdut.xmirror.xms.nsg13_hv_nmos[ids])
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
wrdata coldstart.txt servo leak v(xdut.vg)
.endc
.end
