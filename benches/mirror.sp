copy errors of the mirror, loaded by its comparators, at 5 na and at the corner's top current
.include ../spice/lkm_top.spice
.include fixture.spice
.param iref=5u
vsup vsup 0 {vdd}
vwell wsrc 0 {vnw}
ven ensrc 0 {vdd}

.control
foreach temperature 0 100
  option temp = $temperature

  * vnw for 5 na, or the end nearest to it where the corner stays above or below it
  alter ven dc = 0
  dc vwell 1.8 1.2 -0.002
  let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
  let reached = (leak[0] le 5n) * (vecmax(leak) ge 5n)
  let below = vecmax(leak) lt 5n
  set reached = $&reached
  set below = $&below
  set low = 1.8
  if $reached = 1
    meas dc vnw5n when leak=5n
    set low = $&vnw5n
  end
  if $below = 1
    set low = 1.2
  end
  op
  let supply = v(vsup)
  set supply = $&supply
  alter ven dc = $supply

  foreach well $low 1.2
    alter vwell dc = $well
    alter iref dc = 5n
    op
    let sense = abs(@n.xdut.xmirror.xms.nsg13_hv_nmos[ids])
    let reference = sense / 1.15
    let reference = reference * (reference le 5u) + 5u * (reference gt 5u)
    let reference = reference * (reference ge 5n) + 5n * (reference lt 5n)
    set reference = $&reference
    alter iref dc = $reference
    op
    let sense = abs(@n.xdut.xmirror.xms.nsg13_hv_nmos[ids])
    let error_hi = 100 * (abs(@n.xdut.xmirror.xmchi.nsg13_lv_pmos[ids]) / sense - 1)
    let error_nom = 100 * (abs(@n.xdut.xmirror.xmcnom.nsg13_lv_pmos[ids]) / sense - 1)
    let error_lo = 100 * (abs(@n.xdut.xmirror.xmclo.nsg13_lv_pmos[ids]) / sense - 1)
    let shown = sense * 1e9
    echo "temperature $temperature C, vnw $well V, sense $&shown nA, dm $&v(xdut.dm) V"
    echo "copy_error_pct = $&error_hi"
    echo "copy_error_pct = $&error_nom"
    echo "copy_error_pct = $&error_lo"
  end
end
.endc
.end
