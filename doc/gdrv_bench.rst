Gate-drive bench
================

The bench ``benches/gdrv.sp`` runs the power stage with its gate drivers. Two ``esk_phase``
cells switch 180 degrees apart into a ``cap_cmim`` output bank at a fixed load, and each
phase has its own ``esk_gdrv`` with both bootstraps and their refill switches. Ideal pulses
stand in for the level shifters, which do not exist yet. You use it to see how fast each
driver switches its gate, what charge it draws beyond the gate's own, what its bootstraps
hold, how far the flying pair swings while it floats, and what stress each device sees.
The sign-off command runs it for the stretch rows ``gdrv_*``, which gate nothing.

Writing the deck
----------------

The deck follows the design point. You write it with

.. code-block:: sh

   PYTHONPATH=src .venv/bin/python -m eskerpump bench gdrv

which renders ``src/eskerpump/templates/gdrv.sp.j2`` from ``designs/esk_conv.toml`` and the
model at tt, and says so on the deck's first line. The ports of both instances come from the
rendered ``esk_phase`` and ``esk_gdrv`` netlists, each domain's high side from the design's
rails, and the wide inputs only from segmented switches. ``tests/test_gdrv_bench.py`` fails
when the committed deck differs from a fresh render, so run the command again whenever you
change the design point, the template or the timing table in ``src/eskerpump/drive_bench.py``.

The circuit
-----------

.. list-table:: Elements of the bench
   :header-rows: 1
   :widths: 18 30 52

   * - Element
     - Between
     - Value
   * - X1, X2
     - VIN, VOUT and ground
     - ``esk_phase``, phase 1 and phase 2, each with its own CT and CB nodes
   * - XD1, XD2
     - the rails and phase k's CT, CB and gates
     - ``esk_gdrv`` of phase k, its VQ on the other phase's S3 bootstrap top
   * - XCOUT
     - VOUT and ground
     - ``cap_cmim`` of the design point's output bank
   * - VIN
     - VIN to ground
     - DC ``{vdd}``, also the S4 domain's supply in this design point
   * - ILOAD
     - VOUT to ground
     - DC ``{iload}``
   * - VU11 to VUR23
     - timing nodes to ground
     - unit pulses of each domain and of each refill input
   * - BIN11 to BR23
     - each driver input and its domain's low side
     - the unit pulse times the domain's supply
   * - zero-volt sources
     - in each pin of the phases and in each rail and gate pin of the drivers
     - ammeters for the charges below

.. list-table:: Domains of the design point
   :header-rows: 1
   :widths: 16 28 56

   * - Domain
     - Low side
     - High side
   * - S1
     - CT
     - its bootstrap BS1, refilled from VQ
   * - S2
     - VOUT
     - VQ, the other phase's BS3
   * - S3
     - CB
     - its bootstrap BS3, refilled from VIN
   * - S4
     - ground
     - VIN

The level shifters' charge counts in no figure, since the input sources deliver it. A VDRV
source appears only in a design point whose S4 domain runs from VDRV.

Points and start
----------------

Phase 1 runs state A (S1 and S3 on) for t_ON, floats for t_OFF, runs state B (S2 and S4
on) for t_ON and floats for t_OFF. Phase 2 runs the other state. The deck holds the design
point's t_ON of 3.97 ns and t_DEAD of 0.36 ns.

t_OFF and the wide segments come from the model's loop solution at tt for each point of
the rows. The deck cannot tell the ss corners from the ff corners, so it runs the tt
solution at every corner. A point that the deck does not hold stops the run with an error.

.. list-table:: Points of the bench
   :header-rows: 1
   :widths: 16 16 16 20 32

   * - Name in the deck
     - VIN
     - Load
     - t_OFF
     - Wide segments
   * - low
     - 2.2 V
     - 1.5 mA
     - 0.433 ns
     - on
   * - high
     - 2.6 V
     - 1.5 mA
     - 6.899 ns
     - off
   * - middle
     - 2.4 V
     - 1 mA
     - 6.594 ns
     - off

Each run starts from the model's periodic steady state as phase 1 enters state A. ``.ic``
sets VOUT, CT1, CB1, CT2, CB2 and all four bootstrap tops. Phase 1 leaves state B with both
bootstraps at their rails less the model's refill drop, and phase 2 leaves state A with both
shared with their gates. The run settles for 12 periods at point low and 10 at the others,
measures the next 4 and 2, and keeps only the measured window.

Input timing
------------

Each domain's input rises a delay after its state begins and falls a delay after its state's
t_ON ends, so you set its turn-on and its turn-off apart. The refill inputs follow state B in
the same way. The control has to reproduce this table. One table serves every corner and
point.

.. list-table:: Input edges after their state's edges, in ns
   :header-rows: 1
   :widths: 28 24 24 24

   * - Input
     - Rising
     - Falling
     - What the edges do
   * - S1
     - 0.91
     - 0.30
     - S1 holds CT at VIN while S4's gate starts to rise
   * - S2
     - 1.60
     - 0
     - S2 turns on after S4 has pulled the pair down, and falls first
   * - S3
     - 0.80
     - -0.40
     - S3 falls first of state A
   * - S4
     - 0.95
     - 0.60
     - S4 turns on first of state B and falls last
   * - R1 (S1 refill)
     - 2.60
     - 0.50
     - opens as S2 turns on, closes before S2 leaves state B
   * - R3 (S3 refill)
     - 2.20
     - 0.80
     - opens after S4 has pulled CB down, closes before S4 leaves state B

The model takes each refill's rising less falling delay, 2.1 ns for R1 and 1.4 ns for R3, as
the part of t_ON in which the refill is shut (``model.REFILL_SHUT_NS``). Change both together.

Three hazards set the order.

- S2's driver runs from VQ, which falls by VOUT when the other phase's S4 pulls its CB to
  ground. Its supply then stands at VIN less the S3 droop less VOUT, too little for the hv
  chain to pull S2's gate down. So S2 turns off first, while VQ is still high, and turns on
  after the other phase's S3 has lifted VQ again.
- S4 swings 0 to VIN, and S2 swings from VOUT, so both gates lift the floating pair through
  their gate-drain capacitance before they conduct. S4 therefore turns on before S2, and S1
  stays on until S4's gate starts to rise, which holds CT at VIN. S3 falls 0.4 ns before
  its state ends, so that S4 never turns on into it at ss_hot. At tt and VIN 2.2 V on the
  schematic, CT passed VIN by 0.358 V with the previous table, where S2 turned on before S4,
  in the sign-off command's own run. With S1 falling at 0.1 ns and S4 rising at 1.6 ns, S1
  let go before S4's gate moved and CT passed VIN by 0.394 V. That run was the sign-off's
  deck with the delays edited, run by ngspice in a folder of its own.
- A refill switch that is open while its bootstrap top lies above its rail conducts
  backwards and empties the bootstrap. Each refill input therefore opens only once state B
  has pulled its domain's low side down and closes before the gates of state B fall. At
  ss_hot and VIN 2.2 V on the schematic, opening R1 at 3.0 ns in place of 2.6 ns raised its
  drop by 21 mV, from the same edited deck. Opening R1 at 2.3 ns and R3 at 1.6 ns lowered
  both drops at VIN 2.2 V, but at ss_hot VOUT was still rising through the measured window
  and efficiency fell to 43.9 % at VIN 2.6 V and 44.2 % at 2.4 V, so the table keeps 2.6 ns
  and 2.2 ns. Those runs were the commands of ``s1`` and ``s1m`` below on commit 0200c69,
  into ``s2`` and ``s2m``.

Each pulse is shorter than t_ON by its rising less its falling delay, S2's by 1.6 ns and
S3's by 1.2 ns. At points high and middle, where t_OFF is long, this only costs output
voltage.

Printed figures
---------------

Edge figures come from the first measured period of phase 1, dead times and overlaps from
both phases. Each gate is read as a part of its domain's supply, so 50 % of S1's gate is
halfway from CT to BS1. Where the wide segments switch, a switch's rise is its earlier
segment's and its fall its later segment's.

.. list-table:: Printed figures
   :header-rows: 1
   :widths: 30 8 62

   * - Figure
     - Unit
     - Meaning
   * - delay_sK_on_ns, delay_sK_off_ns
     - ns
     - input 50 % to gate 50 % of chain K (s1 to s4, and s2w to s4w where the wide
       segments switch)
   * - rise_sK_ns, fall_sK_ns
     - ns
     - gate 10 % to 90 % and 90 % to 10 %
   * - skew_a_ns, skew_b_ns
     - ns
     - spread of the chains' delays in state A (S1, S3) and state B (S2, S4), the larger
       of turn-on and turn-off, the inputs' own delays left out
   * - order_a_ns, order_b_ns
     - ns
     - S1's gate 50 % after S3's, and S2's after S4's, as they fall
   * - dead_top_ns, dead_bottom_ns
     - ns
     - gate 50 % of the falling switch to gate 50 % of the rising one, S1 and S2, and S3
       and S4, the smaller of both transitions
   * - overlap_top_pc, overlap_bottom_pc
     - pC
     - charge through S1 while S2's gate is above 10 %, and through S4 while S3's is, both
       transitions together, zero where that window is shorter than 0.1 ns
   * - boot_s1_v, boot_s3_v
     - V
     - bootstrap voltage as its switch's input falls, after charge sharing with the gate
   * - refill_drop_s1_mv, refill_drop_s3_mv
     - mV
     - rail less bootstrap top as the refill input falls, VQ for S1 and VIN for S3
   * - boot_max_v
     - V
     - highest voltage across any of the four bootstraps
   * - supply_sK_pc
     - pC
     - driver K's charge per turn-on, where its domain's current returns: CT (S1), VOUT
       (S2), CB (S3) and ground (S4)
   * - gate_sK_pc
     - pC
     - charge into switch K's gates while its input is high, the wide gate included where
       it switches
   * - overhead_sK_pct
     - %
     - supply charge beyond the gate charge, in parts of the gate charge
   * - vout_v, ripple_mv
     - V, mV
     - mean and peak-to-peak VOUT
   * - vout_dead_v
     - V
     - mean VOUT, printed only where t_OFF is t_DEAD
   * - p_in_uw, p_switching_uw
     - uW
     - input power, and the input power less VIN iload / 2
   * - efficiency_pct, efficiency_control_pct
     - %
     - VOUT iload over p_in_uw, and the same with the plan's 0.10 mW for the control
   * - ct_above_vin_v, cb_min_v
     - V
     - highest CT of both phases less VIN, and lowest CB
   * - float_a_ns, float_b_ns
     - ns
     - time from the last gate of a state below 10 % to the first of the next above it,
       after A on phase 1 and after B on phase 2, negative where they overlap
   * - float_a_vin_pc to float_b_vss_pc
     - pC
     - charge from the pair into VIN, VOUT and ground through the phase's pins in those
       windows, zero where a window is shorter than 0.1 ns
   * - stress_margin_v
     - V
     - least margin of any device to its rating, printed by ``eskerpump stress``

Each supply charge holds the driver's refill inverter too, since it returns to the same low
side. The refill switches' gate charge therefore counts in S1's and S3's overhead. The deck
cannot part it from the chains', since the extracted netlist renumbers the devices whose
currents would tell them apart. Each bootstrap's own charge nets out over whole periods.

The deck writes its waveforms to ``gdrv.raw`` in the run's folder at every point. The
bench's post script, ``eskerpump stress --post gdrv.raw``, judges every device in them and
prints ``stress_margin_v``.

Rows
----

Each row runs at every corner, once at VIN 2.2 V and 2.6 V with 1.5 mA, and once more
(name ending in ``_1ma``) at VIN 2.4 V with 1 mA. gdrv_stress runs at VIN 2.6 V and 1.5 mA
only.

.. list-table:: Rows of the bench
   :header-rows: 1
   :widths: 28 28 44

   * - Row
     - Figure
     - Limit
   * - gdrv_skew_a, gdrv_skew_b
     - skew_a_ns, skew_b_ns
     - at most t_DEAD
   * - gdrv_cb_min
     - cb_min_v
     - at least -0.3 V
   * - gdrv_ct_above_vin
     - ct_above_vin_v
     - -0.3 V to 0.3 V
   * - gdrv_boot_max
     - boot_max_v
     - at most 3.3 V, the hv rating
   * - gdrv_overhead_s1 to gdrv_overhead_s4
     - overhead_sK_pct
     - at most 20 %, the plan's fifth of the gate charge
   * - gdrv_stress
     - stress_margin_v
     - at least 0 V

The lower limit of gdrv_ct_above_vin also catches a CT that never reaches VIN.

Running the bench
-----------------

Run from the project's root, with the project's venv at ``.venv``, which the post script
uses. For one point on the schematic:

.. code-block:: sh

   signoff sim signoff/eskerpump.toml gdrv --schematic --corner tt --at vdd=2.6 --at iload=1.5m

Leave out ``--schematic`` for the extracted netlists, after
``PYTHONPATH=src .venv/bin/python -m eskerpump build --out build``. Give ``--out`` a folder
of your own when you run several at once.

Results
-------

These runs used the deck of this page's timing table, with ``../runs`` a folder beside the
project's clone, whose run folders the project does not keep. The extracted runs used the netlists that
the sign-off command extracted from the layout that
``PYTHONPATH=src .venv/bin/python -m eskerpump build --out build`` wrote from this design point.

.. list-table:: Runs behind the figures
   :header-rows: 1
   :widths: 12 88

   * - Folder
     - Command
   * - ``s1``
     - ``signoff sim signoff/eskerpump.toml gdrv --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.2,2.6 --at iload=1.5m -j 2 --out ../runs/s1``
   * - ``s1m``
     - ``signoff sim signoff/eskerpump.toml gdrv --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.4 --at iload=1m -j 2 --out ../runs/s1m``
   * - ``x1``
     - ``signoff sim signoff/eskerpump.toml gdrv --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.2,2.6 --at iload=1.5m -j 2 --out ../runs/x1``
   * - ``x1m``
     - ``signoff sim signoff/eskerpump.toml gdrv --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.4 --at iload=1m -j 2 --out ../runs/x1m``

Each cell gives the figure at tt, then the worst of the five corners and its name where
that differs. The worst is the lowest VOUT, efficiency, bootstrap, dead time, CB and stress
margin, and the highest of the others. An overlap charge below zero is charge back from
ground through the VSS pin, which also carries every NMOS bulk's junction current.

.. list-table:: Figures on the schematic, tt and the worst corner
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 2.2 V, 1.5 mA
     - 2.6 V, 1.5 mA
     - 2.4 V, 1 mA
   * - VOUT (V)
     - 0.983, 0.938 ss_hot
     - 0.929, 0.790 ss_hot
     - 0.945, 0.838 ss_hot
   * - efficiency (%)
     - 44.7, 41.6 ss_hot
     - 59.7, 51.0 ss_hot
     - 61.2, 48.1 ff_hot
   * - efficiency with the control's 0.10 mW (%)
     - 43.3, 40.4 ss_hot
     - 57.2, 48.9 ss_hot
     - 57.4, 45.5 ff_hot
   * - bootstrap S1 (V)
     - 1.76, 1.73 ss_hot
     - 2.34, 2.32 ff_cold
     - 2.15, 2.14 ff_cold
   * - bootstrap S3 (V)
     - 1.90, 1.89 ff_cold
     - 2.48, 2.45 ff_cold
     - 2.28, 2.26 ff_cold
   * - highest bootstrap (V)
     - 2.17, 2.18 ff_cold
     - 2.67, 2.71 ss_hot
     - 2.44, 2.49 ff_hot
   * - refill drop S1 (mV)
     - 26, 71 ss_hot
     - 37, 61 ss_hot
     - 32, 55 ss_hot
   * - refill drop S3 (mV)
     - 35, 68 ss_hot
     - -26, -19 ff_cold
     - -11, 4 ss_hot
   * - overhead S1 (%)
     - 41, 44 ss_hot
     - 57, 62 ss_hot
     - 58, 64 ss_hot
   * - overhead S2 (%)
     - 8, 14 ss_hot
     - 12, 14 ff_cold
     - 10, 13 ff_cold
   * - overhead S3 (%)
     - 39, 40 ss_hot
     - 84, 88 ss_hot
     - 86, 90 ss_hot
   * - overhead S4 (%)
     - 13, 14 ss_hot
     - 12, 13 ss_cold
     - 13
   * - skew A (ns)
     - 0.30, 0.76 ss_hot
     - 0.13, 0.18 ss_hot
     - 0.15, 0.22 ss_hot
   * - skew B (ns)
     - 0.31, 0.36 ss_hot
     - 0.09, 0.11 ff_hot
     - 0.08, 0.09 ff_hot
   * - dead time S1 to S2 (ns)
     - 0.86, 0.22 ss_hot
     - 7.66, 7.55 ss_hot
     - 7.34, 7.18 ss_hot
   * - dead time S3 to S4 (ns)
     - 0.38, 0.27 ss_hot
     - 6.92, 6.80 ss_hot
     - 6.59, 6.45 ss_hot
   * - overlap charge S1 and S2 (pC)
     - 0.000, 0.035 ss_hot
     - 0.000
     - 0.000
   * - overlap charge S3 and S4 (pC)
     - -0.312, 0.000 ff_cold
     - 0.000
     - 0.000
   * - CT above VIN (V)
     - 0.178, 0.296 ff_cold
     - 0.150, 0.162 ff_cold
     - 0.143, 0.152 ff_cold
   * - lowest CB (V)
     - -0.141, -0.258 ff_cold
     - -0.174, -0.216 ss_hot
     - -0.106, -0.151 ff_hot
   * - stress margin (V)
     - -0.28
     - -0.62, -0.65 ff_hot
     - -0.46

.. list-table:: Figures on the extracted netlist, tt and the worst corner
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 2.2 V, 1.5 mA
     - 2.6 V, 1.5 mA
     - 2.4 V, 1 mA
   * - VOUT (V)
     - 0.969, 0.904 ss_hot
     - 0.912, 0.750 ss_hot
     - 0.927, 0.793 ss_hot
   * - efficiency (%)
     - 41.5, 38.6 ss_hot
     - 56.5, 47.0 ss_hot
     - 57.4, 50.3 ss_hot
   * - efficiency with the control's 0.10 mW (%)
     - 40.3, 37.5 ss_hot
     - 54.3, 45.1 ss_hot
     - 54.1, 47.3 ss_hot
   * - bootstrap S1 (V)
     - 1.72, 1.67 ss_hot
     - 2.31, 2.29 ff_cold
     - 2.13, 2.11 ss_hot
   * - bootstrap S3 (V)
     - 1.87, 1.86 ff_cold
     - 2.47, 2.43 ff_cold
     - 2.27, 2.24 ff_cold
   * - highest bootstrap (V)
     - 2.17, 2.19 ff_cold
     - 2.68, 2.73 ss_hot
     - 2.45, 2.48 ss_hot
   * - refill drop S1 (mV)
     - 29, 98 ss_hot
     - 37, 73 ss_hot
     - 33, 70 ss_hot
   * - refill drop S3 (mV)
     - 32, 66 ss_hot
     - -29, -21 ss_hot
     - -14, 6 ss_hot
   * - overhead S1 (%)
     - 29, 35 ss_hot
     - 40, 45 ss_hot
     - 40, 46 ss_hot
   * - overhead S2 (%)
     - 7, 15 ss_hot
     - 10, 12 ss_hot
     - 10, 13 ss_hot
   * - overhead S3 (%)
     - 27, 31 ss_hot
     - 56, 58 ss_hot
     - 56, 61 ss_hot
   * - overhead S4 (%)
     - 11, 12 ss_hot
     - 11, 12 ff_hot
     - 11, 12 ss_hot
   * - skew A (ns)
     - 0.74, 1.10 ss_hot
     - 0.10, 0.14 ss_hot
     - 0.13, 0.21 ss_hot
   * - skew B (ns)
     - 0.37, 0.42 ff_hot
     - 0.06, 0.08 ss_cold
     - 0.08, 0.09 ss_cold
   * - dead time S1 to S2 (ns)
     - 0.49, 0.14 ss_hot
     - 7.69, 7.67 ss_hot
     - 7.37, 7.33 ss_hot
   * - dead time S3 to S4 (ns)
     - 0.49, 0.38 ss_hot
     - 6.95, 6.84 ss_hot
     - 6.63, 6.50 ss_hot
   * - overlap charge S1 and S2 (pC)
     - 0.012, 0.070 ss_hot
     - 0.000
     - 0.000
   * - overlap charge S3 and S4 (pC)
     - -0.222, 1.323 ss_hot
     - 0.000
     - 0.000
   * - CT above VIN (V)
     - 0.080, 0.162 ff_cold
     - 0.094, 0.097 ss_cold
     - 0.091, 0.095 ss_cold
   * - lowest CB (V)
     - -0.134, -0.192 ff_cold
     - -0.169, -0.226 ss_hot
     - -0.108, -0.153 ss_hot
   * - stress margin (V)
     - -0.27, -0.28 ss_cold
     - -0.64, -0.66 ff_cold
     - -0.46, -0.47 ff_cold

The extracted stage keeps CT within 0.3 V above VIN and CB above -0.3 V at every corner and
point, and its S1 to S2 and S3 to S4 dead times stay positive. Against the schematic,
extraction lowers efficiency by 3 to 4 points at tt and ss_hot.

Two readings need care.

- The overlap charge of S3 and S4 at ss_hot and VIN 2.2 V, extracted, is S4's own current
  as it pulls the pair down. S3's gate lingers above 10 % of its supply while CB falls, but
  its VGS stays at or below 0.49 V in the waveforms of that run, below the hv NMOS
  threshold, so S3 does not conduct.
- At ff_hot and VIN 2.4 V VOUT still rises by 16 mV from the first half of the measured
  period to the second on the schematic, so that run's efficiency counts charge that
  still fills the output bank.

.. list-table:: Rows on the extracted runs
   :header-rows: 1
   :widths: 30 14 56

   * - Row
     - Verdict
     - Where it misses
   * - gdrv_skew_a
     - missed
     - at VIN 2.2 V at every corner but ff_cold, met at 2.6 V
   * - gdrv_skew_b
     - missed
     - at VIN 2.2 V at tt, ff_hot and ss_hot, met at 2.6 V
   * - gdrv_skew_a_1ma, gdrv_skew_b_1ma
     - met
     - nowhere
   * - gdrv_cb_min, gdrv_cb_min_1ma
     - met
     - nowhere
   * - gdrv_ct_above_vin, gdrv_ct_above_vin_1ma
     - met
     - nowhere
   * - gdrv_boot_max, gdrv_boot_max_1ma
     - met
     - nowhere
   * - gdrv_overhead_s1, gdrv_overhead_s1_1ma
     - missed
     - every corner and point
   * - gdrv_overhead_s2, gdrv_overhead_s2_1ma
     - met
     - nowhere
   * - gdrv_overhead_s3, gdrv_overhead_s3_1ma
     - missed
     - every corner and point
   * - gdrv_overhead_s4, gdrv_overhead_s4_1ma
     - met
     - nowhere
   * - gdrv_stress
     - missed
     - every corner

What the misses cost:

.. list-table:: Misses on the extracted netlist
   :header-rows: 1
   :widths: 26 74

   * - Miss
     - Cost
   * - gdrv_skew_a, gdrv_skew_b
     - Nothing by themselves. The rows compare the chains' own spread with t_DEAD, and the
       input timing takes it up, so the S1 to S2 and S3 to S4 dead times stay positive. The
       control has to reproduce the timing table.
   * - gdrv_overhead_s1, gdrv_overhead_s3
     - The S1 and S3 drivers draw 129 uW beyond their gates' charge at tt and VIN 2.2 V,
       66 uW at 2.6 V and 57 uW at 2.4 V, taken at VIN per coulomb for both phases. Of this,
       38 uW, 38 uW and 33 uW lie beyond the plan's fifth.
   * - gdrv_stress
     - See the next section.
   * - S1 and S4 at VIN 2.2 V, 1.5 mA
     - S1 still conducts after S4 turns on at the hot corners, so the dead time between
       states A and B is negative there. The charge that crosses runs from VIN through the
       flying capacitor to ground.
   * - S1 and S2 at ss_hot, 2.2 V
     - The overlap charge would cost 35 uW, 1 % of the input power, if all of it crossed
       from VIN to VOUT.
   * - shortened pulses
     - S2's later turn-on and S3's earlier turn-off cost output voltage where t_OFF is long.
       At tt and VIN 2.6 V on the schematic, the previous table gave VOUT 0.953 V and
       61.1 % efficiency, and took CB to -0.33 V. That run was the sign-off's deck with
       the previous delays, run by ngspice in a folder of its own.

Device stress
-------------

The post script judged every run. Every run fails the plan's rule of VGB while off, on S1
and its wide segment and on the S1 chains' output NMOS (``XD1_2N``, ``XD1W_2N`` and their
phase 2 twins). On the schematic 12 devices fail at VIN 2.2 V and 4 at 2.4 V and 2.6 V. The
extracted netlist counts S1's fingers apart, so 14 to 18 devices fail at 2.2 V and 8 at the
others. Their sources sit on CT, which sits at VIN while S1's gate falls at the end of
state A. The check counts a device as off once its VGS is below the highest threshold of the
five corners, 1.372 V for the hv NMOS, so VGB reaches VIN plus that threshold while it still
calls the channel off. A bootstrapped high-side NMOS meets this at any gate speed.

.. list-table:: Least margins at tt and VIN 2.6 V
   :header-rows: 1
   :widths: 24 26 16 17 17

   * - Device
     - What it is
     - Pair
     - Schematic (V)
     - Extracted (V)
   * - XD1_2N, XD2_2N
     - S1 chain's output NMOS, ``XD1.X48`` and ``XD2.X48`` extracted
     - VGB off
     - -0.623
     - -0.621
   * - XS1 of X1, X2
     - S1, its three fingers ``X12``, ``X17`` and ``X28`` extracted
     - VGB off
     - -0.516
     - -0.644

Cost
----

ngspice alone took these times on one thread at tt, on the extracted decks of ``x1`` and
``x1m``, run one after another in a folder of their own with ``/usr/bin/time``.

.. list-table:: Cost of one extracted run
   :header-rows: 1
   :widths: 22 20 20 20

   * - Point
     - Simulated
     - Time
     - Per microsecond
   * - 2.2 V, 1.5 mA
     - 140.9 ns
     - 51.5 s
     - 366 s
   * - 2.6 V, 1.5 mA
     - 260.9 ns
     - 41.5 s
     - 159 s
   * - 2.4 V, 1 mA
     - 253.5 ns
     - 41.4 s
     - 163 s

The 2.2 V point costs the most per microsecond, since its period of 8.8 ns holds as many
edges as the others' 21 ns.

Inside the sign-off command, with two runs at once, the stress check after each and
extraction, the commands of ``x1`` and ``x1m`` took 317 s and 122 s of wall time.
