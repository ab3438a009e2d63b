Layout
======

``make build`` draws four cells from the design point through laygo2 and writes them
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
     - S1 to S4 in a row under the flying capacitor, each wide segment right of its
       narrow segment, with Metal4 trunks for VIN, VOUT, VSS, CT and CB and Metal3 straps
       from each switch's buses to its trunks
   * - ``esk_gdrv``
     - ``gdrv.py``
     - the gate drivers of one phase, the two refill switches with their inverters and
       the two bootstrap capacitors, in rows of one domain each

Switch fingers
--------------

Each switch has the fewest fingers that its own gate resistance allows. The rule is that
a finger's gate resistance times its gate capacitance stays under a tenth of the drive
edge. The bench ``benches/phase.sp`` drives the gates with 50 ps edges, which puts the
limit at 5 ps.

The gate poly of every finger is contacted at both ends, on a bar above and a bar below
the fingers, joined by Metal1 beside the outer strips. The kit's subcircuit of
``sg13_hv_nmos`` models the gate the same way (ngcon = 2), with a gate sheet resistance
rshg of 20 ohm/sq and a contact resistance rgo of 35 ohm in its PSP parameters. The kit
also gives 7.0 ohm/sq (7.98 ohm/sq at res_wcs) for salicided poly in its ``rsil``
resistor. A gate contacted at both ends has R_sh W / (12 L) of poly resistance.

.. list-table:: Gate time constant of one 20 um finger, L = 0.45 um, contacted at both ends
   :header-rows: 1
   :widths: 46 18 18 18

   * - Source of the resistance
     - Resistance
     - Capacitance
     - Time constant
   * - the kit's model, real part of the gate impedance at 1 to 10 GHz
     - 107.2 ohm
     - 43.7 fF
     - 4.7 ps
   * - rshg and rgo by hand, 20 W / (12 L) + 35
     - 109.1 ohm
     - 43.7 fF
     - 4.8 ps
   * - ``rsil`` at res_wcs, 7.98 W / (12 L)
     - 29.6 ohm
     - 43.7 fF
     - 1.3 ps

The gate capacitance is the charge that ngspice delivers into the gate of one
``sg13_hv_nmos`` with W = 20 um and L = 0.45 um, drain and source grounded, over a
1 ns ramp to 2.8 V at tt, divided by 2.8 V. The ramp to 2.4 V gave 42.4 fF. A swing of
2.8 V is the largest that the plan gives a gate, S2's from VOUT to VP at VIN 2.6 V. The
impedance came from an AC run of the same device at 2.4 V on the gate, which also gave
51.1 fF of small-signal gate capacitance. Both runs used one-device decks run by hand,
which are not kept. The rshg of the model has no corner, and the extraction adds no wire
resistance.

A 120 um switch is therefore drawn as 6 fingers of 20 um. The first drawing contacted
each gate at the top only. With the model's rshg that gives 20 W / (3 L) + 35 = 331 ohm
and 14.5 ps, three times the limit, and it did not match the model's ngcon = 2.

Every cell that draws transistors uses the same rule for its own fingers.

Capacitor bank
--------------

The top plates of ``esk_capbank`` join on TopMetal2 in a comb, because TopMetal2 wider
than 30 um needs slits. A bar 20 um tall runs along the bottom of the array, and fingers
of at most 20 um rise from it with 5 um slots between them. In the bank that
``make build`` draws on commit e920930 from ``designs/esk_conv.toml``, the seven fingers
are 17.06 um wide and run 53.71 um past the bar. Each finger lands on the units under it
through a TopVia2 array.

The slots are 5 um because rule TM2.bR asks 5 um beside TopMetal2 wider than 5 um over a
run of more than 50 um. The kit's KLayout deck checks that rule only between separate
shapes, so it does not flag a slot inside the comb, and the sign-off's DRC passed the
comb with 2.5 um slots. The test ``test_wide_top_metal_keeps_its_space`` in
``tests/test_layout.py`` stands in for it on every built cell. It reads the cell's
TopMetal2 with ``src/eskerpump/layout/spacing.py``, which counts a slot as a space, and
fails on any place closer than 5 um to a part wider than 5 um over more than 50 um. The
sign-off's fault narrow_comb_slot puts the 2.5 um slots back in a copy of the project,
where the test must fail.

Extracted size and cost
-----------------------

The sign-off's extraction gives each finger its own PSP device, so the two phases of
the open-loop bench hold 64 switch devices where 5 um fingers would give 256. The page
"Open-loop phase bench" gives the cost per simulated microsecond.

.. list-table:: Drawn cells, from the sign-off in ``.ci/run`` on commit e920930
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Area
     - Wiring capacitance
     - Extracted devices
   * - ``esk_sw``
     - 132.2 um2
     - 29.6 fF
     - 3
   * - ``esk_capbank``
     - 11,885 um2
     - 117.4 fF
     - 2
   * - ``esk_phase``
     - 19,543 um2
     - 448.6 fF
     - 34
   * - ``esk_gdrv``
     - 13,055 um2
     - 565.8 fF
     - 124

The extracted devices are the PSP devices and MIM units of the netlist that the sign-off
wrote to ``build/signoff/eskerpump/netlists/``. Each MIM unit is its own device.

A switch of 20 um fingers is narrow, so its two buses have room for one Metal3 strap
each, where the 5 um fingers had three. Each strap covers its whole bus in Metal3 over
the Via2 array. The Metal1 that joins the two gate bars adds gate wiring, 42.0 fF in
``esk_sw`` where the top bar alone gave 27.1 fF.

On a bus of two to four fingers the generator holds each strap inside its bus, because
the interleaved position put Via2 outside Metal2 and Metal3 too close to the substrate
riser. It refuses a switch of one finger, whose bus is narrower than a strap.

Wide segments
-------------

A wide segment is a switch cell of its own, ``esk_phase_s1w`` for S1, drawn by
``switch.py`` at the segment's width in fingers of its switch. It sits right of its
narrow segment, with its buses strapped to the same trunks, its substrate ring on the VSS
trunk and the pin G1W on its Metal2 gate bar. The row grows by the wide cells, but the
flying capacitor stays the widest part of the cell until the row outgrows it.

.. list-table:: ``esk_phase`` of ``tests/cases/designs/segmented.toml``
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Switches
     - 40 um narrow segments, wide segments of 80, 120, 100 and 80 um for S1 to S4
   * - Switch row
     - 8 cells, ending 77.41 um from the left edge, where the four narrow cells end at 37.64 um
   * - Outline
     - 144.86 um wide, as without wide segments
   * - ``signoff run ... --only drc,lvs,pex``
     - PASS in DRC, LVS and extraction, 9 devices and 13 ports matched
   * - Wiring capacitance
     - 409.4 fF
   * - Extracted devices
     - 29, that is 27 fingers and 2 MIM units

The sign-off runs used a copy of ``signoff/eskerpump.toml`` that lists ``esk_phase``
alone and reads the layout and netlist that
``eskerpump build --design tests/cases/designs/segmented.toml`` wrote. The page
"Open-loop phase bench" gives the simulation cost of this stage.

Gate drivers
------------

``esk_gdrv`` holds the drivers of one phase at the sizes of the design point's tables
``[driver.*]``, ``[refill.*]`` and ``[bootstrap_units]``. Each domain has rows of its own,
from the bottom up S4, S2, S3 and S1. A row holds, from its bottom, a substrate tap strip
on VSS, the domain's low rail, the NMOS, the gate bars, the PMOS in the domain's NWell and
the high rail over the well's tap strip. The gate bars of a stage sit between its NMOS and
its PMOS and share one Metal1 block. The stages of a chain follow each other from left to
right, each output strap joined on Metal2 to the next stage's gate block.

In a domain's rows the refill comes first, because its rail leaves on Metal2 to the left,
then the chains and then the bootstrap units. The generator tries every row width from the
widest item up and keeps the smallest outline that is at most twice as tall as wide.

.. list-table:: Ports of ``esk_gdrv``
   :header-rows: 1
   :widths: 40 15 45

   * - Ports
     - Layer
     - Place
   * - VIN, VOUT, VSS, CT, CB, BS1, BS3, and VDRV and VQ where a rail of the design uses them
     - Metal3
     - the top end of the net's trunk, left of the rows
   * - IN1 to IN4W, R1, R3
     - Metal4
     - over the input stage's gate block
   * - G1 to G4W
     - Metal3
     - over the last stage's output strap

Nets whose rows lie apart share one trunk column, so you find some supply pins inside the
outline and not on its top edge. Every net has one trunk.

The wires that carry a switch's gate charge are sized for a peak of a few mA at each edge.

.. list-table:: Widths of the wires that carry gate charge
   :header-rows: 1
   :widths: 60 40

   * - Wire
     - Width
   * - output strap of the last stage, Metal2 under Metal3
     - 2 um
   * - low and high rails of each row, Metal1 under Metal2
     - 2 um
   * - each rail's branch to its trunk, Metal2
     - 2 um
   * - trunks, Metal3
     - 3 um

These widths are not checked against a current-density rule, which neither the kit's
KLayout deck nor its ngspice models state.

Each row has its own NWell and the wells of two rows lie more than 4 um apart, where the
kit asks for 1.8 um between wells of different nets.

Driver fingers are contacted at one end only, on the bar between the NMOS and the PMOS.
The kit's model assumes both ends (ngcon = 2), so a simulation sees a quarter of the poly
resistance that is drawn. The finger of the most poly resistance, in the refill PMOS of S3
with 8.3 um at L = 0.4 um, has 145 ohm of poly end to end at 7.0 ohm/sq, 48 ohm as drawn
against 12 ohm in the model. That resistance lies in series with the output of the small
inverter that drives the gate.

.. list-table:: ``esk_gdrv`` of ``designs/esk_conv.toml``, ``signoff run signoff/eskerpump.toml`` on commit a616fd1
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Outline
     - 109.37 um wide, 119.37 um tall, 13,055 um2
   * - ``signoff run signoff/eskerpump.toml --only drc,lvs,pex``
     - PASS in DRC, LVS and extraction, 40 devices and 26 ports matched, 566 fF of wiring, 124 devices once extracted
