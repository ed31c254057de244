Design failures
===============

Each entry gives what failed, its cause and the fix.

Mirror copies at low current
   A plain NMOS diode with a copy at a higher drain voltage gave copy errors of 1.5x to 30x at low current, because the kit's NMOS runs at a subthreshold Vgs near zero there and shows strong barrier lowering. The copy drains are now held at the diode voltage by a cascode whose gate comes from a diode fed by a copy of the monitored current.

Silent operating-point failure
   With abstol at 1e-15 and gmin at 1e-15 the operating point failed while ngspice still printed node values, which showed the windows 97% low. Block runs use abstol 1e-14 and reject any run that logs a failed source stepping.

PMOS enable switch in the copy path
   A PMOS series switch starved the copies at 1.08 V and 5 uA (50% low). It was replaced by NMOS switches in the NMOS legs and a PMOS pull-up on the copy gate.

Window matching
   The window bias current fed into the reference carried the mismatch of a 2/2 um PMOS mirror, so the windows matched to 1.1% sigma. An 8/8 um mirror gives 0.45%.

Cascode bias above the supply
   A PMOS self-cascode bias of very small W/L needed a source-gate voltage above VDD in strong inversion. It was replaced by a plain high-density diode.

Schmitt stage feedback to the starved rails
   The Schmitt feedback devices first returned to the starved supply nodes of the stage. With all three comparators in the circuit, the operating point failed at about a third of the magnification points at the typical corner, and a transient stopped with a too-small time step where a flag switched. The feedback devices now return to the supply rails with a length of 10 um, and the starving stacks still limit the current when a node rests at its threshold.

Gate tunnelling of the off pair device
   At 0 C and VNW 1.8 V the gate-drain tunnelling of M2 (gate at VDD, drain at 0.5 V) was 70% of its channel leakage, and the servo copied it into M1, so the magnification was 1.75 at the typical corner. Seventy-five dummy units with their gate at VDD and both diffusions on M1's drain now add the same tunnelling to the M1 side, so the monitor's terminal current, its own tunnelling included, equals the channel leakage of M2.

Dummies counted against M1's own edges
   The tunnelling dummies on vd1 were cut from 150 to 138.5 gate edges, so that the channels of M1 and M2 would carry equal currents at slow, 0 C and VNW 1.8 V. The magnification at slow and VNW 1.8 V then rose from 1.19 to 1.31 to 1.78 to 1.91 at 0 C, and from 1.05 to 1.07 to 1.48 to 1.51 at 100 C (magnification testbench, schematic, IREF 5 nA and 5 uA). With 150 edges the servo holds M1's channel short of M2's by the tunnelling of M1's own 15 drain edges, and the monitor's channel is short by the same share, which cancels the tunnelling of the monitor's own 70 drain edges. The 150 edges were restored.

Larger servo pair mirror
   The servo's NMOS pair mirror (75 um by 0.5 um each) contributes about 4.4% sigma of the trip error at typical (ten seeds, mismatch in the servo alone, dc). Four times its area at the same W/L (150 um by 1 um) lowered the phase margin at fast, 100 C, VNW 1.2 V to 25.5 deg, because the d1 node's pole moved down with its gate capacitance (stability testbench, extracted core). The mirror was kept at 75 um by 0.5 um.

Junction stand-in of the sense chain testbench
   The sense chain testbench put the monitor cascode's drain junction on dm as an off PMOS with its gate at VDD. At fast and 100 C that device leaked more than the 3.54 nA step, so no flag fell in the crossing runs. Its channel is now shorted (all terminals on dm but the well).

Trip points from a DC sweep
   A DC sweep of VNW stopped where a flag switched, because the Schmitt stage has no DC solution near its fold and ngspice cannot step across it. The trip, settle and supply testbenches take their trip points from slow ramps, up and back down, and every DC sweep of a search runs with IREF at 5 uA, where no flag switches.

Servo sink at the slow corner
   At the slow corner and 0 to 27 C the pair current is 10 to 50 pA, below the zero-bias current of the servo's long NMOS sink (about 200 pA at 27 C), because the kit's long NMOS has a low threshold. The sink then works as a resistor at a few millivolts, the amplifier's offset becomes a large share of its voltage, and the magnification rose to 1.4 to 3.2. The pair mirror and every NMOS that copies a current in the servo are now sg13_hv_nmos, whose worst zero-bias leakage at 100 C is under 0.5% of its smallest current, and the slow corner's magnification is 0.99 to 1.08 (core and servo block runs, schematic).

Slow start-up
   With a 5.4 pF Miller capacitor the servo's unity gain at the typical corner and 0 C is 1.7 kHz, and start-up at the 0.55x point takes about 495 us against the 500 us row. A 1.35 pF capacitor gave a start-up of 184 us, but the phase margin at the fast corner, 100 C and VNW 1.2 V fell to -27 degrees, because the unity gain there is over 2 MHz and the second pole does not follow the leakage as far. The capacitor is back at 5.4 pF (46 degrees at that point, stability testbench, schematic). A faster start-up needs the second pole to scale with the leakage and is open.

Operating point of the whole circuit
   ngspice often failed to find the operating point of the first cut: gmin and source stepping failed, and its transient fallback stopped where a Schmitt stage flipped. The first cut's runs used a pivot ratio of 1e-2, a 1e15 Ohm shunt at each node, gmin at 1e-13 and a 100 us transient fallback, which also gave unsettled figures. In the second cut every transient testbench starts from the disabled state (EN rises at 2 us) and runs its ramp after 400 us of start-up, so no transient depends on a DC solution of the enabled circuit. The second cut's comparators converge alone at every corner, but with the whole circuit at typical, 27 C, VNW 1.8 V and IREF 5 nA the DC solver still fails, which is open.

Trip ramp too short
   The trip testbench ramps a 4 nA target from 0.55x to 1.75x, up to 7 nA at 27 C. In 24 of 30 mismatch samples FLAG_HI did not rise before the ramp's top, so the trip rows have no value. The ramp must reach further, either with a lower target or with the temperature search of the other testbenches. This is open.

Plain high-voltage sense diode
   A diode-connected sg13_hv_nmos at W/L 133 needed 0.435 V at 5 nA (slow, 0 C) and about 0.44 V at 300 to 500 nA (slow, 100 C), and 0.46 V at 10 uA (fast, 100 C), against the 0.35 V that the monitor cascode leaves below vdr at VDD 1.08 V. The sense device's gate is now lifted above dm by a PMOS follower, which holds dm at 0.16 to 0.26 V at every corner and current (mirror block runs, schematic).

Sense input without a floor
   With the follower biased only from the monitored current, the sense stage had a second state with its gate at 0 V and dm floating. A floor from IREF into the gate removes it, and the copy's start-up at 5 nA fell from about 150 us to about 70 us.

Narrow fingers of the high-voltage NMOS
   The kit's sg13_hv_nmos has a lower threshold in 0.48 um fingers than in one 3.6 um finger, so a copy drawn as one wide finger carried 1/18 of its share. Every reference-side device now uses the same 0.48 um finger.

Follower bias from the copy diode
   Taking the follower's bias from the PMOS copy diode closed a positive loop of gain about 0.9, which gave 20 to 70% overshoot on a current step, growing with the capacitance at dm. The bias now comes from the slow cascode-bias node with a 150 fF MIM capacitor.

Copy drain held by current injection
   A narrow device injecting current to hold the copy's drain at dm gave 2 to 6% copy errors that changed with the corner, and a self-cascode gave +15% with its lower device in triode. A replica of the follower with its own sink now holds the copy's drain at dm.

Copy cascode bias from a low-voltage PMOS diode
   A low-voltage PMOS diode left the PMOS copies at 66 mV and gave +3.5% error. A high-voltage PMOS diode leaves about 0.2 V across them.

Starved follower
   When the replica follower's sink took more than half of the follower bias, the follower was starved and the sense loop collapsed at slow, 0 C. The sink is now half the sense current, and the replica is sized to the split.

Thin-oxide servo inputs
   A low-voltage PMOS input pair on d1 and d2 drew 1.2 to 1.5 pA of gate current against an 18 pA pair current at slow, 0 C, VNW 1.8 V, which put 1.5% between M1 and M2 and the magnification at 1.30. The inputs are now thick-oxide PMOS.

Servo output near VDD
   At slow, 100 C, VNW 1.8 V the servo holds vg only about 40 mV below VDD, where the output pull-up lost a quarter of its current and left 15 mV of offset on d2. A PMOS follower now sits between the amplifier's output and vg.

Buffer of vdr
   A low-voltage follower with almost no gate drive left the vdr amplifier's output device near the edge of saturation and put the replica cascode's source 7 to 30 mV high, and a thick-oxide follower ran out of headroom at VDD 1.08 V (62 mV low). A long, narrow low-voltage follower and a cascoded input pair hold it within 3.5 mV.

Replica cascode starved by tunnelling
   With a third of the pair current, the replica cascode carried 5.6 pA against 3 pA of gate tunnelling into vcas at slow, 0 C, VNW 1.8 V, so vd sat more than 20 mV high. The replica now carries the whole pair current.

Junction dummies on vd2
   Dummies with every terminal on vd2, added to balance its well capacitance, leaked like M2's drains, and the monitor read 50% high at slow, 100 C. The balance is now made with two-finger tunnelling dummies on vd1, and a junction device on vd1 stands for the monitor cascode's own junction.

Enable transient of the servo
   With EN low, d2 floated to 0.9 V, and at enable the loop pulled vg to 0.49 V, so 1.4 mA flowed through the monitor and start-up took 546 us. With EN low, d2 is now tied to d1 and the amplifier's output held high.

Pole of the servo's output mirror
   A 60 um by 1 um output mirror put about 1 pF on its gate, a pole near the crossover, and the margin at typical, 100 C fell to 2 degrees. The mirror is now short.

Servo bias from the M1 side
   Biasing the amplifier from copies of the M1 current fed vg back on itself through the follower's level shift with a local gain near one. A separate leakage leg of 50 units like M2 now makes the bias.

Replica fed through a vcas cascode
   Copying a current that flows through a cascode gated by vcas closed a positive loop at high frequency, and the vdr loop oscillated at 20 MHz at fast, 100 C. The bias leg's cascode now takes its gate from a divider tap.

Monitor drain low at high well bias
   With the monitor cascode scaled to the monitor, vdm sat 50 to 53 mV below vdr at slow, VNW 1.8 V, because MC1 then carries mostly the dummies' leakage. The monitor cascode is 24 um wide.

Servo current with EN low
   A leaky divider switch lifted its tap, and the vdr amplifier drew 10 nA at typical with EN low. The divider is now emptied by a thick-oxide NMOS with a 1 um switch.

Well step settling
   After a 2x well step at typical, 27 C around 3.5 to 7 nA, the monitored current takes 77 us (up) and 110 us (down) to come within 3%, against 11 and 8 us with vg held ideal. Balancing the well-facing capacitance of vd1 and vd2 changed nothing. Added capacitors on vg, vcas, the amplifier output and vd2 moved it by -5 to +12 us, a Miller capacitor at vg gave 48 and 53 us but oscillated at 20 MHz at fast, 100 C, VNW 1.2 V, and a servo without the follower gave 44 and 52 us but a slow-corner magnification of 1.16 (core and servo block runs, schematic).

   With the extracted core and the testbench pins fed without series resistance, the ``wellstep`` run at typical gives 66 and 86 us. The flags of the settle testbench change within 5 us (up) and 10 us (down) of the step, but about 30 us later the servo moves vg by up to 20 mV and FLAG_HI (up) or FLAG_LO (down) changes again for about 40 us, so the settle row reads 86 us at typical, 94 us at slow and 21.6 us at fast (sign-off run of ba9dfca). Three more changes were tried on the ``wellstep`` run at typical: the devices on the bias leg's diode node five times smaller, so that the leg follows the step faster (70 and 55 us to within 3 and 7%), the follower biased from the floor alone (145 us to 3%), and the follower's bias four and sixteen times larger, which halves the kick of vg at the step (78 and 59 us up, 100 and 82 us down), and 10 pF on vcas, which holds the cascode gates still through the step (68 and 98 us). None was kept, because none removes the excursion of vg. The row stays open.

   The response was then decomposed with one path held ideal at a time, in design runs of the ``wellstep`` testbench at typical, 27 C, IREF 5 nA, 3.54 to 7.07 nA (extracted core, the other blocks' schematics; the holds are ideal sources at the node's value before the step, and the ideal pair mirror is a source that holds d1 with a current-controlled source that copies its current into d2). Excursion is the extreme of the monitored current against its final value from 2 us after the edge; the charge is the servo's error against a rising flag after the up edge and a falling flag after the down edge (``lkmon.servo_charge``), over 200 us.

   .. list-table::
      :header-rows: 1

      * - Held ideal
        - Excursion up, down (%)
        - Travel of o up, down (mV)
        - To 5% up, down (us)
        - To 3% up, down (us)
        - Charge up, down (fC)
      * - nothing
        - -30.5/+48.8, -55.3/+34.5
        - 35.7, 50.9
        - 62.3, 79.3
        - 65.7, 86.3
        - 56.5, 31.5
      * - vg (the servo opened)
        - -44.6/+0.7, -2.4/+53.3
        - 31.0, 32.4
        - 5.8, 6.4
        - 6.4, 6.8
        - 0, 0
      * - the servo's biases (pb, nl, nx, ifl)
        - -21.9/+55.0, -49.0/+9.5
        - 32.2, 46.9
        - 53.3, 67.1
        - 55.5, 75.8
        - 30.0, 7.4
      * - d1 (ideal regulated pair mirror)
        - -17.8/+41.6, -51.2/+59.6
        - 21.9, 46.7
        - 72.9, 106.5
        - 95.8, 152.3
        - 32.3, 27.5
      * - vcas
        - -25.1/+85.4, -51.4/+22.2
        - 27.8, 44.5
        - 65.2, 88.6
        - 69.5, 97.5
        - 51.0, 32.4
      * - d1 and the biases
        - -11.7/+47.6, -46.2/+37.2
        - 22.8, 53.4
        - 73.4, 115.2
        - 101.8, 121.5
        - 19.3, 14.2
      * - d1, the biases and vcas
        - -12.4/+78.1, -45.9/+30.8
        - 24.1, 58.2
        - 70.3, 115.5
        - 98.4, 121.8
        - 20.8, 14.3

   With vg held the monitored current is within 3% after 6.4 and 6.8 us, which is the sense chain; everything beyond that is the servo. The follower's leakage-following bias is the largest single path (half the charge of the up edge), and the ideal mirror holds d2 within 2 mV after the up edge (19 mV after the down edge) but leaves the travel of o. With the schematic core in place of the extraction, the same three paths held ideal gave 11.0 and 3.9 fC (o travelling 5.0 and 2.5 mV), and adding an ideal follower of M1 alone, free of the gate-to-well kick (M1's gate at o plus a fixed level shift, with the biases held), gave 1.5 and 1.7 fC and 6.2 and 5.3 us to 3%, the floor set by the sense chain. The extraction's larger remainder goes with its vd1, whose diffusion the extraction counts twice (see the open item ``core_extraction``): 76 fF more than vd2 facing the well, 12.8 fC of false M1 charge at a 0.169 V step. With the kit's recomputation of the areas suppressed in the extracted netlist (as = 0 set to 1e-40), the unmodified circuit gave 65.5 and 49.2 fC, close to the schematic core's 69.0 and 60.6 fC and above the 56.5 and 31.5 fC of the extraction as it is, so the doubled diffusion does not explain the unmodified circuit's error.

   Tried and not kept: the follower's reference part. The mirror's floor tap sank IREF/2 (instead of IREF/20), and the follower took ten units of it, 5 x IREF, beside seven units of the leakage leg (2.3 pair currents), with the amplifier's tail floor and the vcas amplifier's floor kept at IREF/10 and IREF/20. A 2x step then moved the follower's level shift by about 3 mV instead of 18: the ``wellstep`` run at typical gave 29.3 and 6.9 fC and 49.4 and 61.2 us to 3% (d1 travelling 47 and 73 mV), and the settle row 61.8 us at typical, 52.7 us at slow and 16.3 us at fast (clean-clone CI of a84b0bb, extracted core; 86.0, 94.2 and 21.6 us without it). In the same run the magnification stayed within 0.990 to 1.283, the phase margin was 48.0 deg, the supply 2.52 to 3.01 uA and the trip -23.2 to +25.5%, but start-up took 361 us at typical and 377 us at slow against 319 and 311 us. Traced at typical at 0.55x of the target: after enable the servo output o slews down at the pair's current through the 0.34 pF Miller capacitor, about 1.7 mV/us, and the follower's larger level shift puts its final value 77 mV lower (0.883 V against 0.960 V), which costs about 45 us (design runs of the start-up testbench from both sign-off runs). With the reference part at 2 and 3 x IREF start-up took 348 to 356 and 353 to 365 us (settle 67.2 and 64.5 us at typical), with it removed and seven leakage units 315 to 323 us, and a larger amplifier tail floor (IREF/2 or IREF) made start-up no faster (design runs). On the way, the follower's reference copy was first 40 um wide, and its drain on vg cost the phase margin 0.6 deg at fast, 100 C, VNW 1.2 V (46.5 deg); shorter copies (0.25 and 0.5 um) left the magnification testbench at slow, 0 C, VNW 1.5 V in a second, unsettled state (0.15 and 0.19); with the floor diode at w/l 1 and a 10 um by 1 um copy, six leakage units gave 47.1 deg, seven in seven fingers lost the magnification operating point at slow, 0 C, VNW 1.2 V, and seven in four fingers gave 48.0 deg and 1.283. Because the specification's start-up row was met at 319 us and this change cost it 58 us, the servo keeps the second cut's follower bias; a start-up that presets o near its final value, or a Miller integrator that slews faster than the pair current allows, would be needed first.

   Two forms of the regulated pair mirror were built in design runs of the ``wellstep`` testbench at typical (ND1 and ND2 thick-oxide, 40 um by 3.5 um, on a common gate gn; a thick-oxide PMOS pair compares d1 with the divider's 2/12 tap and a low-voltage NMOS follower, biased from the reference and the leakage leg, drives gn; Miller capacitor 0.34 pF as before). They count as attempts 1 and 2 for the settle row; attempt 3 follows. Attempt 1, a current-mirror load with 96 fF on its output: the loop has two integrators, the amplifier output and d1, and it oscillated from the start (d1 0.0 to 0.49 V, vg at VDD for tens of microseconds). Attempt 2, diode loads: the gain is about one and the diode's voltage sits a follower's gate voltage short of what ND1 needs, so d1 rose to 0.9 to 1.0 V and the servo lost its operating range before the step. Attempt 3 kept the current-mirror load and moved the compensation to a capacitor from the amplifier's output to d1, across the inverting path through the follower and ND1, so that d1 is held by a Miller integrator like d2, with the amplifier's tail at half a pair current (below gm(ND1), to keep the right-half-plane zero at gm(ND1)/C above the loop's crossover) and the follower at 5 x IREF plus 10 pair currents. With 40 fF the loop settled at 7.07 nA (d1 at 0.20 V) but oscillated at 3.54 nA with a period of about 100 us (d1 0.08 to 0.36 V); with 20 fF it oscillated at both levels; with 80 fF it no longer oscillated but the monitored current swung -82 to +91% after the up edge and -70 to +98% after the down edge, and was within 3% only after 110 and 150 us (vg 23 mV off its final value 200 us after the up edge). What the form needs, worked out from these runs: the loop that holds d1 must be faster than the servo by about two, and its second pole, the common gate of about 0.55 pF, faster again, so the gate's driver needs about (0.55 pF / Cc) x 4 times the pair current, about 40 pair currents at the 55 fF of the settle budget, at every leakage where the loop runs, and the amplifier needs a compensation that keeps one integrator across six decades of pair current. An ideal hold of the amplifier's d1 input from 5 us before the step (d2 then held still, d1 free) was worse (115.6 and 48.9 fC), because ND2 then copied at a different drain voltage (about 0.5% per 10 mV with L = 0.5 um). A smaller Miller capacitor alone does not help with the present amplifier: with the follower's reference part and the ideal pair mirror, 96 fF left the down edge outside 3% after 200 us and 54 fF swung the monitored current by -88 to +218% (``wellstep`` design runs), so the amplifier's own poles limit the loop before the mirror does. None of these was kept, and the row stays open.

Comparator clamp of thick-oxide devices
   A thick-oxide PMOS clamp stopped conducting at 5 nA by body effect, so the node rose 0.27 V and the rising and falling trips on a ramp were 7% apart. A thick-oxide NMOS source clamp needed two thresholds, above 1.08 V at slow, 0 C. The clamp is now a stack of three minimum low-voltage NMOS and a long low-voltage PMOS with its well at VDD, at most 16.5 pA at a 5 nA decision and 100 C.

Node capacitance of the comparator
   Wide thick-oxide clamp and inverter inputs added about 50 fF of effective node capacitance through their gate-drain overlap. The inverter's input is now cascoded, and the clamp devices are minimum size.

Clamps switched by the decision
   Clamps switched over by the decision kicked the node at every switch-over, and within a pA-wide band neither state was stable, so the flag chattered. The class B clamp has no switch.

Schmitt output resting part way
   With its feedback through the output gate, the Schmitt stage could rest half way and draw 7.2 uA at the trip (fast, 100 C, 5 nA). A latch inverter biased from the comparator's own bias, and a small PMOS feedback, make it a latch, and the worst current at rest is now 3.5 times IREF.

Hysteresis switch on the detector's source
   Switching the Schmitt detector's width on its source side kicked the inverter's output against the decision, and the flag bounced. The switch is now on the drain side.

Comparator ramp gap at 1%/us
   At a 5 nA target the comparator's rising and falling trips on a 1%/us input ramp are 5.3 to 8.4% apart (0.1%/us: 1.2 to 1.7%), because it needs about 0.5 fC to switch, almost all through the coupling of the node and the inverter's output. Inverter bias 1.5 and 2 times gave no change, and halving the coupling devices gave 5.34% on an earlier version. The trip testbench ramps slowly enough and takes the mean of both trips. This is open.

Transients stopped at a latch flip
   With the second cut's comparators in the whole circuit, transients stopped with a too-small time step at node vdd, mostly within microseconds of the enable edge, and the operating point failed with every node at nan at two magnification points. In the sign-off run of e9f2875 this left 16 of 30 trip samples, the settle, supply and fast start-up runs and the slow and fast function runs without a value. A 50 ns step limit, a 100 pF decoupling capacitor at vdd, gmin at 1e-15, a 2 us enable edge, reltol 1e-4 and trtol 1 each mended some runs and not others (4 of 10 trip samples still stopped with trtol 1, 2 of 10 with reltol 1e-4). The supply came through 10 Ohm and the well and EN through 1 kOhm, and without them the same trip samples, the failed magnification point and the settle run go through. Supply, well and static pins are now fed directly, and the supply current is read from a zero-volt source. In the next sign-off run (ba9dfca) three trip samples, the fast start-up and a ramp run still stopped at the reference pin within 50 ns of the enable edge. Whether a run stopped there changed with any small change of the deck, such as the transient's end time. With the reference line at 2 pF and EN rising over 1 us, two trip samples, the typical start-up and the fast settle run still stopped at the reference pin (run of 1f6dc95). On those four runs, reltol 1e-4, a 1e13 Ohm shunt at every node and 20 pF on the reference line each ran through, and gmin at 1e-15 did not. The transient testbenches now set reltol 1e-4 for each transient and return to the default after it. Set for the whole sign-off, it held the slow corner's magnification and slope runs over 14 minutes in their dc solutions, so the dc searches keep the default. With reltol 1e-4 the supply testbench's run at the 1x threshold still stopped at the reference pin 100 us after enable, where the comparator rests at its threshold; 20 pF on the reference line let it through, a 1e13 Ohm shunt did not, and the reference line now has 20 pF. In the sign-off run of f979da8 every run went through but trip sample 14, which stopped at the reference pin 486 us into its ramp, where a flag switches. That sample is followed under "Reference node at a latch flip".

Flags at enable
   About 25 us after enable at a 9 nA target, all three flags rise for about 4 us and fall again, before the monitored current has reached its final value. The window side settles later than the copies, whose sense stage has a floor from IREF. The function, trip and settle testbenches judge their ramps from 400 us after enable. This is open.

Sense-chain sweep from the low end
   The model testbench first swept the sense chain's current up from 0.6 times IREF. At the slow corner, 0 C and 5 nA the operating point at that start failed (gmin and source stepping, then the transient fallback stopped with a too-small time step), and the up sweep gave no trip. The chain is now swept in one DC sweep from 2 times IREF down to 0.4 times and back up, by a behavioural source of the sweep variable's magnitude, so that each point starts from the one before and the operating point is found where every flag is high.

Trip offsets fitted where no target can trip
   The first fit of the sense chain's trip offsets took references where all three flags could be reached at 0, 50 and 100 C. At the slow corner that left only 100 C, and the model's 1x trip at the transistors' point (58 C, 5 nA) was 4.1% below theirs. With up to three references per temperature over what the corner monitors at each of 0, 25, 50, 75 and 100 C, it was 1.6% below (model testbench runs outside the sign-off, with 100 us ramps).

Model compared with a fast ramp
   The transistors' 1x trip first came from VNW ramps of 100 us each way. At the slow corner the rising and falling trips were 5% apart the wrong way (rising below falling), and their mean was 1.9% above that of ramps of 300 us (4.5% apart), so the ramp's speed, not the circuit's static trip, set part of the comparison. The testbench now ramps in 300 us each way, and the model's trip is within 0.2% of the transistors' at every corner (model testbench, extraction, sign-off run of 1fa16a4).

Current probe of the compiled model
   A Verilog-A input that read its current as the flow of a zero-volt branch compiled with OpenVAF but read 0 in ngspice. The model's current inputs, IREF and REP, now sink their current through 1 kOhm and 1 Ohm and read it from the voltage.

Magnification at slow, 0 C, VNW 1.8 V (stretch row)
   The stretch row holds the magnification within 0.85 to 1.15; the whole circuit gives 1.17 at IREF 5 nA and 1.29 at 5 uA at the slow corner, 0 C, VNW 1.8 V, where the design value of the monitored current is 9.9 pA. The sense stage's follower MF carries the whole IREF floor, so at a high reference dm falls to millivolts (37 mV at 5 nA, 0.07 mV at 5 uA), and MF's thin-oxide gate then leaks up to 1.3 pA from g into dm, 13% of the sensed current. Inside the core the monitor's own channel carries 0.65 of the design value and its gate-drain tunnelling adds 4.5 pA; the tunnelling dummies cancel that at vd1's potential, but the short cascode's barrier lowering leaves the monitor's drain about 50 mV below vd1, and the core alone gives about 1.10 (operating points of the magnification testbench's deck, extraction). Three changes of the mirror were tried at that point: no floor (1.109 at 5 uA, but the sense stage's second state at 5 nA, 0.176), a floor of IREF/16 (the second state again at 5 nA, 1.209 at 5 uA), and the floor passed into g through a thick-oxide NMOS whose gate is dm, so that it stops once dm sits a threshold above g (1.103 to 1.109 there, 0.996 to 1.052 at eight of the nine slow points, but a second, railed DC solution of the servo at 0 C, VNW 1.2 V, IREF 5 nA, where the present design converges). None was kept; typical, fast and the binding rows were not run with them. What limits the row is the floor through the follower at picoampere leakage together with the monitor's tunnelling at a drain below vd1.

Flags valid after a supply ramp (stretch row)
   The stretch row asks for valid flags within 50 us of enable on a supply ramp at the 5 nA target; the ramp testbench gives 146 to 608 us. Traced at the slow corner at 0.55x of the target: during the ramp the servo's output starts low and pulls vg to 0.32 V, the monitor floods (150 times its final current at 70 us), and all three flags rise for about 40 us; vg then slews past its final value and the servo recovers by recharging d2 and the Miller-loaded node with the pair's own sub-nanoampere leakage, within 1% at 627 us (ramp testbench, extraction). A power-on hold of vg and the servo output, released when a MIM node charged by one unit of the IREF floor rose, gave 620 us instead of 608 us, because the floor's diode node lags VDD and the hold ended during the ramp. It was not kept. What limits the row is the servo's large-signal recovery at the leakage's own current; even a working hold is bounded by the start-up from EN, 86 to 319 us, six times the row.

Control section of an included file
   The model testbench first composed its whole-circuit deck with ``.include`` lines for ``fixture.spice`` and ``target.inc``. ngspice then failed on ``if $?here`` in the included control section ("missing if condition"), and the target search gave no value. The testbench now writes the included files' text into the deck, as the sign-off does for its own decks.

Reference node at a latch flip
   Trip sample 14 was traced over its last 2 us with every node of the mirror and comparators saved (trip deck of the sign-off run, typical, extracted core, 20 pF reference line). It stops as FLAG_LO's latch flips at 485.6 us. The flip kicks the comparator's bias diode (blo) by 1.2 mV and its node (nlo) by 17 mV. The bias kick reached the drain of the bias copy MBLO (20 uV) through its enable switch, and the node's swing reached the window stack's drain (tlo, 200 uV) through its cascode and the cascode gate line vcn (0.6 uV), which a pass gate tied to the reference pin. The pin itself moved 0.23 uV. ngspice names the first node of its list that fails the convergence test, and iref is the first node of every testbench that no source holds, so the name does not locate the fault.

   The first change of the reference input cut both paths in the mirror: the comparators' bias copies sank through a cascode at vcn, vcn came from its own replica of the reference diode (a quarter of IREF from the floor mirror) in place of the pass gate to the pin, and the reference and window stacks were four thick-oxide devices of L = 7 um in fingers of 0.32 um, 0.52 times the gate area, for a window sigma of 0.43 to 0.48% against the 0.5% share (``windows`` testbench, 30 seeds, typical, schematic; 0.31 to 0.34% with the present mirror). Window sigma fell more slowly with area than the square root: three devices of L = 8 um gave 0.65 to 0.70% at 0.44 times the area. The windows stayed within 0.24% of their design value from 5 nA to 5 uA at 0, 27 and 100 C at every corner, and the pin sat at 0.85 V at the most (slow, 0 C, 5 uA). DC sweeps of the whole circuit with the IP disabled (IREF 5 nA to 5 uA, then temperature and VNW at 5 uA) converged at every corner at the default tolerances, with the present mirror and with the change (design runs outside the sign-off).

   With that change and the reference line at the 100 fF of the architecture, 2 of 30 trip samples still stopped (samples 2 and 12, at 167.5 and 633.5 us; sample 2, traced, at a latch flip of FLAG_LO), where the previous mirror had let samples 1 to 16 through with the same line. At sample 2 the cascode gate line now moved 21 uV and the pin 1.3 uV. That stop repeated at every end time from 711 to 718 us, but with the transient's step limit at 46 to 54 ns in place of 50 ns it ran through every time, and it also ran through with any one of these changes in a design run: the comparators' biases from ideal sources, vcn held by an ideal source, the windows' gates on an ideal buffer of the pin, and 20 pF on the line. The stop therefore follows the time-step sequence at a flip, not a state of the circuit that one path explains. With the 20 pF line of the testbenches, the sign-off's trip testbench then stopped in 3 of 30 samples (samples 21, 23 and 30, at 605, 169 and 21 us; clean clone of c1288f9, extraction), against 1 of 30 with the present mirror. The change was not kept, and the trip and ratio rows stay open. What is left to try is in the comparator: both stops traced (samples 14 and 2) fell on a flip of the Schmitt latch, whose nodes s and sf swing rail to rail within a few hundred nanoseconds.


   The comparator was then run alone (``flips`` testbench, ``make flips``: one comparator with ideal window and bias currents, its copy current swept in triangles from 0.85 to 1.15 times the window for 4 ms, at 8 periods from 17 to 43 us and 8 windows from 2.5 to 60 nA, typical, schematic). With the second cut's comparator 22 of its 64 runs stopped in the same way (about 15,000 flips, 1.5 stops in 1000), so the reference node takes no part in the stop. With ngspice's debug output on, the stopped runs, alone and in the whole circuit (trip sample 14), reported the node values as nan: one Newton iteration at the flip had produced nan, the kit's compiled transistor models are evaluated at the last iterate, and every retry at a smaller step started from it, down to the least step. The message names the first free node of the list, iref in the whole circuit and bias alone. Traced alone and in the whole circuit, the last accepted point lay where s had risen to about 0.5 V and sf had started to fall. One path at a time was changed in design runs of the same 64 cases: 10 fF on every latch node gave 16 stops, the pull-down of sf starved from an ideal bias 19, a step limit of 10 ns 9, the latch's pull-up feedback alone (MPY and MPW) 23, its switched pull-down alone (MNH and MNX) 1, no feedback 0, and the pull-up switch moved to the supply side 45 (the switched pull-down moved to the ground side as well, 44). The hysteresis referred to the input, at a 6.9 nA window over a 400 us triangle, was the same with and without the pull-up feedback (flag up at 1.0056 and down at 0.9952 of the window, 1.0057 and 0.9953 without). The Schmitt stage now keeps only the switched pull-down: MPY, MPW and their node z are gone, and the ``flips`` testbench gave 0 stops in 64 runs (about 18,900 flips).

   In the sign-off's trip testbench that change let all 30 samples through, but sample 25's flags switched during the start-up hold and on the way up all three tripped early (0.92, 0.53 and 0.44 of the target). Its transient's operating point had failed gmin and source stepping at reltol 1e-4 and ended in ngspice's transient fallback with the reference pin at 0.367 V against 0.433 V in the other samples; the pin then crept up for 400 us on the gates of the reference stacks, and the comparators' bias diodes sat about 50 mV high (design runs of the trip deck, typical, extraction). The second cut's comparator had found the operating point of that sample, and so did the change with the default reltol. Without the pull-up feedback, s and sf were held by leakage alone with EN low. A reset device, MNR, now holds s low with EN low. The reference line of 20 pF in the testbenches was a remedy for the stop now mended, and the testbenches again carry the architecture's 100 fF. With MNR and a second reset device, MPR (sf to VDD), the ``flips`` testbench again gave 0 stops in 64 runs, and with them and the 100 fF line all 30 trip samples ran through with one operating point each, sample 25 among them at 0.433 V on the pin (design run of the trip testbench, typical, extracted core): trips of -22.6 to +28.4% and ratios of -5.0 to +5.5%, mean and 3 sigma. With both devices, though, the magnification testbench's operating point at slow, 0 C, VNW 1.2 V failed gmin and source stepping and ended in the unsettled transient fallback, so that point gave no value (clean-clone CI of b403910); with either device alone, and with neither, it converged to the ratio of the second cut's comparator (1.0107), and with either alone sample 25's operating point converged at 0.433 V on the pin (design runs of both decks). MPR was removed, and the figures of MNR alone are those of the sign-off run named in the README. The trip and ratio rows are taken from the sign-off run named in the README.
