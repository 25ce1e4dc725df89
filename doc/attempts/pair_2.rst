=============================================
MA/MB pair after extraction, second attempt
=============================================

The second layout kept the straps of the first attempt and put two licons
across every source and drain column, which Magic merges into one contact
region. The wiring was unchanged: current straps three vias wide, current
tracks two vias high, outermost in the lanes. A variant with three licons
across was run at the same time. Its metal 1 strap did not reach the third
licon column, which the terminal measurement written later found, so it was
run again on the wiring of the third attempt with the strap over all three.

The cells were built from the working tree of the time and run with signoff
sim signoff/taftile.toml pairbench and pair500bench at tt and ff_cold. That
tiler state was not committed. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Licons across
     - pair_resistance_1k, tt (Ohm)
     - pair_resistance_1k, ff_cold (Ohm)
     - pair_resistance_500, tt (Ohm)
     - pair_resistance_500, ff_cold (Ohm)
   * - 2
     - 1028.9
     - 1033.5
     - 514.5
     - 516.5
   * - 3, strap short of one column
     - 1031.6
     - 1036.5
     - 515.6
     - 517.6
   * - 3, on the third attempt's wiring
     - 1024.7
     - 1028.9
     - 511.1
     - 512.9

Both rows missed. A third licon across raises R in the extraction (1024.7
against 1022.4 Ohm at tt with two on the same wiring), because Magic takes
the contact of a merged region at its centre, so its diffusion path grows
with the region's width. The one-unit figures of taftile characterisation,
Section 6.1, show the same.
