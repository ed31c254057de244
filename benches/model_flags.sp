verilog-a model for the model testbench: each flag's trip against a swept replica leakage
* the fitted card (lkmon_fit), the point (temperature, well, reference) and the sweep (low, high, step) come from the model testbench

vsup vdd 0 {vdd}
vwell vnw 0 {vnw}
ven en 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}
iref 0 iref 5n
irep 0 rep 5u
nmodel vdd 0 vnw iref en trim2 trim1 trim0 flag_hi flag_nom flag_lo rep lkmon_fit
.save all @nmodel[x]

.control
option temp = $temperature
alter vwell dc = $well
alter iref dc = $reference
dc irep $low $high $step
let half = v(vdd)[0] / 2
set half = $&half
* REP sinks its current through the model's rrep, left at its default of 1 Ohm,
* so v(rep) in volts is the replica leakage in amperes
let leak = v(rep) / 1000
set trips = ""
foreach flag hi nom lo
  meas dc trip find leak when v(flag_$flag)=$half rise=1
  set trips = "$trips $&trip"
end
let magnification = @nmodel[x]
let shown = magnification[0]
echo "model$trips $&shown"
.endc
.end
