.. ==============================================================================
.. verification.rst  Runs made outside CI and their figures
.. ==============================================================================

Frowake verification record
===========================

1. Runs
-------

The sweeps below are too long for CI, so each is a make target that was run once
on this machine, one thread per ngspice run. Every run simulates fw_det, fw_bb,
fw_cmp and the standard cells as schematics with estimated wire loads, and fw_bias
as extracted from its layout (the netlist of frowake.pex). Figures are labelled
schematic in that sense. The runs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 16 12 58

   * - Run
     - Make target
     - Commit
     - Content
   * - X1
     - crossings
     - 57bdf2e
     - det, sens, startup and offset (2 samples) at five crossings, rx20 and
       rx300 at the two passives-against-transistors crossings
   * - X2
     - phases
     - 57bdf2e
     - rx300 at slow, data start over 8 clock phases
   * - X3
     - midamp
     - 750badd
     - rx20 deck at slow with 50, 100 and 200 mV peak at Qd's base
   * - X4
     - offset-corners
     - 750badd
     - offset at slow and fast, 40 samples each
   * - X5
     - rxsearch
     - 750badd
     - 300 mV carrier through the offset search, then the 20 mV pattern, at
       tt, slow and fast

@@RESULTS@@
