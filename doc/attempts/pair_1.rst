============================================
MA/MB pair after extraction, first attempt
============================================

The first layout strapped every source and drain column of the tiler's
units on local interconnect and metal 1 over its whole length, with one
licon across each column at the licon pitch (0.34 um) and mcons at their
own pitch (0.36 um) over the same span. Each column dropped on metal 2 to
its source or drain track, and every port was strapped on metal 2 in a lane
on each side of the units. A net that carries device current had a strap
three vias wide and a track two vias high, and those straps lay outermost in
the lanes.

The cells were built from the working tree of the time and the rows were
run with signoff sim signoff/taftile.toml pairbench and pair500bench at tt
and ff_cold. That tiler state was not committed. The results are listed
below, against 1000.1 Ohm and 500.0 Ohm for the schematic cells at tt and
1002.1 Ohm and 501.5 Ohm at ff_cold.

.. list-table::
   :header-rows: 1

   * - Row
     - tt (Ohm)
     - ff_cold (Ohm)
     - Window (Ohm)
   * - pair_resistance_1k
     - 1033.7
     - 1038.8
     - 990 to 1010
   * - pair_resistance_500
     - 544.9
     - 548.0
     - 495 to 505

Both rows missed. Magic reads a column of single licons as separate cuts,
and at unit widths such as the 4.25 um of mos_resistor_500 it ties the
device terminal to the middle cuts only, so that the others are reached
along the diffusion. That gave about 93 Ohm from a unit terminal to its
strap in a one-unit cell, against 27 Ohm at 3.75 um (taftile
characterisation, Section 6.1).
