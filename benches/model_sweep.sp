verilog-a model over the whole grid: magnification and each flag's trip leakage, 0 to 100 C in 5 C and VNW 1.2 to 1.8 V in 50 mV
* the fitted card (lkmon_fit), vdd and iref come from benches/sweep.py

vsup vdd 0 {vdd}
vwell vnw 0 1.5
ven en 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}
iref 0 iref {iref}
irep 0 rep 1u
nmodel vdd 0 vnw iref en trim2 trim1 trim0 flag_hi flag_nom flag_lo rep lkmon_fit
.save @nmodel[x] @nmodel[trip_hi] @nmodel[trip_nom] @nmodel[trip_lo]

.control
dc temp 0 100 5 vwell 1.2 1.8 0.05
wrdata sweep.txt @nmodel[x] @nmodel[trip_hi] @nmodel[trip_nom] @nmodel[trip_lo]
.endc
.end
