.control
* placement of a target: sets the temperature, $target, $vnwstart, $vnwstop and $feasible
* in: $target (0 for the middle of the reach), $lowfactor and $highfactor, the ramp's ends as shares of it
* the replica alone sets the leakage, so the ip is disabled during these sweeps and stays so
alter ven dc = 0
op
if $?here
  echo "corner temperature $here C"
else
  let here = floor(v(tcorner) + 0.5)
  set here = $&here
end

* reachable leakage, vnw 1.8 v then 1.2 v, 0 to 100 c
dc temp 0 100 1 vwell 1.8 1.2 -0.6
let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
let least = leak[0,100]
let most = leak[101,201]

* the middle of the reach at the corner's temperature, within the iref range
let middle = sqrt(least[$here] * most[$here])
let middle = middle * (middle ge 5n) + 5n * (middle lt 5n)
let middle = middle * (middle le 5u) + 5u * (middle gt 5u)
let asked = $target
let target = asked + middle * (asked eq 0)

* the lowest target the corner reaches, where the asked one lies below it
let lowest = vecmin(least) * 1.01 / $lowfactor
let target = target * (target ge lowest) + lowest * (target lt lowest)
set target = $&target
let shown = $target * 1e9
echo "target_na = $&shown"

* nearest temperature at which vnw spans both ends
let coldest = mean(most lt $highfactor * $target) * 101
let hottest = mean(least le $lowfactor * $target) * 101 - 1
let chosen = $here * ($here ge coldest) + coldest * ($here lt coldest)
let chosen = chosen * (chosen le hottest) + hottest * (chosen gt hottest)
let feasible = coldest le hottest
set chosen = $&chosen
set feasible = $&feasible
if $feasible = 1
  echo "temperature_c = $chosen"
  option temp = $chosen

  * ramp ends from a vnw sweep at that temperature
  dc vwell 1.8 1.2 -0.002
  let leak = abs(@n.xrep.nsg13_lv_pmos[ids]) / 1000
  let start = $lowfactor * $target
  let stop = $highfactor * $target
  set start = $&start
  set stop = $&stop
  meas dc vnwstart when leak=$start
  meas dc vnwstop when leak=$stop
  set vnwstart = $&vnwstart
  set vnwstop = $&vnwstop
else
  echo "no temperature from 0 to 100 C spans the ramp around the target"
end
.endc
