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
point's t_ON of 3.8 ns and t_DEAD of 0.48 ns.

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
     - 0.48 ns, the t_DEAD floor
     - on
   * - high
     - 2.6 V
     - 1.5 mA
     - 6.70 ns
     - off
   * - middle
     - 2.4 V
     - 1 mA
     - 6.49 ns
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
the same way. The control has to reproduce this table.

.. list-table:: Input edges after their state's edges, in ns
   :header-rows: 1
   :widths: 28 24 24 24

   * - Input
     - Rising
     - Falling
     - What the falling edge does
   * - S1
     - 0.91
     - 0.40
     - S1 falls after S3
   * - S2
     - 0.90
     - 0
     - S2 falls first, while VQ is still high
   * - S3
     - 0.80
     - 0
     - S3 falls with S2
   * - S4
     - 1.40
     - 0.70
     - S4 falls last of state B
   * - R1 (S1 refill)
     - 2.60
     - 0.50
     - closes before S2 leaves state B
   * - R3 (S3 refill)
     - 2.20
     - 0.80
     - closes before S4 leaves state B

Three hazards set the order.

- S2's driver runs from VQ, which falls by VOUT when the other phase's S4 pulls its CB to
  ground. Its supply then stands at VIN less the S3 droop less VOUT, 0.7 V at VIN 2.2 V, too
  little for the hv chain to pull S2's gate down. So S2 turns off first, while VQ is still
  high, and turns on after the other phase's S3 has lifted VQ again. With all delays at zero
  (the deck of commit 893ed18, ``signoff sim ... --schematic --corner tt --at vdd=2.2``),
  S2's gate stays about 1.0 V above VOUT through state A and S1 and S2 conduct together.
- S4 now swings 0 to VIN, and its gate moves the floating pair through S4's gate-drain
  capacitance. S1 therefore stays on until S4's gate starts to rise, which holds CT at VIN,
  and S3 turns on soon after S4 falls, which holds CB at VOUT. At tt and VIN 2.2 V on the
  schematic, S1's falling delay of 0.4 ns in place of 0 took CT from 0.32 V to 0.15 V above
  VIN, and S3's rising delay of 0.8 ns in place of 1.1 ns took CB from -0.32 V to -0.16 V.
  These runs were the sign-off's deck with the delays edited, run by ngspice in a folder of
  their own.
- A refill switch that is open while its bootstrap top lies above its rail conducts
  backwards and empties the bootstrap. Each refill input therefore opens only after the
  gates of state B have risen and closes before they fall. The refill inverters turn their
  switches on through a 0.3 um NMOS, which takes about 1 ns, so the window also sets the
  refill drop.

Each pulse is shorter than t_ON by its rising less its falling delay, so each switch
conducts for up to 0.9 ns less than t_ON. At points high and middle, where t_OFF is long,
this only costs output voltage.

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

Results on the schematic
------------------------

These runs used the deck of this page's timing table, in a clone of the project whose
``../runs`` is ``/work/helpers/drivebench2/runs``. The commands were

.. code-block:: sh

   signoff sim signoff/eskerpump.toml gdrv --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.2 --at iload=1.5m -j 2 --out ../runs/s3
   signoff sim signoff/eskerpump.toml gdrv --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.2,2.6 --at iload=1.5m -j 2 --out ../runs/s2
   signoff sim signoff/eskerpump.toml gdrv --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.4 --at iload=1m -j 2 --out ../runs/s2m

The VIN 2.2 V figures come from ``s3``, the others from ``s2`` and ``s2m``, whose deck still
integrated the charges over windows shorter than 0.1 ns. No such window occurs at VIN 2.4 V
or 2.6 V.

.. list-table:: Figures at tt
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 2.2 V, 1.5 mA
     - 2.6 V, 1.5 mA
     - 2.4 V, 1 mA
   * - delay S1 on, off (ns)
     - 1.20, 1.73
     - 0.69, 1.08
     - 0.78, 1.20
   * - delay S2 on, off (ns)
     - 1.24, 1.20
     - 0.75, 0.79
     - 0.87, 0.86
   * - delay S3 on, off (ns)
     - 0.71, 1.29
     - 0.57, 0.82
     - 0.61, 0.90
   * - delay S4 on, off (ns)
     - 0.59, 0.81
     - 0.64, 0.68
     - 0.66, 0.74
   * - rise, fall S1 (ns)
     - 1.33, 1.75
     - 1.13, 0.81
     - 1.24, 0.91
   * - rise, fall S2 (ns)
     - 1.42, 0.87
     - 1.12, 0.64
     - 1.17, 0.70
   * - rise, fall S3 (ns)
     - 1.34, 0.92
     - 1.14, 0.68
     - 1.23, 0.72
   * - rise, fall S4 (ns)
     - 1.28, 0.70
     - 1.07, 0.64
     - 1.17, 0.69
   * - skew A, B (ns)
     - 0.49, 0.74
     - 0.26, 0.11
     - 0.30, 0.21
   * - order A, B (ns)
     - 0.81, -0.30
     - 0.66, -0.60
     - 0.70, -0.58
   * - dead time S1 to S2, S3 to S4 (ns)
     - 0.49, 0.46
     - 6.87, 6.69
     - 6.67, 6.46
   * - overlap charge S1 and S2, S3 and S4 (pC)
     - 0.04, -0.14
     - 0, 0
     - 0, 0
   * - bootstrap S1, S3 (V)
     - 1.53, 1.76
     - 2.11, 2.43
     - 1.93, 2.23
   * - refill drop S1, S3 (mV)
     - 120, 179
     - 82, 17
     - 88, 33
   * - highest bootstrap (V)
     - 2.05
     - 2.60
     - 2.38
   * - supply and gate charge S1 (pC)
     - 0.258, 0.196
     - 0.414, 0.321
     - 0.367, 0.285
   * - supply and gate charge S2 (pC)
     - 0.623, 0.550
     - 0.226, 0.205
     - 0.202, 0.183
   * - supply and gate charge S3 (pC)
     - 0.963, 0.759
     - 0.517, 0.314
     - 0.472, 0.285
   * - supply and gate charge S4 (pC)
     - 0.712, 0.629
     - 0.257, 0.228
     - 0.234, 0.208
   * - overhead S1, S2, S3, S4 (%)
     - 32, 13, 27, 13
     - 29, 10, 65, 13
     - 29, 10, 66, 13
   * - VOUT (V), ripple (mV)
     - 0.951, 14.1
     - 0.954, 50.1
     - 0.960, 33.3
   * - input power, switching part (uW)
     - 3100, 1450
     - 2380, 430
     - 1570, 369
   * - efficiency, with the control's 0.10 mW (%)
     - 46.0, 44.6
     - 60.1, 57.7
     - 61.1, 57.5
   * - CT above VIN, lowest CB (V)
     - 0.20, -0.17
     - 0.19, -0.29
     - 0.19, -0.16

The overlap charges at VIN 2.2 V stay within 0.15 pC of zero at every corner. The negative
bottom figure is charge back from ground through the VSS pin, which also carries every NMOS
bulk's junction current.

.. list-table:: The corners at a glance
   :header-rows: 1
   :widths: 14 9 11 11 12 12 11 10 10

   * - Corner
     - VIN (V)
     - dead S1 to S2 (ns)
     - dead S3 to S4 (ns)
     - CT above VIN (V)
     - lowest CB (V)
     - VOUT (V)
     - eff. (%)
     - stress (V)
   * - ss_cold
     - 2.2
     - 0.59
     - 0.42
     - 0.23
     - -0.27
     - 0.921
     - 45.8
     - -0.27
   * - ss_hot
     - 2.2
     - -0.61
     - 0.49
     - -0.80
     - -0.11
     - 0.421
     - 40.3
     - none
   * - ff_cold
     - 2.2
     - 0.57
     - 0.49
     - 0.29
     - -0.26
     - 0.994
     - 45.9
     - -0.19
   * - ff_hot
     - 2.2
     - -0.13
     - 0.50
     - 0.12
     - -0.05
     - 0.951
     - 45.0
     - -0.20
   * - ss_cold
     - 2.6
     - 6.90
     - 6.68
     - 0.19
     - -0.28
     - 0.947
     - 60.1
     - -0.65
   * - ss_hot
     - 2.6
     - 6.65
     - 6.59
     - 0.17
     - -0.30
     - 0.822
     - 52.5
     - -0.63
   * - ff_cold
     - 2.6
     - 6.99
     - 6.74
     - 0.18
     - -0.37
     - 1.02
     - 63.4
     - -0.51
   * - ff_hot
     - 2.6
     - 6.80
     - 6.68
     - 0.16
     - -0.29
     - 0.931
     - 58.4
     - -0.63
   * - ss_cold
     - 2.4
     - 6.71
     - 6.45
     - 0.21
     - -0.16
     - 0.957
     - 61.7
     - -0.46
   * - ss_hot
     - 2.4
     - 6.40
     - 6.36
     - 0.17
     - -0.18
     - 0.844
     - 55.2
     - -0.46
   * - ff_cold
     - 2.4
     - 6.77
     - 6.52
     - 0.19
     - -0.17
     - 1.01
     - 63.7
     - -0.40
   * - ff_hot
     - 2.4
     - 6.56
     - 6.45
     - 0.16
     - -0.17
     - 0.940
     - 59.3
     - -0.44

What stays outside the aim on the schematic:

.. list-table:: Misses on the schematic
   :header-rows: 1
   :widths: 22 78

   * - Corner and VIN
     - What happens
   * - ss_hot, 2.2 V
     - The stage collapses to VOUT 0.42 V. S1's bootstrap holds 1.23 V after a refill
       drop of 326 mV, and S3's refill leaves 408 mV, so S1 cannot pull CT to VIN. S1's gate
       never reaches 90 %, the edge measures find nothing and the sign-off voids the run,
       so its figures come from the run's log.
   * - ff_hot, 2.2 V
     - S1 still conducts as S2 turns on, for 0.10 pC, since the S1 chain turns off
       0.7 ns later than at tt, from a bootstrap of 1.48 V. At VIN and 117 MHz that costs
       about 26 uW.
   * - ff_cold, 2.6 V
     - CB reaches -0.37 V as S4's gate falls while the pair floats in the long t_OFF. The
       pair then draws 0.016 pC per period from ground, a loss under 1 uW.

On the schematic you can part them. These runs added the drain current of each refill
inverter's PMOS, ``@n.xd1.xr3ip.nsg13_hv_pmos[ids]`` and its S1 twin, to the decks of the tt
runs above and integrated it over the measured window, run by ngspice in a folder of its own.

.. list-table:: Overhead parted, schematic at tt, in parts of the gate charge
   :header-rows: 1
   :widths: 28 24 24 24

   * - Share
     - 2.2 V, 1.5 mA
     - 2.6 V, 1.5 mA
     - 2.4 V, 1 mA
   * - S1 refill inverter (%)
     - 21
     - 19
     - 20
   * - S1 chain (%)
     - 11
     - 10
     - 9
   * - S3 refill inverter (%)
     - 17
     - 66
     - 66
   * - S3 chain (%)
     - 10
     - -2
     - 0

The S3 overhead is the 37.4 um refill switch's gate, which its inverter charges from BS3
every period. The S3 chain itself stays within the plan's fifth.

Against the model
-----------------

At tt the model puts VOUT at 0.993 V and efficiency at 45.8 % at point low, and VOUT at 1.000 V
at the other two. The bench reads 46.0 % at point low with VOUT 42 mV lower. Its bootstraps
hold 1.53 V and 1.76 V there against the model's 1.63 V and 1.82 V, and the shortened pulses
take up to 0.9 ns of each t_ON. The S3 overhead reads 65 % of its gate charge at VIN 2.4 V
and 2.6 V and 27 % at 2.2 V, where the wide gate enlarges the gate charge and not the
refill's share.

Results on the extracted netlist
--------------------------------

These runs used the netlists that the sign-off command extracted from the layout that
``eskerpump build --out build`` wrote from this design point. The commands were

.. code-block:: sh

   signoff sim signoff/eskerpump.toml gdrv --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.2 --at iload=1.5m -j 2 --out ../runs/x3
   signoff sim signoff/eskerpump.toml gdrv --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.2,2.6 --at iload=1.5m -j 2 --out ../runs/x1
   signoff sim signoff/eskerpump.toml gdrv --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.4 --at iload=1m -j 2 --out ../runs/x1m

The VIN 2.2 V figures come from ``x3``, the others from ``x1`` and ``x1m``.

.. list-table:: Figures at tt, extracted
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 2.2 V, 1.5 mA
     - 2.6 V, 1.5 mA
     - 2.4 V, 1 mA
   * - delay S1 on, off (ns)
     - 1.25, 1.67
     - 0.73, 1.08
     - 0.82, 1.21
   * - delay S2 on, off (ns)
     - 1.31, 1.22
     - 0.86, 0.82
     - 1.01, 0.90
   * - delay S3 on, off (ns)
     - 0.79, 1.27
     - 0.60, 0.82
     - 0.64, 0.91
   * - delay S4 on, off (ns)
     - 0.67, 0.84
     - 0.67, 0.72
     - 0.62, 0.78
   * - rise, fall S1 (ns)
     - 1.52, 2.01
     - 1.29, 0.91
     - 1.41, 1.02
   * - rise, fall S2 (ns)
     - 1.59, 0.99
     - 1.28, 0.76
     - 1.35, 0.80
   * - rise, fall S3 (ns)
     - 1.49, 1.02
     - 1.27, 0.75
     - 1.37, 0.79
   * - rise, fall S4 (ns)
     - 1.43, 0.83
     - 1.21, 0.73
     - 1.31, 0.79
   * - skew A, B (ns)
     - 0.48, 0.65
     - 0.25, 0.18
     - 0.30, 0.40
   * - order A, B (ns)
     - 0.80, -0.33
     - 0.65, -0.60
     - 0.70, -0.58
   * - dead time S1 to S2, S3 to S4 (ns)
     - 0.62, 0.51
     - 6.98, 6.68
     - 6.80, 6.46
   * - overlap charge S1 and S2, S3 and S4 (pC)
     - 0.05, -0.06
     - 0, 0
     - 0, 0
   * - bootstrap S1, S3 (V)
     - 1.53, 1.77
     - 2.08, 2.43
     - 1.91, 2.23
   * - refill drop S1, S3 (mV)
     - 107, 123
     - 80, 3
     - 86, 16
   * - highest bootstrap (V)
     - 2.09
     - 2.63
     - 2.41
   * - supply and gate charge S1 (pC)
     - 0.280, 0.224
     - 0.437, 0.358
     - 0.389, 0.317
   * - supply and gate charge S2 (pC)
     - 0.667, 0.599
     - 0.254, 0.232
     - 0.227, 0.207
   * - supply and gate charge S3 (pC)
     - 1.03, 0.847
     - 0.520, 0.358
     - 0.475, 0.326
   * - supply and gate charge S4 (pC)
     - 0.765, 0.686
     - 0.286, 0.257
     - 0.261, 0.234
   * - overhead S1, S2, S3, S4 (%)
     - 25, 11, 21, 12
     - 22, 9, 45, 12
     - 23, 9, 46, 12
   * - VOUT (V), ripple (mV)
     - 0.931, 15.8
     - 0.941, 51.6
     - 0.945, 34.9
   * - input power, switching part (uW)
     - 3300, 1650
     - 2450, 500
     - 1640, 436
   * - efficiency, with the control's 0.10 mW (%)
     - 42.3, 41.1
     - 57.6, 55.4
     - 57.8, 54.4
   * - CT above VIN, lowest CB (V)
     - 0.15, -0.11
     - 0.13, -0.26
     - 0.13, -0.15

.. list-table:: The corners at a glance, extracted
   :header-rows: 1
   :widths: 14 9 11 11 12 12 11 10 10

   * - Corner
     - VIN (V)
     - dead S1 to S2 (ns)
     - dead S3 to S4 (ns)
     - CT above VIN (V)
     - lowest CB (V)
     - VOUT (V)
     - eff. (%)
     - stress (V)
   * - ss_cold
     - 2.2
     - 0.74
     - 0.46
     - 0.19
     - -0.18
     - 0.884
     - 41.2
     - -0.22
   * - ss_hot
     - 2.2
     - -0.44
     - 0.49
     - -0.66
     - -0.08
     - 0.490
     - 31.7
     - 0.44
   * - ff_cold
     - 2.2
     - 0.68
     - 0.56
     - 0.18
     - -0.19
     - 0.985
     - 43.2
     - -0.27
   * - ff_hot
     - 2.2
     - 0.49
     - 0.55
     - 0.13
     - -0.05
     - 0.935
     - 41.6
     - -0.16
   * - ss_cold
     - 2.6
     - 7.02
     - 6.67
     - 0.13
     - -0.24
     - 0.934
     - 57.4
     - -0.64
   * - ss_hot
     - 2.6
     - 6.78
     - 6.59
     - 0.12
     - -0.28
     - 0.790
     - 49.1
     - -0.57
   * - ff_cold
     - 2.6
     - 7.07
     - 6.74
     - 0.13
     - -0.26
     - 1.01
     - 61.4
     - -0.65
   * - ff_hot
     - 2.6
     - 6.90
     - 6.67
     - 0.12
     - -0.27
     - 0.916
     - 55.6
     - -0.62
   * - ss_cold
     - 2.4
     - 6.86
     - 6.45
     - 0.14
     - -0.15
     - 0.942
     - 58.1
     - -0.45
   * - ss_hot
     - 2.4
     - 6.56
     - 6.35
     - 0.12
     - -0.17
     - 0.807
     - 50.9
     - -0.36
   * - ff_cold
     - 2.4
     - 6.89
     - 6.52
     - 0.13
     - -0.15
     - 1.00
     - 60.9
     - -0.42
   * - ff_hot
     - 2.4
     - 6.70
     - 6.44
     - 0.12
     - -0.16
     - 0.924
     - 56.2
     - -0.43

The extracted stage keeps CT within 0.2 V above VIN and CB above -0.3 V at every corner and
point but ss_hot at VIN 2.2 V, where it collapses as on the schematic, to VOUT 0.49 V. There S1
and S2 also conduct together for 0.12 pC. At ff_hot and VIN 2.2 V S1 and S2 overlap for
0.09 pC. Extraction lowers efficiency against the schematic by 2 to 5 points, and by 9 at
ss_hot and VIN 2.2 V.

.. list-table:: Rows on the extracted runs
   :header-rows: 1
   :widths: 30 14 56

   * - Row
     - Verdict
     - Worst, where
   * - gdrv_skew_a
     - missed
     - 1.36 ns at ss_hot and VIN 2.2 V, 0.62 ns at ss_cold, 0.49 ns at ss_hot and 2.4 V
   * - gdrv_skew_b
     - missed
     - 0.29 ns to 0.80 ns at VIN 2.2 V, met at 2.4 V and 2.6 V
   * - gdrv_cb_min
     - met
     - -0.28 V at ss_hot and VIN 2.6 V
   * - gdrv_ct_above_vin
     - missed
     - -0.66 V at ss_hot and VIN 2.2 V, within 0.2 V above VIN elsewhere
   * - gdrv_boot_max
     - met
     - 2.66 V at ss_hot and VIN 2.6 V
   * - gdrv_overhead_s1
     - missed
     - 21 % to 27 %, and 50 % at ss_hot and VIN 2.2 V
   * - gdrv_overhead_s2
     - missed
     - 22 % at ss_hot and VIN 2.2 V, at most 14 % elsewhere
   * - gdrv_overhead_s3
     - missed
     - 21 % to 24 % at VIN 2.2 V, 45 % to 49 % at 2.4 V and 2.6 V
   * - gdrv_overhead_s4
     - met
     - 12.9 % at ss_hot and VIN 2.2 V
   * - gdrv_stress
     - missed
     - -0.63 V at tt, -0.65 V at ff_cold

Device stress
-------------

The post script judged every run of both sets. At VIN 2.6 V every corner fails the plan's
rule of VGB while off, on the same four devices. At tt the S1 chain's input NMOS keeps 0.10 V
of VGB while off, and every other judged pair at least 0.57 V.

.. list-table:: Least margins at tt and VIN 2.6 V
   :header-rows: 1
   :widths: 24 26 16 17 17

   * - Device
     - What it is
     - Pair
     - Schematic (V)
     - Extracted (V)
   * - XD1_2N, XD2_2N
     - S1 chain's output NMOS
     - VGB off
     - 3.943
     - 3.935
   * - XS1 of X1, X2
     - S1
     - VGB off
     - 3.842
     - 3.873

Both devices have their source on CT, which sits at VIN while S1's gate falls at the end of
state A. The check counts a device as off once its VGS is below the highest threshold of the
five corners, 1.372 V for the hv NMOS, so VGB reaches VIN plus that threshold while it still
calls the channel off. A bootstrapped high-side NMOS meets this at any gate speed. The
extracted run of the row's point alone came from

.. code-block:: sh

   signoff sim signoff/eskerpump.toml gdrv --corner tt --at vdd=2.6 --at iload=1.5m -j 1 --out ../runs/xstress

Cost
----

ngspice alone took these times on one thread at tt, on the extracted decks of the runs
above, run one after another in a folder of their own with ``/usr/bin/time``.

.. list-table:: Cost of one extracted run
   :header-rows: 1
   :widths: 22 20 20 20

   * - Point
     - Simulated
     - Time
     - Per microsecond
   * - 2.2 V, 1.5 mA
     - 137 ns
     - 38.4 s
     - 280 s
   * - 2.6 V, 1.5 mA
     - 252 ns
     - 36.9 s
     - 147 s
   * - 2.4 V, 1 mA
     - 247 ns
     - 35.1 s
     - 142 s

The 2.2 V point costs the most per microsecond, since its period of 8.6 ns holds as many
edges as the others' 21 ns. Inside the sign-off command, with two runs at once and the
waveforms written, the same runs took 50 s to 56 s each, and the stress check runs after
each. The commands of ``x1`` and ``x1m`` took 284 s and 150 s of wall time with ``-j 2``,
extraction included.
