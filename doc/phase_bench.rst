Open-loop phase bench
=====================

The bench ``benches/phase.sp`` runs the converter's power stage without its control. Two
``esk_phase`` cells switch 180 degrees apart into a ``cap_cmim`` output bank at a fixed
load, driven by ideal floating pulse sources. You use it to see whether the stage works
in the slow-switching limit that the plan chose, where the output resistance follows the
flying capacitance and the timing alone. The sign-off command runs it for the stretch
rows phase_reff_full, phase_reff, phase_vout and phase_ripple, which gate nothing.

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
   * - VG11 to VG24
     - each gate and its switch's domain
     - ideal floating pulse sources

The sign-off command supplies the models, the temperature, the cells and the parameters
``vdd``, ``iload``, ``s1_boost`` and ``off_ratio``. The deck holds the design point's t_ON of 3 ns and
t_DEAD of 0.4 ns in ``.param`` lines.

Switching and gate drive
------------------------

Each phase runs A (S1 and S3 on) for t_ON, all off for t_OFF, B (S2 and S4 on) for t_ON
and all off for t_OFF, so the period is T = 2 (t_ON + t_OFF). Phase 2 is in B while
phase 1 is in A. Each pulse rises and falls in 50 ps inside its t_ON, so the switches of
one phase are all off for the whole t_OFF.

Every gate source sits on its switch's own domain and swings from 0 V to the drive above
it. The parameter ``s1_boost`` picks the drive of S1.

.. list-table:: Gate drive
   :header-rows: 1
   :widths: 16 28 28 28

   * - Switch
     - Source referenced to
     - Drive at s1_boost = 0
     - Drive at s1_boost = 1
   * - S1
     - CT
     - VIN - 1.0 V
     - VIN + 0.2 V
   * - S2
     - VOUT
     - VIN - 1.0 V
     - VIN - 1.0 V
   * - S3
     - CB
     - VIN - 1.0 V
     - VIN - 1.0 V
   * - S4
     - ground
     - VIN - 1.0 V
     - VIN - 1.0 V

The drive of VIN - 1.0 V stands for VIN - VOUT at the 1.0 V output. With s1_boost = 1,
S1 gets the bootstrap of the plan, charged from the pumped rail.

Runs and figures
----------------

One deck holds two transients. The first runs at t_OFF = t_DEAD, the second at
t_OFF = off_ratio t_ON after ``alterparam`` and ``reset``. Every row sets off_ratio to 1,
so the second transient runs at t_OFF = t_ON unless you give another ratio. Each starts from the node voltages of
the slow-switching steady state, set by ``.ic`` from ``vdd``, ``iload`` and
R_eff,full = (t_ON + t_OFF) / (2 Cf) with Cf = 26 pF for both phases. Each then runs
100 periods to settle and measures the 10 periods after them. The output time constant
is Cout R_eff, tens of ns, and a whole number of periods keeps the mean free of the
switching phase.

.. list-table:: Printed figures
   :header-rows: 1
   :widths: 22 10 68

   * - Figure
     - Unit
     - Meaning
   * - reff_full_ohm
     - ohm
     - (vdd / 2 - mean VOUT) / iload at t_OFF = t_DEAD
   * - reff_ohm
     - ohm
     - the same at t_OFF = off_ratio t_ON
   * - vout_v
     - V
     - mean VOUT at t_OFF = t_DEAD
   * - ripple_mv
     - mV
     - peak-to-peak VOUT at t_OFF = t_DEAD
   * - vout_long_v
     - V
     - mean VOUT at t_OFF = off_ratio t_ON
   * - ripple_long_mv
     - mV
     - peak-to-peak VOUT at t_OFF = off_ratio t_ON
   * - vout_long_min_v
     - V
     - lowest VOUT at t_OFF = off_ratio t_ON

The deck also prints the raw measures vout_mean, vout_max and vout_min of each
transient, which no row reads.

Running the bench
-----------------

Run from the project's root. For one point on the schematic:

.. code-block:: sh

   signoff sim signoff/eskerpump.toml phase --schematic --corner tt --at vdd=2.2 --at iload=1.5m --at s1_boost=1 --at off_ratio=1

Leave out ``--schematic`` to run on the netlist that the sign-off command extracts from
``build/gds/esk_phase.gds``. Give ``--out`` a folder of your own when you run several at
once, because each run empties its output folder first. A run on the extracted netlist
takes minutes, one on the schematic seconds.

Hand calculation
----------------

In the slow-switching limit each flying capacitor settles within t_ON, and the two phases
give

    R_eff = (t_ON + t_OFF) / (2 Cf)

with Cf the flying capacitance of both phases together. The design point's 2 x 13.0 pF
gives 65.4 ohm at t_OFF = t_DEAD and 115.4 ohm at t_OFF = t_ON, at the typical MIM
density. The ss corners use the kit's bcs MIM density, 0.9 times typical, and ff_cold
its wcs density, 1.1 times typical, which scales these values by 1/0.9 and 1/1.1.

The reference's relation R_eff = (1 + t_OFF / t_ON) R_eff,full takes R_eff,full at
t_OFF = 0. The bench measures reff_full_ohm at t_OFF = t_DEAD instead, so you predict
reff_ohm from it as reff_full_ohm (t_ON + t_ON) / (t_ON + t_DEAD), 1.765 times
reff_full_ohm. Doubling reff_full_ohm would overstate it by (t_ON + t_DEAD) / t_ON, or
13 %.

Results on the extracted netlist
--------------------------------

These runs used the netlist that the sign-off command extracted from
``build/gds/esk_phase.gds`` as built from this commit. The command was

.. code-block:: sh

   signoff sim signoff/eskerpump.toml phase --corner tt,ss_cold,ss_hot,ff_cold --at vdd=2.2,2.6 --at iload=1.5m --at s1_boost=0,1 --at off_ratio=1 -j 4 --out /tmp/lead_ext16

and ``tests/cases/phase/extracted.csv`` holds its figures as printed, written by
``eskerpump record /tmp/lead_ext16 --command "..." --out tests/cases/phase/extracted.csv``. The load is 1.5 mA
throughout.

=======  =======  ========  =============  ========  ======  =========  ===========  ==============
Corner   VIN (V)  s1_boost  reff_full_ohm  reff_ohm  vout_v  ripple_mv  vout_long_v  ripple_long_mv
=======  =======  ========  =============  ========  ======  =========  ===========  ==============
tt       2.2      1         78.3           144.0     0.983   8.3        0.884        24.4
tt       2.2      0         128.1          283.8     0.908   6.5        0.674        24.0
tt       2.6      1         65.9           122.1     1.201   12.3       1.117        29.4
tt       2.6      0         69.8           127.9     1.195   11.5       1.108        28.1
ss_cold  2.2      1         86.3           164.4     0.971   9.0        0.853        26.4
ss_cold  2.2      0         246.9          413.9     0.730   7.2        0.479        26.5
ss_cold  2.6      1         71.4           133.3     1.193   15.4       1.100        34.8
ss_cold  2.6      0         74.6           137.8     1.188   14.3       1.093        32.8
ss_hot   2.2      1         112.6          220.3     0.931   6.7        0.770        25.6
ss_hot   2.2      0         280.8          494.6     0.679   6.1        0.358        26.4
ss_hot   2.6      1         78.9           144.2     1.182   11.1       1.084        29.4
ss_hot   2.6      0         89.9           163.3     1.165   10.1       1.055        28.1
ff_cold  2.2      1         62.6           115.4     1.006   9.7        0.927        24.8
ff_cold  2.2      0         75.5           143.9     0.987   8.2        0.884        22.5
ff_cold  2.6      1         58.1           108.8     1.213   12.9       1.137        28.9
ff_cold  2.6      0         59.6           110.6     1.211   12.4       1.134        28.1
=======  =======  ========  =============  ========  ======  =========  ===========  ==============

Against the stretch rows, reff_full_ohm is over 80 ohm at 6 of the 16 points, reff_ohm
over 160 ohm at 6 and vout_v under 0.95 V at 4, all at VIN 2.2 V except ss_hot with
s1_boost = 0 at 2.6 V. The ripple stays under the 60 mV row everywhere.

Results on the schematic
------------------------

The command was

.. code-block:: sh

   signoff sim signoff/eskerpump.toml phase --schematic --corner tt,ss_cold,ss_hot,ff_cold --at vdd=2.2,2.6 --at iload=1.5m --at s1_boost=0,1 --at off_ratio=1 -j 2 --out /tmp/lead_sch16

and ``tests/cases/phase/schematic.csv`` holds its figures.

=======  =======  ========  =============  ========  ======  =========  ===========  ==============
Corner   VIN (V)  s1_boost  reff_full_ohm  reff_ohm  vout_v  ripple_mv  vout_long_v  ripple_long_mv
=======  =======  ========  =============  ========  ======  =========  ===========  ==============
tt       2.2      1         77.3           142.8     0.984   8.1        0.886        24.2
tt       2.2      0         122.6          275.3     0.916   6.2        0.687        23.5
tt       2.6      1         64.9           121.1     1.203   11.9       1.118        29.0
tt       2.6      0         68.2           126.4     1.198   11.2       1.110        27.7
ss_cold  2.2      1         85.3           163.0     0.972   8.9        0.856        26.3
ss_cold  2.2      0         239.0          406.7     0.742   6.8        0.490        26.0
ss_cold  2.6      1         70.6           132.7     1.194   15.0       1.101        34.4
ss_cold  2.6      0         73.1           136.6     1.190   14.0       1.095        32.5
ss_hot   2.2      1         110.1          215.0     0.935   6.5        0.778        24.9
ss_hot   2.2      0         268.1          483.0     0.698   5.5        0.375        25.6
ss_hot   2.6      1         77.4           142.7     1.184   10.6       1.086        28.9
ss_hot   2.6      0         87.2           160.3     1.169   9.7        1.060        27.5
ff_cold  2.2      1         62.0           114.8     1.007   9.5        0.928        24.7
ff_cold  2.2      0         73.7           141.3     0.989   7.9        0.888        22.2
ff_cold  2.6      1         57.2           107.9     1.214   12.6       1.138        28.6
ff_cold  2.6      0         58.4           109.5     1.212   12.1       1.136        27.7
=======  =======  ========  =============  ========  ======  =========  ===========  ==============

The extracted netlist reads up to 5 % more output resistance than the schematic, the
most at VIN 2.2 V with s1_boost = 0.

Against the hand calculation
----------------------------

The table gives the deviation of each extracted figure from the hand calculation at the
corner's MIM density. The reff_full_ohm column compares with the slow-switching value,
the reff_ohm column with reff_full_ohm scaled by 1.765.

.. list-table:: Deviation from the hand calculation, extracted netlist
   :header-rows: 1
   :widths: 20 16 16 24 24

   * - Corner
     - VIN (V)
     - s1_boost
     - reff_full_ohm
     - reff_ohm
   * - tt
     - 2.2
     - 1
     - +19.7 %
     - +4.3 %
   * - tt
     - 2.2
     - 0
     - +95.9 %
     - +25.6 %
   * - tt
     - 2.6
     - 1
     - +0.7 %
     - +5.0 %
   * - tt
     - 2.6
     - 0
     - +6.7 %
     - +3.9 %
   * - ss_cold
     - 2.2
     - 1
     - +18.8 %
     - +8.0 %
   * - ss_cold
     - 2.2
     - 0
     - +239.9 %
     - -5.0 %
   * - ss_cold
     - 2.6
     - 1
     - -1.7 %
     - +5.7 %
   * - ss_cold
     - 2.6
     - 0
     - +2.6 %
     - +4.7 %
   * - ss_hot
     - 2.2
     - 1
     - +55.0 %
     - +10.9 %
   * - ss_hot
     - 2.2
     - 0
     - +286.5 %
     - -0.2 %
   * - ss_hot
     - 2.6
     - 1
     - +8.7 %
     - +3.5 %
   * - ss_hot
     - 2.6
     - 0
     - +23.7 %
     - +3.0 %
   * - ff_cold
     - 2.2
     - 1
     - +5.4 %
     - +4.4 %
   * - ff_cold
     - 2.2
     - 0
     - +27.0 %
     - +8.0 %
   * - ff_cold
     - 2.6
     - 1
     - -2.3 %
     - +6.2 %
   * - ff_cold
     - 2.6
     - 0
     - +0.3 %
     - +5.1 %

The test ``tests/test_phase_bench.py`` reads the extracted tt runs and holds each
comparison to 15 %. The cases with s1_boost = 1 gate, those with s1_boost = 0 run
beside them. Three cases miss and stand as strict expected failures.

.. list-table:: Listed misses of the test
   :header-rows: 1
   :widths: 60 40

   * - Test case
     - Deviation
   * - ``test_reff_full_against_hand[tt-2.2V-s1_boost1]``
     - +19.7 %
   * - ``test_reff_full_against_hand[tt-2.2V-s1_boost0]``
     - +95.9 %
   * - ``test_reff_against_scaled_reff_full[tt-2.2V-s1_boost0]``
     - +25.6 %

Why VIN 2.2 V misses
--------------------

At VIN 2.2 V the drive of S2 and S3 is 1.2 V above a source that sits at VOUT, about 1 V
above the bulk, and the body effect leaves too little overdrive to settle the flying
capacitors within t_ON. The stage then works between the slow- and fast-switching
limits, and its output resistance no longer scales with t_ON + t_OFF alone. Three runs
of the schematic at tt, VIN 2.2 V and s1_boost = 1 show where the resistance comes from.
Each ran an edited copy of the deck with 60 settling periods, which settles this case
fully, and with some drives raised to 2.4 V. Those copies are not kept.

.. list-table:: Schematic, tt, VIN 2.2 V, s1_boost = 1, drives raised
   :header-rows: 1
   :widths: 40 30 30

   * - Drive raised to 2.4 V
     - reff_full_ohm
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

A drive of VIN - VOUT on S2 and S3 therefore does not reach the slow-switching limit at
VIN 2.2 V, while 2.4 V does. The plan's drive of S2 from VP gives about that much. A
bootstrap of S3 from VIN gives about 2.2 V and has not been run.

Ripple trough at a regulated mean
---------------------------------

You can set off_ratio so that the second transient sits where the loop would hold VOUT.
The second review's case on the droop comparator asks where the ripple trough lies when
the mean sits 20 mV under the 1.0 V reference at VIN 2.6 V and 1.5 mA. On the extracted
netlist at tt with s1_boost = 1, off_ratio 2.4 (t_OFF = 7.2 ns) gives that mean.

.. code-block:: sh

   signoff sim signoff/eskerpump.toml phase --corner tt --at vdd=2.6 --at iload=1.5m --at s1_boost=1 --at off_ratio=2.4 -j 1 --out /tmp/lead_trough_2.4

.. list-table:: Extracted, tt, VIN 2.6 V, 1.5 mA, s1_boost = 1
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - off_ratio
     - vout_long_v
     - ripple_long_mv
     - vout_long_min_v
     - reff_ohm
   * - 2.4
     - 0.980
     - 58.6
     - 0.946
     - 213.3
   * - 2.45
     - 0.975
     - 59.7
     - 0.941
     - 216.6
   * - 2.5
     - 0.970
     - 60.8
     - 0.935
     - 219.9
   * - 2.67
     - 0.953
     - 64.4
     - 0.917
     - 231.0

The other rows came from the same command with the ratio changed. The trough lies
34 mV under the mean, below the 0.97 V threshold of a droop comparator set 30 mV under
the reference, so the case holds for this design point. The ripple at this point is
close to the 60 mV row and above the plan's 45 mV design target.

Two ratios, 2.35 and 2.39, stopped the second transient near 965 ns with "Timestep too
small" at the gate source of S4 in phase 2. The record reader refuses such a run. Every
row runs at off_ratio 1, where none of the 16 runs failed, but a study at another ratio
may need a second try at a nearby value.

Checks of the bench itself
--------------------------

A run of the slowest case on the extracted netlist, ss_hot at VIN 2.2 V with
s1_boost = 0, with 150 settling periods in place of 100 moved every figure by less than
0.05 %. With 60 settling periods the same case read ripple_mv 4 % high, because VOUT was
still drifting through the window, so the bench settles for 100. A run of the schematic
at tt, VIN 2.2 V and s1_boost = 1 with a time step limit of 5 ps in place of 20 ps moved
every figure by less than 0.05 %. That run used the deck with 60 settling periods.
These three runs used edited copies of the deck, run through ngspice by hand on the
netlists that ``signoff sim`` had written, and the copies are not kept.

Simulation cost
---------------

One run of the extracted stage at tt, VIN 2.2 V and s1_boost = 1 on one thread took
434 core-seconds in ngspice for 2.068 us of simulated time, 748 ns at t_OFF = t_DEAD and
1,320 ns at t_OFF = t_ON. That is 210 core-seconds per simulated microsecond. Extraction
and matching added about 1 s. The command was

.. code-block:: sh

   /usr/bin/time -v signoff sim signoff/eskerpump.toml phase --corner tt --at vdd=2.2 --at iload=1.5m --at s1_boost=1 -j 1 --out /tmp/phase_bench_cost

and reported 434.9 s user and 2.6 s system time at 100 % of one core. It ran the deck
before off_ratio became a parameter, whose runs are the same as those at off_ratio 1. The machine has 8
cores, and its one-minute load average stayed between 1.0 and 1.9 during the run. The
schematic costs about 8 core-seconds per simulated microsecond, from the user and system
time of its 16-run sweep.

In CI the sign-off runs this bench 20 times, at five corners, two VIN and two drive
choices. On a clean clone with an empty HOME and nothing else running, ``bash .ci/run``
took 19 min 5 s of wall time and 7,355 core-seconds in all, and the sign-off's spec check
took 1,097 s of that. At the ff_hot corner, which the table above leaves out, the
sign-off gave
reff_full_ohm 77.6 ohm at VIN 2.2 V and 63.3 ohm at 2.6 V with s1_boost = 1, and 106.5
and 69.4 ohm with s1_boost = 0.
