Open-loop phase bench
=====================

The bench ``benches/phase.sp`` runs the converter's power stage without its control. Two
``esk_phase`` cells switch 180 degrees apart into a ``cap_cmim`` output bank at a fixed
load, and ideal sources drive their gates as the plan's gate drive will. You use it to
see whether the stage works in the slow-switching limit that the plan chose, where the
output resistance follows the flying capacitance and the timing alone. The sign-off
command runs it for the stretch rows phase_reff_dead, phase_reff, phase_vout and
phase_ripple, which gate nothing.

The circuit
-----------

.. list-table:: Elements of the bench
   :header-rows: 1
   :widths: 16 28 56

   * - Element
     - Between
     - Value
   * - X1, X2
     - VIN, VOUT and ground
     - ``esk_phase``, phase 1 and phase 2, each with its own CT and CB nodes
   * - XCOUT
     - VOUT and ground
     - ``cap_cmim`` 74.54 um x 74.54 um, m = 24, the design point's 200 pF
   * - VIN
     - VIN and ground
     - DC ``{vdd}``
   * - ILOAD
     - VOUT to ground
     - DC ``{iload}``
   * - VA, VB
     - timing nodes A and B
     - unit pulses of states A and B
   * - BG11 to BG24
     - each gate and its switch's reference
     - ideal sources that scale A or B to the drive of the switch
   * - VMARK
     - node MARK and ground
     - a pulse whose edges lie 20 ps before every gate edge, loaded by 1 kohm

The sign-off command supplies the models, the temperature, the cells and the parameters
``vdd``, ``iload``, ``drive`` and ``off_ratio``. The deck holds the design point's t_ON of
3 ns and t_DEAD of 0.4 ns in ``.param`` lines, and a test holds them to
``designs/esk_conv.toml``.

Switching and gate drive
------------------------

Each phase runs A (S1 and S3 on) for t_ON, all off for t_OFF, B (S2 and S4 on) for t_ON
and all off for t_OFF, so the period is T = 2 (t_ON + t_OFF). Phase 2 is in B while
phase 1 is in A. Each pulse rises and falls in 50 ps inside its t_ON, so the switches of
one phase are all off for the whole t_OFF.

The parameter ``drive`` picks the gate drive. Drive 2 is the plan's, from section "Gate
drive" of "eskerpump architecture". Drives 0 and 1 are the earlier bench's drive of VIN - VOUT, kept so that you can
compare with the runs recorded before the plan's drive existed.

.. list-table:: Gate drive in the on state
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Switch
     - Low side
     - drive 0
     - drive 1
     - drive 2
   * - S1
     - CT
     - CT + VIN - 1.0 V
     - CT + VIN + 0.2 V
     - CT + VIN + 0.2 V, the bootstrap charged from VP
   * - S2
     - VOUT
     - VOUT + VIN - 1.0 V
     - VOUT + VIN - 1.0 V
     - VP = VIN + 1.2 V
   * - S3
     - CB
     - CB + VIN - 1.0 V
     - CB + VIN - 1.0 V
     - CB + VIN, the bootstrap charged from VIN
   * - S4
     - ground
     - VIN - 1.0 V
     - VIN - 1.0 V
     - VDRV = 1.2 V

S4 takes VDRV and not VIN. Its source sits on ground with no body effect, so 1.2 V
already drives it hard, and the gate charge it draws from VDRV is about half of what a
drive from VIN would draw. Efficiency at 1 mA is the row most at risk, and on the
schematic at tt and VIN 2.2 V a drive of 2.4 V on S4 lowered the output resistance only
from 63.5 to 61.5 ohm (section "Why VIN 2.2 V missed before").

Runs and figures
----------------

One deck holds two transients. The first runs at t_OFF = t_DEAD, the dead-time floor of
the loop, and the second at t_OFF = off_ratio t_ON after ``alterparam`` and ``reset``.
Every row sets off_ratio to 1. Each transient starts from the node voltages of the
slow-switching steady state, set by ``.ic`` from ``vdd``, ``iload`` and
(t_ON + t_OFF) / (2 Cf) with Cf = 26 pF for both phases. It settles for 30 periods at
drive 2 and for 100 periods at drives 0 and 1, whose output resistance lies far from the
start, and then measures 10 periods.

ngspice chooses the time step, up to t_ON / 10, with breakpoints at the pulse edges.
VMARK puts one more breakpoint 20 ps ahead of every gate edge, so that the step is short
when an edge begins (section "Time step too small").

.. list-table:: Printed figures
   :header-rows: 1
   :widths: 22 10 68

   * - Figure
     - Unit
     - Meaning
   * - reff_dead_ohm
     - ohm
     - (vdd / 2 - mean VOUT) / iload at t_OFF = t_DEAD, the output resistance at the
       dead-time floor
   * - reff_ohm
     - ohm
     - the same at t_OFF = off_ratio t_ON
   * - vout_v
     - V
     - mean VOUT at t_OFF = t_DEAD
   * - ripple_mv
     - mV
     - peak-to-peak VOUT at t_OFF = t_DEAD
   * - cb_min_v
     - V
     - lowest voltage of CB1 and CB2 at t_OFF = t_DEAD
   * - ct_max_v
     - V
     - highest voltage of CT1 and CT2 at t_OFF = t_DEAD
   * - vout_long_v
     - V
     - mean VOUT at t_OFF = off_ratio t_ON
   * - ripple_long_mv
     - mV
     - peak-to-peak VOUT at t_OFF = off_ratio t_ON
   * - vout_long_min_v
     - V
     - lowest VOUT at t_OFF = off_ratio t_ON

The deck also prints the raw measures of each transient, which no row reads.

Running the bench
-----------------

Run from the project's root. For one point on the schematic:

.. code-block:: sh

   signoff sim signoff/eskerpump.toml phase --schematic --corner tt --at vdd=2.2 --at iload=1.5m --at drive=2 --at off_ratio=1

Leave out ``--schematic`` to run on the netlist that the sign-off command extracts from
``build/gds/esk_phase.gds``. Give ``--out`` a folder of your own when you run several at
once, because each run empties its output folder first. ``eskerpump record`` collects the
runs of such a folder into a CSV record.

Design points with wide segments
--------------------------------

The deck is written by hand. The committed design point has a wide segment on every switch,
so ``esk_phase`` has the ports G1W to G4W after G4, and X1 and X2 give each wide gate the node
of its narrow gate:

.. code-block:: none

   X1 VIN VOUT 0 CT1 CB1 G11 G12 G13 G14 G11 G12 G13 G14 esk_phase
   X2 VIN VOUT 0 CT2 CB2 G21 G22 G23 G24 G21 G22 G23 G24 esk_phase

For a design point whose switches lack a wide segment, leave out that switch's repeated node.
The test ``test_bench_connects_every_port_of_the_phase`` fails as soon as the committed design
point and the deck's X lines differ in their port count, since ngspice would stop with "Too
few parameters for subcircuit type".

Both segments conduct in both transients. That is the plan at the dead-time floor, so
reff_dead_ohm, vout_v and ripple_mv stand. The plan turns the wide segments off once t_OFF
exceeds ``control.wide_leave``, 3.34 ns, which the second transient does not reach at the
rows' off_ratio of 1 (t_OFF 3 ns), so reff_ohm, vout_long_v and ripple_long_mv stand too. At a
larger off_ratio the deck's stage would be wider than the plan's. To hold the wide segments off
there, give them their own gate nodes and sources that follow BG11 to BG24 while ``long`` is 0
and sit on each switch's reference while it is 1.

Hand calculation
----------------

In the slow-switching limit each flying capacitor settles within t_ON, and the two phases
give

    R_eff = (t_ON + t_OFF) / (2 Cf)

with Cf the flying capacitance of both phases together. At the dead-time floor the design
point's 2 x 13.0 pF gives 65.4 ohm at the typical MIM density. The ss corners use the
kit's bcs MIM density, 0.9 times typical, and the ff corners its wcs density, 1.1 times
typical, which scales this value by 1/0.9 and 1/1.1.

The reference's relation R_eff = (1 + t_OFF / t_ON) R_eff,full takes R_eff,full at
t_OFF = 0. You get R_eff,full from reff_dead_ohm as reff_dead_ohm t_ON / (t_ON + t_DEAD),
and predict reff_ohm at off_ratio 1 as 2 R_eff,full, 1.765 times reff_dead_ohm.

Results on the extracted netlist
--------------------------------

These runs used the netlist that the sign-off command extracted from
``build/gds/esk_phase.gds`` with 20 um fingers contacted at both ends. The command was

.. code-block:: sh

   signoff sim signoff/eskerpump.toml phase --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.2,2.6 --at iload=1.5m --at drive=0,1,2 --at off_ratio=1 -j 7 --out /tmp/rec30b

and ``tests/cases/phase/extracted.csv`` holds its figures as printed, written by
``eskerpump record``. The load is 1.5 mA throughout.

=======  =======  =====  =============  ========  ======  =========  ========  ========
Corner   VIN (V)  drive  reff_dead_ohm  reff_ohm  vout_v  ripple_mv  cb_min_v  ct_max_v
=======  =======  =====  =============  ========  ======  =========  ========  ========
tt       2.2      2      65.0           121.5     1.003   15.2       -0.66     3.03
tt       2.2      1      81.8           151.2     0.977   8.2        -0.56     2.95
tt       2.2      0      158.0          333.8     0.863   6.3        -0.55     2.62
tt       2.6      2      64.6           121.1     1.203   15.9       -0.69     3.49
tt       2.6      1      66.6           123.3     1.200   13.0       -0.63     3.45
tt       2.6      0      71.1           130.2     1.193   11.6       -0.59     3.35
ss_cold  2.2      2      71.1           133.7     0.993   18.1       -0.68     3.03
ss_cold  2.2      1      97.2           198.6     0.954   8.0        -0.57     2.95
ss_cold  2.2      0      310.5          484.9     0.634   6.9        -0.56     2.17
ss_cold  2.6      2      70.9           133.5     1.194   18.9       -0.70     3.49
ss_cold  2.6      1      72.5           134.9     1.191   15.6       -0.65     3.45
ss_cold  2.6      0      77.0           141.9     1.185   13.7       -0.60     3.34
ss_hot   2.2      2      75.4           139.3     0.987   14.5       -0.69     3.07
ss_hot   2.2      1      117.0          234.1     0.925   6.8        -0.58     3.00
ss_hot   2.2      0      306.7          520.7     0.640   6.1        -0.56     2.25
ss_hot   2.6      2      74.4           137.9     1.188   15.4       -0.72     3.53
ss_hot   2.6      1      79.5           145.1     1.181   11.8       -0.64     3.50
ss_hot   2.6      0      91.2           165.9     1.163   10.2       -0.63     3.37
ff_cold  2.2      2      57.9           109.1     1.013   15.2       -0.63     2.99
ff_cold  2.2      1      65.0           119.3     1.002   9.5        -0.55     2.92
ff_cold  2.2      0      86.1           174.5     0.971   7.4        -0.52     2.78
ff_cold  2.6      2      57.7           108.9     1.213   16.0       -0.64     3.41
ff_cold  2.6      1      58.9           109.9     1.212   13.5       -0.61     3.40
ff_cold  2.6      0      60.6           112.3     1.209   12.2       -0.57     3.33
ff_hot   2.2      2      61.0           112.8     1.009   12.1       -0.64     2.99
ff_hot   2.2      1      78.7           142.5     0.982   7.1        -0.55     2.95
ff_hot   2.2      0      111.4          224.9     0.933   5.9        -0.51     2.74
ff_hot   2.6      2      60.2           111.8     1.210   12.8       -0.66     3.42
ff_hot   2.6      1      63.6           116.3     1.205   10.1       -0.62     3.42
ff_hot   2.6      0      69.9           126.4     1.195   8.9        -0.56     3.33
=======  =======  =====  =============  ========  ======  =========  ========  ========

With the plan's drive the stage meets all four stretch rows at every corner and both
VIN. The worst case is ss_hot at VIN 2.2 V with 75.4 ohm at the floor and 0.987 V. With
the earlier drives reff_dead_ohm is over 80 ohm at 9 of the 20 points, all at VIN 2.2 V
but ss_hot with drive 0 at 2.6 V, and vout_v is under 0.95 V at 5, all at VIN 2.2 V.

The other extracted runs on this page, unless a section says otherwise, ran on the layout
of commit 347340b, whose gates were contacted at the top only. The same 30 points on that
layout (``--out /tmp/rec30``) differ from the record above by at most 0.8 % in
reff_dead_ohm, 0.6 % in reff_ohm, 1.5 % in ripple_mv and 7.5 % in cb_min_v.

Against the hand calculation
----------------------------

With the plan's drive reff_dead_ohm lies within -2.9 % and +3.9 % of the hand calculation
at the corner's MIM density at all ten points, and reff_ohm lies 4.6 % to 6.9 % above
the value scaled from reff_dead_ohm.

The test ``tests/test_phase_bench.py`` reads the tt runs of the record and holds each
comparison to 15 %. Four cases miss and stand as strict expected failures, each on the
pending list. All four run at an earlier drive.

.. list-table:: Listed misses of the test
   :header-rows: 1
   :widths: 58 42

   * - Test case
     - Deviation
   * - ``test_reff_dead_against_hand[tt-2.2V-drive1]``
     - 81.8 against 65.4 ohm, +25.1 %
   * - ``test_reff_dead_against_hand[tt-2.2V-drive0]``
     - 158.0 against 65.4 ohm, +141.6 %
   * - ``test_reff_against_scaled_reff_dead[tt-2.2V-drive0]``
     - 333.8 against 278.7 ohm, +19.8 %
   * - ``test_earlier_drives_against_earlier_record[0-2.2]``
     - 158.0 against 128.1 ohm, +23.3 %

Why VIN 2.2 V missed before
---------------------------

At VIN 2.2 V the earlier drive of S2 and S3 is 1.2 V above a source that sits at VOUT,
about 1 V above the bulk, and the body effect leaves too little overdrive to settle the
flying capacitors within t_ON. Three runs of the schematic with 5 um fingers at tt,
VIN 2.2 V and S1 boosted showed where the resistance came from. Each ran an edited copy
of the earlier deck with 60 settling periods and some drives raised to 2.4 V. Those
copies are not kept.

.. list-table:: Schematic, tt, VIN 2.2 V, S1 boosted, drives raised
   :header-rows: 1
   :widths: 40 30 30

   * - Drive raised to 2.4 V
     - reff_dead_ohm
     - reff_ohm
   * - S2 and S3
     - 63.5
     - 119.4
   * - S4
     - 73.4
     - 135.9
   * - S2, S3 and S4
     - 61.5
     - 117.0

The plan's drive of S2 from VP and S3 from a bootstrap of VIN is what drive 2 now runs,
and it gives 65.0 ohm on the extracted netlist.

Earlier drives against the earlier record
-----------------------------------------

``tests/cases/phase/earlier_extracted.csv`` holds the runs of the earlier bench, with 5 um
fingers, a time step of at most 20 ps, and s1_boost in place of drive. The reader takes
its s1_boost 0 and 1 as drives 0 and 1 and its reff_full_ohm as reff_dead_ohm, because
the earlier bench printed the same quantity under that name.
``tests/cases/phase/earlier_schematic.csv`` holds the same runs on the schematic.

At tt the new runs at drive 1 and at drive 0 with VIN 2.6 V lie 1.0 % to 5.0 % above the
earlier ones. Drive 0 at VIN 2.2 V lies 23.3 % above, and the slow corners at VIN 2.2 V
move by up to 26 %. There the switches barely conduct, the stage leaves the slow limit
and its output resistance follows the switches. The finger width changes the switch near
threshold. An operating point of 120 um at tt, 10 mV across it and its source 1 V above
the bulk gave the on-resistances below (``/tmp/ron/ron.sp``, not kept).

.. list-table:: On-resistance of 120 um, tt, source 1 V above the bulk
   :header-rows: 1
   :widths: 30 35 35

   * - Gate to source
     - 24 fingers of 5 um
     - 6 fingers of 20 um
   * - 1.2 V
     - 59.7 ohm
     - 65.8 ohm
   * - 2.4 V
     - 16.1 ohm
     - 16.0 ohm

At a gate drive of 2.4 V the two widths agree, and with the plan's drive the stage stays
in the slow limit, where the switches hardly set the output resistance.

Node excursions
---------------

The flying capacitor's nodes float during t_OFF, so the charge that the switches move at
their edges shifts CT and CB together. With the plan's drive CB falls to between 0.63 and
0.72 V below ground and CT rises to between 0.79 and 0.93 V above VIN. The earlier drives
with their smaller gate swings give 0.51 to 0.65 V below ground. So the junctions of S3
and S4 at CB are forward-biased by up to 0.72 V in every t_OFF, and S1 has its drain up
to 0.93 V below its source with its gate on the source. Neither shows in the output
figures at this load. The gate-drive benches of step 4 and the stress check must show
whether any switch or junction conducts there, and the pending row release:check:stress
carries this.

Ripple trough at a regulated mean
---------------------------------

You can set off_ratio so that the second transient sits where the loop would hold VOUT.
The second review's case on the droop comparator asks where the ripple trough lies when
the mean sits about 20 mV under the 1.0 V reference at VIN 2.6 V and 1.5 mA.

.. code-block:: sh

   signoff sim signoff/eskerpump.toml phase --corner tt --at vdd=2.6 --at iload=1.5m --at drive=1,2 --at off_ratio=2.35,2.39 -j 4 --out /tmp/trough_new

.. list-table:: Extracted, tt, VIN 2.6 V, 1.5 mA
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - drive
     - off_ratio
     - vout_long_v
     - ripple_long_mv
     - vout_long_min_v
     - reff_ohm
   * - 1
     - 2.35
     - 0.983
     - 58.4
     - 0.950
     - 211.3
   * - 1
     - 2.39
     - 0.979
     - 59.3
     - 0.946
     - 214.0
   * - 2
     - 2.35
     - 0.987
     - 62.2
     - 0.953
     - 208.6
   * - 2
     - 2.39
     - 0.983
     - 63.1
     - 0.948
     - 211.2

The trough lies 33 to 35 mV under the mean, below the 0.97 V threshold of a droop
comparator set 30 mV under the reference, so the case holds. With the plan's drive the
ripple at this point is over the 60 mV row, because that drive settles each packet more
fully. The loop will regulate here, so the ripple row needs a smaller Cf or a larger Cout from the
sizing of step 3.

The earlier bench on 5 um fingers gave 0.980 V, 58.6 mV and a 0.946 V trough at
off_ratio 2.4 with S1 boosted, recorded before this change.

Time step too small
-------------------

The earlier bench stopped with "Timestep too small" at off_ratio 2.35 and 2.39 (tt,
VIN 2.6 V, S1 boosted, extracted). Both runs stopped at the start of a rising gate edge,
at 964.8 ns (A rising, 48 periods of 20.1 ns) and 966.15 ns (B rising). The same happened
far more often once the step was left to ngspice. With a limit of t_ON / 10 and no
marker, 2 of 6 schematic points at tt stopped (``--out /tmp/sch_new``), and with 20 ohm
in series with each gate 7 of 30 points over all corners (``--out /tmp/sch_m3``). Each
stopped at the first step after the breakpoint where a gate edge begins, at 17.0 ns or
492 ns.

The cause is how ngspice enters an edge. Across the quiet t_OFF the step grows to the
limit, and the last step is cut to land on the edge's first breakpoint. From there
Newton did not converge even at steps of 4e-22 s, while CB sat about 0.4 V below ground
with the junctions at CB forward-biased. Edited copies of the deck, not kept, tried
other mends on the three points that stopped first. A higher iteration limit
(itl4 = 100), the KLU solver and a 1e12 ohm shunt at every node left all three stopping.
Gear integration alone, an edge of 51 ps and a 100 ps limit each left one or two, and
100 ohm in series with each gate left one. Gear integration with 20 ohm passed these
three but left 28 of 90 points of a wider sweep stopping (``--out /tmp/sch_m2``). A
breakpoint 20 ps before each edge, which makes ngspice approach the edge in short steps,
passed every point, and the deck now carries it as VMARK. No tolerance of the sign-off
runs was changed.

.. list-table:: Runs with the marker
   :header-rows: 1
   :widths: 50 50

   * - Run
     - Result
   * - schematic, 5 corners, both VIN, drives 0 to 2, off_ratio 1, 2.35 and 2.39
       (``--out /tmp/sch_m4``)
     - 90 of 90 ran through
   * - extracted, the record above (``--out /tmp/rec30b``), and the same 30 points on the
       layout of 347340b (``--out /tmp/rec30``)
     - 30 of 30 ran through, both times
   * - extracted, tt, VIN 2.6 V, drives 1 and 2, off_ratio 2.35 and 2.39
       (``--out /tmp/trough_new``)
     - 4 of 4 ran through
   * - extracted, ss_cold, ss_hot, ff_cold and ff_hot, both VIN, drive 2, off_ratio 2.35
       and 2.39 (``--out /tmp/trough_corners``)
     - 16 of 16 ran through
   * - the earlier bench and layout with VMARK added, tt, VIN 2.6 V, S1 boosted,
       off_ratio 2.35 and 2.39 (``--out /tmp/old_trough_mark``)
     - 2 of 2 ran through, where the same runs without it (``--out /tmp/old_trough``)
       stopped at 964.8 and 966.15 ns

The last two runs used a copy of the project at the earlier commit with its own build,
one of them with VMARK added to its deck. Those copies are not kept.

Checks of the bench itself
--------------------------

The same extracted deck at tt, VIN 2.2 V and drive 1 ran once with the earlier step
(``tran 10p`` with a 20 ps limit) and once with the step left to ngspice, both by hand
from the files that ``signoff sim --out /tmp/cost_new`` wrote.

.. list-table:: Step limit 20 ps against t_ON / 10, extracted, tt, VIN 2.2 V, drive 1
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - 20 ps
     - t_ON / 10
     - Change
   * - reff_dead_ohm
     - 81.594
     - 81.498
     - -0.12 %
   * - reff_ohm
     - 150.956
     - 150.834
     - -0.08 %
   * - vout_v
     - 0.97761
     - 0.97775
     - +0.01 %
   * - ripple_mv
     - 8.228
     - 8.188
     - -0.49 %
   * - cb_min_v
     - -0.53738
     - -0.53735
     - 0.00 %
   * - ct_max_v
     - 2.91802
     - 2.91803
     - 0.00 %
   * - vout_long_v
     - 0.87357
     - 0.87375
     - +0.02 %
   * - ripple_long_mv
     - 24.334
     - 24.312
     - -0.09 %

Every figure moves by less than 0.5 %.

Edited copies of the deck on the schematic with drive 2 settled for 100, 40 and 25
periods at ss_hot and ss_cold with VIN 2.2 V and ff_cold with VIN 2.6 V. Against 100
periods, 25 moved reff_dead_ohm and reff_ohm by at most 0.02 %, ripple_mv by at most
0.4 % and ripple_long_mv by at most 0.2 %. The deck settles for 30. These copies are not
kept.

Simulation cost
---------------

The page "Layout" gives the device count of the extracted stage.

.. list-table:: One run on one thread, extracted, tt, VIN 2.2 V
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Bench and layout
     - Simulated
     - User time
     - Per microsecond
     - Command
   * - earlier, 5 um fingers, 20 ps limit, S1 boosted
     - 2.068 us
     - 434.9 s
     - 210 s
     - recorded before this change
   * - 20 um fingers, 20 ps limit, drive 1
     - 2.068 us
     - 211.4 s
     - 102 s
     - ngspice by hand, ``/tmp/step_old``
   * - 20 um fingers, step to ngspice, drive 1
     - 2.068 us
     - 70.9 s
     - 34 s
     - ``signoff sim ... -j 1 --out /tmp/cost_new``
   * - 20 um fingers, step to ngspice, drive 2
     - 0.752 us
     - 25.3 s
     - 34 s
     - ``signoff sim ... -j 1 --out /tmp/cost_plan``
   * - the same with gates contacted at both ends
     - 0.752 us
     - 23.2 s
     - 31 s
     - ``signoff sim ... -j 1 --out /tmp/cost_plan2``
   * - the same, run again beside the next row
     - 0.752 us
     - 24.0 s
     - 32 s
     - ``signoff sim ... -j 1`` on the build of ``designs/esk_conv.toml``
   * - ``tests/cases/designs/segmented.toml``, the X lines above, drive 2
     - 0.752 us
     - 25.8 s
     - 34 s
     - ``signoff sim ... -j 1`` on copies of the deck and the configuration
   * - the optimiser's design point, 35 fingers per phase, drive 2
     - 0.752 us
     - 41.3 s
     - 55 s
     - ``signoff sim signoff/eskerpump.toml phase --corner tt --at vdd=2.2 --at iload=1.5m --at drive=2 --at off_ratio=1 -j 1 --out /tmp/simc``
   * - the optimiser's point with the least driver supply, 30 fingers per phase, drive 2
     - 0.752 us
     - 25.5 s
     - 34 s
     - the same command, ``--out /tmp/simc2``

The signoff sim runs were timed with ``/usr/bin/time -v`` and include the extraction and
matching. ngspice alone took 66.3 s for the drive-1 run.

CI's wall time
--------------

Each row below is ``bash .ci/run`` on a clean clone of main with an empty HOME, timed with
``/usr/bin/time -v``. A run limited to 2 cores ran under ``taskset``.

.. list-table:: CI before and after this change
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - Commit and cores
     - Wall time
     - Core time
     - Spec check
     - Beside it on the machine
   * - 27dc9bc, 8 cores
     - 21 min 24 s
     - 8,179 s
     - 1,228 s
     - nothing, recorded when 27dc9bc landed
   * - 27dc9bc, 2 cores (``taskset -c 6,7``)
     - 2 h 14 min 51 s
     - 15,517 s
     - 7,965 s
     - the other runs on this page, on cores 0 to 5
   * - 347340b, 8 cores
     - 2 min 32 s
     - 362 s
     - 51 s
     - the 2-core run of 27dc9bc, on cores 6 and 7
   * - 347340b, 2 cores (``taskset -c 0,1``)
     - 4 min 24 s
     - 381 s
     - 144 s
     - the 2-core run of 27dc9bc, on cores 6 and 7

Before this change CI missed the 60-minute limit on 2 cores by 75 minutes. That run's
core time is nearly twice that of the 8-core run of the same commit, so the runs beside
it slowed it, but even its 8-core core time of 8,179 s is 68 minutes on 2 cores. The spec
check now runs the bench 10 times, with the plan's drive at five corners and
both VIN, where it ran 20 times before. Ten runs like the drive-2 run above cost about
250 core-seconds, under a twentieth of the plan's CI budget of 110 core-minutes, and the
spec check took 144 s on 2 cores, 4 % of the 60-minute limit. They are still a third of
today's CI on 8 cores (51 of 152 s) and over half of it on 2 (144 of 264 s), because
little else is built yet.

