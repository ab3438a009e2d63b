Converter model
===============

``eskerpump model`` predicts the output resistance, losses, efficiency and ripple of the
two-phase 2:1 converter for a design point at every corner of the specification. It
reads the kit's devices from ngspice operating points made in the same run and solves
the periodic steady state of a linear model of the stage over them. You use it to size
the power stage before any transient simulation, and the sizing study searches with it.
``make check-model`` holds it to ngspice on three sizings (section "Agreement with
ngspice").

Running it
----------

::

    make model
    .venv/bin/eskerpump model --design designs/esk_conv.toml --corner tt -j 4

The command first makes the device tables below in ``build/devices/``. Each ngspice run
has its own folder under ``build/devices/runs/`` and one thread, and as many run at once
as the cores that the process may use (``taskset`` narrows them) unless you give ``-j``. A table is kept under a key made of the
hash of every model and OSDI file in the kit's ngspice folder and of the deck, which
holds the corner and the sweep. The command's second line says how many sweeps ngspice
ran and how many came from that cache. A missing, empty or garbled ngspice
output stops the command with an error that names the file, and so does a corner or a
device that the tables do not know.

It then prints one table for each operating point below, which it reads from the load
rows of the converter in the specification's limits file. Each row is a term of the
model with its unit, each column a corner, and the last column the worst corner where
the term has a worse side. The areas of the design point come last.

.. list-table:: Operating points
   :header-rows: 1
   :widths: 40 20 20

   * - Rows of the specification
     - VIN
     - Load
   * - vout_light
     - 2.2 V and 2.6 V
     - 0.1 mA
   * - vout_heavy, ripple
     - 2.2 V and 2.6 V
     - 1.5 mA
   * - efficiency
     - 2.4 V
     - 1 mA
   * - efficiency_light
     - 2.4 V
     - 0.1 mA

The corners are those of the specification, with the process, temperature, resistor
and capacitor corners that it names.

Device tables
-------------

``src/eskerpump/devices.py`` writes one deck for each sweep, a DC sweep for the
transistors and an AC point for the MIM units, and reads the operating-point values at
every point with ``wrdata``. Nothing in the tables is typed in.

.. list-table:: Sweeps at every corner
   :header-rows: 1
   :widths: 14 30 28 28

   * - Sweep
     - Device and biases
     - Values read
     - Table kept
   * - channel
     - each switch as drawn and one finger of each other device, VDS 10 mV, VGS and
       VSB swept
     - drain current, cgg, cgsol, cgdol, cgb
     - on-resistance times width, gate charge per um, gate-to-bulk charge per um at
       VGS = 0
   * - miller
     - the same devices, VGS = 0, VDS and VSB swept
     - cgd, cgdol
     - gate-to-drain charge per um
   * - junction
     - each switch as drawn, gate, drain and source together, bulk swept in reverse
     - cjd, cjs
     - drain and source junction charge per um of width
   * - mim
     - ``cap_cmim`` units of 75 and 25 um, AC at 1 MHz
     - capacitance
     - area part per um2 and edge part per um

.. list-table:: Devices and their sweeps
   :header-rows: 1
   :widths: 22 26 26 26

   * - Device
     - Drawn as
     - VGS and VDS
     - VSB
   * - ``sg13_hv_nmos``
     - each switch of the design point, 120 um in 6 fingers of 20 x 0.45 um
     - 0 to 3.3 V in 50 mV
     - 0 to 3.0 V in 0.25 V
   * - ``sg13_hv_pmos``
     - one finger of 10 x 0.4 um
     - 0 to 3.3 V in 50 mV
     - 0 to 3.0 V in 0.25 V
   * - ``sg13_lv_nmos``
     - one finger of 1 x 0.13 um
     - 0 to 1.5 V in 25 mV
     - 0 to 1.25 V in 0.125 V
   * - ``sg13_lv_pmos``
     - one finger of 2 x 0.13 um
     - 0 to 1.5 V in 25 mV
     - 0 to 1.25 V in 0.125 V

The PSP model's cgg leaves the two overlap capacitances out, so the gate charge
integrates cgg + cgsol + cgdol. An AC run of one 20 um finger at 2.4 V on the gate (tt,
a one-device deck run by hand and not kept) gave 51.1 fF, the sum of cgg (34.4 fF) and
the two overlaps (8.3 fF each).

The charge that a drive delivers as its switch turns on is the difference of the gate
charge between the off state and the on state, because the model's charge depends on
the terminal voltages alone. The model adds it up along three legs. It first lowers VDS
from the blocking voltage to 0 at VGS = 0 (the Miller part), then moves VSB from its off
value to its on value at VGS = 0, and then raises VGS to the drive at the on-state VSB.

Gate drive
----------

The model drives every switch as the plan's table in section "Gate drive" does, with
VDRV = 1.2 V and VP = VIN + VDRV.

.. list-table:: Drive of each switch
   :header-rows: 1
   :widths: 10 16 14 10 14 10 14 12

   * - Switch
     - Charge from
     - VGS on
     - VSB on
     - VDS off
     - VSB off
     - Cost per C
     - Into VOUT
   * - S1
     - VP, bootstrap
     - VP - VOUT
     - VIN
     - VIN - VOUT
     - VOUT
     - 2
     - all
   * - S2
     - VP
     - VP - VOUT
     - VOUT
     - VIN - VOUT
     - VOUT
     - 2
     - all
   * - S3
     - VIN, bootstrap
     - VIN
     - VOUT
     - VOUT
     - 0
     - 1
     - none
   * - S4
     - VDRV
     - VDRV
     - 0
     - VOUT
     - 0
     - 1
     - none

The cost is the charge drawn from VIN for each coulomb that the rail delivers. VDRV is a
linear regulator from VIN, and VP comes from a VIN + VDRV pump. S2's driver discharges
its gate into VOUT, and S1's bootstrap is topped up from VP while CT = VOUT, so that
charge also flows on into VOUT through S2. In VOUT a coulomb saves half a coulomb from
VIN, and it lowers the current that the stage itself must carry. S3's bootstrap is
topped up while CB = 0, so its charge goes to ground.

Equations
---------

Each phase has its own flying capacitor Cf. State A charges Cf through S1 and S3, so its
resistance is R_A = R_S1 + R_S3, and state B through S2 and S4, R_B = R_S2 + R_S4. Each
switch's resistance is the table's value at its on-state VGS and VSB, divided by its
width.

.. list-table:: Output resistance of both phases
   :header-rows: 1
   :widths: 30 70

   * - Term
     - Equation
   * - slow limit
     - R_SSL,full = t_ON / (4 Cf)
   * - fast limit
     - R_FSL,full = (R_A + R_B) / 4
   * - both
     - R_eff,full = R_SSL,full (1 - ab) / ((1 - a)(1 - b)), with a = exp(-t_ON / (R_A Cf))
       and b = exp(-t_ON / (R_B Cf))
   * - output
     - mean VOUT of the periodic steady state below, at load I - I_return
   * - returned current
     - I_return = 2 f (Q_S1 + Q_S2)
   * - output resistance
     - R_eff = (VIN/2 - mean VOUT) / I
   * - loop
     - t_OFF where the mean VOUT meets the target, at least t_DEAD
   * - rate
     - f = 1 / (2 (t_ON + t_OFF))

The combined term is the steady state of exponential charge transfer in both states.
Per state, Cf passes the packet q = Cf (1 - a)(1 - b)(VIN - 2 VOUT) / (1 - ab). Where both
states settle, a and b go to 0 and R_eff,full to the slow limit. Where neither does, it
goes to the fast limit. Between them the packets are partly settled.

The output comes from a linear model of both phases with three states, the two flying
capacitors and VOUT on Cout. In t_ON one phase's Cf lies in series between VIN and VOUT
through R_A, the other's in parallel with VOUT through R_B, and the load draws
I - I_return from Cout. In t_OFF every switch is open and Cout alone carries the load.
The phases then swap. The model solves the periodic steady state exactly, with the
matrix exponential of the t_ON system from its eigenvalues (one of them is zero, for
the charge that the three capacitors share), and takes the mean of VOUT over the half
period. It takes Cf back as t_ON / (4 R_SSL,full) and R_A + R_B as 4 R_FSL,full, so the
solution rests on the two limit terms.

As Cout grows this mean follows the off-time relation R_eff = (1 + t_OFF / t_ON)
R_eff,full, equation (1) of "A High-Efficiency Hybrid Resonant Converter with 2:1
Conversion Ratio and Inductor Bypass for Loss Reduction", Section III, which the tests
hold within 0.1 % at Cout = 1 mF. With the design point's 200 pF the mean lies below the
level that each transfer sets, because Cout droops through t_OFF. At 1 mA and tt VOUT
ends t_OFF 22 mV below its mean (vout_low_v in ``make model``). The printed r_ssl_ohm and
r_fsl_ohm are the relation applied to each limit term alone.

The loop finds t_OFF by bracketing and the Illinois method, at the target VOUT. Where even
t_DEAD leaves the mean VOUT below the target, the loop sits at the floor and the model
finds the VOUT that the stage reaches there, with the switches' drive, their VSB and the
returned gate charge read again at each trial VOUT. With a fixed t_OFF
(``evaluate(..., t_off=...)``) the model finds VOUT in the same way, which is how the
agreement check and the open-loop record use it.

Both phases deliver their packets in the same t_ON, with currents that fall as
exp(-t/(R_A Cf)) and exp(-t/(R_B Cf)), and in t_OFF the output capacitor alone carries the
load. The packets follow from charge balance. Every coulomb that reaches VOUT in a half
period passes the channels in t_ON, S1's gate charge included, except S2's gate charge,
which its driver lets into VOUT at turn-off, after the peak. Each packet is therefore
(I (t_ON + t_OFF) - r Q_S2) / 2, with r the part of S2's charge that its rail returns
into VOUT (1 for VP, 0 for VQ). At turn-on S2's channel and overlaps put half of S2's
gate charge into Cout at once (q_turn_on_pc), and a rail that floats on VOUT takes the
whole gate charge from it. S3's part comes back through its own channel, because its
gate charge comes from a bootstrap on CB. The ripple is the span of that step plus
(delivered charge - I t) over t_ON, on Cout. In the slow limit it tends to the half
period's charge, less half of S2's, on Cout. The plan's formula
(2 Cf,total (VIN/2 - VOUT) - I t_ON) / Cout spreads the packet evenly over t_ON and
reads lower.

The turn-off edges of S2 and S3 nearly cancel at the plan's drive. In the agreement
bench at the sizing with unequal switches (section "Agreement with ngspice"), S2's driver
put 0.370 pC into VOUT at turn-off while S2's and S3's terminals took 0.387 pC back, and
VOUT fell 0.84 mV across the edge, after its peak. At turn-on it rose 7.98 mV in 200 ps.
The share of S2's gate charge on the VOUT side was 0.42 in that bench, against the half
that the model takes by hand (runs of the bench with current probes, not kept).

.. list-table:: Losses
   :header-rows: 1
   :widths: 24 76

   * - Loss
     - Equation
   * - conduction
     - I (VIN/2 - VOUT), which is I^2 R_eff at the loop's t_OFF. It holds the charge
       sharing and the switches' conduction together.
   * - gate, each switch
     - 2 Q_g f VIN (cost - 0.5 for a switch whose charge ends in VOUT), for the switch in both phases
   * - junction
     - f VIN (Q_CT + Q_CB)
   * - bottom plate
     - f VIN C_plate VOUT
   * - control
     - 0.10 mW, the plan's budget for the control, the VDRV regulator and the bias
       (section "Budgets")

Q_CT is the charge that the junctions on CT (S1's source and S2's drain) take as CT rises
from VOUT to VIN. It comes from VIN and returns into VOUT. Q_CB is the charge of the
junctions on CB (the drains of S3 and S4) as CB rises from 0 to VOUT. It comes from VOUT
and goes to ground, and so does the bottom plate's charge. Counting each coulomb of VOUT
at half a coulomb from VIN, both phases together draw f VIN (Q_CT + Q_CB) more from the
input. C_plate is the Metal5 area and edge capacitance to the substrate from the first
style of the kit's Magic extraction rules, over the bottom plate as the capacitor bank's
generator draws it.

The efficiency is VOUT I over the input power VIN I / 2 plus every loss but conduction.
Counting the returned charge at half a coulomb in the gate term is the same as letting
the stage carry I - I_return, so nothing is counted twice.

The MIM area sums the units of both flying capacitors and the output capacitor. The
total area adds the outlines of the three banks and of the eight switches as their
generators draw them.

Results for the design point
----------------------------

These figures come from ``make model`` on the committed design point in CI's run of
1cd5a7f on 8 cores (section "Cost in CI"), with every table made by ngspice in that run.

.. list-table:: Figures at each corner
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - efficiency at 1 mA, VIN 2.4 V
     - 52.3 %
     - 51.7 %
     - 51.0 %
     - 53.0 %
     - 52.4 %
   * - switching rate there
     - 46.4 MHz
     - 50.7 MHz
     - 52.6 MHz
     - 42.1 MHz
     - 43.5 MHz
   * - gate loss of all eight switches there
     - 595 uW
     - 614 uW
     - 640 uW
     - 573 uW
     - 592 uW
   * - gate current returned into VOUT there
     - 114 uA
     - 118 uA
     - 122 uA
     - 109 uA
     - 112 uA
   * - R_eff at t_DEAD, VIN 2.2 V, 1.5 mA
     - 51.1 ohm
     - 56.5 ohm
     - 60.9 ohm
     - 44.5 ohm
     - 47.8 ohm
   * - loop's t_OFF there
     - 1.13 ns
     - 0.83 ns
     - 0.63 ns
     - 1.56 ns
     - 1.35 ns
   * - ripple at 1.5 mA, VIN 2.6 V
     - 61.1 mV
     - 62.2 mV
     - 53.9 mV
     - 65.4 mV
     - 57.7 mV

The design point is the plan's hand-set starting point, and it misses two rows by the
model. Efficiency at 1 mA stays below 55 % at every corner, because gate drive alone
takes 0.57 to 0.64 mW after the returned charge, as the plan's second review found (T1).
Ripple at VIN 2.6 V passes 60 mV at tt, ss_cold and ff_cold. The sizing study takes both.
At VIN 2.2 V and 1.5 mA the loop no longer sits on the t_DEAD floor at any corner,
because S1's and S2's returned gate charge, about 18 % of the load there, lightens the
stage.

At 0.1 mA the gate charge returned at the t_DEAD rate would exceed the load, so
r_dead_ohm reads negative at the light-load points. It is the resistance that the
definition gives, and only the 1.5 mA points use it.

The MIM area is 150,683 um2 and the total area of banks and switches 168,050 um2.

Second simulations
------------------

Each kind of device figure that the model reads is compared once with a second ngspice
simulation of a different kind, by the tests in ``tests/test_devices.py`` at tt.

.. list-table:: Second simulations at tt, from ``make test``
   :header-rows: 1
   :widths: 26 44 15 15

   * - Figure
     - Second simulation
     - Measured
     - Table
   * - on-resistance, VGS 2.4 V, VSB 1.0 V
     - DC sweep of the 120 um switch's drain from 0 to 20 mV, slope
     - 16.04 ohm
     - 15.99 ohm
   * - on-resistance, VGS 1.2 V, VSB 0
     - the same
     - 39.11 ohm
     - 38.57 ohm
   * - gate charge to 1.2 V, drain swinging from 1.0 V
     - transient, the gate charged by 10 uA, drain through 20 kohm to 1.0 V
     - 251.1 fC
     - 249.8 fC
   * - gate charge to 2.4 V, drain at 0 V
     - transient, the gate charged by 10 uA
     - 553.1 fC
     - 550.3 fC
   * - ``cap_cmim``, one 65.83 um unit
     - transient, the unit charged by 10 uA from 0.5 to 1.5 V
     - 6.511 pF
     - 6.511 pF

The tests hold on-resistance within 3 %, gate charge within 5 % and the MIM unit within
2 %. The same tests also hold the table's MIM area part to the ``cap_carea`` that the
kit's ``cornerCAP.lib`` sets for cap_typ.

The tables are swept on each switch as drawn, at its width, finger count and length. An operating point
at tt and 2.4 V on the gate gave 49.8 fF of source overlap capacitance for six separate
20 um fingers and 37.75 fF for one 120 um device of 6 fingers (one-device decks, not
kept). Tables of a single finger read the two gate charges above 15.7 % and 9.9 % high.

Agreement with ngspice
----------------------

::

    make check-model

``eskerpump check-model`` runs the power stage in ngspice on the sizings of
``tests/cases/sizings/``, evaluates the model at the same fixed t_ON and t_OFF, and
compares the two. It prints each ngspice run as it ends, each comparison with ``ok`` or
``MISS``, the speed record, and the model beside the open-loop record. It exits with 1 if
any comparison lies more than 15 % from ngspice, and with 2 if a run fails, prints a
garbled or missing figure, or has not settled.

The bench
~~~~~~~~~

Each run is a deck made from ``src/eskerpump/templates/agreement.sp.j2``. It holds two
phases of the sizing's ``esk_phase`` netlist from the same generator as
``netlist/esk_phase.spice``, the output bank, a constant load and the flying
capacitors' bottom plates from the drawn outline and the kit's Metal5 rules. Ideal
switches of 100 ohm move each gate between its domain's low side and its rail at the
plan's drive. S1 and S3 run from 100 pF bootstrap capacitors topped up through ideal
diodes, S1's from VP and S3's from a VIN rail of its own, S2 from VP and S4 from VDRV.
A sense source in each rail gives the charge that it delivers, and the efficiency is
VOUT I over VIN times the charge drawn from VIN plus each rail's charge at its cost per
coulomb. The net energy of an ideal source on a gate is not used, as the plan's second
review (T3) requires. The model's efficiency in these comparisons leaves out the
control allowance, which the bench does not hold.

Each run starts from the model's steady state, settles for 30 periods and measures 10.
The mean VOUT of the window's two halves must agree within 1 % of VIN/2 - VOUT, or the
check refuses the run as unsettled. ngspice runs each deck in its own folder under
``build/compare/`` with one thread, and keeps the figures under a key of the deck, the
kit's model files and the OSDI list. A later run of the same deck, as in the sign-off's
copy for the swap fault, reads them from there.

The runs of one limit change the sizing. For the slow limit the switches are ``wide``
times wider, and for the fast limit Cf is ``large`` times larger. Both then run on ten
times Cout, since the limit terms take VOUT as fixed, with every rail and low side held
against ground so that no gate charge enters the stage, and without the bottom plate,
which at fifty times Cf would take a third of the load.

.. list-table:: Sizings and points, each at VIN 2.4 V, 1 mA and t_ON 3 ns
   :header-rows: 1
   :widths: 20 26 12 12 10 10 10

   * - Sizing
     - Switches
     - Cf
     - t_OFF
     - wide
     - large
     - Corners
   * - slow
     - 120 um, 6 fingers
     - 6 pF
     - 1 ns
     - 1
     - 50
     - tt
   * - fast
     - 20 um, 1 finger
     - 30 pF
     - 1 ns
     - 20
     - 10
     - tt
   * - design point
     - the committed one, 120 um
     - 13 pF
     - 7.3 ns
     - 4
     - 50
     - all five

The design point also runs at ff_cold, VIN 2.6 V, 1.5 mA and t_OFF 8.4 ns, where the
ripple row binds, and its gate charges are compared at tt.

Results
~~~~~~~

The figures below come from ``make check-model`` in CI's run of 1cd5a7f on 8 cores
(section "Cost in CI"). The runs of ab6b29b and 0f7275e printed the same figures.
The deviation is the model's, as a part of the ngspice figure.

.. list-table:: The model against ngspice
   :header-rows: 1
   :widths: 26 30 15 15 14

   * - Point
     - Comparison
     - Model
     - ngspice
     - Model off by
   * - slow
     - efficiency
     - 38.84 %
     - 36.93 %
     - +5.2 %
   * - slow
     - output resistance
     - 116.3 ohm
     - 118.2 ohm
     - -1.6 %
   * - slow
     - slow-limit term alone
     - 166.4 ohm
     - 166.4 ohm
     - 0.0 %
   * - slow
     - fast-limit term alone
     - 29.74 ohm
     - 29.63 ohm
     - +0.4 %
   * - fast
     - efficiency
     - 66.36 %
     - 66.63 %
     - -0.4 %
   * - fast
     - output resistance
     - 165.9 ohm
     - 155.5 ohm
     - +6.7 %
   * - fast
     - slow-limit term alone
     - 33.28 ohm
     - 35.85 ohm
     - -7.2 %
   * - fast
     - fast-limit term alone
     - 173.3 ohm
     - 168.3 ohm
     - +3.0 %
   * - design point, tt
     - efficiency
     - 54.93 %
     - 52.69 %
     - +4.2 %
   * - design point, tt
     - output resistance
     - 190.0 ohm
     - 196.4 ohm
     - -3.3 %
   * - design point, tt
     - slow-limit term alone
     - 197.7 ohm
     - 203.8 ohm
     - -3.0 %
   * - design point, tt
     - fast-limit term alone
     - 75.81 ohm
     - 74.63 ohm
     - +1.6 %
   * - design point, tt
     - S1 gate charge per turn-on
     - 0.6081 pC
     - 0.6063 pC
     - +0.3 %
   * - design point, tt
     - S2 gate charge per turn-on
     - 0.6069 pC
     - 0.6279 pC
     - -3.3 %
   * - design point, tt
     - S3 gate charge per turn-on
     - 0.5842 pC
     - 0.6418 pC
     - -9.0 %
   * - design point, tt
     - S4 gate charge per turn-on
     - 0.2501 pC
     - 0.2717 pC
     - -8.0 %
   * - design point, ss_cold
     - efficiency
     - 54.68 %
     - 52.44 %
     - +4.3 %
   * - design point, ss_cold
     - output resistance
     - 210.4 ohm
     - 217.0 ohm
     - -3.1 %
   * - design point, ss_hot
     - efficiency
     - 54.03 %
     - 52.15 %
     - +3.6 %
   * - design point, ss_hot
     - output resistance
     - 219.5 ohm
     - 224.9 ohm
     - -2.4 %
   * - design point, ff_cold
     - efficiency
     - 55.06 %
     - 53.57 %
     - +2.8 %
   * - design point, ff_cold
     - output resistance
     - 169.6 ohm
     - 175.7 ohm
     - -3.5 %
   * - design point, ff_hot
     - efficiency
     - 54.62 %
     - 53.06 %
     - +2.9 %
   * - design point, ff_hot
     - output resistance
     - 176.3 ohm
     - 181.6 ohm
     - -2.9 %
   * - design point, ff_cold, 2.6 V
     - efficiency
     - 56.38 %
     - 54.51 %
     - +3.4 %
   * - design point, ff_cold, 2.6 V
     - output resistance
     - 197.2 ohm
     - 201.1 ohm
     - -2.0 %
   * - design point, ff_cold, 2.6 V
     - ripple
     - 64.35 mV
     - 63.26 mV
     - +1.7 %

All 27 comparisons lie within 15 %. The model reads the efficiency 2.8 % to 5.2 % high
at every point but the fast sizing. S3's and S4's gate charge read 8 % to 9 % low. The
pair CT and CB floats in t_OFF on the charge that the switches return at turn-off, so
S3 and S4 turn on against other drain voltages than the model's VOUT and 0. In the
first hand-made deck of this bench (not kept) CB stood at 1.69 V when S4 turned on.

The swap fault
~~~~~~~~~~~~~~

``tests/faults/swap_ssl_fsl.patch`` swaps the two limit terms in the model, and the
sign-off's ``faults`` check applies it to a copy of the project and runs
``make check-model`` there, which reuses the cached ngspice runs. The check fails on the
per-limit comparisons and prints ``MISS slow: slow-limit term alone``. A patched copy run
by hand (not kept) also showed why the per-limit runs are needed. With the terms swapped,
the output resistance and efficiency of every point still agreed within 6 %, since the
model then reads Cf from the fast-limit term and R_A + R_B from the slow-limit one, while
the six per-limit comparisons missed by 75 to 98 %.

The open-loop record
~~~~~~~~~~~~~~~~~~~~

The check also prints the model beside every run of the extracted open-loop record
``tests/cases/phase/extracted.csv``, at each corner, VIN and drive choice, on the design
point that the record was made with (``tests/cases/phase/design.toml``). The model takes
the bench's drive for each choice, ideal sources that return no gate charge into VOUT,
and its fixed t_OFF. The test ``test_model_against_open_loop_record`` holds each figure
within 15 %, and each of the 14 misses stands as a ``tests:`` row on the pending list.
Misses do not fail ``make check-model``.

.. list-table:: The model against the extracted record, ten runs for each row
   :header-rows: 1
   :widths: 36 32 16 16

   * - Drive choice
     - Figure
     - Model off by
     - Misses
   * - 2, the plan's drive
     - R_eff at t_DEAD
     - -0.5 to +1.8 %
     - 0
   * - 2
     - R_eff at t_OFF = t_ON
     - -0.3 to +1.7 %
     - 0
   * - 2
     - ripple at t_DEAD
     - -16.2 to -12.4 %
     - 3
   * - 2
     - ripple at t_OFF = t_ON
     - -2.4 to -0.9 %
     - 0
   * - 1, S1 boosted
     - R_eff at t_DEAD
     - -11.0 to -0.6 %
     - 0
   * - 1
     - R_eff at t_OFF = t_ON
     - -22.1 to +0.1 %
     - 2
   * - 1
     - ripple at t_DEAD
     - -4.9 to +19.1 %
     - 1
   * - 1
     - ripple at t_OFF = t_ON
     - +3.7 to +13.1 %
     - 0
   * - 0, every switch at VIN - 1 V
     - R_eff at t_DEAD
     - -53.8 to -2.0 %
     - 3
   * - 0
     - R_eff at t_OFF = t_ON
     - -48.5 to -1.1 %
     - 5
   * - 0
     - ripple at t_DEAD
     - -5.4 to +4.1 %
     - 0
   * - 0
     - ripple at t_OFF = t_ON
     - -3.2 to +6.1 %
     - 0

Every miss of R_eff lies at VIN 2.2 V with a weak drive, where the model's resistance at
10 mV of VDS reads a switch near threshold too low. The ripple misses at the plan's drive
lie at the hot corners.

Speed
~~~~~

The check times the model at the design point's five corners, the fastest of five
passes with the garbage collector held off, beside the processor time of the five
ngspice runs that it predicts, each read from the operating system for its own process.
In CI's run of 1cd5a7f on 8 cores the model took 10.6 ms and ngspice 16.4 s, 1,539 times
longer, against an aim of at least 1,000 times. The model's time varies from run to run
(5.5 ms in the run of ab6b29b). The device tables are made once for all points and are
not in the model's time.

Cost in CI
----------

CI runs ``make model`` and ``make check-model`` after ``make build``. ``make test`` runs
the tests of the device tables, the second simulations, the model and the agreement
check, two of which run ``eskerpump check-model`` on the design point alone. The
sign-off's faults check runs ``make check-model`` twice more, on a clean copy and on the
copy with the swap fault, both from the cached ngspice runs. Every row below is
``bash .ci/run`` on a clean clone of main with an empty HOME, timed with
``/usr/bin/time -v``, with nothing else on the machine.

.. list-table:: CI with the model
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Commit and cores
     - Wall time
     - Core time
     - ``make model``
     - ``make check-model``
     - ``make test``
   * - ed0b573, 8 cores
     - 2 min 28 s
     - 370 s
     - 4 s
     - not there
     - 22 s
   * - ff0c108, 2 cores (``taskset -c 0,1``)
     - 3 min 42 s
     - 330 s
     - 8 s
     - not there
     - 21 s
   * - 1cd5a7f, 8 cores
     - 3 min 5 s
     - 465 s
     - 5 s
     - 12 s
     - 34 s
   * - 0f7275e, 2 cores (``taskset -c 0,1``)
     - 4 min 53 s
     - 463 s
     - 9 s
     - 29 s
     - 37 s

The commit before the model, a141a3d, took 2 min 17 s on 8 cores, so the model added
8 %. The agreement check raises CI's wall time by 25 % on 8 cores and by 32 % on 2 cores
against the model's commits above. Besides its own step, the tests grew by about 12 s and
the sign-off's faults check by the two runs of ``make check-model``.

The agreement bench runs the schematic stage, not an extracted one. Its runs cost 2.2 to
3.6 s of one core each for windows of 0.32 to 0.91 us, between about 4 and 10 s of one
core per simulated microsecond (``make check-model`` in CI's run of 1cd5a7f).

Where the model is known to be wrong
------------------------------------

* The drive is ideal. The bootstrap voltages are taken before charge sharing and before
  the charging switch's drop, VDRV is 1.2 V at every corner and VIN, and the level
  shifters and the pump's own losses are not counted. The pump costs exactly two
  coulombs from VIN per coulomb.
* The flying capacitor's nodes are held still in t_OFF. The open-loop bench shows the
  charge that the switches inject at turn-off moving the pair, CB by up to 0.72 V below
  ground, and the agreement check reads S3's and S4's gate charge 8 % to 9 % above the
  model for the same reason.
* The charge that S2's and S3's channels and overlaps give up at turn-off into VOUT is
  not counted. With the design point's switches four times wider and the gates held
  against ground it stepped VOUT down by 22 mV at each turn-off (a deck run by hand, not
  kept), which is why the per-limit runs use ten times Cout.
* Each switch's resistance is its value at 10 mV of VDS and at its final on-state VSB.
  S1's source rises with CT during the transfer, so S1 sits at a lower VSB for part of
  it, and near threshold a switch conducts less at the larger VDS of a transfer. The
  open-loop record's drive choices 0 and 1 at VIN 2.2 V show it (section "The open-loop
  record").
* The loop holds the mean VOUT at the target, while the plan's droop comparator ends
  t_OFF when VOUT falls about 30 mV below VREF. Where VOUT's low point, vout_low_v, lies
  more than that below its mean (34 mV at 0.1 mA and VIN 2.6 V), the comparator and not
  the OTA sets t_OFF, which the model does not follow. The control's issue takes it.
* S1's and S3's gate charge that returns into CT and CB at turn-off is counted as lost.
  S1's top-up charge from VP is counted as reaching VOUT.
* The output capacitor has no series resistance, and no wiring is counted but the
  flying capacitor's bottom plate. The extracted ``esk_phase`` carries 301.5 fF of
  wiring capacitance, which "Power-stage layout" gives.
