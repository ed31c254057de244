comparator flips: one comparator alone, its input current swept in triangles through the window, counted stops
* a design testbench outside the sign-off. The copy source swings 0.85 to 1.15 of the window in
* triangles of period per for 4 ms, so each run flips the comparator a few hundred times. The bias
* sink is one IREF (4/3 of the 0.75x window), as the mirror's copy makes it. A run whose transient
* stops with a too-small time step gives no value, and the runs over a grid of per and iw count them.
.param per=23u iw=6.9n
vsup vdd 0 {vdd}
ven en 0 {vdd}
ib bias 0 {iw*4/3}
* the bias diode's wiring and the copy's drain
cb bias 0 30f
iwin in 0 {iw}
icopy vdd in pulse({0.85*iw} {1.15*iw} 0 {per/2} {per/2} 1n {per})
xc vdd 0 en in flag bias lkm_comp
cl flag 0 10f

.control
let pulse = @icopy[pulse]
let perv = pulse[6]
option reltol = 1e-4
tran 0.2u 4m 0 50n
let tend = time[length(time) - 1]
let flips = floor(2 * tend / perv)
echo "flips = $&flips"
.endc
.end
