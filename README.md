# hydrant-watch

hydrant-watch is a subthreshold leakage monitor on IHP SG13G2 for the n-well body-bias controller of a processor core. A monitor PMOS sits in the core's own n-well (VNW) and carries 1/1000 of the leakage of a replica of the core's off PMOS. Three current comparators compare the monitored current with 1.3x, 1x and 0.75x of the programmed current at IREF and raise FLAG_HI, FLAG_NOM and FLAG_LO. The flags are static CMOS levels in the VDD domain and need no clock.

```
             VDD                        VNW (core n-well)
              |                            |
   +----------+----------------------------+---------+
   | lkm_core: M2 (gate VDD) | M1, MM (gate vg) | cascodes (vcas)
   +-----------+--------------------+-------------------+
           d1, d2                   dm (monitored current)
               |                    |
   +-----------+------+    +--------+--------------------------+
   | lkm_servo        |    | lkm_mirror                        |
   | M1 = M2 -> vg    |    | sense -> 3 PMOS copies            |    IREF, TRIM[2:0]
   | vdr, vcas        |<---| IREF -> trim -> 52/40/30 windows  |<-----------------
   +------------------+ifl +---+-------------+-------------+---+
                               | nhi, bhi    | nnom, bnom  | nlo, blo
                          +----+----+   +----+----+   +----+----+
                          | lkm_comp|   | lkm_comp|   | lkm_comp|   EN gates all bias
                          +----+----+   +----+----+   +----+----+
                            FLAG_HI       FLAG_NOM       FLAG_LO
```

The design is a second cut at transistor level. The magnifier core is drawn in Magic and every testbench simulates its extracted netlist, and the servo, mirrors and comparators are simulated from their schematics.

## Results

The table summarises the sign-off run of `.ci/run` on a clean clone of revision e0d2d90, with the extracted core, the other blocks' schematics and the kit's corner and mismatch models. Its verdict was SIGNOFF OPEN for `signoff/lkmon.toml` (every failing item is on the list of open items in `signoff/pending`) and SIGNOFF PASS for the drawn core. Every figure of the table was read from that run; its circuits are those of 913a934, and its figures agree with that run's. The datasheet, `doc/datasheet.rst`, gives every figure with its minimum, typical and maximum, and agrees with this table.

| Row | Limit | Value | Corner | Source | Status |
|---|---|---|---|---|---|
| Magnification | 0.75 to 1.33 | 0.99 to 1.05 (typical), 1.00 to 1.29 (slow), 0.99 to 1.02 (fast) | every corner, 0 to 100 C, VNW 1.2 to 1.8 V, IREF 5 nA and 5 uA | extraction (core) | met |
| Slope, 5 nA to 5 uA | 0.9 to 1.1 | 0.989 to 1.011 | slow (worst) | extraction (core) | met |
| Top of the monitored span (project row) | at least 5000 nA | 9878 nA | fast | extraction (core) | met |
| Trip of each flag, mean and 3 sigma | -35 to 35% | -22.7 to +28.4% (30 of 30 samples) | typical | extraction (core) | met |
| Trip ratios, mean and 3 sigma | -10 to 10% | -5.0 to +5.5% (30 of 30 samples) | typical | extraction (core) | met |
| Settle after a 2x step | at most 20 us | 21.6 to 94.2 us over the three corners, 94.2 us at slow | slow | extraction (core) | open, see below |
| Supply current, 150 nA target | at most 5 uA | 1.74 to 2.23 uA at VNW 1.2 to 1.8 V | typical | extraction (core) | met |
| Wrong flag states, typical | 0 | 0 | typical | extraction (core) | met |
| Wrong flag states, every corner | 0 | 0, with a 5 uA target at fast as well | every corner | extraction (core) | met |
| Phase margin | at least 45 deg | 47.2 deg | fast, 100 C, VNW 1.2 V | extraction (core) | met |
| Start-up | at most 500 us | 319 us (typical), 311 us (slow), 86 us (fast) | typical | extraction (core) | met |
| Model's 1x trip against the transistors' | -10 to 10% | -0.26 to +0.28% over the three corners, +0.28% at slow | every corner | model and extraction (core) | met |
| Model's magnification at 27 C, VNW 1.5 V (project row) | 0.95 to 1.05 | 0.997 | typical | model fitted on extraction (core) | met |

The mean apparent hysteresis of the trip ramps was 13.5, 14.7 and 15.8% for FLAG_HI, FLAG_NOM and FLAG_LO in the run of e0d2d90 (7.6 to 21.6% over the samples), which the trip error takes out as the mean of the rising and falling trips. The stretch rows are printed and gate nothing: the magnification is outside 0.85 to 1.15 at slow, 0 C, VNW 1.8 V (1.29), and the flags are valid 146 to 608 us after enable on a supply ramp against 50 us. What limits each, and the changes that were tried, are recorded in `doc/failures.rst` under "Magnification at slow, 0 C, VNW 1.8 V (stretch row)" and "Flags valid after a supply ramp (stretch row)". The drawn core measures 1454 um2; with the other blocks estimated from their devices (`make area`), the monitor takes about 0.116 mm2, most of it the mirror's reference side (see the datasheet's area table).

The drawn core passes its own sign-off (`signoff/lkm_core.toml`): no DRC error, an LVS match, the monitor against M1 within 0.998 to 1.003 at every corner on the extracted netlist, and the centroids of M1 and M2 within 0.05 um of each other. The replica drain at 0 V instead of `vdr` gives a magnification of 0.50 to 0.67 at the typical corner (magnification testbench, `ratio_drain_zero`, reported and not judged). The supply current with the 1x comparator resting at its threshold is 0.23 uA at an 8.4 nA target (`idd_rest_ua`, run of e0d2d90).

The settle row is limited by the servo. At typical, FLAG_HI rises 4.2 us after the up edge, falls back at 30.9 us and rises again at 62.5 us, and FLAG_LO falls 8.2 us after the down edge, rises at 37.8 us and falls again at 86.0 us (settle testbench, extracted core). The settle and `wellstep` testbenches print each flag's charge of servo error after each edge (`lkmon.servo_charge`) and the travel of d1, d2, o - d2 and o: in the run of e0d2d90 the servo's error takes 45 to 59 fC from the rising flags after the up edge and 20 to 27 fC from the falling flags after the down edge, against a budget of 0.3 fC, d1 travels 44 to 76 mV and o 30 to 52 mV, while `vg` ends 0.4 to 1.8 mV from where it started. The decomposition of the response with ideal holds, three forms of a regulated pair mirror that failed in design runs, and a follower biased from the reference, which took the row to 61.8 us at typical but cost start-up 58 us and was not kept, are recorded in `doc/failures.rst` under "Well step settling".

## Behavioural model

`model/lkmon.va` is a continuous Verilog-A model without events, compiled by `make` with OpenVAF into `build/lkmon.osdi`. It has the IP's ports plus REP, which sinks the replica leakage as a current, and maps the leakage, VDD, VNW, IREF, TRIM, EN and the temperature to the three flag voltages, `VDD/2 (1 + tanh(ln(X Irep / (1000 Wk tau (1 + dk) IREF)) / w))`. The model testbench (`benches/model.py`, the row `model`) fits the magnification surface `X(T, VNW)` from the core and servo, and the trip offsets `dk` and the trim step from the mirror and comparators, in block runs at each corner through the cells that the sign-off gives; then it runs one 1x trip of the whole circuit and the compiled model at the same point and prints the difference. `make sweep` runs the fitted model over 0 to 100 C and VNW 1.2 to 1.8 V at each corner. The equations, the fitted figures and the sweep are in the datasheet.

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project, whose first lines say that it is a deliberate test bug:

| Fault | Slip | Row that must fail | Configuration |
|---|---|---|---|
| `tests/faults/half_nominal_copy.patch` | the 1x copy drawn with one finger | `function_typical` | `signoff/lkmon.toml` |
| `tests/faults/pair_nine_to_one.patch` | every pair row with one M2 unit drawn as a dummy, so the pair is 9:1 | `model_centre` (0.896 with the fault) | `signoff/lkmon.toml` |
| `tests/faults/m1_at_row_end.patch` | M1 swapped with the last M2 unit of the first row | `centroid` | `signoff/lkm_core.toml` |

## Commands

The main job runs the whole circuit at the typical corner over a slow leakage ramp and plots the three flags against the leakage into `doc/function_typical.png`. It installs the Python packages it uses first.

    make function

Every test, as CI runs it (installs, prints `signoff/pending`, netlists, runs pytest and then the whole sign-off):

    bash .ci/run

The project needs the sign-off command `signoff`, which judges every row of `signoff/lkmon.toml` against the locked limits in `signoff/lkmon.limits.toml`, and the drawn core with `signoff/lkm_core.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list of open items in `signoff/pending`, which CI prints.

    make            # netlists of the leaf cells into build/
    make layout     # the core's GDS into build/, from layout/lkm_core.tcl
    make test       # pytest
    make check      # pytest, then the core's sign-off and signoff run signoff/lkmon.toml
    make device     # the kit's PMOS at L = 0.13 um, each corner
    make blocks     # block testbenches outside the sign-off, each corner
    make flips      # one comparator flipped a few hundred times in each of 64 runs; runs that stop count
    make crossings  # each block's shortest testbench where the corner ranges cross
    make sweep      # the model fitted at each corner and run over 0 to 100 C and VNW 1.2 to 1.8 V
    make trim       # the whole circuit's 1x trip at each trim code, typical corner
    make area       # the drawn core's area and the other blocks' estimates
    make plots      # the datasheet's plots, from a sign-off run (RUN=folder), make sweep and make trim

While designing, one bench at one corner is run with `signoff sim signoff/lkmon.toml BENCH --corner typical`, and a block testbench with `signoff sim benches/blocks.toml BENCH --corner typical`.

## Operation

The monitor is biased by a ratioed weak-inversion magnifier. M2 (150 units of 2 um by 0.13 um) has its gate at VDD, exactly like the core's off devices. M1 (15 units) shares the gate `vg` with the monitor MM (70 units), and the servo sets `vg` so that M1 carries the current of M2. M1 then runs at ten times the current density of an off device, so `VDD - vg` is one decade of subthreshold slope, and the monitor carries ten times its own zero-bias leakage at any temperature, process or well bias. With the replica 10,000 times the monitor's width, the monitored current is 1/1000 of the replica's leakage. The monitor width is set by the top of the range: the fast corner at 100 C and VNW 1.2 V monitors 9.78 uA.

All three devices sit in the VNW well under PMOS cascodes that hold their drains at `vdr`, defined as 5/12 of VDD (0.5 V at VDD 1.2 V). The servo makes `vdr` with a divider and a buffer, and the cascode gate `vcas` comes from a replica cascode whose source is held at `vdr` and which carries the pair current. The bench replica's drain is 5/12 of the IP's VDD pin. Tunnelling dummies with their gate at VDD on M1's drain give the M1 side the gate-drain tunnelling of M2 and balance the well-facing capacitance of the two drains.

The servo's amplifier has thick-oxide PMOS inputs on d1 and d2 and drives `vg` through a PMOS follower. It is biased from a leakage leg of 50 units like M2 plus a floor of IREF/20, so its unity gain and its second pole follow the leakage together, and it is compensated by 0.34 pF.

The monitored current enters the mirror's sense input, a thick-oxide NMOS whose gate is lifted above `dm` by a PMOS follower, so `dm` stays at 0.16 to 0.26 V under the monitor cascode. It is copied into a four-unit PMOS diode with three cascoded PMOS copies that source into the comparator nodes. IREF enters a thick-oxide NMOS diode, and three cascoded outputs sink 52, 40 and 30 units of IREF/40 times `(9 + TRIM) / 12` from the nodes, trimmed by switched width. Every NMOS that sets or copies a current by its gate is a thick-oxide device, because the kit's thin-oxide NMOS leaks more at zero gate voltage than the currents mirrored here.

Each comparator makes its stage bias from a current of IREF that the mirror sinks from its bias diode, so every stage runs at about one window current. A class B clamp holds the node within about 20 mV of the inverter's threshold, and a Schmitt stage follows the inverter; its only feedback switches a second pull-down in while its output is high. With EN low the bias is removed, `vg` is pulled to VDD and every flag is held low.

| Block | Cell | Contents |
|---|---|---|
| Magnifier core | `lkm_core` | M1, M2, monitor MM, tunnelling dummies, cascodes, all in VNW |
| Servo | `lkm_servo` | equal-current servo driving `vg`, `vdr` and `vcas`, bias from a leakage leg with a floor from IREF |
| Mirrors | `lkm_mirror` | sense input, three PMOS copies, IREF input, trim, three windows, comparator and servo bias |
| Comparator | `lkm_comp` | clamped node, inverter, Schmitt stage, EN gating |
| Top | `lkm_top` | hand-written SPICE in `spice/lkm_top.spice` |

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | core supply |
| VNW | supply | 1.2 to 1.8 V | monitored n-well, shared with the core's PMOS |
| IREF | current input | 5 nA to 5 uA | target in monitored current, sourced into the pin |
| EN | input | VDD level | high enables, low removes all bias |
| TRIM2, TRIM1, TRIM0 | static inputs | VDD level | window gain `(9 + TRIM) / 12`, default 011 |
| FLAG_HI, FLAG_NOM, FLAG_LO | outputs | VDD level | high when the leakage exceeds 1.3x, 1x and 0.75x of 1000 x IREF |

## Building and testbenches

The leaf cells are xschem schematics in `cells/`, netlisted by `make` with the kit's xschemrc into `build/`. The testbenches are plain ngspice decks in `benches/`, and the measurement code is the Python package `lkmon` with its pytest cases in `tests/`. Testbenches that place a target share `benches/target.inc`, which finds the temperature and the VNW range from the replica alone with the IP disabled. Every transient starts from the disabled state (EN rises from 2 to 3 us), and ramps and steps start 400 us later, once the servo has started; that hold is set once in `benches/hold.inc`, which the trip, settle, function and model decks, the `wellstep` block run, `benches/post.py` and `benches/model.py` read. Transients in which a comparator switches are held to 50 ns steps. The pins are fed without series resistance and the transients run at reltol 1e-4, because ngspice stopped with a too-small time step at a node fed through a resistor (see "Transients stopped at a latch flip" in `doc/failures.rst`). The reference line has the architecture's 100 fF; the 20 pF that it had before stood in for a comparator whose latch flips stopped ngspice ("Reference node at a latch flip").

Each run is one single-threaded ngspice process, so its wall time is its CPU time; the model testbench runs its whole-circuit trip beside its block runs, two processes at a time. In the sign-off run of 1fa16a4 the sign-off of `signoff/lkmon.toml` took 22.5 minutes for its rows and 3.2 minutes for its faults on 8 cores, while two to four other simulations shared the machine, and `.ci/run` took 25.9 minutes in all. On a clean clone of 913a934, `.ci/run` took 23.8 minutes of wall time and 166 CPU minutes on 8 cores with no other simulation on the machine. On a clean clone of e0d2d90, whose figures are those of the table above, it took 27.9 minutes of wall time and 194 CPU minutes on 8 cores with no other simulation on the machine, and the operating points of the function, start-up and ramp testbenches needed ngspice's transient fallback at one or more runs (noted by the sign-off, rows met). Per testbench, in the run of 1fa16a4 (from the run folders' file times, with eight runs sharing the cores):

| Testbench | Runs | Total (min) | Longest run (s) |
|---|---|---|---|
| magnification | 27 | 13.0 | 63 |
| slope | 3 | 1.9 | 43 |
| trip | 30 | 85.6 | 212 |
| settle | 3 | 15.7 | 324 |
| supply | 1 | 4.5 | 270 |
| function | 3 | 13.0 | 325 |
| stability | 12 | 7.2 | 67 |
| startup | 3 | 10.4 | 210 |
| ramp | 3 | 10.6 | 216 |
| model | 3 | 12.2 | 280 |

## Layout

The core is drawn by the Magic script `layout/lkm_core.tcl` into `build/lkm_core.gds` (`make layout`). The pair is fifteen identical rows, each a dummy, five M2 units, one M1 unit, five M2 units and a dummy, so M1 shares the centroid of M2. The monitor sits beside it in fourteen rows of five units with a dummy at each end, in the same orientation. The cascodes are drawn in the bottom row, and the tunnelling dummies and the junction device on vd1 in the rows above the pair. Every device sits in one n-well with a tie ring on VNW, and the row-end dummies are tied to VDD. The drawn core measures 1454 um2.

![Layout of lkm_core](doc/lkm_core_layout.png)

The picture is made by `layout/render.py` from the GDS. The core's sign-off extracts it with Magic and matches it with netgen. The extracted netlist has one known fault: a MOS whose source and drain share a net (the tunnelling dummies and the junction device on vd1, the row-end dummies on VDD) gets no diffusion area of its own, and the kit's device then computes it again, so vd1 shows about 165 fF of well-facing capacitance against 89 fF on vd2. On the schematic the two are 84.30 and 84.14 fF. This is listed as a tool item in `signoff/pending`.

## Crossings of the corner ranges

`make crossings` runs each block's shortest testbench once, outside CI, with the extracted core and the other blocks' schematics, where the ranges cross: the slow corner cold at VDD 1.32 V, the fast corner hot at VDD 1.08 V, and slow transistors with fast resistors and capacitors at 27 C and VDD 1.2 V, and the reverse. The runs are from revision 0dadbd1.

| Crossing | Core, monitor against M1 | Servo phase margin (unity gain) | Mirror copy error | Sense chain, flag delay after the falling step (HI, NOM, LO) |
|---|---|---|---|---|
| ss, 1.32 V, 0 C, VNW 1.8 V, wcs | 1.003 | 86.1 deg (60 Hz) | -0.04 to +0.23% | 3.3, 3.9, 6.9 us |
| ff, 1.08 V, 100 C, VNW 1.2 V, bcs | 0.999 | 49.8 deg (4.6 MHz) | -3.7 to +0.37% | HI 3.3 us, NOM and LO do not fall |
| ss, 1.2 V, 27 C, VNW 1.5 V, bcs | 1.000 | 67.1 deg (1.1 kHz) | -0.06 to +0.42% | 3.2, 3.8, 7.3 us |
| ff, 1.2 V, 27 C, VNW 1.5 V, wcs | 1.000 | 64.8 deg (150 kHz) | -10.3 to +0.36% | 2.6, 3.2, 6.7 us |

Two cases miss, both outside the currents that the crossing can monitor. At ff, 1.08 V and 100 C the sense chain is stepped from 7.07 to 3.54 nA, but at 100 C that corner monitors no less than about 0.5 uA, and FLAG_NOM and FLAG_LO stay high there, as the mirror copies read high at 100 C and a few nanoamperes (see the block runs below). At ff, 1.2 V, 100 C and 5.36 uA the 0.75x copy is 10.3% low while its comparator node is held far above its threshold by the clamp, where the copy's drain has no headroom; the copy was not measured at its own threshold there. Both cases are listed in `signoff/pending` and are not mended.

## Block runs

The blocks were sized in block runs during design, with the kit's schematic models, nominal devices unless a mismatch run is named, and ideal sources around the block. Those decks are not part of the project, and their figures are given here as design figures, not sign-off figures. The project's own block testbenches (`benches/blocks.toml`, `make blocks`) repeat the main ones on the whole circuit or its blocks.

| Block | Figure | Typical | Slow | Fast |
|---|---|---|---|---|
| core and servo | magnification at the sense node, 0 to 100 C, VNW 1.2 to 1.8 V, IREF 5 nA and 5 uA | 0.986 to 1.005 | 0.990 to 1.081 | 0.984 to 0.991 |
| core and servo | drain potential minus `vdr` | -7.3 to +16.2 mV | -45.4 to +15.2 mV | -1.1 to +19.8 mV |
| core and servo | M1 against M2 | within 0.08% | within 0.07% | within 0.11% |
| core and servo | phase margin, worst of 0 and 100 C, VNW 1.2 and 1.8 V, IREF 5 nA and 5 uA | 67.4 deg | 78.3 deg | 57.7 deg |
| core and servo | start-up from EN to 1%, 0.55x and 1.8x of 5 nA | 321 and 112 us | 342 and 122 us | 72 us (lowest point, 11.4 nA) |
| core and servo | start-up at 0 C, VNW 1.8 V | 1.66 ms | 284 ms | 72 us |
| core and servo | within 3% after a 2x well step, 3.5 to 7 nA | 77 us up, 110 us down | | |
| mirror | copy error at 5 nA and the top current, 0 and 27 C | +0.08 to +0.13% | +0.02 to +0.03% | -0.65 to +0.22% |
| mirror | copy error at 5 nA, 100 C | +6.5% | +0.6% | +32% |
| mirror | copy sigma against the PMOS diode, 30 seeds, 5 nA | 0.95 to 1.15% | | |
| mirror | window sigma, 30 seeds, 5 nA | 0.30 to 0.40% (`windows` testbench: 0.31 to 0.34%) | | |
| mirror | sum of sense-path time constants at 5 nA | 1.66 us | | |
| comparator | delay at 4% overdrive, 5 nA target, rising and falling | 2.1 and 2.7 us | 2.7 and 3.0 us (0 C) | 1.4 and 2.1 us (100 C) |
| comparator | Schmitt hysteresis in input current, 5 nA | under 0.1% | under 0.1% | 0.51% (100 C) |
| comparator | input offset sigma, 30 seeds, 5 nA | 0.008% | | |

The copies are high at 100 C and low current because the PMOS diode then runs at only 50 to 90 mV of gate voltage. The corners do not monitor currents that low at 100 C (see the spans below), so the error stays outside the ranges that the rows judge, but it limits the design if the span moves down. The sense chain of the mirror and comparators (`benches/chain.sp`) lets FLAG_LO fall 7.3 us after a step of the sense current from 7.07 to 3.54 nA at IREF 5 nA at typical (`signoff sim benches/blocks.toml chain --corner typical`, schematic), and the servo's own response to a well step (77 to 110 us) is what limits the settle row.

## Kit device

The kit's `sg13_lv_pmos` at L = 0.13 um was measured with its gate and source at VDD, its well at the corner's VNW and its drain at 0.5 V (`benches/device.sp`, `make device`, schematic-level kit models). The terminal current includes the drain junction and the gate-drain tunnelling, the channel current does not.

| Corner | Off-current, terminal (pA/um) | Off-current, channel (pA/um) | Subthreshold slope (mV/dec) | Barrier lowering (mV/V) |
|---|---|---|---|---|
| typical (tt, 27 C, VNW 1.5 V) | 7.29 | 6.97 | 87.7 | 55.5 |
| slow (ss, 0 C, VNW 1.8 V) | 0.055 | 0.0076 | 73.8 | 59.9 |
| fast (ff, 100 C, VNW 1.2 V) | 8370 | 8354 | 117.5 | 58.5 |

The barrier lowering is above the 40 mV/V that the magnification budget assumed, so the drain potentials must stay closer to 0.5 V than the budget's 75 mV for the same share.

## Span of the monitored current

The slope testbench sweeps 0 to 100 C at VNW 1.2, 1.5 and 1.8 V (sign-off run of f979da8, extracted core). Each corner is judged over the part of 5 nA to 5 uA that it reaches, and the three corners together cover the whole range.

| Corner | Lowest (nA) | Highest (nA) | Slope over the reached part of 5 nA to 5 uA |
|---|---|---|---|
| typical | 0.50 | 886 | 0.995 to 0.997 |
| slow | 0.013 | 53.9 | 0.989 to 1.011 |
| fast | 11.7 | 9878 | 0.993 to 0.996 |

The fast corner's lowest point is 11.7 nA, so the testbenches that place a 5 nA target run there at the lowest target the corner reaches (about 18 to 21 nA, printed as `target_na`).
