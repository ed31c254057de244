Design review
=============

The architecture was reviewed before design work by working concrete cases through it (headroom, range, stability and start-up at the worst corner, budgets and CPU time). A second review of the architecture added cases C1 to C3. A review of the first cut and its sign-off run added findings F1 to F7, a review of the revised architecture added R11 to R16, and a review of the second cut added S1 to S5 for the servo and S6 and S7 for the reference input. The table keeps each failing case, its severity, the fix and the testbench or run that covers it. Status is as of the sign-off run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 17 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The replica and the IP shared one 1 kOhm supply feed, so the replica's current pulled the IP's supply down and the monitor's magnification fell to about 0.71 at fast, 100 C, VNW 1.2 V.
     - serious
     - The replica's source and gate follow the IP's VDD pin and its well the VNW pin through bench VCVS copies. VDD is fed directly (a 10 Ohm feed made ngspice fail at the enable edge) and the supply current is read from a zero-volt source in series with it.
     - every testbench (``benches/fixture.spice``), magnification row at the fast corner
     - built; at the fast corner the magnification is 0.99 to 1.02 (see the README for the run)
   * - R2
     - A settle step that only just crossed the outer trips could miss them, the down step took about 20 us, and a 1 GOhm across the IREF source bled the window.
     - serious
     - The settle testbench measures the 1x trip first and steps 2x centred on it. It reports the latest final transition and gives no value unless every flag changes after both edges. The comparator node is clamped. IREF is fed through 100 GOhm and 20 pF. Each flag's overdrive is printed.
     - settle row
     - built; every flag changes after both edges, and the row is open (see R14)
   * - R3
     - Start-up with the leakage exactly at the 1x trip leaves FLAG_NOM's final state to the systematic error.
     - serious
     - Start-up and ramp run with the leakage at 0.55x and 1.8x of a 5 nA target. Valid means every flag at its expected rail and the servo within 1% of its final current.
     - startup row, ramp stretch row
     - built; start-up is at the edge of its row at the typical corner and open elsewhere
   * - R4
     - The servo's unity gain follows leakage while its second pole followed IREF, so the loop was either slow at 5 nA or unstable at the leakiest point.
     - serious
     - The servo's second stage is biased from a copy of the M2 current with a small floor from IREF.
     - stability row at 0 and 100 C and VNW 1.2 and 1.8 V at every corner, at IREF 5 nA and 5 uA
     - built; the margin is 46 degrees at the fast corner, 100 C and VNW 1.2 V, and some points have no operating point
   * - R5
     - The kit draws a channel-length error for every instance, divided neither by m nor by area, so a replica with m = 10000 differs from a monitor of one instance.
     - serious
     - The replica has ``mm_ok=0``. M1, M2 and the monitor are built from repeated instances.
     - trip and ratio rows, replica testbench run at two seeds
     - built; the replica current is the same in every sample of the trip run (see the README)
   * - R6
     - Budgets that fill the limit with 3 sigma leave nothing for the scatter of a 30-sample sigma.
     - serious
     - Budgets keep the systematic error plus 3 x 1.21 sigma inside each limit.
     - trip and ratio rows, mean and sigma of each trip figure printed by CI
     - built; the sign-off prints the mean and sigma of each trip figure
   * - R7
     - The supply budget missed the Schmitt stage and the point where a comparator node rests at its threshold.
     - serious
     - Long or starved inverter and Schmitt devices. Supply current is averaged over 10 us at VNW 1.2, 1.5 and 1.8 V and with the 1x node at its threshold, and the worst point is judged.
     - supply row
     - built; met at the typical corner
   * - R8
     - A monitor sized for a 150 nA trip at typical left no 5 nA point at the fast corner.
     - serious
     - The monitor is sized so that the fast corner at 0 C and VNW 1.8 V monitors at most 3 nA. The slope testbench prints the span that each corner reaches.
     - slope row, README span table
     - built; the spans are tabulated in the README
   * - R9
     - A cascode gate held at a fixed IREF-derived voltage moved the monitor drain by about 220 mV over the current range.
     - minor
     - The cascodes are PMOS in the VNW well at their devices' current density, with their gate at a low voltage made from VDD.
     - magnification testbench prints vd of each VNW device
     - built; vd is printed for every point
   * - R10
     - The drain-potential share of the magnification budget assumed under 40 mV/V of barrier lowering at L = 0.13 um.
     - minor
     - The barrier lowering is measured and recorded, and a magnification run with the replica drain at 0 V reports the sensitivity.
     - device testbench, README, datasheet
     - built; the drain-at-0-V figures (0.496 to 0.678) are in the README and the datasheet
   * - C1
     - A cascode gate voltage made from IREF, which spans 1000:1, moves vd by about 240 mV, and the magnification testbench named no IREF.
     - serious
     - The cascode gate voltage is made from VDD, independent of IREF. The magnification testbench runs at IREF 5 nA and 5 uA and judges both.
     - magnification and stability rows
     - fixed; magnification is judged at IREF 5 nA and 5 uA
   * - C2
     - After a falling step through a 5 nA target FLAG_LO's overdrive is only 0.21 nA, and a flag that has not moved when the record ends was overlooked.
     - serious
     - The settle testbench requires every flag to change after both edges and to rest at a rail at the end of each segment.
     - settle row
     - built; the settle row has a value at every corner and is open (see R14)
   * - C3
     - The slope row could pass without 5 uA being reached, and one fit over three decades hides compression near the top.
     - serious
     - The slope testbench judges the worst local slope over any third of a decade as well as the whole fit, and prints the top of the span, which a row of the project's own holds to 5 uA.
     - slope row, slope_span row
     - met: 9878 nA at fast
   * - F1
     - Low-voltage NMOS at zero gate voltage leak more than the currents they mirror (8 um by 10 um: 149 pA at slow, 0 C, 38 nA at fast, 100 C), so the servo sink failed at the slow corner's pA pair current and the copies followed their drain voltages.
     - serious
     - Every NMOS that sets or copies a pair, monitored or reference current by its gate is an sg13_hv_nmos. The sense input's gate is lifted above dm by a PMOS follower, so dm stays at 0.16 to 0.26 V within the monitor cascode's headroom at VDD 1.08 V.
     - mirror testbench (``make blocks``), magnification row at the slow corner
     - fixed in the block runs: worst zero-bias leakage 0.41% (servo) and 0.99% (sense input, fast, 100 C, at 5 nA) of the smallest current; copies within 0.2% at 5 nA at 0 and 27 C; the whole-circuit figures are in the README
   * - F2
     - Comparator stages starved to picoamperes decided 20 to 50 us late on a 250 us ramp (21 to 61% apparent hysteresis), and FLAG_HI stayed low 100 us after a 9% overdrive.
     - serious
     - The comparator makes its stage bias from a current of IREF that the mirror sinks from its bias diode, so each stage runs at about one window. A class B clamp holds the node within about 20 mV of its threshold.
     - trip testbench prints each flag's hysteresis, settle row at every corner, sense-chain testbench
     - fixed: apparent hysteresis on the trip ramp 13.8 to 16.2% on average over 29 mismatch samples (it was 31 to 45% with the testbench's supply resistor), and every flag changes within 10 us of a settle step; figures in the README
   * - F3
     - A magnification of 2.2e6 was read from a 100 us transient fallback before a pA servo had settled.
     - serious
     - The sign-off no longer sets a transient fallback. The magnification testbench ends the run without a value where the servo's inputs are more than 50 mV apart. Start-up at 0 C and VNW 1.8 V runs outside the sign-off.
     - magnification row, ``coldstart`` testbench (``make blocks``)
     - fixed; the magnification testbench now ends a run where the servo's inputs are more than 50 mV apart, and every point has a value (0.99 to 1.29, extracted core); start-up at the least leaky point takes 1.66 ms at typical, 284 ms at slow and 72 us at fast (core and servo block runs)
   * - F4
     - No corner reached 5 uA monitored.
     - serious
     - The monitor is 70 units of 2 um, which monitors 9.78 uA at fast, 100 C, VNW 1.2 V. The 5 nA testbenches print the target that they reach.
     - slope_span row, function at a 5 uA target
     - fixed: 9878 nA at fast, and no wrong flag state at a 5 uA target at fast
   * - F5
     - The 5.4 pF Miller capacitor took 3600 um2 and start-up at typical 495 us.
     - minor
     - The servo amplifier is biased from a leakage leg of 50 units like M2 plus the IREF floor, and compensated by 0.34 pF.
     - stability and start-up rows
     - fixed: phase margin at least 47.2 deg with the extracted core, start-up 319 us at worst; the servo's gate and plate area fell from 5058 to 650 um2, and the datasheet gives every block's area (make area)
   * - F6
     - CI took 34 minutes with every transient held to 20 ns.
     - minor
     - Transients from the disabled state, 50 ns step limit only where a comparator latch flips, shorter ramps.
     - CI time in the README
     - see the README
   * - F7
     - ``make function`` stopped for want of matplotlib on a new machine.
     - minor
     - ``make function`` depends on ``make deps``, which installs numpy, pytest and matplotlib.
     - the README's main-job command
     - fixed
   * - R11
     - With the fast corner topping at 5.5 uA, FLAG_HI never asserts at IREF above 4.2 uA.
     - serious
     - The monitor reaches 9.78 uA at fast, 100 C, VNW 1.2 V, and the sense input and copies carry 10 uA within 1.6%.
     - slope_span row, function at a 5 uA target, mirror testbench
     - fixed: no wrong flag state at a 5 uA target at fast
   * - R12
     - The magnification budget allowed 16% of systematic trip error at typical.
     - serious
     - vd within 15 mV of vdr and magnification within 0.94 to 1.06 at typical, 27 C.
     - magnification row at typical
     - fixed: magnification 0.99 to 1.05 at typical, 0.99 to 1.00 at 27 C (extracted core)
   * - R13
     - Three sense nodes and a growing overdrive made FLAG_LO fall at 17.7 to 19.8 us before any servo response.
     - serious
     - The sense path's time constants sum to 1.66 us at 5 nA (four-unit PMOS diode, follower-lifted sense input), and the comparator node's clamp keeps its charge near 0.5 fC.
     - ``chain`` testbench (mirror and comparators, 7.07 to 3.54 nA at IREF 5 nA), settle row
     - fixed for the mirror and comparators: FLAG_LO falls 7.3 us after the step at typical (``chain`` testbench, schematic); the servo's own well-step response is open (R14)
   * - R14
     - A 2x well step moves charge into vd1 and vd2 and holds the monitored current off by more than 3% for 13 us or longer.
     - serious
     - The well-facing capacitance of vd1 and vd2 is balanced by tunnelling dummies (84.30 and 84.14 fF at VNW 1.5 V).
     - ``wellstep`` testbench, settle row
     - open: within 3% after 66 us (up) and 86 us (down) at typical with the extracted core; the flags change within 10 us, but the servo moves vg about 30 us after the step and a flag changes back, so the settle row reads 86 us at typical and 94 us at slow; attempts in doc/failures.rst under "Well step settling"
   * - R15
     - The widened monitor cannot reach a 150 nA target at typical, 27 C.
     - minor
     - The supply row holds VNW at 1.2, 1.5 and 1.8 V; a comparator resting at its threshold is shown separately as ``idd_rest_ua`` at a reachable target.
     - supply row
     - met: 1.74 to 2.23 uA; 0.23 uA with the 1x comparator at its threshold
   * - R16
     - A fixed cascode gate moved vd by about 94 mV between the corners.
     - minor
     - vdr is 5/12 of VDD, made by a divider and buffered into the source of a replica cascode that carries the pair current. The bench replica's drain is 5/12 of the IP's VDD pin.
     - magnification testbench prints vd of each VNW device
     - fixed in the block runs: vd within -45 to +20 mV of vdr at every corner
   * - S1
     - The Miller capacitor runs from o to d2, and d2 follows the pair mirror's diode node d1, which moves about 23 mV for a 2x step of the pair current after first dipping; its charge comes back as an M1-M2 error. The follower's level shift also grew 17.7 mV through a step, because its bias followed the leakage leg. Monitored current 1.33x and 0.70x after a 2x well step, 66 and 86 us to 3%.
     - serious
     - Planned: d1 held at a fixed voltage by a regulated pair mirror, internal biases from the reference near the target. Tried: the follower's reference part (5 x IREF against 2.3 pair currents from the leakage leg) cut the level-shift change to about 3 mV and the row from 86 to 61.8 us at typical, but cost start-up 58 us and was not kept. Three forms of the regulated mirror were built in design runs and failed (an integrating amplifier with an output capacitor oscillated, a diode-loaded one ran out of range, and one compensated from its output to d1 oscillated at 3.54 nA or, with a larger capacitor, swung the monitored current by about 90%); see "Well step settling" in the failure log.
     - ``wellstep`` block run and settle testbench, which print d1, d2, o - d2 and o and each flag's charge; decomposition with ideal holds in the failure log
     - open: the follower's bias still follows the leakage leg, and d1 and d2 travel about 45 to 75 mV through a step (settle testbench)
   * - S2
     - A servo that is within 5% 10 us after the step still fails the row: FLAG_LO has 5.7% of overdrive after the down edge and FLAG_HI 8.8% after the up edge, and the 1.1 mV final change of vg (3.2%) tracked by a 16 us loop withholds about 1.3 fC.
     - serious
     - Budget per flag and edge: the servo's error against the overdrive at most 0.3 fC, loop time constant at most 2.6 us at the settle point, integrator travel at most the final change of vg plus 0.3 mV.
     - settle testbench and ``wellstep`` block run print each flag's charge (``lkmon.servo_charge``) and the travel of o against the change of vg
     - open: the charge is tens of femtocoulombs; with the present amplifier, the follower's reference part and an ideal pair mirror, a Miller capacitor of 96 fF left the down edge outside 3% after 200 us and one of 54 fF swung the monitored current by -88 to +218% (``wellstep`` design runs), so the amplifier limits the loop before the mirror does
   * - S3
     - The gate-to-well kick of vg (-29 mV) reaches M1 but not M2, about 2 fC of false M1 charge; a follower at a fixed ratio of IREF strong enough to hold vg alone would cost about 28 x IREF.
     - serious
     - M1 may get its own follower from o; the follower's reference current is capped near 0.15 uA at the supply row's target.
     - ``wellstep`` design runs with an ideal and a transistor follower of M1; supply row
     - open: with the other paths ideal, an ideal kick-free M1 follower cut the charge from 11.0 and 3.9 to 1.5 and 1.7 fC (schematic core), but a transistor follower of M1 beside the servo with the follower's reference part changed nothing (28.4 against 29.4 fC, extracted core), so the core was not split
   * - S4
     - At 0.75 nA a simply matched pair mirror is too slow: about 140 um2 a device for the 2.5% share gives a 25 us pole at d1, and the present 2 x 37.5 um2 gives 4.8% and about a 7 us pole.
     - serious
     - Regulated pair mirror with ND1 and ND2 of about 40 um by 3.5 um, the common gate driven by an amplifier from a reference-set current, its own phase margin at the least and most leaky points.
     - 30-seed M1-to-M2 run and the regulating loop's margin in the stability testbench, once the mirror exists
     - open: not built into the servo; the three forms tried are in the failure log, and the estimate there is about 40 pair currents to drive the common gate at a 55 fF Miller capacitor
   * - S5
     - A symmetric comparison on diode loads turns the amplifier's offset into servo error (about 12%), eats the slow-corner magnification margin and has no phase margin at about 3 pA.
     - serious
     - Ruled out.
     - none; recorded so that it is not tried
     - not tried
   * - S6
     - Trip sample 14 stopped with a too-small time step at the reference node 486 us into its ramp, as FLAG_LO switched, so the trip and ratio rows had no value. The node carried about sixteen thick-oxide stacks of L = 9 um, a thin-oxide diode, the gate line of the window cascodes through a pass gate, and the comparators' bias copies with their drains on the bias diodes behind an enable switch.
     - serious
     - The stop is the comparator's: alone, with ideal currents, it stopped in 22 of 64 runs of a few hundred flips, because one Newton iteration at the flip of its latch gave nan and every retry started from it; ngspice names the first free node, which is iref in the whole circuit. The Schmitt stage keeps only its switched pull-down (the pull-up feedback MPY and MPW removed), a reset device holds s low with EN low, and the testbenches carry the architecture's 100 fF line again. Tried and not kept: the comparators' bias copies through cascodes, the cascode gate line from its own replica of the reference diode, and reference and window stacks for a window sigma of 0.5%. The runs are in ``doc/failures.rst`` under "Reference node at a latch flip".
     - ``flips`` testbench (64 runs, 0 stops), trip and ratio rows with 30 samples, ``windows`` testbench (30 seeds)
     - fixed: 30 of 30 trip samples through with one operating point each in the sign-off run named in the README. The window and reference devices keep their size (0.31 to 0.34% window sigma, under the 0.5% share).
   * - S7
     - Thin margins (magnification 1.294 against 1.33 at slow, 0 C, VNW 1.8 V; phase margin 47.2 against 45 deg) and a CI run of 44 minutes against the 30-minute aim.
     - minor
     - The comparator change keeps both margins (magnification 1.293 at slow, 0 C, VNW 1.8 V; phase margin 47.2 deg; clean-clone run of 913a934). The CI time is measured on a clean clone and given in the README.
     - magnification and stability rows, CI time in the README
     - open for the margins, which stand as at 1fa16a4 (1.293 and 47.2 deg in the run of 913a934); ``.ci/run`` on a clean clone of 913a934 took 23.8 minutes (166 CPU minutes) on 8 cores

