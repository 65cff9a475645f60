Drawn core
==========

The drawn core is ``ad_p``: the MP common-gate comparator, its on, off and stop ladders, the arming and
selection logic, and the driver chain that feeds the final MP driver stage in ``power_stage``. It is drawn
by one Magic Tcl script, ``layout/ad_p.tcl``, with hand placement in rows and straight wiring, from the
kit's sg13_hv MOS, rhigh and MIM layers in Magic's IHP technology. Every other block stays a schematic.

.. image:: ad_p_layout.png
   :width: 100%

Floorplan
---------
The cell is placed in four rows, from the top:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - pmos
     - four wells: VO2 (input pair M1 and M2, cascodes MC1 and MC2, arming detector MA), VDDA (MY, MK2,
       MF), VDRV (logic and the MD1 to MD5 driver chain), VDDA (tap select and ladder switches)
   * - nmos
     - comparator devices (MB2, MLS, MD, M3, MAL), then the logic and driver nmos, placed under their
       pmos partners
   * - rhigh
     - the reference string R2, the stop string, the on string and the off string, in 1 um wide unit
       segments
   * - mim
     - the five MIM capacitors, whose bottom plates are joined on Metal5 and tied to VSS

Each transistor row has its body tie strip under it: an n+ tap 1 um wide inside each well, and a p+ substrate
strip under the nmos row. The substrate has one ground, VSS, which also takes the rhigh bodies and the MIM
bottom plates.

Below each row runs its routing channel. Every source, drain, gate and tap drops on Metal2 into the
channel, where each net has one Metal3 trunk on a 0.6 um track pitch. The MIM top plates are raised on
TopMetal1 and come up into the rhigh channel on Metal4. A net that appears in more than one channel is
joined by a Metal4 riser, placed on a 0.8 um column grid as near the middle of the net's terminals as is
free. The first draft had all risers at the right edge of the cell, which put 70 to 100 fF on every signal
net (see doc/failures.rst).

Every port of the ``.subckt ad_p`` line is labelled on its Metal3 trunk in the top cell. VBP has no device
in this cell, so it gets its own labelled Metal3 pad at the right edge.

Matching
--------
M1 (four fingers) and M2 (one finger) are placed as a one-dimensional common centroid: M1 is split into two
halves of two fingers each, on either side of the M2 finger, so both centroids coincide. MC1 and MC2 are
placed the same way in their own group. Each group has a dummy finger at both ends, with gate, source and
drain on VO2, so the extracted netlist drops it. All fingers of both pairs are 4 um wide and 0.5 um long,
in the same orientation.

The rhigh strings were split into unit segments in ``xschem/ad_p.sch`` so that the layout could match them.
Each trim bit is an integer number of 2.55 um segments, and each string keeps its resistance within 0.15 %
of the single resistor that it replaces, because the end resistance of every segment is counted:

.. list-table::
   :header-rows: 1

   * - String
     - Segments
     - Segment length (um)
   * - trim bits 0 to 3 (on and off)
     - 1, 2, 4, 8
     - 2.550
   * - on offset (RONF)
     - 8
     - 2.385
   * - off offset (ROFFF)
     - 1
     - 2.255
   * - reference (R2)
     - 12
     - 2.470
   * - stop (RSTOP)
     - 27
     - 2.525

All 78 segments stand in one row, in the same orientation at a 2 um pitch, joined in turn at their bottom
and top heads by Metal1. A dummy segment with both heads on VSS closes each end of the row.

Script and build
----------------
``make layout`` runs the script in Magic in batch (``-dnull``) and writes ``build/layout/ad_p_magic.gds``,
``build/layout/ad_p.mag`` and the log ``build/layout/magic.log``. Magic writes rhigh without the nSD and
EXTBlock layers that the kit's DRC deck expects, so ``layout/rhigh_layers.py`` copies the pSD box of each
segment onto nSD (7/0) and EXTBlock (111/0), as the kit's PCell draws them, and writes
``build/layout/ad_p.gds``. Both steps take about 2 s, so ``make all`` includes them. The build needs
``magic`` and a Python with the ``klayout`` module (``KLAYOUT_PYTHON``, by default ``$PYTHON_EXE``).

The script makes two passes. The first only collects the terminals and counts the tracks in each channel,
and the second places the rows at the heights that those counts give and paints the layout. Device rows
are lists of width per finger, length, fingers, drain, gate and source, so a device is moved or resized by
editing its line. ``make picture`` redraws ``doc/ad_p_layout.png`` from the GDS with the kit's layer
colours.

Sign-off state
--------------
``signoff/ad_p.toml`` (kind analog) includes the locked ``signoff/ad_p.limits.toml`` and judges delay_p on
the extracted netlist. The results below come from ``signoff run signoff/ad_p.toml`` at commit 8d71bbf,
with capacitance-only extraction.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC, kit KLayout deck
     - 0 errors (antenna and density rules are not run)
   * - LVS
     - unique match
   * - area
     - 17 796 um² (217.9 x 81.7 um)
   * - wiring capacitance
     - 1016 fF in total
   * - delay_p at slow_cold, extracted
     - 6.00 ns (turn-on 5.51 ns, turn-off 6.00 ns) against at most 8 ns
   * - planted fault ``ladder_tap``
     - caught by LVS

In the whole-circuit configuration, ``signoff sim signoff/hawdor.toml ad_delay --corner slow_cold`` gave a
delay_p of 4.91 ns on the schematic at commit e2f1e68 (before the strings were split) and 6.15 ns with the
extracted ``ad_p`` at commit 1ebdeab. The trim bench with the extracted ``ad_p``, ``signoff sim -j 2 --samples
2 signoff/hawdor.toml trim --corner tt`` at commit 36061e4, gave a trimmed error of 2.3 and 5.2 mV and a trim
range of 33.0 and 34.6 mV on its two mismatch samples. The 20-sample run of that row was not made.

The delay bench, ``benches/ad_p_delay.sp``, follows ``benches/ad_delay.sp``: thresholds from a DC sweep
and a slow ramp, then the input crosses each threshold at 10 mV/ns through 10 ohm, and the delay runs to
the MP gate at half swing. Its load is the final MP driver stage and MP itself, copied from
``power_stage`` as kit devices because that cell is not drawn. Mismatch is not simulated in this row.

Planted fault
-------------
``tests/faults/ad_p_ladder_tap.patch`` moves the on-string tap on_r0 from after the first unit segment to
after the second, so trim bit 0 spans two segments and bit 1 one. The topology is unchanged, and LVS
reports the swapped segment lengths.
