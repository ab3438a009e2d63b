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

.. list-table:: Delays of zero against the aligned delays, VIN 2.6 V and 1.5 mA
   :header-rows: 1
   :widths: 16 20 16 16 16 16

   * - Corner
     - Delays
     - CT above VIN (V)
     - Lowest CB (V)
     - VOUT (V)
     - Efficiency (%)
   * - tt
     - zero
     - 0.18
     - -0.28
     - 0.939
     - 61.4
   * - tt
     - aligned
     - 0.16
     - -0.22
     - 0.976
     - 64.3
   * - ss_hot
     - zero
     - 0.12
     - -0.33
     - 0.799
     - 51.5
   * - ss_hot
     - aligned
     - 0.08
     - -0.25
     - 0.859
     - 55.8

The runs with delays of zero were the sign-off's decks of the aligned runs below, with
delay_s3 and delay_s4 set to 0 and run by ngspice in a folder of their own.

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
the others, and measures the next 4 and 2. VOUT settles within 0.2 mV and the input current
within 0.1 % in that time. ngspice chooses the time step, up to t_ON / 10, with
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

These runs used the drivers of commit b4b8010 on the schematic. The commands were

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
     - 0.85, 2.89
     - 0.54, 1.10
     - 0.60, 1.30
   * - delay S2 on, off (ns)
     - 2.20, 2.55
     - 0.93, 1.46
     - 1.19, 1.76
   * - delay S3 on, off (ns)
     - 0.56, 1.02
     - 0.64, 0.77
     - 0.65, 0.84
   * - delay S4 on, off (ns)
     - 0.18, 0.23
     - 0.19, 0.24
     - 0.18, 0.24
   * - rise, fall S1 (ns)
     - 1.64, 2.02
     - 1.09, 0.81
     - 1.25, 0.94
   * - rise, fall S2 (ns)
     - 2.60, 2.20
     - 1.70, 1.06
     - 2.03, 1.30
   * - rise, fall S3 (ns)
     - 1.29, 1.01
     - 1.02, 0.67
     - 1.16, 0.70
   * - rise, fall S4 (ns)
     - 0.34, 0.21
     - 0.37, 0.22
     - 0.38, 0.22
   * - skew A, B (ns)
     - 1.88, 2.33
     - 0.33, 1.22
     - 0.46, 1.52
   * - dead time S1 to S2, S3 to S4 (ns)
     - -1.23, 0.20
     - 6.08, 6.81
     - 5.37, 6.36
   * - overlap charge S1 and S2, S3 and S4 (pC)
     - 2.37, 0.67
     - 0, 0
     - 0, 0
   * - bootstrap S1, S3 (V)
     - 1.31, 1.98
     - 2.08, 2.52
     - 1.85, 2.32
   * - refill drop S1, S3 (mV)
     - 210, 49
     - 108, -5
     - 128, 26
   * - highest bootstrap (V)
     - 2.18
     - 2.69
     - 2.46
   * - supply and gate charge S1 (pC)
     - 0.291, 0.235
     - 0.299, 0.244
     - 0.256, 0.208
   * - supply and gate charge S2 (pC)
     - 0.308, 0.255
     - 0.254, 0.222
     - 0.210, 0.181
   * - supply and gate charge S3 (pC)
     - 0.559, 0.410
     - 0.374, 0.224
     - 0.347, 0.204
   * - supply and gate charge S4 (pC)
     - 0.764, 0.673
     - 0.250, 0.224
     - 0.251, 0.223
   * - overhead S1, S2, S3, S4 (%)
     - 24, 21, 36, 14
     - 23, 14, 67, 12
     - 23, 16, 70, 12
   * - VOUT (V), ripple (mV)
     - 0.944, 10.6
     - 0.976, 44.0
     - 0.955, 27.5
   * - input power, switching part (uW)
     - 3214, 1564
     - 2278, 328
     - 1483, 283
   * - efficiency, with the control's 0.10 mW (%)
     - 44.1, 42.7
     - 64.3, 61.6
     - 64.4, 60.3
   * - CT above VIN, lowest CB (V)
     - 0.14, -0.15
     - 0.16, -0.22
     - 0.22, -0.22

At VIN 2.6 V and 2.4 V every corner kept CT within 0.24 V above VIN and CB above -0.28 V,
and the pair passed less than 0.02 pC through any pin while it floated. The bootstraps
stayed below 2.73 V across their plates at every corner.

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
     - 1.98
     - 2.07
     - -0.90
     - 0.21
     - -0.13
     - 0.873
   * - ss_hot
     - 2.2
     - 2.25
     - 2.47
     - -1.29
     - -0.24
     - -0.14
     - 0.810
   * - ff_cold
     - 2.2
     - 0.73
     - 1.96
     - -1.10
     - 0.45
     - -0.03
     - 1.006
   * - ff_hot
     - 2.2
     - 1.69
     - 2.63
     - -1.51
     - 0.04
     - -0.13
     - 0.985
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
     - 5.95
     - 0.08
     - -0.25
     - 0.859
   * - ff_cold
     - 2.6
     - 0.22
     - 0.97
     - 6.26
     - 0.15
     - -0.22
     - 1.037
   * - ff_hot
     - 2.6
     - 0.35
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
     - 0.71
     - 1.79
     - 5.26
     - 0.12
     - -0.28
     - 0.851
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
     - 0.47
     - 1.64
     - 5.34
     - 0.15
     - -0.19
     - 0.957

What stays outside
------------------

At VIN 2.2 V S1 and S2 conduct together at every corner. S1's turn-off delay less S2's
turn-on delay, added to S2's turn-off delay less S1's turn-on delay, comes to 1.15 ns at
ff_cold and up to 3.07 ns at ss_hot, more than the 0.94 ns of two dead times. No delay of a
whole domain's pulse can then part them, since delaying S2 to clear S1's turn-off makes
S2's own turn-off overlap S1's next turn-on. At tt that passes 2.37 pC through S1 per period, and the
input beyond the ideal converter's is 1.56 mW. ff_cold also takes CT 0.45 V above VIN. S1's
driver runs from a bootstrap of only 1.31 V there, against the model's 1.54 V, because the
refill leaves it 210 mV short of VQ.

skew_b misses at every point and corner, at 0.97 ns to 2.63 ns, because the S2 chain is
slower than the S4 chain by that much. The 1 ns S4 delay aligns their turn-offs within
0.47 ns at VIN 2.6 V and leaves S2 up to 1.61 ns late at 2.2 V. skew_a misses at VIN 2.2 V,
at ss_hot at every VIN, and at ss_cold and ff_hot at 2.4 V.

The S3 driver draws 36 % to 71 % more charge than S3's gate, and the S1 driver 19 % to 28 %.
The S3 domain also drives the gate of the 24.9 um refill switch every period, which is the
likely cause, but the bench does not part that charge from the chain's.

Against the model
-----------------

At tt, VIN 2.4 V and 1 mA the model puts the gate, junction, bootstrap-well and bottom-plate
terms at 215.5 uW, where the bench's input beyond the ideal converter is 282.6 uW at the same
t_OFF. The bench's VOUT of 0.955 V lies below the model's 1.000 V, since the slow gates shorten
each switch's conduction within t_ON, so the bench's efficiency is not the loop's.

Cost
----

ngspice alone on the schematic took 15.5 s at VIN 2.2 V (142 ns simulated), 14.0 s at 2.6 V
(263 ns) and 15.2 s at 2.4 V (252 ns), one thread at tt. That is 109, 53 and 60 s of one
core per simulated microsecond. The 2.2 V point costs the most per microsecond, since its
period of 8.9 ns holds as many edges as the others' 21 ns.
