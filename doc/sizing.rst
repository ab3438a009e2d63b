Sizing study
============

The committed design point ``designs/esk_conv.toml`` is the optimiser's. Each power switch has a
narrow segment that switches at every load and a wide segment that joins it only while the loop
sits on its t_DEAD floor. S2 switches between VOUT and VQ, the other phase's S3
bootstrap, S1's bootstrap refills from VQ too, and S4 switches between ground and VIN. This page
gives the search, the decisions it supports with each row's margin, what the control must do for
the segments, and the confirmation in ngspice. The drivers that ``eskerpump size`` sizes after
the search are on the page "Gate drive".

You write the design point with ``eskerpump size`` and the study's tables and plot with
``eskerpump study``. Both read the device tables from ``build/devices``, which ``make model`` fills.

The search
----------

``src/eskerpump/sizing.py`` searches with SciPy's differential evolution, which takes integer
variables (finger counts and rails) beside continuous ones, a fixed seed and a fixed count of
generations, and evaluates a generation in parallel with the same result on any number of
processes. SciPy is already one of the project's packages. Optuna would add a package and a
database of trials for no gain on 17 variables.

.. list-table:: Variables
   :header-rows: 1

   * - Variable
     - Range
   * - narrow segment of S1 to S4
     - 2 to 8 fingers of 20 um
   * - wide segment of S1 to S4
     - none, or 2 to 12 fingers of 20 um
   * - S2's rail, S1's refill rail, S4's rail
     - VIN, VP or VQ; VP or VQ; VDRV or VIN
   * - bootstraps of S1 and S3, VP pump
     - 2 to 30 times the gate charge each supplies per volt of VIN
   * - Cf per phase
     - 8 to 20 pF
   * - t_ON, t_DEAD
     - 2.5 to 4 ns, 0.3 to 0.6 ns

Cout takes what the MIM rule leaves beside both flying banks. The phase's layout draws switches of
two fingers or more, so a wide segment of one finger counts as none.

.. list-table:: Hard constraints
   :header-rows: 1

   * - Constraint
     - Limit
     - Where
   * - MIM area
     - 174,800 um2
     - the target
   * - R_eff at t_OFF = t_DEAD, both segments on
     - 86.7 ohm
     - ss_cold and ss_hot, VIN 2.2 V, 1.5 mA
   * - model ripple
     - 57.6 mV
     - every corner, VIN 2.6 V, 1.5 mA
   * - every gate drive and bootstrap voltage
     - 3.3 V
     - VIN 2.6 V, VP released at VOUT 0.6 V
   * - supply of each hv driver, S1's, S2's and S3's drive
     - at least 1.6 V
     - ss_cold and ss_hot, VIN 2.2 V, 1.5 mA, both segments on

An hv driver below 1.6 V spends more than a fifth of its switch's gate charge on itself at ss_hot,
and at 1.2 V it does not finish its edge in t_ON (page "Gate drive"). The search counts each
driver at the sizing rule's bound, a fifth of its switch's gate charge, and each refill switch
at the gate of a PMOS with three of its own time constants in t_ON, since the rule sizes the
drivers only after the search.

The ripple limit is the specification's 60 mV less the model's worst ripple error against ngspice,
4.2 %, which lies within the 5 % that allows it in place of the 45 mV guard. The objective is the
worst-corner efficiency at 1 mA and VIN 2.4 V with the control allowance of 0.10 mW. A point that
misses a constraint scores below every point that meets them all. A target whose constraints no
point meets ends with the binding constraint and its best value, and the command writes nothing.

``eskerpump size`` runs 24 generations of 85 points, 2,125 evaluations. ``tests/test_sizing.py``
runs it again and requires the committed file back byte for byte.

.. list-table:: ``taskset -c 0,1 eskerpump size -j 2``, runs by hand on commit f911c31, beside two ngspice runs of another bench
   :header-rows: 1

   * - Device tables
     - Tables
     - Search, drivers and writing
     - In all
     - Process wall time
   * - in ``build/devices`` already
     - from the cache
     - 41.9 s
     - 45.5 s
     - 47.5 s
   * - an empty folder (``--tables /tmp/coldtables``)
     - 190 sweeps, 15.3 s
     - 37.1 s after the tables
     - 53.6 s
     - 55.2 s

Both runs wrote the committed file again byte for byte. ``make model`` fills the cache for the
design point's own geometries before the tests run in CI.

Decisions
---------

The tables below come from ``eskerpump study`` on commit 6b03642. The study searches again with
one width per switch, then scales the committed point's narrow or wide segments and swaps its
rails, with every bootstrap resized at the committed ratio. Efficiency is in %, VOUT in V at
t_DEAD with both segments on, ripple in mV. The margins are the worst efficiency above 55 %, the
lowest VOUT at the floor above 0.95 V in mV, the sizing's ripple limit less the worst of the
two ripple figures, and the least hv driver supply (driver V) above 1.6 V in mV. Every figure
counts the drivers at the search's bound.

Two segments against one width
   Two segments give the worst efficiency 3.3 points above one width, since the narrow segments
   switch at 1 mA and the wide ones carry only the full-power floor. One width misses the
   efficiency row by 1.2 points. The design point takes two segments.

Rails
   S2 on VIN with S1's refill on VQ would lose 0.2 points against the design point's pair, but its
   driver has only VIN - VOUT, 1.21 V, and misses the least driver supply by 391 mV. S2 on VQ with
   S1's refill on VQ leads every pair that meets it by 7.2 points or more. Every pair with VP misses
   the efficiency row, since its pump adds its well's charge and four switches to two coulombs.

Width
   Narrower segments trade ripple for VOUT, and wider ones lose efficiency to gate charge at every
   corner. The ripple margin closes first above the committed width.

.. include:: sizing_tables.rst

.. figure:: sizing.png

   Worst efficiency at 1 mA, VIN 2.4 V and lowest VOUT on the floor at VIN 2.2 V against the width
   switched at 1 mA, with the committed wide segments kept and with one width per switch. Drawn by
   ``eskerpump study`` on commit 6b03642.

The control of the segments
---------------------------

The control joins the wide segments when the OTA holds t_OFF on the t_DEAD floor, and releases
them when t_OFF rises above ``wide_leave`` in ``[control]``, 2.74 ns. That value is 1.25 times
the t_OFF at which, with both segments on, the narrow ones alone would just reach the floor, the
model's largest over the five corners at VIN 2.2, 2.4 and 2.6 V and 1.5 mA. The margin is the
hysteresis, so that the segments do not toggle from period to period at the load where they
change. The VCO's t_OFF runs from t_DEAD to ``t_off_max``, 267 ns, one and a half times the
model's longest at 0.1 mA and VIN 2.6 V.

In the model, which counts the drivers' charge but switches each gate ideally for the whole
of t_ON, the narrow segments regulate alone at 1 mA and VIN 2.4 V at every corner, with t_OFF
at least 4.22 ns at ss_hot, above ``wide_leave``. With the drawn drivers and the input timing,
t_OFF at this point lies below ``wide_leave`` at ss_hot, so this rule does not keep the wide
segments off there. The droop comparator ends t_OFF early during a load step, which is not the
OTA's floor, so the control must take the join from the OTA's t_OFF alone, or the first droop
would join the wide segments for no gain and cost their gate charge until t_OFF passes
``wide_leave``.

In the model the narrow segments alone sit on the floor at VIN 2.2 V and 1.5 mA at every
corner, and with the wide ones on the loop regulates on the floor at ss_cold and ss_hot and
just above it at tt, ff_cold and ff_hot, with t_OFF of 0.43, 0.92 and 0.59 ns, below
``wide_leave``. With the drawn drivers and the input timing, the loop sits on the floor at
every corner at this point, and VOUT there falls below the specification's 0.95 V at ss_hot.
The model's figures in this section come from ``eskerpump model`` with the drivers' own tables
on commit 6b03642.

Confirmation in ngspice
-----------------------

``make check-model`` runs the optimiser's point on the power stage's schematic with rail-switched
gates, the bootstraps at the design's capacitance with the kit's well diode, VQ as a source on
VOUT, at the t_OFF where the model puts the loop. It also runs the point with its real drivers,
the page "Gate drive" gives those runs. The figures below come from a run by hand on commit
edfe406. Efficiency here leaves out the control allowance, as the bench has no control.

.. list-table:: The design point in ngspice, gates switched ideally
   :header-rows: 1

   * - Point
     - Figure
     - Model
     - ngspice
     - Deviation
   * - 1 mA, VIN 2.4 V, tt, t_OFF 6.59 ns
     - efficiency
     - 68.33 %
     - 65.31 %
     - +4.6 %
   * - 1 mA, VIN 2.4 V, ff_cold, t_OFF 8.46 ns
     - efficiency
     - 69.95 %
     - 67.13 %
     - +4.2 %
   * - 1 mA, VIN 2.4 V, ss_hot, t_OFF 4.22 ns
     - efficiency
     - 65.66 %
     - 62.23 %
     - +5.5 %
   * - 1.5 mA, VIN 2.2 V, ss_cold, t_DEAD
     - VOUT
     - 0.9947 V
     - 0.9916 V
     - +3.1 mV
   * - 1.5 mA, VIN 2.2 V, ss_hot, t_DEAD
     - VOUT
     - 0.9872 V
     - 0.9844 V
     - +2.8 mV
   * - 1.5 mA, VIN 2.2 V, ss_hot, t_DEAD
     - R_eff
     - 75.21 ohm
     - 77.05 ohm
     - -2.4 %
   * - 1.5 mA, VIN 2.6 V, ff_cold, t_OFF 8.65 ns
     - ripple
     - 54.31 mV
     - 55.42 mV
     - -2.0 %

Efficiency lies within 15 % and ripple within 5 % at every corner, the worst -3.4 % at ss_hot.
VOUT on the floor holds the 5 mV limit at both slow corners, and the bench's R_eff at t_DEAD at
ss_hot, 77.05 ohm, leaves 9.6 ohm under the sizing's 86.7 ohm.

What is not in these figures
----------------------------

These runs switch the gates ideally and hold VQ as an ideal source, so the pump's own cost and
VQ's droop are the model's alone here. The drivers' charge and edges are on the page "Gate
drive". Ripple at 0.1 mA and VIN 2.6 V reaches 70.6 mV at ss_cold in the model, where no row of
the specification applies, but its trough lies below the droop comparator's threshold, which the
control's step must take into account. No row is out of reach in the model, so no attempts are
recorded.
