Converter model
===============

``eskerpump model`` predicts the output resistance, losses, efficiency and ripple of the
two-phase 2:1 converter for a design point at every corner of the specification. It
reads the kit's devices from ngspice operating points made in the same run and solves
the periodic steady state of a linear model of the stage over them. You use it to size
the power stage before any transient simulation, and the sizing study searches with it.
``make check-model`` holds it to ngspice on six sizings (section "Agreement with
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
   * - bootstrap
     - one ``sg13_hv_pmos`` bootstrap unit, gate below source, drain and bulk by V_B from 0
       to 3.3 V, and ``ddnwpsub`` on the unit's NWell from 0 to 6 V, both in 50 mV, one
       instance at each bias, AC at 1 MHz
     - capacitance
     - plate capacitance and well junction charge of one unit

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

Bootstrap capacitors
--------------------

The bootstrap capacitors are ``sg13_hv_pmos`` devices. The gate is the lower plate and
rides on CT or CB. Source, drain and NWell are tied together as the upper plate, V_B above
the gate, so the channel is in strong inversion. Each time the lower plate swings, the
NWell moves against the grounded substrate and its junction takes charge that the
bootstrap's rail must replace. The bootstrap sweep tabulates the plate capacitance and that
junction charge for one unit at each corner. ``load`` with ``bootstrap=True`` puts them in
the ``bootstrap`` field of each corner's tables, and leaves the field empty otherwise.
``eskerpump model`` does not ask for them yet, since the model does not read them.

.. list-table:: Bootstrap unit
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Drawn as
   * - gate
     - 40 um of ``sg13_hv_pmos`` in 4 fingers of 10 x 2.5 um, 100 um2
   * - NWell
     - 13.06 x 11.24 um, as the kit's PCell draws it at run time, 1.468 times the gate
       area
   * - well junction
     - ``ddnwpsub`` of the kit's ``diodes.lib`` on the NWell's sides, xd = 0

A unit of about 0.45 pF tiles a bootstrap of 2 to 20 pF in about 5 to 45 units. The PSP model is
quasi-static, so the tables show none of the delay along the channel, which grows as L
squared. One 10 x 10 um device had 16.2 kohm of channel at VGS 2.4 V (tt, a one-device
deck, not kept), which with both ends tied gives a time constant of R C / 12, about 0.6 ns
against a t_ON of 3 ns. Fingers of 2.5 um bring that to about 38 ps by the same scaling, for
9.5 % more NWell per gate area than the 10 x 10 um device.

The kit's ``sg13_hv_pmos`` has no diode from its NWell to the substrate. ``ddnwpsub`` is the
outer diode of the kit's isolation box and the only NWell diode of the kit with area, edge
and corner parts. Its edge is an NWell against the p-well, as the unit's is, and its
bottom is the box's buried layer over the same substrate. The table below compares the
kit's three candidates on the unit's NWell (tt, one AC deck, not kept).

.. list-table:: Junction capacitance of the unit's NWell at 2.9 V, tt
   :header-rows: 1
   :widths: 30 20 50

   * - Diode
     - Capacitance
     - Fit
   * - ``ddnwpsub`` (used)
     - 21.5 fF
     - area, edge and corner parts, from isolation boxes
   * - ``dsub_2kv_mod``
     - 5.39 fF
     - area only, from the ESD diodes' NWell
   * - ``dsubw`` of ``sg13_hv_svaricap``
     - 32.4 fF
     - nearly all on the edge, from varactor wells 3.74 to 9.74 um wide

Of the 21.5 fF of ``ddnwpsub``, the edge carries 14.1 fF, the corner term 3.2 fF and the
area 4.3 fF (by hand from its parameters). The tables take each unit in its own NWell,
without the NWell tap that a real unit needs. Units that share one NWell lose most of the
edge and corner terms and so take less charge than the tables say.

.. list-table:: ``Bootstrap`` methods
   :header-rows: 1
   :widths: 40 60

   * - Method
     - Returns
   * - ``capacitance_f(v_b)``
     - plate capacitance of one unit at plate voltage v_b, F
   * - ``capacitance_f_per_um2(v_b)``
     - the same per um2 of gate, F/um2
   * - ``well_area_per_gate_area``
     - drawn NWell area over gate area
   * - ``well_charge_c(low, high)``
     - charge of one unit's well junction as the well rises from low to high volts, C
   * - ``plate_charge_c_per_f(v_b, low, high)``
     - well junction charge per farad of plate capacitance at v_b as the lower plate
       moves from low to high volts, C/F
   * - ``plate_fraction(v_b, swing=1.0)``
     - the plate charge for a lower plate rising from 0 V by swing, over swing

V_B runs from 0 to 3.3 V and the well, the lower plate plus V_B, from 0 to 6 V. A voltage
outside stops with an error that names the table.

.. list-table:: Bootstrap unit at each corner, from a run of the five sweeps at ade413b
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - C at V_B 1.2 V
     - C at V_B 2.4 V
     - C at V_B 2.6 V
     - Plate fraction, V_B 1.2 V
     - Plate fraction, V_B 2.4 V
     - Plate fraction, V_B 2.6 V
   * - tt
     - 4.366 fF/um2
     - 4.531 fF/um2
     - 4.536 fF/um2
     - 5.64 %
     - 4.75 %
     - 4.67 %
   * - ss_cold
     - 4.225 fF/um2
     - 4.392 fF/um2
     - 4.396 fF/um2
     - 5.51 %
     - 4.68 %
     - 4.59 %
   * - ss_hot
     - 4.159 fF/um2
     - 4.343 fF/um2
     - 4.351 fF/um2
     - 5.36 %
     - 4.46 %
     - 4.37 %
   * - ff_cold
     - 4.592 fF/um2
     - 4.724 fF/um2
     - 4.726 fF/um2
     - 5.07 %
     - 4.35 %
     - 4.27 %
   * - ff_hot
     - 4.511 fF/um2
     - 4.672 fF/um2
     - 4.678 fF/um2
     - 4.95 %
     - 4.14 %
     - 4.06 %

The plate fraction is for a 1 V swing of the lower plate from 0 V. The kit's diodes have no
process corners, so the well's charge changes with temperature alone, and it falls as the
temperature rises at these biases. The plan's estimate of about 7.5 % lies above every
corner here.

Gate drive
----------

The design point's ``[drive]`` table chooses S2's rail (VIN, VP or VQ), S1's refill rail (VP or
VQ) and S4's rail (VDRV or VIN), and its ``[bootstrap]`` table gives the bootstrap of S1 and of
S3, and the VP pump's capacitor where a rail is VP. VDRV is 1.2 V, VP is VIN + VDRV and VQ is
VOUT + VIN, the other phase's S3 bootstrap.

.. list-table:: Drive of each switch
   :header-rows: 1
   :widths: 10 22 22 10 12 10 14

   * - Switch
     - Charge from
     - VGS on
     - VSB on
     - VDS off
     - VSB off
     - Into VOUT
   * - S1
     - its bootstrap, refilled from its rail while CT = VOUT
     - refill level less the bootstrap's droop
     - VIN
     - VIN - VOUT
     - VOUT
     - all from VP, none from VQ
   * - S2
     - its rail
     - VIN - VOUT, VP - VOUT or VQ - VOUT
     - VOUT
     - VIN - VOUT
     - VOUT
     - all from VIN and VP, none from VQ
   * - S3
     - its bootstrap, refilled from VIN while CB = 0
     - VIN less the bootstrap's droop
     - VOUT
     - VOUT
     - 0
     - none
   * - S4
     - its rail
     - VDRV or VIN
     - 0
     - VOUT
     - 0
     - none

Each bootstrap droops by the gate charge it gives over its capacitance, and S3's also by the
charge of the other phase's S2 gate and S1 refill where those are on VQ. The model solves this
charge sharing by rounds until two rounds agree within 1 uV, reading each gate's charge at the
last round's drive. VP droops by its load over the pump's capacitor.

The cost is the charge drawn from VIN for each coulomb that the rail delivers: one from VIN,
VDRV and VQ, two from VP plus its pump's own charge. The pump's capacitor sends its well's charge
to the substrate over a swing of VIN, and its four switches, sized to settle it in t_ON + t_DEAD,
take gate charge from VIN (``p_pump_uw``). A coulomb that a ground-referenced rail lets go into
VOUT saves half a coulomb from VIN and lowers the current that the stage must carry. VQ floats on
VOUT, so its charge is taken from VOUT by its own bottom plate and none of it counts as returned
(review of the third plan, V1).

Each bootstrap's well rides on CT or CB, so its junction to the substrate takes charge over CT's
swing from VOUT to VIN and CB's from 0 to VOUT. The model adds that charge at the bootstrap's
voltage to the junction term as ``p_bootstrap_plate_uw``. A wide segment's junctions load CT
and CB at every load, and its channel and gate charge count only while it is on.

A design point with driver tables (``[driver.*]``, ``[refill.*]``) also pays for its drivers.
``src/eskerpump/overhead.py`` runs each buffer chain of ``esk_gdrv`` into its switch segment, and
each refill inverter into its refill switch's gate, in an ngspice transient at every corner and
over the domain's supply, and tables the supply charge per period less the load's gate charge.
The model adds each conducting chain's charge, and the whole refill driver's, to its switch's
gate charge in the bootstrap's droop, and prices it at the switch's rail (``q_driver_*``,
``p_driver_*``). The refill switch recovers its bootstrap's deficit with time constant R C over
t_ON, which leaves the bootstrap short of its rail by the drop d that solves
(d + D) exp(-t_ON / R C) = d for a droop D (``refill_drop_s1_mv``, ``refill_drop_s3_mv``). Each
switch's on-resistance is read at the drive left after both.

The search of ``eskerpump size`` runs before the drivers are sized, so it bounds them instead:
each chain takes a fifth of its switch's gate charge, the budget that the sizing rule holds it
to, and each refill switch the gate of a PMOS with three of its own time constants in t_ON. A
drive function passed to ``evaluate`` stands for ideal rails in place of the design's, as the
open-loop record's bench and the hand calculations of the tests use them.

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
     - I_return = 2 f (r_S1 Q_S1 + r_S2 Q_S2), r = 1 for a rail held against ground and 0 for VQ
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

The figures of this section and of the agreement's results below belong to the hand-set design
point and the runs they name. The optimiser's design point and its confirmation in ngspice are on
the sizing study's page.

These figures come from ``make model`` on the committed design point in CI's run of
14f44c4 on 8 cores (section "Cost in CI"), with every table made by ngspice in that run.
Only the ripple has changed since the run of 1cd5a7f.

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
     - 60.9 mV
     - 62.7 mV
     - 54.7 mV
     - 64.7 mV
     - 57.5 mV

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
   * - bootstrap unit's plate capacitance, V_B 2.4 V
     - transient, the gate charged by 1 uA from 50 mV below to 50 mV above 0 V, the well
       held at V_B
     - 453.1 fF
     - 453.1 fF
   * - the same, V_B 1.2 V
     - the same
     - 436.6 fF
     - 436.6 fF
   * - substrate charge, V_B 2.4 V
     - transient, the gate ramped from 0 to 1 V in 100 ns, the well floating from V_B over
       ``ddnwpsub``, the substrate current integrated
     - 20.6 fC
     - 20.56 fC
   * - plate fraction, V_B 2.4 V
     - the same, from the plates' droop over the well's rise
     - 4.765 %
     - 4.754 %
   * - substrate charge, V_B 1.2 V
     - the same transient
     - 23.4 fC
     - 23.32 fC
   * - plate fraction, V_B 1.2 V
     - the same
     - 5.679 %
     - 5.643 %

The tests hold on-resistance within 3 %, gate charge within 5 %, the MIM unit and the
bootstrap unit's capacitance within 2 %, and the substrate charge and plate fraction within
5 %. Since the well floats, it rises by 1 / (1 + f) V for a plate fraction f, and the table
column of the substrate charge is f C / (1 + f) for 1 V. The same tests also hold the table's MIM area part to the ``cap_carea`` that the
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
a comparison misses its limit and no row of the pending list names that miss, or if a
row names a miss that the check no longer makes. It exits with 2 if a run fails, prints a
garbled or missing figure, or does not settle.

The limit is 15 % of the ngspice figure for every comparison but VOUT, which must agree
within 5 mV, because a return of gate charge counted on the wrong rail moves VOUT at the
t_DEAD floor by some 20 mV while the output resistance moves by under 8 % (review of the
third plan, V1). A miss that stands as a row ``tests:check-model:POINT:COMPARISON`` on
the pending list prints as ``MISS, listed`` and does not fail the check.

The bench
~~~~~~~~~

Each run is a deck made from ``src/eskerpump/templates/agreement.sp.j2``. It holds two
phases of the sizing's ``esk_phase`` netlist from the same generator as
``netlist/esk_phase.spice``, the output bank, a constant load and the flying
capacitors' bottom plates from the drawn outline and the kit's Metal5 rules. Ideal
switches of 100 ohm move each gate between its domain's low side and the rail that the
sizing's ``[drive]`` table names.

.. list-table:: Rails of the bench
   :header-rows: 1
   :widths: 16 44 40

   * - Rail
     - Source in the bench
     - Feeds
   * - VIN
     - a DC source of VIN of the gates' own, so that VIN carries the stage's charge alone
     - S3's bootstraps, and S2 or S4 where the sizing names VIN
   * - VP
     - a DC source of VIN + min(VDRV, 1.3 V)
     - S2 and S1's bootstraps where the sizing names VP
   * - VQ
     - a DC source of VIN floating on VOUT, so that the bench draws from VOUT what VQ's
       bottom plate takes
     - S2 and S1's bootstraps where the sizing names VQ
   * - VDRV
     - a DC source of 1.2 V
     - S4 where the sizing names VDRV

S1 and S3 run from bootstrap capacitors of the sizing's ``[bootstrap]`` table, each topped
up through an ideal diode, S1's from its refill rail while CT = VOUT and S3's from VIN while
CB = 0. The bootstraps are ideal capacitors. The template marks where the junction of each
bootstrap's well to the substrate goes once the device tables hold its charge. Where a
sizing has wide segments, the bench switches each wide gate with its narrow one at the
points whose t_off is ``t_dead`` and holds it at its low side elsewhere, as the model does.

A sense source in each rail gives the charge that it delivers, integrated by the
trapezoid rule, and the efficiency is VOUT I over VIN times the charge drawn from VIN
plus each rail's charge at its cost per coulomb, 1 for VIN, VDRV and VQ and 2 for VP. The
net energy of an ideal source on a gate is not used, as the plan's second review (T3)
requires. The model's efficiency in these comparisons leaves out the control allowance,
the VP pump's plate and switches (``p_pump_uw``) and the bootstraps' wells
(``p_bootstrap_plate_uw``, which the check gives the model as ideal), since the bench
holds none of them. The bench's VP and VQ are ideal sources, so they do not droop, while
the model lowers VP by the pump's droop and VQ by the S3 bootstrap's.

Each run starts from the model's steady state, with each bootstrap where its refill
leaves it less the charge that it gave its gate, settles for 30 periods and measures 10.
A run counts as settled when all of these hold.

.. list-table:: Settle checks of every run
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Limit
   * - mean VOUT, first half of the window against the second
     - 1 % of VIN/2 - VOUT
   * - charge from VIN and from each rail, first half against the second
     - 1 % of the rail's charge
   * - charge that the bootstraps of S1 and of S3 store over the window
     - 1 % of their rail's charge

The last check catches a bootstrap that creeps too slowly for the halves to differ. A
diode refills its bootstrap only while CB dips below ground or CT falls to VOUT, so a
bootstrap that starts off its level closes only part of the gap each period. At the
narrow sizing the S1 bootstrap reached its level after some 170 periods (runs of the
bench by hand, not kept). A run that is not settled starts again from its end state, at
most three times, and a run still not settled fails the check. In a settled run the
halves of any rail differed by at most 0.41 %, at the narrow sizing's S3 rail at VIN 2.2 V
(the same runs).

ngspice runs each deck in its own folder under ``build/compare/`` with one thread, and
keeps the figures under a key of the deck, the kit's model files and the OSDI list. A
later run of the same deck, as in the sign-off's copy for the swap fault, reads them
from there.

The runs of one limit change the sizing. For the slow limit the switches are ``wide``
times wider, and for the fast limit Cf is ``large`` times larger. Both then run on ten
times Cout, since the limit terms take VOUT as fixed, with every rail and low side held
against ground so that no gate charge enters the stage, and without the bottom plate,
which at fifty times Cf would take a third of the load. The model evaluates these runs
on the sizing's rails at their ideal levels with nothing returned into VOUT, as the bench
holds them. A point with ``returned`` also runs the sizing itself with every rail held,
and the gate current returned into VOUT is twice the input current that the run saves
against it. Where S2 and S1's refill both take VQ the model returns nothing, and the
check compares the bench's return with it in uA, within 15 % of S1's and S2's gate
current, which a rail held against ground would return.

.. list-table:: Sizings
   :header-rows: 1
   :widths: 20 40 12 12 16

   * - Sizing
     - Switches
     - Cf
     - Cout
     - t_ON, t_DEAD
   * - ``slow.toml``
     - 120 um, 6 fingers
     - 6 pF
     - 200 pF
     - 3 ns, 0.4 ns
   * - ``fast.toml``
     - 20 um, 1 finger
     - 30 pF
     - 200 pF
     - 3 ns, 0.4 ns
   * - ``design_point.toml``
     - the committed design point, 120 um, 6 fingers
     - 13 pF
     - 200 pF
     - 3 ns, 0.4 ns
   * - ``narrow.toml``
     - 40 um, 2 fingers
     - 13 pF
     - 200 pF
     - 3 ns, 0.4 ns
   * - ``unequal.toml``
     - S1 160, S2 80, S3 120 and S4 40 um, 20 um fingers
     - 13 pF
     - 200 pF
     - 3 ns, 0.4 ns
   * - ``unsolvable.toml``
     - 200 um at L 0.6 um, 10 fingers
     - 10 pF
     - 150 pF
     - 2 ns, 0.4 ns

Every switch has L 0.45 um unless the table says otherwise, and Cf is per phase.

.. list-table:: Points
   :header-rows: 1
   :widths: 22 18 24 36

   * - Sizing
     - Corners
     - VIN, load, t_OFF
     - Compared besides efficiency and output resistance
   * - slow
     - tt
     - 2.4 V, 1 mA, 1 ns
     - each limit term (wide 1, large 50)
   * - fast
     - tt
     - 2.4 V, 1 mA, 1 ns
     - each limit term (wide 20, large 10)
   * - design point
     - tt
     - 2.4 V, 1 mA, 7.3 ns
     - each limit term (wide 4, large 50), four gate charges, returned current
   * - design point
     - the other four
     - 2.4 V, 1 mA, 7.3 ns
     -
   * - design point
     - all five
     - 2.6 V, 1.5 mA, the loop's t_OFF
     - ripple
   * - design point
     - ss_hot
     - 2.2 V, 1.5 mA, t_DEAD
     - VOUT
   * - narrow
     - ss_hot
     - 2.4 V, 1 mA, 4 ns
     - four gate charges, returned current
   * - narrow
     - ss_hot
     - 2.2 V, 1.5 mA, t_DEAD
     - VOUT, four gate charges
   * - unequal
     - ff_cold
     - 2.2 V, 1.5 mA, 1.5 ns
     - ripple
   * - unsolvable
     - ss_cold
     - 2.2 V, 1.5 mA, 0.8 ns
     - each limit term (wide 3, large 30), four gate charges

The loop's t_OFF at VIN 2.6 V and 1.5 mA is the model's at each corner, 7.47, 6.58,
6.24, 8.55 and 8.2 ns from tt to ff_hot. "unsolvable" is the sizing that the third
review's outside bench settled at 1.050 V while the model's search found no root (H1).

Results
~~~~~~~

The figures below come from ``make check-model`` in CI's run of 14f44c4 on 8 cores
(section "Cost in CI"). The deviation is the model's, as a part of the ngspice figure,
and for VOUT in mV. That run drove every sizing at the plan's earlier drive (VP, VP, VIN
and VDRV) on 100 pF bootstraps, before the bench and the model followed the design
point's rails and bootstraps, and CI has not run the check again since.

.. list-table:: The model against ngspice
   :header-rows: 1
   :widths: 30 30 14 14 12

   * - Point
     - Comparison
     - Model
     - ngspice
     - Model off by
   * - slow
     - efficiency
     - 38.84 %
     - 36.86 %
     - +5.4 %
   * - slow
     - output resistance
     - 116.3 ohm
     - 118.4 ohm
     - -1.7 %
   * - slow
     - slow-limit term alone
     - 166.4 ohm
     - 166.4 ohm
     - 0.0 %
   * - slow
     - fast-limit term alone
     - 29.68 ohm
     - 29.63 ohm
     - +0.2 %
   * - fast
     - efficiency
     - 66.36 %
     - 65.03 %
     - +2.0 %
   * - fast
     - output resistance
     - 165.9 ohm
     - 156.5 ohm
     - +6.0 %
   * - fast
     - slow-limit term alone
     - 33.28 ohm
     - 35.85 ohm
     - -7.2 %
   * - fast
     - fast-limit term alone
     - 173.0 ohm
     - 164.9 ohm
     - +4.9 %
   * - design point, tt
     - efficiency
     - 54.93 %
     - 52.83 %
     - +4.0 %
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
     - 75.68 ohm
     - 74.63 ohm
     - +1.4 %
   * - design point, tt
     - S1, S2, S3, S4 gate charge per turn-on
     - 0.608, 0.607, 0.584, 0.250 pC
     - 0.607, 0.628, 0.626, 0.272 pC
     - +0.2, -3.3, -6.6, -7.9 %
   * - design point, tt
     - gate current returned into VOUT
     - 118.0 uA
     - 86.0 uA
     - +37.3 %, listed
   * - design point, the other four corners
     - efficiency
     - 54.03 to 55.06 %
     - 51.99 to 53.06 %
     - +3.4 to +4.2 %
   * - design point, the other four corners
     - output resistance
     - 169.6 to 219.5 ohm
     - 175.7 to 224.8 ohm
     - -3.5 to -2.4 %
   * - design point, VIN 2.6 V, 1.5 mA, tt
     - ripple
     - 60.92 mV
     - 60.79 mV
     - +0.2 %
   * - the same, ss_cold
     - ripple
     - 62.71 mV
     - 62.52 mV
     - +0.3 %
   * - the same, ss_hot
     - ripple
     - 54.74 mV
     - 55.11 mV
     - -0.7 %
   * - the same, ff_cold
     - ripple
     - 64.76 mV
     - 64.18 mV
     - +0.9 %
   * - the same, ff_hot
     - ripple
     - 57.47 mV
     - 57.48 mV
     - 0.0 %
   * - the same, all five corners
     - efficiency, output resistance
     - 
     - 
     - +2.7 to +3.6 %, -2.0 to -1.4 %
   * - design point, ss_hot, t_DEAD
     - VOUT
     - 1.008 V
     - 1.005 V
     - +3.1 mV
   * - design point, ss_hot, t_DEAD
     - efficiency, output resistance
     - 47.45 %, 61.04 ohm
     - 44.97 %, 63.11 ohm
     - +5.5 %, -3.3 %
   * - narrow, ss_hot
     - efficiency, output resistance
     - 61.89 %, 252.6 ohm
     - 61.00 %, 242.6 ohm
     - +1.5 %, +4.1 %
   * - narrow, ss_hot
     - S1, S2, S3, S4 gate charge per turn-on
     - 0.210, 0.209, 0.195, 0.0847 pC
     - 0.203, 0.214, 0.221, 0.0973 pC
     - +3.3, -2.2, -12.0, -12.9 %
   * - narrow, ss_hot
     - gate current returned into VOUT
     - 59.85 uA
     - 31.61 uA
     - +89.3 %, listed
   * - narrow, ss_hot, t_DEAD
     - VOUT
     - 0.9161 V
     - 0.9222 V
     - -6.1 mV, listed
   * - narrow, ss_hot, t_DEAD
     - S1, S2, S3, S4 gate charge per turn-on
     - 0.192, 0.192, 0.176, 0.0843 pC
     - 0.189, 0.199, 0.195, 0.0965 pC
     - +2.1, -3.5, -10.0, -12.6 %
   * - unequal, ff_cold
     - ripple
     - 16.43 mV
     - 16.27 mV
     - +1.0 %
   * - unsolvable, ss_cold
     - output resistance
     - 39.89 ohm
     - 35.54 ohm
     - +12.2 %
   * - unsolvable, ss_cold
     - slow-limit term alone, fast-limit term alone
     - 77.62 ohm, 25.01 ohm
     - 84.08 ohm, 25.69 ohm
     - -7.7 %, -2.7 %

The check passes with 65 of 68 comparisons within their limits and three listed misses.
Every efficiency, output resistance and limit term lies within 15 %, all seven ripples
within 1 %, and every gate charge within 13 %. The model reads efficiency 1.5 % to 5.5 %
high at every point, and S3's and S4's gate charge 6 % to 13 % low. Both have
one cause, the pair CT and CB floating in t_OFF (next section).

Ripple within 5 %
~~~~~~~~~~~~~~~~~

The plan holds the sizing's ripple to 45 mV until the model agrees with ngspice on
ripple within 5 % at every corner. The design point now agrees within 1 % at all five
corners at VIN 2.6 V and 1.5 mA, and so does the unequal sizing at ff_cold and 2.2 V.
Before the charge-balance packet and the turn-on step, a run of this check by hand (not
kept) read the unequal sizing 13.02 mV against 16.27 mV (-20.0 %), and the design point
agreed only because its packet read 0.2 pC large while the step was missing. In
the open-loop record the plan's drive now agrees within 4.4 % at every corner (section
"The open-loop record"). Nothing that the check compares lies outside 5 %. The record's
earlier drives, with S2 and S3 at VIN - VOUT, read ripple up to 25 % high at VIN 2.2 V,
where half the gate charge of a switch near threshold overstates what its channel gives
up.

Efficiency against the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The difference in efficiency is the model's. At the design point at tt, 1 mA, the model
reads 54.93 % and the bench 52.83 %. Runs of the same bench by hand (not kept), with
each switch's gate charge let into the stage alone and the rest held, gave this account.

.. list-table:: Input power at the design point, tt, 1 mA
   :header-rows: 1
   :widths: 44 18 18 20

   * - Part
     - Bench
     - Model
     - Share of the gap
   * - VIN with every rail held, the stage alone
     - 1218.4 uW
     - 1219.7 uW
     - none
   * - VIN saved by gate charge returned into VOUT
     - 103.1 uW
     - 141.6 uW
     - about 1.1 points
   * - gate charge of S2, S3 and S4 at their rails
     - 3 % to 8 % above the model's
     -
     - about 0.7 points
   * - refill of the bootstraps, not settled
     - 0.13 points at 30 periods
     -
     - none since every rail settles

The stage alone agrees. The model lets all of S1's and S2's gate charge reach VOUT. In
the bench S1's and S3's gates discharge into the floating pair at turn-off, lifting CT
and CB by 0.67 V, and S1's and S3's channels take part of it back from VIN and VOUT while
the rest leaves through S4 to ground. S3's bootstrap is refilled while CB dips below
ground at S4's turn-on (to -0.23 V at the narrow sizing), so at the design point it
drives S3 at about VIN + 0.14 V, which is why S3's gate charge reads high. The check compares the returned current at two points, and both misses
stand on the pending list. The per-switch shares that the runs gave at the design point
did not carry over to the narrow sizing, so the model keeps its return as it is until
the drivers and their refill switches exist (step 4 of the plan). Until then the model
reads efficiency high by the amounts above, which the sizing study must allow for.

The third review's second bench, written apart from this one, read efficiency 3 to 6
points away from this bench at the same points, mostly in the bootstrap refills and the
input charge. That bench is not in the project, so no run here sets the two side by side,
and which of them is right stays open. The runs here show what is not the cause on this
side. Settling moved this bench's efficiency at the design point by 0.13 points (52.69 %
after 30 periods, 52.82 % settled, runs by hand, not kept), and its charges balance. With
every rail held its VIN draws 1218.4 uW against the model's 1219.7 uW for the stage
alone, and the trapezoid rule closes the charge into VOUT to 3e-5 pC per period, where
ngspice's ``meas integ`` had left 0.14 pC (the same runs). What remains follows from how
each bench refills its bootstraps. Here an ideal diode tops S3's bootstrap up to VIN less
the lowest CB, 0.14 V above VIN at the design point, and S1's to VP less CT at the end of
state B, and that sets where S1's and S3's gate charge ends. The drivers of step 4 replace
both benches' ideal refills with real switches, and the comparison of the returned
current above then holds the model to them.

VOUT at the t_DEAD floor
~~~~~~~~~~~~~~~~~~~~~~~~

The design point agrees within 3.1 mV at ss_hot, VIN 2.2 V and 1.5 mA. The narrow sizing
misses by 6.1 mV, with the model's R_eff 3.4 % high. With the bench's own bootstrap
voltages (2.448 V on S1, 2.354 V on S3 against the model's 2.484 V and 2.2 V) the model
reads 0.9175 V, so the bootstrap accounts for 1.4 mV. The rest comes from S1's and S3's
resistance read at their final VSB, while their sources rise through the transfer. An
attempt that read both at the midpoint of their source's swing brought the narrow sizing
to -3.0 mV but moved the fast-limit terms alone by up to 3.3 points the wrong way
(unsolvable -2.7 % to -6.0 %), and it was not kept.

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
the bench's drive for each choice, ideal sources held against ground or the switch's own
node, which return no gate charge into VOUT, and its fixed t_OFF. The test
``test_model_against_open_loop_record`` holds each figure within 15 %, and each of the 12
misses stands as a ``tests:`` row on the pending list. Misses do not fail
``make check-model``.

.. list-table:: The model against the extracted record, ten runs for each row (CI's run of 14f44c4)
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
     - -4.4 to +0.3 %
     - 0
   * - 2
     - ripple at t_OFF = t_ON
     - -2.8 to -0.7 %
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
     - +4.0 to +25.4 %
     - 2
   * - 1
     - ripple at t_OFF = t_ON
     - +1.2 to +9.2 %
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
     - +2.9 to +12.0 %
     - 0
   * - 0
     - ripple at t_OFF = t_ON
     - -3.2 to +3.0 %
     - 0

Every miss of R_eff lies at VIN 2.2 V with a weak drive, where the model's resistance at
10 mV of VDS reads a switch near threshold too low. The two ripple misses lie at the
same weak drive, at ss_cold and ss_hot. The plan's drive misses nothing, where the
earlier ripple term missed three figures at the hot corners by 15 % to 16 %.

Speed
~~~~~

The check times the model at the design point's five corners, the fastest of five
passes with the garbage collector held off, beside the processor time of the ngspice
runs that it predicts, each read from the operating system for its own process. A run
that starts again to settle counts with every start. In CI's run of 14f44c4 on 8 cores
the model took 7.0 ms and ngspice 21.5 s for five points that each started once more,
3,084 times longer, against an aim of at least 1,000 times. The model's time varies from
run to run (10.6 ms in the run of 1cd5a7f). The device tables are made once for all
points and are not in the model's time.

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
   * - 14f44c4, 8 cores
     - 2 min 32 s
     - 412 s
     - 3 s
     - 22 s
     - 37 s
   * - 35c4411, 8 cores
     - 3 min 15 s
     - 517 s
     - 4 s
     - 27 s
     - 48 s
   * - 35c4411, 2 cores (``taskset -c 0,1``)
     - 5 min 27 s
     - 526 s
     - 8 s
     - 70 s
     - 51 s

The commit before the model, a141a3d, took 2 min 17 s on 8 cores, so the model added
8 %. The agreement check raises CI's wall time by 25 % on 8 cores and by 32 % on 2 cores
against the model's commits above. Besides its own step, the tests grew by about 12 s and
the sign-off's faults check by the two runs of ``make check-model``.

The repairs of the model and of its check (14f44c4 and 35c4411, the same code) raised
CI's wall time on 2 cores by 12 % against 0f7275e, 34 s, and its core time by 14 %.
Nearly all of it is ``make check-model``, 29 s before and 70 s now, which makes 27 runs
where it made 14 and starts 16 of them again, 21 times in all, until every rail has
settled.
On 8 cores the two runs of the same code took 2 min 32 s and 3 min 15 s against 3 min 5 s
before, so there the machine varies more from run to run than the change does.

The agreement bench runs the schematic stage, not an extracted one. A point costs 2.2 to
8.5 s of one core with its restarts (``make check-model`` in CI's run of 35c4411 on
8 cores), each start 40 periods of 0.2 to 0.9 us, between about 4 and 10 s of one core
per simulated microsecond.

Where the model is known to be wrong
------------------------------------

* The drive is ideal. The bootstrap voltages are taken before charge sharing and before
  the charging switch's drop, VDRV is 1.2 V at every corner and VIN, and the level
  shifters and the pump's own losses are not counted. The pump costs exactly two
  coulombs from VIN per coulomb.
* The flying capacitor's nodes are held still in t_OFF. In the agreement bench the
  gates of S1 and S3, discharging into CT and CB at turn-off, lift the pair by 0.67 V at
  the design point, and CB dips to -0.23 V at S4's turn-on at the narrow sizing. So S3's
  bootstrap drives S3 above VIN, S4 turns on against a higher drain, and their gate
  charges read 6 % to 13 % above the model.
* The model returns all of S1's and S2's gate charge into VOUT. The bench returns 73 %
  of it at the design point and 53 % at the narrow sizing, since the pair gives part of
  S1's and S3's charge to VIN and ground. The model's efficiency reads about 1.1 points
  high for it at the design point (section "Efficiency against the bench").
* Each switch's resistance is its value at 10 mV of VDS and at its final on-state VSB.
  S1's and S3's sources rise through the transfer, so they sit at a lower VSB for part
  of it, and near threshold a switch conducts less at the larger VDS of a transfer. The
  narrow sizing's R_eff at the floor reads 3.4 % high, and the open-loop record's drive
  choices 0 and 1 at VIN 2.2 V show the rest (section "The open-loop record").
* The ripple's step at turn-on takes half of S2's gate charge, where the bench showed
  0.42. For a switch near threshold the channel holds less than that, and the model
  reads ripple up to 25 % high with the record's weak drives.
* The loop holds the mean VOUT at the target, while the plan's droop comparator ends
  t_OFF when VOUT falls about 30 mV below VREF. Where VOUT's low point, vout_low_v, lies
  more than that below its mean (34 mV at 0.1 mA and VIN 2.6 V), the comparator and not
  the OTA sets t_OFF, which the model does not follow. The control's issue takes it.
* The output capacitor has no series resistance, and no wiring is counted but the
  flying capacitor's bottom plate. The extracted ``esk_phase`` carries 301.5 fF of
  wiring capacitance, which the page "Layout" gives.
