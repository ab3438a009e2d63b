Converter model
===============

``eskerpump model`` predicts the output resistance, losses, efficiency and ripple of the
two-phase 2:1 converter for a design point at every corner of the specification. It
reads the kit's devices from ngspice operating points made in the same run and
evaluates closed-form equations over them. You use it to size the power stage before
any transient simulation, and the sizing study searches with it.

Running it
----------

::

    make model
    .venv/bin/eskerpump model --design designs/esk_conv.toml --corner tt -j 4

The command first makes the device tables below in ``build/devices/``. Each ngspice run
has its own folder under ``build/devices/runs/`` and one thread, and as many run at once
as the machine has cores unless you give ``-j``. A table is kept under a key made of the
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
     - Returned
   * - S1
     - VP, bootstrap
     - VP - VOUT
     - VIN
     - VIN - VOUT
     - VOUT
     - 2
     - 0
   * - S2
     - VP
     - VP - VOUT
     - VOUT
     - VIN - VOUT
     - VOUT
     - 2
     - 0.5
   * - S3
     - VIN, bootstrap
     - VIN
     - VOUT
     - VOUT
     - 0
     - 1
     - 0
   * - S4
     - VDRV
     - VDRV
     - 0
     - VOUT
     - 0
     - 1
     - 0

The cost is the charge drawn from VIN for each coulomb that the rail delivers. VDRV is a
linear regulator from VIN, and VP comes from a VIN + VDRV pump. S2's driver returns its
gate charge into VOUT, where a coulomb saves half a coulomb from VIN.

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
   * - off time
     - R_eff = (1 + t_OFF / t_ON) R_eff,full
   * - loop
     - t_OFF = t_ON ((VIN/2 - VOUT) / (I R_eff,full) - 1), at least t_DEAD
   * - rate
     - f = 1 / (2 (t_ON + t_OFF))

The combined term is the steady state of exponential charge transfer in both states.
Per state, Cf passes the packet q = Cf (1 - a)(1 - b)(VIN - 2 VOUT) / (1 - ab). Where both
states settle, a and b go to 0 and R_eff,full to the slow limit. Where neither does, it
goes to the fast limit. Between them the packets are partly settled.

The off-time relation is equation (1) of "A High-Efficiency Hybrid Resonant Converter
with 2:1 Conversion Ratio and Inductor Bypass for Loss Reduction", Section III. In this
model it holds exactly, because t_OFF only stretches the period while a and b depend on
t_ON alone. Where the loop's t_OFF would fall below t_DEAD, the loop sits at the floor
and VOUT falls to VIN/2 - I R_eff(t_DEAD). The model finds that VOUT by bisection, with
the switches' drive and VSB read again at each trial VOUT.

Both phases deliver their packets in the same t_ON, with currents that fall as
exp(-t/(R_A Cf)) and exp(-t/(R_B Cf)), and in t_OFF the output capacitor alone carries the
load. The ripple is the largest rise of (delivered charge - I t) / Cout over t_ON. In the
slow limit it tends to 2q / Cout. The plan's formula (2 Cf,total (VIN/2 - VOUT) - I t_ON)
/ Cout spreads the packet evenly over t_ON and reads lower.

.. list-table:: Losses
   :header-rows: 1
   :widths: 24 76

   * - Loss
     - Equation
   * - conduction
     - I (VIN/2 - VOUT), which is I^2 R_eff at the loop's t_OFF. It holds the charge
       sharing and the switches' conduction together.
   * - gate, each switch
     - 2 Q_g f VIN (cost - returned), for the switch in both phases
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

The MIM area sums the units of both flying capacitors and the output capacitor. The
total area adds the outlines of the three banks and of the eight switches as their
generators draw them.

Results for the design point
----------------------------

These figures come from ``make model`` on the committed design point, run on this
checkout with every table made by ngspice in that run.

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
     - 49.7 %
     - 48.9 %
     - 48.0 %
     - 50.5 %
     - 49.8 %
   * - switching rate there
     - 48.7 MHz
     - 53.7 MHz
     - 56.2 MHz
     - 43.8 MHz
     - 45.6 MHz
   * - gate loss of all eight switches there
     - 695 uW
     - 724 uW
     - 761 uW
     - 664 uW
     - 691 uW
   * - R_eff at t_DEAD, VIN 2.2 V, 1.5 mA
     - 66.4 ohm
     - 73.1 ohm
     - 76.9 ohm
     - 59.6 ohm
     - 62.4 ohm
   * - VOUT there
     - 1.000 V
     - 0.990 V
     - 0.985 V
     - 1.000 V
     - 1.000 V
   * - ripple at 1.5 mA, VIN 2.6 V
     - 61.1 mV
     - 62.2 mV
     - 53.9 mV
     - 65.4 mV
     - 57.7 mV

The design point is the plan's hand-set starting point, and it misses two rows by the
model. Efficiency at 1 mA stays below 55 % at every corner, because gate drive alone
takes 0.66 to 0.76 mW, as the plan's second review found (T1). Ripple at VIN 2.6 V passes
60 mV at tt, ss_cold and ff_cold. The sizing study takes both.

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

Cost in CI
----------

CI runs ``make model`` after ``make build``, and ``make test`` runs the tests of the
device tables, the second simulations and the model. Both rows below are ``bash .ci/run``
on a clean clone of main with an empty HOME, timed with ``/usr/bin/time -v``, with nothing
else on the machine.

.. list-table:: CI with the model
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Commit and cores
     - Wall time
     - Core time
     - ``make model``
     - ``make test``
   * - ed0b573, 8 cores
     - 2 min 28 s
     - 370 s
     - 4 s
     - 22 s
   * - ff0c108, 2 cores (``taskset -c 0,1``)
     - 3 min 42 s
     - 330 s
     - 8 s
     - 21 s

The commit before the model, a141a3d, took 2 min 17 s on 8 cores, so the model adds 8 %.

Where the model is known to be wrong
------------------------------------

* The drive is ideal. The bootstrap voltages are taken before charge sharing and before
  the charging switch's drop, VDRV is 1.2 V at every corner and VIN, and the level
  shifters and the pump's own losses are not counted. The pump costs exactly two
  coulombs from VIN per coulomb.
* The flying capacitor's nodes are held still in t_OFF. The open-loop bench shows the
  charge that the switches inject at turn-off moving the pair, CB by up to 0.72 V below
  ground.
* Each switch's resistance is its value at small VDS and at its final on-state VSB. S1's
  source rises with CT during the transfer, so S1 sits at a lower VSB for part of it.
* S1's and S3's gate charge, which their drivers return into CT and CB, is counted as
  lost.
* The output capacitor has no series resistance, and no wiring is counted but the
  flying capacitor's bottom plate. The extracted ``esk_phase`` carries 301.5 fF of
  wiring capacitance, which "Power-stage layout" gives.
* Beside the extracted open-loop record of the plan's drive
  (``tests/cases/phase/extracted.csv``, all ten points), the model reads R_eff at t_DEAD
  2.0 % to 3.2 % high and R_eff at t_OFF = t_ON 2.4 % to 3.6 % low. The agreement check
  on three sizings comes with the next step of the plan.
