sense chain block for the model: the mirror and its comparators, flag trips against the sense current
.include ../build/lkm_mirror.spice
.include ../build/lkm_comp.spice
* the points (vectors temps, refs and codes) and the supply come from the model testbench

* supplies, enable and trim, without series resistance
vsup vdd 0 {vdd}
ven en 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

* reference current, sourced into the pin, through the architecture's line of 100 fF
iref 0 iref 5n
rirefpar iref 0 100G
cirefpar iref 0 100f

* sense current into dm, as the monitor cascode delivers it: (0.4 + |sweep|) times the scale,
* so that one dc sweep of vsweep from -1.6 to 1.6 runs down from 2 to 0.4 times the scale and back up
vsweep sweep 0 0
vscale scale 0 5n
bsense vdd dm i = v(scale) * (0.4 + abs(v(sweep)))
* drain junction of the monitor cascode, which the core puts on dm (channel shorted)
xjunction dm dm dm vdd sg13_lv_pmos w=2u l=0.13u ng=1
* the servo's floor input, a pmos diode as in the servo
xfloor ifl ifl vdd vdd sg13_lv_pmos w=4u l=1u ng=1

xmirror vdd 0 en iref trim2 trim1 trim0 dm ifl nhi nnom nlo bhi bnom blo lkm_mirror
xcomphi vdd 0 en nhi flag_hi bhi lkm_comp
xcompnom vdd 0 en nnom flag_nom bnom lkm_comp
xcomplo vdd 0 en nlo flag_lo blo lkm_comp
cloadhi flag_hi 0 10f
cloadnom flag_nom 0 10f
cloadlo flag_lo 0 10f

.control
* each flag's falling and rising trip in sense current, in 0.4% steps of the scale, at each point
let index = 0
while index < length(temps)
  let temperature = temps[index]
  let reference = refs[index]
  option temp = $&temperature
  alter iref dc = $&reference
  alter vscale dc = $&reference
  let code = codes[index]
  let bit2 = floor(code / 4)
  let bit1 = floor((code - 4 * bit2) / 2)
  let bit0 = code - 4 * bit2 - 2 * bit1
  alter vtrim2 dc = $&bit2 * $supply
  alter vtrim1 dc = $&bit1 * $supply
  alter vtrim0 dc = $&bit0 * $supply
  dc vsweep -1.6 1.6 0.004
  let half = v(vdd)[0] / 2
  set half = $&half
  let sense = v(scale) * (0.4 + abs(v(sweep)))
  set trips = ""
  foreach flag hi nom lo
    meas dc down find sense when v(flag_$flag)=$half fall=1
    meas dc up find sense when v(flag_$flag)=$half rise=1
    set trips = "$trips $&down $&up"
  end
  echo "chain $&temperature $&reference $&code$trips"
  let index = index + 1
end
.endc
.end
