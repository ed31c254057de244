magnifier block for the model: monitored current of core and servo against the replica, over temperature and vnw
.include ../build/lkm_core.spice
.include ../build/lkm_servo.spice
* iref and the grid (temperatures, wells) come from the model testbench

* supplies and enable, without series resistance
vsup vdd 0 {vdd}
vwell vnw 0 {vnw}
ven en 0 {vdd}

* the mirror's loads: a floor of iref/20 sunk from the servo's bias input,
* and the sense input, which holds dm at 0.16 to 0.26 v
ifloor ifl 0 {iref/20}
vdm dm 0 0.2

xcore vdd vnw vg vcas d1 d2 dm lkm_core
xservo vdd 0 vnw en vg vcas d1 d2 ifl lkm_servo

* replica: the monitor's units of 2u times 10000, drain at vdr = 5/12 of vdd
erepdrain repdrain 0 vdd 0 {5/12}
xrep repdrain vdd vdd vnw sg13_lv_pmos w=2u l=0.13u ng=1 m=700000 mm_ok=0
.save all @n.xrep.nsg13_lv_pmos[ids]

.control
* ngspice falls back to a 10 us transient where its dc solver fails, which leaves a slow servo
* unsettled: a point whose servo inputs are more than 50 mV apart ends the run without a value
foreach temperature $temperatures
  option temp = $temperature
  foreach well $wells
    alter vwell dc = $well
    op
    let monitored = abs(i(vdm))
    let ratio = monitored / (abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000)
    let apart = 1000 * (v(d2) - v(d1))
    let settled = abs(apart) lt 50
    set settled = $&settled
    if $settled = 0
      echo "servo unsettled at $temperature C, vnw $well V: inputs $&apart mV apart"
      quit 1
    end
    echo "magnifier $temperature $well $&ratio $&apart $&monitored"
  end
end
.endc
.end
