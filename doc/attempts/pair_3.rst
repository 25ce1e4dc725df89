============================================
MA/MB pair after extraction, third attempt
============================================

The third layout is the one committed. It keeps two licons across every
column and widens the wiring of the nets that carry device current. The
generated pair descriptions ask for current straps eight vias wide and
current tracks four vias high (the tiler's default is three and two), the
current straps lie innermost in the lanes, and the lanes lie outside the
inner guard ring, whose sides the tracks cross. The straps and tracks were
stepped through five widths first, with the lanes still inside the ring.

The rows were run with signoff sim signoff/taftile.toml pairbench and
pair500bench, on the committed cells for the last line of the table and on
working-tree builds for the others. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Current strap, track (vias)
     - 1k, tt (Ohm)
     - 1k, ff_cold (Ohm)
     - 500, tt (Ohm)
     - 500, ff_cold (Ohm)
   * - 3, 2
     - 1028.4
     - 1033.0
     - 514.3
     - 516.2
   * - 3, 3
     - 1026.8
     - 1031.3
     - 513.6
     - 515.5
   * - 5, 2
     - 1026.0
     - 1030.4
     - 512.2
     - 514.1
   * - 5, 3
     - 1024.3
     - 1028.5
     - 511.5
     - 513.4
   * - 8, 4, lanes outside the ring
     - 1022.4
     - 1026.5
     - 510.2
     - 512.0

At ss_hot the committed cells give 1018.9 Ohm and 508.7 Ohm. Both rows miss.
The extracted netlist gives each device about 12.3 Ohm (mos_resistor) and
8.3 Ohm (mos_resistor_500) of source and drain wiring, and NF r/R from those
figures gives the extracted R within 0.05 Ohm. About 60 Ohm um of each
column is its licon contact and diffusion, which no metal reduces: for the
15 um of gate width of each device in mos_resistor that is about 4 Ohm a
terminal, so NF (1.81 at tt, 1.97 at ff_cold) times the two terminals of a
device puts a floor near 1.5 % under R before any metal. The lever left is
more gate width at the same W/L, which re-sizes the pair (taftile
characterisation, Section 6.3).
