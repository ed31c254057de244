magnification of the monitor against the replica
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=5n
vsup vsup 0 {vdd}
vwell wsrc 0 {vnw}
ven ensrc 0 {vdd}
* monitored: the channel of the sense input, which carries all that the monitor cascode delivers to the mirror
.save all @n.xdut.xmirror.xms.nsg13_hv_nmos[ids]

.control
* both ends of the iref range
* ngspice falls back to a 10 us transient where its dc solver fails, which leaves a slow servo
* unsettled: a point whose servo inputs are more than 50 mV apart, against a few millivolts of offset, ends the run without a value
foreach reference 5n 5u
  alter iref dc = $reference
  op
  let monitored = abs(@n.xdut.xmirror.xms.nsg13_hv_nmos[ids])
  let replica = abs(@n.xrep.nsg13_lv_pmos[ids])
  let ratio = monitored / (replica / 1000)
  let apart = 1000 * (v(xdut.d2) - v(xdut.d1))
  echo "servo_inputs_mv = $&apart"
  let settled = abs(apart) lt 50
  set settled = $&settled
  if $settled = 1
    echo "ratio = $&ratio"
  else
    echo "the servo is not settled, so the ratio $&ratio is no figure"
    quit 1
  end
  let ratio_terminal = monitored / (i(vrep) / 1000)
  echo "ratio_terminal = $&ratio_terminal"
  let shown = $reference * 1e9
  echo "iref_na = $&shown"
  echo "vd1 = $&v(xdut.xcore.vd1)"
  echo "vd2 = $&v(xdut.xcore.vd2)"
  echo "vdm = $&v(xdut.xcore.vdm)"
end

* replica drain at 0 v, reported only
alter iref dc = 5n
alter @erepdrain[gain] = 0
op
let monitored = abs(@n.xdut.xmirror.xms.nsg13_hv_nmos[ids])
let replica = abs(@n.xrep.nsg13_lv_pmos[ids])
let ratio_drain_zero = monitored / (replica / 1000)
let apart = 1000 * (v(xdut.d2) - v(xdut.d1))
echo "servo_inputs_mv = $&apart"
echo "ratio_drain_zero = $&ratio_drain_zero"
.endc
.end
