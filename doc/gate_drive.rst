Gate drive
==========

``esk_gdrv`` drives the four switches of one phase. Each switch has its own domain, a buffer
chain for each of its segments, and S1 and S3 each have a bootstrap capacitor with a refill
switch. Two instances sit beside the two ``esk_phase`` instances. This page gives the cell, how
``eskerpump size`` sizes it, what the model counts for it, how it agrees with ngspice, the
gate-drive bench's figures and the stress check. The page "Gate-drive bench" gives the bench in
full and the page "Layout" the drawing.

The cell
--------

The committed design point puts S2 on VQ, S1's refill on VQ and S4 on VIN, and every switch
has two segments.

.. list-table:: Domains of the committed design point
   :header-rows: 1
   :widths: 10 14 22 24 30

   * - Switch
     - Low side
     - High side
     - Devices
     - Chains
   * - S4
     - VSS
     - VIN
     - ``sg13_hv_nmos``, ``sg13_hv_pmos``
     - S4 and S4W
   * - S3
     - CB
     - BS3, its bootstrap's top
     - the same, hv PMOS bootstrap and refill
     - S3 and S3W
   * - S2
     - VOUT
     - VQ, the other phase's BS3
     - the same
     - S2 and S2W
   * - S1
     - CT
     - BS1, its bootstrap's top
     - the same, hv PMOS bootstrap and refill
     - S1 and S1W

Every NMOS sits in the substrate. Every PMOS sits in an NWell tied to its domain's high side,
so each domain has a well of its own. An S4 on VDRV would take ``sg13_lv`` devices, and the
cell's template and layout draw that too.

.. list-table:: Ports of ``esk_gdrv``
   :header-rows: 1
   :widths: 28 72

   * - Port
     - Function
   * - VIN, VOUT, VSS
     - the converter's nets
   * - VQ
     - S2's supply and S1's refill rail, the other phase's BS3 at the level above
   * - VDRV
     - S4's supply where the design puts S4 on VDRV, else not a port
   * - CT, CB
     - this phase's flying pair
   * - BS1, BS3
     - the bootstraps' tops, so that a bench can start and probe them
   * - IN1 to IN4, IN1W to IN4W
     - chain inputs, high turns the switch on, each swinging over its domain, a W input only
       for a switch with a wide segment
   * - R1, R3
     - refill inputs, high in this phase's state B, over S1's and S3's domains
   * - G1 to G4, G1W to G4W
     - the switches' gates

Each refill switch is an hv PMOS between its rail (VIN for S3, VQ for S1) and the bootstrap's
top, with its well on the top, driven by an inverter of its own domain from R1 or R3. It
conducts in state B only, from when the state's switches have moved CT and CB until just before
they let go. A refill gated by the switch's own gate would conduct backwards in t_OFF after
state A, when the gate sits on the domain's low side and the bootstrap's top lies a volt above
the rail, and it would empty the bootstrap every period. An earlier inverter that turned the
refill on through the smallest NMOS took about 1 ns to open it, which left the bootstraps up to
0.4 V short and collapsed the stage at ss_hot and VIN 2.2 V on the gate-drive bench. The order
now comes from the refill inputs' timing alone.

No bootstrap can pass the hv rating. S3's fills from VIN while CB sits at 0, so V_B3 stays under
VIN plus CB's dip below ground. S1's fills from VQ while CT sits at VOUT, and VQ - VOUT is the
other phase's V_B3. At start-up, with every node at 0 V, the refill PMOS's body diode charges
BS3 to VIN less a diode before the first state B. A start-up run by hand of the earlier point's
drivers (VIN ramped to 2.6 V, tt and ff_cold, a scratch deck that the project does not keep)
kept every bootstrap under 2.70 V. No start-up run of the committed point was made.

Sizing
------

``eskerpump size`` sizes the drivers from the switch widths after its search and writes them
into ``[driver.*]``, ``[refill.*]`` and ``[bootstrap_units]`` of the design point
(``src/eskerpump/drivers.py``).

.. list-table:: The sizing rule
   :header-rows: 1
   :widths: 34 66

   * - Item
     - Rule
   * - stages
     - two inverters, or four where the first NMOS would pass 2 um
   * - taper
     - 14 on the last stage, 6 on the stage before it
   * - PMOS width
     - twice the NMOS width
   * - length
     - 0.45 um hv, 0.13 um lv
   * - fingers
     - at most 10 um hv and 5 um lv, about 50 and 90 ohm of poly each
   * - refill switch
     - three of its own R C in t_ON at ss_hot and VIN 2.2 V, L 0.4 um, driven by an inverter at
       taper 6
   * - bootstrap units
     - the design's capacitance in units of 40 um, 4 fingers of 2.5 um
   * - budget
     - a chain whose estimated overhead passes a fifth of its switch's gate charge is refused

The plan leaves about a fifth of each switch's gate charge for its driver. The chain bench
``tests/cases/drivers/taper.py`` runs one chain into its switch segment and gives its supply
charge beyond the gate, its delays and its edges. On the earlier design point of commit b4b8010
(``taper.py --taper 14 --corner tt --corner ss_hot --corner ss_cold --corner ff_hot``) taper 14 kept the
overhead of S1, S3 and S4 at 0.179, 0.175 and 0.197 of the bench's gate charge at their worst
corners, with hv edges of 0.7 to 1.4 ns. Taper 12 reached 0.214 and taper 10 0.276.

A driver needs enough supply. S2's chain of the design point of commit 80fb3f3 at other
supplies gives the table below (``taper.py --chain s2 --supply 1.2 --supply 1.4 --supply 1.6 --supply 1.8 --supply
2.2 --corner ss_hot --corner ss_cold --corner tt``).

.. list-table:: S2's chain against its supply at ss_hot
   :header-rows: 1

   * - Supply
     - Overhead of the gate charge
     - On delay
     - Off delay
     - Rise
     - Fall
   * - 1.2 V
     - 0.372
     - 2.19 ns
     - 3.86 ns
     - 2.80 ns
     - not finished
   * - 1.4 V
     - 0.231
     - 1.44 ns
     - 2.75 ns
     - 2.22 ns
     - 2.19 ns
   * - 1.6 V
     - 0.199
     - 1.07 ns
     - 2.10 ns
     - 1.89 ns
     - 1.60 ns
   * - 2.2 V
     - 0.175
     - 0.72 ns
     - 1.26 ns
     - 1.42 ns
     - 1.00 ns

The search therefore keeps every hv driver's supply at 1.6 V or more on the floor. The earlier
point put S2 on VIN, whose driver has VIN - VOUT, 1.2 V at VIN 2.2 V, and the search now takes
VQ for S2. The page "Sizing study" gives the search with this rule.

What the model counts
---------------------

The model tables each chain's and each refill driver's supply charge in ngspice at every corner
(``src/eskerpump/overhead.py``), charges it at its switch's rail, droops the bootstraps by it,
and leaves each bootstrap short of its rail by its refill switch's drop. Each refill is open for
t_ON less the part in which its input keeps it shut, 2.1 ns for S1's and 1.4 ns for S3's
(``model.REFILL_SHUT_NS``, which a test holds equal to the bench's input timing). The page
"Converter model" gives the terms. The table below comes from ``eskerpump model`` on commit
6b03642, at the efficiency row's point, 1 mA and VIN 2.4 V, with the 0.10 mW control allowance.

.. list-table:: The drivers in the model at 1 mA and VIN 2.4 V
   :header-rows: 1

   * - Term
     - tt
     - ss_hot, the worst
   * - gates of S1 to S4
     - 182.6 uW
     - 223.2 uW
   * - drivers of S1 to S4, refills included
     - 76.9 uW
     - 96.4 uW
   * - of which S1's and S3's, with their refill switches' gates
     - 65.6 uW
     - 82.0 uW
   * - S1's and S3's refill drops
     - 15.1 and 10.3 mV
     - 29.4 and 26.4 mV
   * - efficiency
     - 61.04 %
     - 58.18 %

The refill switches, sized to three of their own time constants in t_ON, hold most of the
drivers' charge. A smaller refill would trade that charge for a deeper refill drop, which this
issue has not studied.

Agreement with ngspice
----------------------

``make check-model`` runs the design point with its real drivers at tt and ss_hot, 1 mA, VIN
2.4 V and the model's t_OFF, each input an ideal pulse over its domain, each refill input high
in state B, and the bootstraps' wells as the kit's diode. Both figures leave out the control
allowance. The figures come from a run by hand on commit edfe406.

.. list-table:: The design point with its drivers in ngspice
   :header-rows: 1

   * - Point
     - Figure
     - Model
     - ngspice
     - Deviation
   * - tt, t_OFF 6.59 ns
     - efficiency
     - 65.01 %
     - 61.70 %
     - +5.4 %
   * - tt, t_OFF 6.59 ns
     - output resistance
     - 199.9 ohm
     - 213.8 ohm
     - -6.5 %
   * - ss_hot, t_OFF 4.22 ns
     - efficiency
     - 61.77 %
     - 57.32 %
     - +7.8 %
   * - ss_hot, t_OFF 4.22 ns
     - output resistance
     - 200.1 ohm
     - 226.5 ohm
     - -11.7 %

Both lie within 15 %. The model reads efficiency high by 5 to 8 % and output resistance low by
7 to 12 %. The drivers' edges of 1 to 1.4 ns shorten each switch's full conduction inside t_ON,
which the model does not count, and the model leaves out the charge of the drivers' wells as
they ride on CT, CB and VQ. With the 0.10 mW control allowance the bench's 57.32 % at ss_hot
stands for about 54.2 %, under the efficiency row's 55 %. The row is the converter's and stays
open on the pending list until the converter's own load bench runs.

The gate-drive bench
--------------------

``benches/gdrv.sp`` runs both phases with their ``esk_gdrv`` at the model's t_OFF for tt, each
input an ideal pulse over its domain on the timing table below, and the sign-off runs it on the
extracted netlist at every corner for the stretch rows ``gdrv_*``. You write the deck from the
design point with ``eskerpump bench gdrv``. The page "Gate-drive bench" gives it in full.

.. list-table:: Input timing, ns after the state's edges
   :header-rows: 1

   * - Input
     - Rising
     - Falling
   * - S1
     - 0.91
     - 0.30
   * - S2
     - 1.60
     - 0
   * - S3
     - 0.80
     - -0.40
   * - S4
     - 0.95
     - 0.60
   * - R1
     - 2.60
     - 0.50
   * - R3
     - 2.20
     - 0.80

The control must give its level shifters' outputs this timing. S4 turns on before S2, S1 holds
CT at VIN until S4's gate starts to rise, and S3 falls early so that S4 never turns on into it.
The table below comes from ``signoff sim signoff/eskerpump.toml gdrv --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`` at ``--at vdd=2.2,2.6 --at iload=1.5m`` and at ``--at vdd=2.4
--at iload=1m`` on commit 4ef0e36, extracted. Each cell gives tt, then the worst corner, which is
ss_hot where none is named.

.. list-table:: The gate-drive bench, extracted
   :header-rows: 1

   * - Figure
     - 2.2 V, 1.5 mA
     - 2.6 V, 1.5 mA
     - 2.4 V, 1 mA
   * - VOUT
     - 0.969, 0.904 V
     - 0.912, 0.750 V
     - 0.927, 0.793 V
   * - efficiency with the 0.10 mW control allowance
     - 40.3, 37.5 %
     - 54.3, 45.1 %
     - 54.1, 47.3 %
   * - S1's bootstrap at turn-on
     - 1.72, 1.67 V
     - 2.31, 2.29 V ff_cold
     - 2.13, 2.11 V
   * - S3's bootstrap at turn-on
     - 1.87, 1.86 V ff_cold
     - 2.47, 2.43 V ff_cold
     - 2.27, 2.24 V ff_cold
   * - highest bootstrap
     - 2.17, 2.19 V ff_cold
     - 2.68, 2.73 V
     - 2.45, 2.48 V
   * - S1's refill drop
     - 29, 98 mV
     - 37, 73 mV
     - 33, 70 mV
   * - S3's refill drop
     - 32, 66 mV
     - -29, -21 mV
     - -14, 6 mV
   * - S1's driver beyond its gate charge
     - 29, 35 %
     - 40, 45 %
     - 40, 46 %
   * - S2's driver
     - 7, 15 %
     - 10, 12 %
     - 10, 13 %
   * - S3's driver
     - 27, 31 %
     - 56, 58 %
     - 56, 61 %
   * - S4's driver
     - 11, 12 %
     - 11, 12 % ff_hot
     - 11, 12 %
   * - skew of state A
     - 0.74, 1.10 ns
     - 0.10, 0.14 ns
     - 0.13, 0.21 ns
   * - skew of state B
     - 0.37, 0.42 ns ff_hot
     - 0.06, 0.08 ns ss_cold
     - 0.08, 0.09 ns ss_cold
   * - CT above VIN
     - 0.080, 0.162 V ff_cold
     - 0.094, 0.097 V ss_cold
     - 0.091, 0.095 V ss_cold
   * - lowest CB
     - -0.134, -0.192 V ff_cold
     - -0.169, -0.226 V
     - -0.108, -0.153 V
   * - stress margin
     - -0.27, -0.28 V ss_cold
     - -0.64, -0.66 V ff_cold
     - -0.46, -0.47 V ff_cold

The flying pair stays within 0.3 V of its rails and the S1 to S2 and S3 to S4 dead times stay
positive at every corner. The bootstraps stay under 2.73 V. The cost per simulated microsecond
of the extracted bench at tt on one thread is 366 s at VIN 2.2 V, 159 s at 2.6 V and 163 s at
2.4 V.

What is not met
~~~~~~~~~~~~~~~

- The skew rows miss at VIN 2.2 V. The timing table absorbs the spread, so the S1 to S2 and S3
  to S4 dead times stay positive, and the control must reproduce it.
- S1's and S3's drivers take 27 to 61 % of their switches' gate charge, against the plan's
  fifth. Their refill switches' gates hold most of it. At tt S1's and S3's drivers draw 57 uW
  beyond their gates at 2.4 V and 1 mA, 33 uW of it beyond the fifth.
- The stress row misses at every corner, at VIN 2.6 V by 0.66 V (section "Device stress").
- The bench runs tt's t_OFF at every corner, and the timing table cuts 0.9 to 1.6 ns from each
  state's conduction, so its output resistance reads 259 ohm at tt, VIN 2.6 V, where the model
  with the ideally timed drivers of ``make check-model`` reads 200 ohm. At ss_hot VOUT falls to
  0.75 V, where the loop would shorten t_OFF. The efficiency at 1 mA and VIN 2.4 V with real
  drivers therefore reads 54.1 % at tt here, and the row of 55 % is not met by this drive. It
  is decided with the converter's own load bench, once the control sets t_OFF.
- Between S1 and S4 at VIN 2.2 V and 1.5 mA, S1 still conducts after S4 turns on at the hot
  corners, so the dead time between states A and B is negative there.
- On the t_DEAD floor at VIN 2.2 V and 1.5 mA, VOUT stays below the specification's 0.95 V at
  ss_hot. The bench reads it in the table above with t_OFF 0.433 ns, just above the floor. This
  drive does not meet the VOUT row there.

Device stress
-------------

``eskerpump stress`` holds every MOS device of a run to the plan's ratings, 3.3 V for
``sg13_hv`` devices and 1.5 V for ``sg13_lv`` devices. You run it on the raw file that a bench
writes and on the deck that made it. The gate-drive bench writes ``gdrv.raw`` at every point,
and the sign-off runs the check as the bench's post script on the extracted netlist.

.. code-block:: console

   $ .venv/bin/eskerpump stress build/signoff/eskerpump/spec/gdrv/RUN/gdrv.raw

The deck defaults to ``run.sp`` beside the raw file, which is the deck that the sign-off writes
in each run folder. You can name another deck as a second argument. The check follows the deck's
``.include`` lines, leaves out the kit's own files and flattens the subcircuits, so extracted and
schematic netlists read alike. A ``.save`` line that leaves out a device's node makes it fail.

The command prints one row for each device and terminal pair.

.. list-table:: Columns of the stress table
   :header-rows: 1
   :widths: 20 80

   * - Column
     - Meaning
   * - device
     - instance path as ngspice names it, such as ``x1.xm3``
   * - model
     - ``sg13_hv_nmos``, ``sg13_hv_pmos``, ``sg13_lv_nmos`` or ``sg13_lv_pmos``
   * - pair
     - VGS, VGD, VDS, VGB any, VGB off, VDB or VSB
   * - peak V
     - largest magnitude of the pair over the run
   * - at ns
     - time of the peak
   * - rating V
     - the plan's rating, on judged pairs only
   * - margin V
     - rating less peak
   * - kit V
     - the kit's SOA warning value from its model card, marked ``over`` when exceeded
   * - verdict
     - pass, FAIL, printed or never off

Peaks are magnitudes, so a PMOS's negative VGS reads positive. The check judges VGS, VGD and VDS
at every instant and VGB only while the channel is off, which is when the larger of VGS and VGD
(VSG and VDG for a PMOS) lies below the device's threshold. It prints VDB and VSB for the
datasheet. The kit's values judge nothing.

Each threshold is the highest over the five corners, at the shortest length and at 2.5 um, with
the bulk at the source and at the rating, at a drain current of 100 nA W/L. A high threshold
counts more of the gate swing as off, so the check errs on the strict side. A test measures them
again with the kit.

.. list-table:: Thresholds held by the check
   :header-rows: 1

   * - Device
     - Threshold
   * - ``sg13_hv_nmos``
     - 1.372 V
   * - ``sg13_hv_pmos``
     - 1.958 V
   * - ``sg13_lv_nmos``
     - 0.688 V
   * - ``sg13_lv_pmos``
     - 0.750 V

After the table the command prints the device and pair with the least margin, the devices over
their rating, and ``stress_margin_v``, the least margin over every judged pair. It exits 0 when
every judged pair holds, 1 when a device is over its rating, and 2 when it cannot judge the run
(a missing, empty or garbled raw file, an unsaved node, an unknown device model, or no model
cards in the kit). As the sign-off's post script (``--post``) it exits 0 once it has judged the
run, and the stretch row ``gdrv_stress`` on ``stress_margin_v`` with ``min = 0`` gives the
verdict.

CI's wall time
--------------

Each row is ``bash .ci/run`` on a clean clone of main with an empty HOME, timed with
``/usr/bin/time -v``, the 2-core run under ``taskset -c 0,1``, with nothing else on the machine.

.. list-table:: CI before and after the drivers
   :header-rows: 1

   * - Commit and cores
     - Wall time
     - Core time
     - Spec check
   * - ba90c59, before the drivers, 8 cores
     - 5 min 58 s
     - 948 s
     - recorded when ba90c59 landed
   * - be95f53, 8 cores
     - 8 min 22 s
     - 1,811 s
     - 128 s
   * - 7152f56, 2 cores
     - 22 min 37 s
     - 2,383 s
     - 688 s

Against ba90c59 the 8-core run takes 40 % longer and the 2-core run 141 % longer than its
9 min 23 s. The growth comes from the gate-drive bench's 15 extracted runs in the spec check, the
driver tables of every corner, two agreement runs with the real drivers, and the new tests.
