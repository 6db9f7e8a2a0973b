=========================
Demphi leaf schematics
=========================

1. Drawing
==========

Each leaf is an xschem schematic drawn as a circuit: wires carry the
connections, the signal runs from the inputs on the left to the outputs on
the right, supplies run along the top and ground along the bottom, and
matched devices stand side by side. Net labels mark ports and the few nets
that would cross the sheet. The reason for each size stands beside its
device. A cell used more than once is drawn once as its own schematic and
symbol, as listed in the next table.

.. list-table::
   :header-rows: 1

   * - Sub-cell
     - Placed in
     - Copies
     - Contents
   * - ``bank_unit``
     - ``cap_bank``
     - 16 (1, 2, 4 and 8 per bit, 1 offset)
     - three series MIMs of 3.5 um, two off leakers on the midpoints, one
       switch of W=2; the midpoints and the switch node are pins, so the
       units of one bit share them
   * - ``bias_trim``
     - ``bias_en``
     - 4
     - gated 1.8 V trim bit, cross-coupled shifter to 3.3 V, outputs ta and
       tb
   * - ``driver_watch``
     - ``driver``
     - 2
     - missing-pulse watch on one shifter phase (charge PMOS, ramp NMOS,
       res_high_po and MIM, output inverter)

2. Equivalence with the grid netlists
=====================================

The redrawn leaves were compared with the netlists of commit 61fcbcf by
``xschem/compare_leaves.sh 61fcbcf``, which netlists both sets with xschem
and runs netgen with the kit's setup, flattening the sub-cells. The
comparison was made on commit 9ec106e, before any size changed. Device
counts are netgen's, after it merges parallel devices.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Devices, 61fcbcf
     - Devices, 9ec106e
     - netgen
   * - limiter
     - 25
     - 25
     - Circuits match uniquely.
   * - level_shifter
     - 18
     - 18
     - Circuits match uniquely.
   * - driver
     - 45
     - 45
     - Circuits match uniquely.
   * - pa_switch
     - 6
     - 6
     - Circuits match uniquely.
   * - cap_bank
     - 30
     - 30
     - Circuits match uniquely.
   * - bias_en
     - 88
     - 88
     - Circuits match uniquely.

No property error was reported. The LVS of the drawn ``pa_core``
(``signoff/pa_core.toml``) matched on the redrawn netlists, and again after
the matching changes of ``doc/matching.rst``.
