Gate-drive bench
================

The bench ``benches/gdrv.sp`` runs the power stage with its gate drivers. Two ``esk_phase``
cells switch 180 degrees apart into a ``cap_cmim`` output bank at a fixed load, and each
phase has its own ``esk_gdrv`` with both bootstraps and their refill switches. Ideal pulses
stand in for the level shifters, which do not exist yet. You use it to see how fast each
driver switches its gate, what charge it draws beyond the gate's own, what its bootstraps
hold, and how far the flying pair swings while it floats. The sign-off command runs it for
the stretch rows ``gdrv_*``, which gate nothing.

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
   * - VIN, VDRV
     - VIN and VDRV to ground
     - DC ``{vdd}`` and 1.2 V
   * - ILOAD
     - VOUT to ground
     - DC ``{iload}``
   * - VU11 to VUR2
     - timing nodes to ground
     - unit pulses of each domain and of the refills
   * - BIN11 to BR23
     - each driver input and its domain's low side
     - the unit pulse times the domain's supply
   * - zero-volt sources
     - in each pin of the phases and in each rail and gate pin of the drivers
     - ammeters for the charges below

Each input source follows its domain's supply, so ``BIN11`` gives IN1 of phase 1 the
voltage v(BS1_1, CT1) times its unit pulse. The level shifters' charge is not counted in
any figure, since these sources deliver it.

Timing and points
-----------------

Phase 1 runs state A (S1 and S3 on) for t_ON, floats for t_OFF, runs state B (S2 and S4
on) for t_ON and floats for t_OFF. Phase 2 runs the other state. Each unit pulse lasts t_ON
between its 50 % points and rises and falls in 50 ps. The deck holds the design point's
t_ON of 3.96 ns and t_DEAD of 0.47 ns.

t_OFF and the wide segments come from the model's loop solution at tt for each point of
the rows (``python -m eskerpump model``). The deck cannot tell the ss corners from the ff
corners, so it runs the tt solution at every corner. A point that the deck does not hold
stops the run with an error.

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
     - 0.47 ns, the t_DEAD floor
     - on
   * - high
     - 2.6 V
     - 1.5 mA
     - 7.01 ns
     - off
   * - middle
     - 2.4 V
     - 1 mA
     - 6.54 ns
     - off

``python -m eskerpump.drive_bench`` prints these numbers and the starting state below as
``.param`` lines, and ``tests/test_gdrv_bench.py`` holds the deck's copy to the model.

Turn-off order and refill window
--------------------------------

Each domain's unit pulse has its own delay, which moves both of its edges. The delays
align the two gates of each state as they fall, because the drivers differ in speed. The
S4 chain runs from VDRV on lv devices and turns off about 1.2 ns before the S2 chain at
VIN 2.6 V, and the S3 chain about 0.3 ns before the S1 chain. A gate that falls long before
its partner leaves the pair afloat while the other switch still conducts.

With delays of zero the pair swings further and the stage delivers less. Set these runs
beside the aligned runs of the same corners in section "Results on the schematic".

.. list-table:: Delays of zero, VIN 2.6 V and 1.5 mA
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - CT above VIN (V)
     - Lowest CB (V)
     - VOUT (V)
     - Efficiency (%)
   * - tt
     - 0.18
     - -0.28
     - 0.939
     - 61.6
   * - ss_hot
     - 0.12
     - -0.33
     - 0.799
     - 51.7

These were the sign-off's decks of the aligned runs, with delay_s3 and delay_s4 set to 0
and run by ngspice in a folder of their own.

.. list-table:: Timing parameters
   :header-rows: 1
   :widths: 24 14 62

   * - Parameter
     - Value
     - What it moves
   * - delay_s1, delay_s2
     - 0
     - S1 and S2 inputs
   * - delay_s3
     - 0.4 ns
     - S3 inputs, so that S3 falls with S1
   * - delay_s4
     - 1 ns
     - S4 inputs, so that S4 falls with S2
   * - refill_after
     - 1.5 ns
     - start of R1 and R3 after the start of state B
   * - refill_before
     - 0.2 ns
     - end of R1 and R3 before the end of state B

The refill inputs open only once CT sits at VOUT, CB at ground and the other phase's CB at
VOUT. A refill switch that is open while its bootstrap top lies above its rail conducts
backwards and empties the bootstrap.

Start and windows
-----------------

Each run starts from the model's periodic steady state as a t_ON begins. Phase 1 leaves
state B with both bootstraps refilled, and phase 2 leaves state A with both shared with
their gates. ``.ic`` sets VOUT, CT1, CB1, CT2, CB2 and all four bootstrap tops.

.. list-table:: Starting voltages
   :header-rows: 1
   :widths: 24 76

   * - Node
     - Value
   * - VOUT
     - the model's VOUT as t_ON begins
   * - CT1, CB1
     - the flying voltage that enters state A, and ground
   * - CT2, CB2
     - VIN, and VIN less the flying voltage that enters state B
   * - BS1_1, BS3_1
     - CT1 plus VIN less the S3 droop, and VIN
   * - BS1_2, BS3_2
     - CT2 plus VIN less both droops, and CB2 plus VIN less the S3 droop

The droops are the model's charge sharing of each bootstrap with its gate, the S3 droop
with S1's refill from VQ included. The run settles for 12 periods at point low and 10 at
the others, and measures the next 4 and 2. Runs of 60 periods at tt with the drivers of
807a9bf settled VOUT within 0.2 mV and the input current within 0.1 % by the 10th period at
VIN 2.6 V and by the 8th at 2.2 V. ngspice chooses the time step, up to t_ON / 10, with
breakpoints at the pulse edges, and keeps only the measured window.

Printed figures
---------------

Edge figures come from the first measured period of phase 1, or of phase 2 where noted.
Each gate is read as a part of its domain's supply, so 50 % of S1's gate is halfway from CT
to BS1.

.. list-table:: Printed figures
   :header-rows: 1
   :widths: 30 8 62

   * - Figure
     - Unit
     - Meaning
   * - delay_sK_on_ns, delay_sK_off_ns
     - ns
     - input 50 % to gate 50 % of chain K (s1 to s4, and s1w to s4w where the wide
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
       transitions together
   * - boot_s1_v, boot_s3_v
     - V
     - bootstrap voltage as state A ends, after charge sharing with the gate
   * - refill_drop_s1_mv, refill_drop_s3_mv
     - mV
     - rail less bootstrap top as the refill ends, VQ for S1 and VIN for S3
   * - boot_max_v
     - V
     - highest voltage across any of the four bootstraps
   * - supply_sK_pc
     - pC
     - driver K's supply charge per turn-on, from VQ (S1), back at VOUT (S2), back at CB
       (S3) and from VDRV (S4)
   * - gate_sK_pc
     - pC
     - charge into switch K's gates during its turn-on, the wide gate included where it
       switches
   * - overhead_sK_pct
     - %
     - supply charge beyond the gate charge, in parts of the gate charge
   * - vout_v, ripple_mv
     - V, mV
     - mean and peak-to-peak VOUT
   * - vout_dead_v
     - V
     - mean VOUT, printed only where t_OFF is t_DEAD
   * - p_in_uw
     - uW
     - VIN times the current of VIN and VDRV, since a VDRV coulomb costs one from VIN
   * - p_switching_uw
     - uW
     - p_in_uw less VIN iload / 2, the input beyond an ideal 2:1 converter's
   * - efficiency_pct
     - %
     - VOUT iload over p_in_uw
   * - efficiency_control_pct
     - %
     - the same with the plan's 0.10 mW for the control added to the input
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
       windows, zero where there is no window

VQ is internal, so it counts only through VIN, which refills the S3 bootstrap that feeds
it. Supply charge is taken where the domain's current leaves the cell alone. Each S3
bootstrap also refills the other phase's S1 bootstrap, so a driver's VIN pin carries S2's
charge, S3's charge and the other phase's S1 charge.

Rows
----

Each row runs at every corner, once at VIN 2.2 V and 2.6 V with 1.5 mA, and once more
(name ending in ``_1ma``) at VIN 2.4 V with 1 mA.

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

The lower limit of gdrv_ct_above_vin also catches a CT that never reaches VIN, and keeps
the row from passing on a negative figure alone.

Running the bench
-----------------

Run from the project's root. For one point on the schematic:

.. code-block:: sh

   signoff sim signoff/eskerpump.toml gdrv --schematic --corner tt --at vdd=2.6 --at iload=1.5m

At VIN 2.6 V the deck writes its waveforms to ``gdrv.raw`` in the run's folder, for the
stress check. Give ``--out`` a folder of your own when you run several at once.

Results on the schematic
------------------------

These runs used the drivers of commit aaa0bdb on the schematic. The commands were

.. code-block:: sh

   signoff sim signoff/eskerpump.toml gdrv --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.2,2.6 --at iload=1.5m -j 2 --out /work/helpers/drivebench/runs/set2
   signoff sim signoff/eskerpump.toml gdrv --schematic --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.4 --at iload=1m -j 2 --out /work/helpers/drivebench/runs/set2m

.. list-table:: Figures at tt
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 2.2 V, 1.5 mA
     - 2.6 V, 1.5 mA
     - 2.4 V, 1 mA
   * - delay S1 on, off (ns)
     - 0.88, 2.95
     - 0.54, 1.11
     - 0.60, 1.31
   * - delay S2 on, off (ns)
     - 2.18, 2.53
     - 0.93, 1.46
     - 1.19, 1.76
   * - delay S3 on, off (ns)
     - 0.57, 1.04
     - 0.64, 0.77
     - 0.65, 0.85
   * - delay S4 on, off (ns)
     - 0.18, 0.23
     - 0.19, 0.24
     - 0.18, 0.24
   * - rise, fall S1 (ns)
     - 1.68, 2.09
     - 1.10, 0.81
     - 1.26, 0.94
   * - rise, fall S2 (ns)
     - 2.59, 2.18
     - 1.71, 1.06
     - 2.02, 1.30
   * - rise, fall S3 (ns)
     - 1.31, 1.01
     - 1.03, 0.67
     - 1.17, 0.70
   * - rise, fall S4 (ns)
     - 0.34, 0.21
     - 0.37, 0.22
     - 0.38, 0.22
   * - skew A, B (ns)
     - 1.91, 2.32
     - 0.34, 1.22
     - 0.46, 1.52
   * - order A, B (ns)
     - 1.51, 1.30
     - -0.06, 0.22
     - 0.06, 0.52
   * - dead time S1 to S2, S3 to S4 (ns)
     - -1.18, 0.21
     - 6.08, 6.81
     - 5.38, 6.36
   * - overlap charge S1 and S2, S3 and S4 (pC)
     - 2.28, 0.73
     - 0, 0
     - 0, 0
   * - bootstrap S1, S3 (V)
     - 1.29, 1.96
     - 2.07, 2.51
     - 1.84, 2.31
   * - refill drop S1, S3 (mV)
     - 218, 85
     - 109, 10
     - 128, 38
   * - highest bootstrap (V)
     - 2.15
     - 2.67
     - 2.44
   * - supply and gate charge S1 (pC)
     - 0.285, 0.230
     - 0.298, 0.243
     - 0.254, 0.207
   * - supply and gate charge S2 (pC)
     - 0.310, 0.257
     - 0.254, 0.222
     - 0.210, 0.181
   * - supply and gate charge S3 (pC)
     - 0.551, 0.405
     - 0.369, 0.223
     - 0.341, 0.203
   * - supply and gate charge S4 (pC)
     - 0.764, 0.673
     - 0.250, 0.224
     - 0.251, 0.223
   * - overhead S1, S2, S3, S4 (%)
     - 24, 21, 36, 14
     - 23, 14, 65, 12
     - 23, 16, 67, 13
   * - VOUT (V), ripple (mV)
     - 0.941, 11.0
     - 0.977, 44.0
     - 0.955, 27.5
   * - input power, switching part (uW)
     - 3214, 1564
     - 2276, 326
     - 1481, 281
   * - efficiency, with the control's 0.10 mW (%)
     - 43.9, 42.6
     - 64.3, 61.6
     - 64.5, 60.4
   * - CT above VIN, lowest CB (V)
     - 0.14, -0.15
     - 0.16, -0.22
     - 0.22, -0.22

At VIN 2.6 V and 2.4 V every corner kept CT within 0.24 V above VIN and CB above -0.28 V,
and the pair passed less than 0.02 pC through any pin while it floated. The bootstraps
stayed below 2.70 V across their plates at every corner.

.. list-table:: The corners at a glance
   :header-rows: 1
   :widths: 16 10 12 12 14 14 11 11

   * - Corner
     - VIN (V)
     - skew A (ns)
     - skew B (ns)
     - dead S1 to S2 (ns)
     - CT above VIN (V)
     - CB (V)
     - VOUT (V)
   * - ss_cold
     - 2.2
     - 1.99
     - 2.05
     - -0.86
     - 0.21
     - -0.13
     - 0.867
   * - ss_hot
     - 2.2
     - 2.26
     - 2.37
     - -1.48
     - -0.32
     - -0.12
     - 0.782
   * - ff_cold
     - 2.2
     - 0.75
     - 1.96
     - -1.09
     - 0.43
     - -0.03
     - 1.005
   * - ff_hot
     - 2.2
     - 1.75
     - 2.60
     - -1.46
     - 0.04
     - -0.13
     - 0.982
   * - ss_cold
     - 2.6
     - 0.34
     - 1.16
     - 6.11
     - 0.19
     - -0.24
     - 0.960
   * - ss_hot
     - 2.6
     - 0.51
     - 1.47
     - 5.96
     - 0.08
     - -0.25
     - 0.858
   * - ff_cold
     - 2.6
     - 0.22
     - 0.97
     - 6.26
     - 0.15
     - -0.21
     - 1.037
   * - ff_hot
     - 2.6
     - 0.36
     - 1.32
     - 6.07
     - 0.09
     - -0.20
     - 0.957
   * - ss_cold
     - 2.4
     - 0.49
     - 1.45
     - 5.42
     - 0.24
     - -0.26
     - 0.932
   * - ss_hot
     - 2.4
     - 0.72
     - 1.79
     - 5.27
     - 0.12
     - -0.28
     - 0.850
   * - ff_cold
     - 2.4
     - 0.28
     - 1.23
     - 5.58
     - 0.20
     - -0.21
     - 1.016
   * - ff_hot
     - 2.4
     - 0.48
     - 1.64
     - 5.34
     - 0.15
     - -0.19
     - 0.952

What stays outside
------------------

At VIN 2.2 V S1 and S2 conduct together at every corner. S1's turn-off delay less S2's
turn-on delay, added to S2's turn-off delay less S1's turn-on delay, comes to 1.17 ns at
ff_cold and up to 3.25 ns at ss_hot, more than the 0.94 ns of two dead times. No delay of a
whole domain's pulse can then part them, since delaying S2 to clear S1's turn-off makes
S2's own turn-off overlap S1's next turn-on. The overlap charge and the switching part of
the input in the table at tt give its cost. S1's driver runs from a bootstrap 0.25 V below
the model's 1.54 V at tt, because the refill leaves it short of VQ.

At ff_cold and VIN 2.2 V CT passes VIN + 0.3 V on the schematic for under 0.1 ns, as S4's
gate rises and lifts the pair through S4's gate-drain capacitance before S4 conducts. The
extracted run keeps CT within the aim there.

skew_b misses at every point and corner, at 0.97 ns to 2.60 ns, because the S2 chain is
slower than the S4 chain by that much. The 1 ns S4 delay aligns their turn-offs within
0.47 ns at VIN 2.6 V and leaves S2 up to 1.59 ns late at 2.2 V. skew_a misses at VIN 2.2 V,
at ss_hot at every VIN, and at ss_cold and ff_hot at 2.4 V.

The S3 driver draws 34 % to 68 % more charge than S3's gate, and the S1 driver 19 % to 30 %.
The S3 domain also drives the gate of the 24.9 um refill switch every period, which is the
likely cause, but the bench does not part that charge from the chain's.

Against the model
-----------------

At tt, VIN 2.4 V and 1 mA the model puts the gate, junction, bootstrap-well and bottom-plate
terms at 215.5 uW. The bench's switching part of the input is 30 % more at the same t_OFF,
and its VOUT lies 45 mV below the model's 1.000 V. The loop would shorten t_OFF to lift VOUT,
so the bench's efficiency is not the loop's.

Results on the extracted netlist
--------------------------------

These runs used the netlists that the sign-off command extracted from the layout of the
driverlayout branch at 380d814 and of ``esk_phase``, in a clone of this branch with that
branch merged, and built by ``eskerpump build``. The commands were

.. code-block:: sh

   signoff sim signoff/eskerpump.toml gdrv --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.2,2.6 --at iload=1.5m -j 2 --out /work/helpers/drivebench/runs/xset2
   signoff sim signoff/eskerpump.toml gdrv --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at vdd=2.4 --at iload=1m -j 2 --out /work/helpers/drivebench/runs/xset2m

.. list-table:: Figures at tt, extracted
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - 2.2 V, 1.5 mA
     - 2.6 V, 1.5 mA
     - 2.4 V, 1 mA
   * - delay S1 on, off (ns)
     - 1.00, 3.29
     - 0.59, 1.17
     - 0.66, 1.40
   * - delay S2 on, off (ns)
     - 1.93, 2.26
     - 0.96, 1.41
     - 1.22, 1.69
   * - delay S3 on, off (ns)
     - 0.68, 1.09
     - 0.77, 0.82
     - 0.73, 0.90
   * - delay S4 on, off (ns)
     - 0.18, 0.23
     - 0.18, 0.23
     - 0.18, 0.23
   * - rise, fall S1 (ns)
     - 2.07, 2.51
     - 1.30, 0.96
     - 1.51, 1.18
   * - rise, fall S2 (ns)
     - 2.60, 2.01
     - 1.80, 1.15
     - 2.11, 1.38
   * - rise, fall S3 (ns)
     - 1.55, 1.19
     - 1.26, 0.77
     - 1.41, 0.82
   * - rise, fall S4 (ns)
     - 0.36, 0.23
     - 0.39, 0.24
     - 0.30, 0.24
   * - skew A, B (ns)
     - 2.22, 2.03
     - 0.36, 1.18
     - 0.51, 1.45
   * - order A, B (ns)
     - 1.79, 1.03
     - -0.04, 0.18
     - 0.11, 0.45
   * - dead time S1 to S2, S3 to S4 (ns)
     - -0.89, 0.15
     - 6.18, 6.94
     - 5.51, 6.42
   * - overlap charge S1 and S2, S3 and S4 (pC)
     - 2.06, 1.50
     - 0, 0
     - 0, 0
   * - bootstrap S1, S3 (V)
     - 1.24, 1.94
     - 2.01, 2.49
     - 1.78, 2.29
   * - refill drop S1, S3 (mV)
     - 263, 73
     - 115, 4
     - 139, 35
   * - highest bootstrap (V)
     - 2.17
     - 2.68
     - 2.45
   * - supply and gate charge S1 (pC)
     - 0.320, 0.267
     - 0.329, 0.278
     - 0.282, 0.236
   * - supply and gate charge S2 (pC)
     - 0.358, 0.307
     - 0.272, 0.242
     - 0.227, 0.199
   * - supply and gate charge S3 (pC)
     - 0.595, 0.473
     - 0.380, 0.269
     - 0.355, 0.247
   * - supply and gate charge S4 (pC)
     - 0.798, 0.711
     - 0.265, 0.242
     - 0.267, 0.241
   * - overhead S1, S2, S3, S4 (%)
     - 20, 17, 26, 12
     - 19, 13, 41, 10
     - 19, 14, 44, 10
   * - VOUT (V), ripple (mV)
     - 0.895, 13.5
     - 0.967, 44.8
     - 0.942, 29.1
   * - input power, switching part (uW)
     - 3339, 1689
     - 2354, 404
     - 1544, 344
   * - efficiency, with the control's 0.10 mW (%)
     - 40.2, 39.0
     - 61.6, 59.1
     - 61.0, 57.3
   * - CT above VIN, lowest CB (V)
     - 0.02, -0.12
     - 0.11, -0.18
     - 0.14, -0.20

.. list-table:: The corners at a glance, extracted
   :header-rows: 1
   :widths: 16 10 12 12 14 14 11 11

   * - Corner
     - VIN (V)
     - skew A (ns)
     - skew B (ns)
     - dead S1 to S2 (ns)
     - CT above VIN (V)
     - CB (V)
     - VOUT (V)
   * - ss_cold
     - 2.2
     - 2.10
     - 1.72
     - -0.90
     - -0.04
     - -0.09
     - 0.798
   * - ss_hot
     - 2.2
     - 2.48
     - 2.11
     - -1.92
     - -0.45
     - -0.10
     - 0.726
   * - ff_cold
     - 2.2
     - 1.47
     - 1.77
     - -0.84
     - 0.21
     - -0.07
     - 0.987
   * - ff_hot
     - 2.2
     - 2.19
     - 2.35
     - -1.10
     - -0.01
     - -0.13
     - 0.950
   * - ss_cold
     - 2.6
     - 0.36
     - 1.12
     - 6.20
     - 0.13
     - -0.18
     - 0.949
   * - ss_hot
     - 2.6
     - 0.54
     - 1.41
     - 6.07
     - 0.01
     - -0.24
     - 0.842
   * - ff_cold
     - 2.6
     - 0.22
     - 0.93
     - 6.34
     - 0.11
     - -0.15
     - 1.027
   * - ff_hot
     - 2.6
     - 0.38
     - 1.28
     - 6.15
     - 0.05
     - -0.18
     - 0.956
   * - ss_cold
     - 2.4
     - 0.54
     - 1.38
     - 5.57
     - 0.14
     - -0.23
     - 0.915
   * - ss_hot
     - 2.4
     - 0.76
     - 1.70
     - 5.43
     - 0.02
     - -0.26
     - 0.824
   * - ff_cold
     - 2.4
     - 0.31
     - 1.17
     - 5.67
     - 0.15
     - -0.16
     - 1.009
   * - ff_hot
     - 2.4
     - 0.51
     - 1.57
     - 5.46
     - 0.10
     - -0.18
     - 0.941

The extracted stage keeps the schematic's picture. At VIN 2.6 V and 2.4 V CT stays within
0.16 V above VIN and CB above -0.27 V at every corner, and at 2.2 V S1 and S2 still overlap at
every corner. The S3 overhead reads 25 % to 48 %, lower than on the schematic, and the S1
overhead reaches 38 % at ss_hot and VIN 2.2 V.

Cost
----

ngspice alone took these times on one thread at tt, in the run folders above.

.. list-table:: Cost of one run
   :header-rows: 1
   :widths: 22 20 18 20 20

   * - Point
     - Simulated
     - Netlist
     - Time
     - Per microsecond
   * - 2.2 V, 1.5 mA
     - 142 ns
     - schematic
     - 15.5 s
     - 110 s
   * - 2.6 V, 1.5 mA
     - 263 ns
     - schematic
     - 13.7 s
     - 52 s
   * - 2.4 V, 1 mA
     - 252 ns
     - schematic
     - 12.8 s
     - 51 s
   * - 2.2 V, 1.5 mA
     - 142 ns
     - extracted
     - 40.7 s
     - 287 s
   * - 2.6 V, 1.5 mA
     - 263 ns
     - extracted
     - 38.5 s
     - 146 s
   * - 2.4 V, 1 mA
     - 252 ns
     - extracted
     - 38.5 s
     - 153 s

The 2.2 V point costs the most per microsecond, since its period of 8.9 ns holds as many
edges as the others' 21 ns. The rows' 15 extracted runs take about 10 core-minutes, beside
the extraction.
