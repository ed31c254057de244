window currents of the mirror against iref, 5 na to 5 ua, with the ip disabled and enabled
.param iref=5n
vsup vsup 0 {vdd}
vidd vsup vdd 0
ven en 0 0
vtrim2 trim2 0 0
vtrim1 trim1 vdd 0
vtrim0 trim0 vdd 0
iref 0 iref {iref}
rirefpar iref 0 100G
cirefpar iref 0 100f

* sense current equal to iref, and the servo's floor input
isense vdd dm {iref}
xjunction dm dm dm vdd sg13_lv_pmos w=2u l=0.13u ng=1
xfloor ifl ifl vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* comparator nodes held near their threshold, so that the windows are read at their working drain
vhi nhi 0 0.55
vnom nnom 0 0.55
vlo nlo 0 0.55

xmirror vdd 0 en iref trim2 trim1 trim0 dm ifl nhi nnom nlo bhi bnom blo lkm_mirror
xcomphi vdd 0 en nhi flag_hi bhi lkm_comp
xcompnom vdd 0 en nnom flag_nom bnom lkm_comp
xcomplo vdd 0 en nlo flag_lo blo lkm_comp

.control
set worst = 0
foreach temperature 0 27 100
  option temp = $temperature
  foreach current 5n 15n 50n 150n 500n 1.5u 5u
    alter iref dc = $current
    alter isense dc = $current
    alter ven dc = 0
    op
    let pin = v(iref)
    set pin_off = $&pin
    alter ven dc = $&v(vdd)
    op
    let hi = 100 * (abs(@n.xmirror.xmwchi.nsg13_lv_nmos[ids]) / (1.3 * $current) - 1)
    let nom = 100 * (abs(@n.xmirror.xmwcnom.nsg13_lv_nmos[ids]) / $current - 1)
    let lo = 100 * (abs(@n.xmirror.xmwclo.nsg13_lv_nmos[ids]) / (0.75 * $current) - 1)
    let pin = v(iref)
    echo "$temperature C, $current A: pin $&pin V (off $pin_off V), windows $&hi $&nom $&lo %"
    let most = $worst
    let most = most * (most ge abs(hi)) + abs(hi) * (abs(hi) gt most)
    let most = most * (most ge abs(nom)) + abs(nom) * (abs(nom) gt most)
    let most = most * (most ge abs(lo)) + abs(lo) * (abs(lo) gt most)
    set worst = $&most
    if $current = 5n
      if $temperature = 27
        echo "window_hi_error_pct = $&hi"
        echo "window_nom_error_pct = $&nom"
        echo "window_lo_error_pct = $&lo"
      end
    end
  end
end
echo "window_worst_error_pct = $worst"
.endc
.end
