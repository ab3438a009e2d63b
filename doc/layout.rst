Power-stage layout
==================

``make build`` draws three cells from the design point through laygo2 and writes them
with klayout.db. The transistors and MIM units are the kit's own PCells, loaded at run
time from ``$PDK_ROOT``. Everything above a device is drawn by the generators in
``src/eskerpump/layout/``.

.. list-table:: Cells
   :header-rows: 1
   :widths: 18 22 60

   * - Cell
     - Generator
     - Content
   * - ``esk_sw``
     - ``switch.py``
     - one multi-finger ``sg13_hv_nmos`` at the size of S1, source and drain buses on
       Metal2, the gate bar above the fingers and a ring of substrate taps
   * - ``esk_capbank``
     - ``capbank.py``
     - the flying capacitor of one phase, ``cap_cmim`` units of at most 75 x 75 um with
       a shared Metal5 bottom plate and TopMetal2 top plates joined by a comb
   * - ``esk_phase``
     - ``phase.py``
     - S1 to S4 in a row under the flying capacitor, with Metal4 trunks for VIN, VOUT,
       VSS, CT and CB and Metal3 straps from each switch's buses to its trunks

Switch fingers
--------------

Each switch has the fewest fingers that its own gate resistance allows. The gate poly
of a finger is contacted at one end only, on the bar above the fingers, so its
resistance is R_sh W / (3 L). The rule is that this resistance times the finger's gate
capacitance stays under a tenth of the drive edge. The bench ``benches/phase.sp`` drives
the gates with 50 ps edges, which puts the limit at 5 ps.

.. list-table:: Gate time constant of one 20 um finger, L = 0.45 um
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Typical
     - Worst case
   * - Sheet resistance of salicided poly (kit model ``rsil``, res_typ and res_wcs)
     - 7.0 ohm/sq
     - 7.98 ohm/sq
   * - Gate resistance R_sh W / (3 L)
     - 103.7 ohm
     - 118.2 ohm
   * - Gate capacitance for a 2.8 V swing
     - 43.7 fF
     - 43.7 fF
   * - Time constant
     - 4.5 ps
     - 5.2 ps

The gate capacitance is the charge that ngspice delivers into the gate of one
``sg13_hv_nmos`` with W = 20 um and L = 0.45 um, drain and source grounded, over a
1 ns ramp to 2.8 V at tt, divided by 2.8 V. The ramp to 2.4 V gave 42.4 fF. A swing of
2.8 V is the largest that the plan gives a gate, S2's from VOUT to VP at VIN 2.6 V. The
models and the extraction carry no gate resistance, so the time constant is a hand
calculation only.

A 120 um switch is therefore drawn as 6 fingers of 20 um. At the worst-case sheet
resistance the time constant lies 4 % past a tenth of a 50 ps edge. The gate drivers
must give edges of at least 52 ps, or the switches go to 15 um fingers (2.9 ps).

Every cell that draws transistors uses the same rule for its own fingers.

Extracted size and cost
-----------------------

The sign-off's extraction gives each finger its own PSP device, so the two phases of
the open-loop bench hold 48 switch devices where 5 um fingers gave 192. The page
"Open-loop phase bench" gives the cost per simulated microsecond.

.. list-table:: Drawn cells, from the sign-off in ``bash .ci/run`` on a clean clone of commit 347340b
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Area
     - Wiring capacitance
     - Extracted devices
   * - ``esk_sw``
     - 189.3 um2
     - 27.1 fF
     - 6
   * - ``esk_capbank``
     - 9,579 um2
     - 99.3 fF
     - 2
   * - ``esk_phase``
     - 16,443 um2
     - 238.6 fF
     - 26

The extracted devices are the PSP devices and MIM units of the netlist that the sign-off
wrote to ``build/signoff/eskerpump/netlists/``. Each MIM unit is its own device.

A switch of 20 um fingers is narrow, so its two buses have room for one Metal3 strap
each, where the 5 um fingers had three. Each strap covers its whole bus in Metal3 over
the Via2 array.
