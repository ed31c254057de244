hydrant-watch leakage monitor
=============================

Datasheet and reference manual of the second cut. Every figure names its source and the run that made it. *Extraction* means the whole circuit with the drawn core extracted by Magic and the servo, mirrors and comparators simulated from their schematics; *schematic* means schematic netlists only; *model* means the Verilog-A model ``model/lkmon.va``. The *sign-off run of e0d2d90* is ``.ci/run`` on a clean clone of revision e0d2d90 with the kit's corner and mismatch models (IHP SG13G2), and the electrical table is read from it; the *sign-off run of 1fa16a4* is the same on revision 1fa16a4, with the comparator's earlier Schmitt stage, and the figures that still name it were not read again. *make trim*, *make sweep* and *make area* are make targets run outside CI, at the revision that each figure names; revision 1914675 changes no circuit and no testbench of 1fa16a4.

Description
-----------

The monitor watches the subthreshold leakage of a processor core's PMOS devices for the n-well body-bias controller of that core. A monitor PMOS sits in the core's own n-well (VNW) and carries 1/1000 of the leakage of a replica of the core's off PMOS. Three current comparators compare the monitored current with 1.3, 1 and 0.75 times the programmed current at IREF and raise FLAG_HI, FLAG_NOM and FLAG_LO. The flags are static CMOS levels in the VDD domain and need no clock. A body-bias controller that raises VNW while FLAG_HI is high and lowers it while FLAG_LO is low holds the core's leakage within the window.

Principle
~~~~~~~~~

The monitor is biased by a ratioed weak-inversion magnifier. M2 (150 units of 2 um by 0.13 um) has its gate at VDD, exactly like an off device of the core. M1 (15 units) shares the gate ``vg`` with the monitor MM (70 units), and a servo sets ``vg`` so that M1 carries the current of M2. In weak inversion a device's current is

.. math::

   I = I_0 \frac{W}{L} \exp\frac{V_{SG} - V_T}{n U_T},

so M1, at ten times the current density of M2, sits one decade of subthreshold slope above the off state, :math:`V_{DD} - v_g = n U_T \ln 10`, whatever the temperature, process or well bias, as long as M1, M2 and the monitor share the well and the slope factor :math:`n`. The monitor at the same ``vg`` then carries ten times its own zero-bias leakage:

.. math::

   I_{mon} = 10 \, \frac{W_{MM}}{W_{rep}} \, I_{rep} = \frac{I_{rep}}{1000}
   \qquad\text{with } W_{rep} = 10\,000\, W_{MM}.

The *magnification* is the monitored current over its design value, :math:`X = 1000\, I_{mon} / I_{rep}`, and is 1 by design.

The replica
~~~~~~~~~~~

The leakage that the monitor reports is defined on a replica: a ``sg13_lv_pmos`` of 10,000 times the monitor's width (700,000 units of 2 um by 0.13 um) with its gate and source at VDD, its well at VNW and its drain at ``vdr``, and the replica leakage is its channel current. ``vdr`` is defined as 5/12 of VDD (0.5 V at VDD 1.2 V). Inside the IP, cascodes hold the drains of M1, M2 and the monitor at ``vdr``: the servo makes ``vdr`` with a divider and a buffer, and the cascode gate comes from a replica cascode whose source is held at ``vdr``. A core whose off devices see another drain voltage leaks differently through barrier lowering (55 to 60 mV/V at L = 0.13 um, see the README's kit device table). With the replica's drain at 0 V instead of ``vdr`` the magnification is 0.50 to 0.67 at the typical corner (table below).

Blocks
~~~~~~

::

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

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Block
     - Cell
     - Contents
   * - Magnifier core
     - ``lkm_core``
     - M1, M2, the monitor MM, tunnelling dummies on M1's drain, the three cascodes, all in VNW; drawn in Magic
   * - Servo
     - ``lkm_servo``
     - equal-current servo driving ``vg`` through a PMOS follower; ``vdr`` and ``vcas``; bias from a leakage leg of 50 M2 units plus a floor of IREF/20; 0.34 pF compensation
   * - Mirrors
     - ``lkm_mirror``
     - thick-oxide sense input with a follower that holds ``dm`` at 0.16 to 0.26 V; three cascoded PMOS copies; IREF input and three trimmed windows of 52, 40 and 30 units of IREF/40; comparator and servo bias
   * - Comparator
     - ``lkm_comp``
     - class B clamp of the node, cascoded inverter, Schmitt stage with a switched pull-down, EN gating
   * - Top
     - ``lkm_top``
     - hand-written SPICE, ``spice/lkm_top.spice``

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 14 18 46

   * - Port
     - Direction
     - Range
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - core supply
   * - VNW
     - supply
     - 1.2 to 1.8 V
     - monitored n-well, shared with the core's PMOS
   * - IREF
     - current input
     - 5 nA to 5 uA
     - target in monitored current, sourced into the pin; the programmed leakage is 1000 x IREF
   * - EN
     - input
     - VDD level
     - high enables; low removes all bias, pulls ``vg`` to VDD and holds every flag low
   * - TRIM2, TRIM1, TRIM0
     - static inputs
     - VDD level
     - window gain (9 + TRIM) / 12, default 011
   * - FLAG_HI, FLAG_NOM, FLAG_LO
     - outputs
     - VDD level
     - high when the replica leakage exceeds 1.3, 1 and 0.75 times 1000 x IREF x (9 + TRIM) / 12

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Well VNW
     - 1.2
     - 1.5
     - 1.8
     - V
   * - Temperature
     - 0
     - 27
     - 100
     - C
   * - Reference IREF
     - 0.005
     -
     - 5
     - uA
   * - Load on each flag
     -
     - 10
     -
     - fF

The sign-off corners are typical (tt, 1.2 V, 27 C, VNW 1.5 V), slow (ss, 1.08 V, 0 C, VNW 1.8 V, worst-case resistors and capacitors) and fast (ff, 1.32 V, 100 C, VNW 1.2 V, best-case resistors and capacitors). Rows with points at other temperatures or VNW say so.

Electrical characteristics
--------------------------

Minimum, typical and maximum of each figure. The typical value is at the typical corner; the corner column names where the minimum and the maximum occur. Trip and ratio figures are the mean and 3 sigma of 30 mismatch samples at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 26 18 8 8 8 6 12 14

   * - Parameter
     - Condition
     - Min
     - Typ
     - Max
     - Unit
     - Corner (min, max)
     - Source, run
   * - Magnification
     - 0, 27, 100 C; VNW 1.2, 1.5, 1.8 V; IREF 5 nA and 5 uA
     - 0.990
     - 0.997
     - 1.293
     -
     - fast 100 C 1.2 V; slow 0 C 1.8 V
     - extraction, sign-off run of e0d2d90
   * - Magnification, replica drain at 0 V
     - as above, IREF 5 nA; not a row of the specification
     - 0.496
     - 0.563
     - 0.678
     -
     - fast; fast
     - extraction, sign-off run of e0d2d90
   * - Slope of log monitored against log replica
     - 5 nA to 5 uA monitored, 0 to 100 C, VNW 1.2 to 1.8 V
     - 0.989
     - 0.996
     - 1.011
     -
     - slow; slow
     - extraction, sign-off run of e0d2d90
   * - Top of the monitored current
     - fast corner, 100 C, VNW 1.2 V
     -
     -
     - 9878
     - nA
     - fast
     - extraction, sign-off run of e0d2d90
   * - 1.3x, 1x and 0.75x trip against the programmed leakage
     - mean and 3 sigma of 30 mismatch samples
     - -22.7
     - +2.2 to +2.9 (means)
     - +28.4
     - %
     - typical
     - extraction, sign-off run of e0d2d90
   * - 1.3x and 0.75x trips over the 1x trip, against 1.3 and 0.75
     - as above, 30 samples
     - -5.0
     - -0.4, +0.2 (means)
     - +5.5
     - %
     - typical
     - extraction, sign-off run of e0d2d90
   * - Apparent hysteresis on the trip ramp
     - 0.375x to 2.21x of the target in 150 us
     - 7.6
     -
     - 21.6
     - %
     - typical
     - extraction, sign-off run of e0d2d90
   * - Flags settled after a 2x leakage step
     - through a 5 nA target, up and down
     - 21.6
     - 86.0
     - 94.2
     - us
     - fast; slow
     - extraction, sign-off run of e0d2d90
   * - Supply current
     - 150 nA target, VNW 1.2 to 1.8 V
     - 1.74
     - 1.83
     - 2.23
     - uA
     - typical
     - extraction, sign-off run of e0d2d90
   * - Supply current, 1x comparator at its threshold
     - target near 8.4 nA
     -
     - 0.232
     -
     - uA
     - typical
     - extraction, sign-off run of e0d2d90
   * - Phase margin of the servo
     - 0 and 100 C, VNW 1.2 and 1.8 V, IREF 5 nA and 5 uA; typ is the worst at typical
     - 47.2
     - 57.5
     - 89.3
     - deg
     - fast 100 C 1.2 V; slow 100 C 1.8 V
     - extraction, sign-off run of e0d2d90
   * - Start-up from enable to valid flags and a settled servo
     - 0.55x and 1.8x of a 5 nA target
     - 86.0
     - 319.1
     - 319.1
     - us
     - fast; typical
     - extraction, sign-off run of e0d2d90
   * - Flags valid after a supply ramp with EN tied high
     - 0.55x and 1.8x of a 5 nA target
     - 145.7
     - 589.2
     - 607.8
     - us
     - fast; slow
     - extraction, sign-off run of e0d2d90
   * - Wrong flag states over a leakage ramp
     - outside +-35% of each trip
     - 0
     - 0
     - 0
     -
     - every corner
     - extraction, sign-off run of e0d2d90
   * - Model's 1x trip against the transistors'
     - one 1x trip at each corner's target
     - -0.26
     - -0.26
     - +0.28
     - %
     - typical; slow
     - model and extraction, sign-off run of e0d2d90
   * - Trim gain per code step
     - against code 011, design 1/12 = 0.0833
     - 0.0833
     - 0.0833
     - 0.0859
     -
     - typical; slow
     - schematic (sense chain), sign-off run of e0d2d90

Trim
----

The windows are trimmed by switched width to (9 + TRIM) / 12 of their design value, and the default code 011 gives 1. Offsets in this datasheet are taken before trim, at the default code. The table gives the whole circuit's 1x trip at each code at the typical corner, with IREF set so that each code's design trip is the same leakage (make trim: the model testbench's ramp deck ``benches/model_trip.sp`` at each code).

.. list-table::
   :header-rows: 1
   :widths: 10 14 16 14 16 14 16

   * - Code
     - IREF (nA)
     - 1x trip (nA)
     - Trip / IREF
     - Gain against 011
     - Design
     - Gain error (%)
   * - 000
     - 12.346
     - 9.276
     - 0.7514
     - 0.7496
     - 0.7500
     - -0.05
   * - 001
     - 11.111
     - 9.278
     - 0.8350
     - 0.8331
     - 0.8333
     - -0.03
   * - 010
     - 10.101
     - 9.279
     - 0.9186
     - 0.9165
     - 0.9167
     - -0.02
   * - 011
     - 9.259
     - 9.281
     - 1.0023
     - 1.0000
     - 1.0000
     - +0.00
   * - 100
     - 8.547
     - 9.282
     - 1.0860
     - 1.0835
     - 1.0833
     - +0.02
   * - 101
     - 7.936
     - 9.284
     - 1.1698
     - 1.1671
     - 1.1667
     - +0.04
   * - 110
     - 7.407
     - 9.286
     - 1.2537
     - 1.2508
     - 1.2500
     - +0.06
   * - 111
     - 6.944
     - 9.289
     - 1.3376
     - 1.3345
     - 1.3333
     - +0.09

Source: extraction, make trim at 1914675 (typical corner, target 9.26 nA at 27 C). The model testbench fits the gain per code step from the sense chain: 0.0833 at typical, 0.0859 at slow and 0.0836 at fast (design 0.0833; schematic sense chain, sign-off run of 1fa16a4).

.. image:: trim.png

Monitored span
--------------

Each corner monitors the currents that its leakage reaches over 0 to 100 C and VNW 1.2 to 1.8 V; the slope testbench sweeps the temperature at VNW 1.2, 1.5 and 1.8 V (extraction, sign-off run of 1fa16a4). A target is reachable at a corner when the monitored current passes through it there.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Lowest (nA)
     - Highest (nA)
     - Slope over the reached part of 5 nA to 5 uA
   * - typical
     - 0.50
     - 886
     - 0.995 to 0.997
   * - slow
     - 0.013
     - 53.9
     - 0.989 to 1.011
   * - fast
     - 11.7
     - 9878
     - 0.993 to 0.996

At the fast corner the least monitored current is 11.7 nA, so a 5 nA target cannot be reached there, and the testbenches that place a 5 nA target run at the lowest target the corner reaches. At the slow corner the top is 53.9 nA, and at 0 C the corner reaches about 1 nA at most.

Behavioural model
-----------------

``model/lkmon.va`` is a continuous Verilog-A model without events (no ``cross``, ``timer``, ``transition``, ``idtmod`` or ``absdelay``), compiled by ``make`` with OpenVAF into ``build/lkmon.osdi`` for ngspice. Its ports are those of the IP plus REP, which sinks the replica leakage as a current; IREF and REP read their currents through 1 kOhm and 1 Ohm. It computes

.. math::

   I_{mon} = X(T, V_{NW}) \, \frac{I_{rep}}{1000}, \qquad
   I_k = W_k \, \tau(\mathrm{code}) \, (1 + d_k(T, I_{REF})) \, I_{REF},

.. math::

   V_{FLAG,k} = \frac{V_{DD}}{2} \left(1 + \tanh \frac{\ln (I_{mon} / I_k)}{w}\right) \cdot e(V_{EN}),

with the design windows :math:`W_k` = 1.3, 1 and 0.75, the trim gain :math:`\tau = 1 + s\,(\mathrm{code} - 3)`, a smooth enable :math:`e`, and a width :math:`w` = 0.01 in ln of the current (a 1% band, well inside the 3 sigma mismatch of the trips). The magnification surface is :math:`\ln X = \sum_{i,j \le 2} x_{ij}\, t^i v^j` with :math:`t = (T - 50\,\mathrm{C}) / 50\,\mathrm{C}` and :math:`v = (V_{NW} - 1.5\,\mathrm{V}) / 0.3\,\mathrm{V}`, and the trip offsets are :math:`d_k = d_{k0} + d_{kt}\, t + d_{ku}\, u + d_{ktu}\, t u` with :math:`u = \log_{10}(I_{REF} / 158\,\mathrm{nA}) / 1.5`. The instance's operating-point variables ``x``, ``code``, ``trip_hi``, ``trip_nom`` and ``trip_lo`` give the magnification, the code read from the pins and the replica leakage at each trip. The model has no hysteresis and draws no supply current.

Its parameters come from block runs at each corner, which the model testbench (``benches/model.py``) makes through the header and cells that the sign-off gives, so the core is its extracted layout:

- magnifier (core and servo, ``benches/model_magnifier.sp``): the current that the core delivers to ``dm`` held at 0.2 V, against the replica, at 0, 25, 50, 75 and 100 C and VNW 1.2, 1.5 and 1.8 V, IREF 158 nA; :math:`x_{ij}` by least squares on :math:`\ln X`;
- sense chain (mirror and three comparators, ``benches/model_chain.sp``): each flag's falling and rising trip in sense current, from one DC sweep down from 2 to 0.4 times IREF and back up, at up to three references per temperature across what the corner can monitor there; :math:`d_k` by least squares on the mean in log of both trips against :math:`W_k I_{REF}`, and :math:`s` from codes 000 and 111 against 011.

The testbench then runs the whole circuit on transistors through one 1x trip at the corner's target (a VNW ramp of 0.8x to 1.25x the target in 300 us, up and back down, after 400 us of start-up; the trip is the mean in log of both crossings), and runs the compiled model at the same temperature, VNW and IREF. ``trip_error_pct`` is the model's 1x trip leakage against the transistors'. The row ``model`` of the specification holds it within 10% at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - typical
     - slow
     - fast
   * - Target of the 1x trip (nA)
     - 9.26
     - 5.00
     - 3051
   * - Temperature and VNW at the trip
     - 27 C, 1.477 V
     - 58 C, 1.252 V
     - 100 C, 1.469 V
   * - Transistors' 1x trip (nA, extraction)
     - 9.280
     - 5.031
     - 3061.6
   * - Rising against falling trip on the ramp (%)
     - +2.2
     - +4.5
     - +0.1
   * - Model's 1x trip (nA, model)
     - 9.256
     - 5.045
     - 3064.6
   * - ``trip_error_pct`` (limit -10 to 10)
     - -0.26
     - +0.28
     - +0.10
   * - Model's magnification at the corner's own point
     - 0.997 (27 C, 1.5 V)
     - 1.100 (0 C, 1.8 V)
     - 0.992 (100 C, 1.2 V)
   * - Worst misfit of the surface to the 15 magnifier points (%)
     - 0.12
     - 1.26
     - 0.04
   * - Sense-chain points (references and temperatures that the corner monitors)
     - 15
     - 6
     - 15
   * - Trip offsets at 50 C, 158 nA: 1.3x, 1x, 0.75x (%)
     - +1.37, -0.11, +0.18
     - +0.28, +0.84, +1.57
     - -0.28, -0.29, -0.39
   * - Worst misfit of the offsets (%)
     - 9.03
     - 0.80
     - 0.31

Source: model testbench in the sign-off run of e0d2d90 (the comparator with the switched pull-down alone; at typical the worst of the 15 sense-chain points lies 9.0% off the fitted offsets, against 0.33% in the run of 1fa16a4 with the earlier comparator, and the 1x trip still agrees within 0.26%) (block runs with the extracted core, the whole circuit with the extracted core, the compiled model). At the slow corner only 75 and 100 C have references that the corner monitors, so its offsets extrapolate to lower temperatures. The project row ``model_centre`` holds the typical corner's own magnification within 0.95 to 1.05 of the 10:1 pair's design value; a planted fault that draws the pair 9:1 moves it to 0.896 and fails that row.

``make sweep`` fits the model at each corner and runs it over the whole grid, 0 to 100 C in 5 C and VNW 1.2 to 1.8 V in 50 mV (273 points a corner), into ``build/sweep/model_grid.csv``: the magnification and each flag's trip leakage at IREF 158 nA. Over the grid the model's magnification is 0.992 to 1.018 at typical, 0.994 to 1.100 at slow and 0.992 to 1.005 at fast (model, make sweep with the cards fitted in the sign-off run of 1fa16a4). The plot shows the grid at VNW 1.2, 1.5 and 1.8 V as lines and the whole circuit's sign-off points, at IREF 5 nA and 5 uA, as circles; the grey band is the stretch row's 0.85 to 1.15.

.. image:: magnification.png

The model's magnification is the magnifier block's, read as the current into ``dm`` held at 0.2 V. The whole-circuit testbench reads the mirror's sense input instead, and the two part at the slow corner and 0 C, where the monitored current is picoamperes, far below the least target of 5 nA: at VNW 1.8 V (about 10 pA) the model gives 1.100 and the whole circuit 1.168 at IREF 5 nA and 1.293 at 5 uA, and at VNW 1.2 and 1.5 V the whole circuit reads 0.6 to 6% above the model, more at IREF 5 uA. There the sense stage's follower carries the whole IREF floor, ``dm`` falls to millivolts, and the follower's gate tunnelling adds to the sensed current (see "Magnification at slow, 0 C, VNW 1.8 V" in ``doc/failures.rst``). The model row compares the two at one point a corner, where a target is reached, and there they agree within 0.2%.

Plots
-----

Flags against leakage at the typical corner, on a ramp of the replica leakage up and back down around a 9.3 nA target:

.. image:: flags_typical.png

Flags, leakage and the servo's gate ``vg`` after 2x steps of the leakage at 400 us (up) and 500 us (down), slow corner:

.. image:: settle_slow.png

The drawn core (``layout/lkm_core.tcl``, rendered by ``layout/render.py``):

.. image:: lkm_core_layout.png

Area
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 22 16 20

   * - Block
     - Instances
     - Devices each
     - Gate and plate area each (um2)
     - Area (um2)
     - Source
   * - ``lkm_core``
     - 1
     - 292
     - 85.9
     - 1454
     - drawn (GDS bounding box)
   * - ``lkm_servo``
     - 1
     - 111
     - 650
     - 2553
     - estimate
   * - ``lkm_mirror``
     - 1
     - 103
     - 22678
     - 111344
     - estimate
   * - ``lkm_comp``
     - 3
     - 23
     - 21.7
     - 336 (all three)
     - estimate
   * - Total
     -
     -
     -
     - 115688 (0.116 mm2)
     - drawn core and estimates

Source: make area at 1914675 (``benches/area.py``). The core is drawn; the other blocks are estimates, not layouts: each device gets the footprint of the core's drawn islands (a contacted finger pitch of L + 0.38 um plus 0.30 um of island ends, by the finger width plus 0.55 um; a MIM plate plus 0.5 um on each side), times the ratio of the core's drawn area to its own devices' footprints (2.22), which carries wiring, wells and dummies. That ratio comes from an array of small units and is likely pessimistic for the mirror's long devices. The mirror's reference side dominates the area: the IREF diode and the three windows are stacks of four thick-oxide NMOS of L = 9 um with up to 240 fingers of 0.48 um each (22,700 um2 of gate), sized for matching and low zero-bias leakage at 5 nA.

Limits not met
--------------

The list of open items is ``signoff/pending``, which CI prints. At the sign-off run of e0d2d90 it holds: the settle row (86.0 us at typical, 94.2 us at slow and 21.6 us at fast against 20 us; the servo's error takes 45 to 59 fC from the rising flags after the up edge and 20 to 27 fC from the falling flags after the down edge, against a budget of 0.3 fC, and d1 travels 44 to 76 mV; three forms of a regulated pair mirror failed in design runs, see "Well step settling" in ``doc/failures.rst``); a tool item of the core's extraction (the diffusion area of devices whose source and drain share a net); and two crossing cases outside the span of the fast corner at 100 C. The stretch rows are printed and gate nothing: the magnification is 1.29 at slow, 0 C, VNW 1.8 V against 0.85 to 1.15, and the flags are valid 146 to 608 us after a supply ramp against 50 us; what limits each is recorded in ``doc/failures.rst``.
