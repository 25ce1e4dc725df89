# taftile

taftile is a transresistance-mode precision full-wave rectifier for the SKY130 process, together with the Rust array compiler that draws its layout. The rectifier follows the single-OTRA circuit of "Full-Phase Operation Transresistance-Mode Precision Full-Wave Rectifier Designs Using Single Operational Transresistance Amplifier" (Section 2): an OTRA, four MOS diodes (M1 to M4), the MOS resistor pair MA/MB and a transmission-gate mode switch, all built from nfet_g5v0d10v5 and pfet_g5v0d10v5 devices on one 5 V supply with a 2.5 V reference. A hysteretic comparator follows it as the zero-crossing detector.

Every layout comes from a textual description of a matched device array in `cells/`, which the compiler in `crates/taftile` turns into a SPICE subcircuit, a GDS cell and a LEF abstract, one cell per file.

The crate holds one program in each folder of `crates/taftile/src`, listed below, and `main.rs` gives each a subcommand of `taftile`.

| Folder   | Command        | Contents                                                                                   |
|----------|----------------|--------------------------------------------------------------------------------------------|
| `tiler`  | `taftile build` | description reader (`description.rs`) and the checked description (`cell.rs`), pattern expansion, the unit device with its strapped columns (`unit.rs`), the array, its tracks, lanes and rings (`layout.rs`, which uses `unit.rs`), the tap strips that plan and draw an array (`strips.rs`, which uses `layout.rs` and not the other way round), netlister, GDS and LEF writers, rule values, and the drawn-rule measurements of the wells and taps (`measure.rs`) and of the terminal straps (`terminals.rs`) |
| `assembly` | `taftile assemble` | floorplan reader (`floorplan.rs`), the built cells read back (`library.rs`), the gaps from the layers at cell edges (`gaps.rs`), the routing metal and via arrays (`metal.rs`), pin columns and jogs (`columns.rs`), placement, channels and trunks (`block.rs`), and the GDS, LEF, netlist and placement writers (`write.rs`); it uses the tiler's geometry, GDS, LEF and rule modules, and the tiler uses none of it |
| `sizing` | `taftile size`  | the corners, limits and candidates (`mod.rs`), the operating-point grid (`grid.rs`), the evaluation of a candidate (`evaluation.rs`), the choice and its typed failures (`choice.rs`), the VB of each setting (`bias.rs`), the proof run (`proof.rs`), the whole flow (`run.rs`), the generated files (`files.rs`, `figures.rs`), the report (`report.rs`, `report_vb.rs`, `report_budgets.rs`), the formatting that the files and the report share (`format.rs`), the ngspice runner (`spice.rs`) and the reader of the replica study (`study.rs`) |

## 1. Set-up

The main job and the tests each have one command.

| Command     | What it does                                                                   |
|-------------|--------------------------------------------------------------------------------|
| `make`      | builds the compiler, writes every cell to `build/cells/NAME.{spice,gds,lef}` and the latch-up cases and test blocks to `build/cases`, assembles the rectifier into `build/blocks`, reruns the sizing into `build/sizing`, netlists the schematics into `build/xschem`, and extracts the rectifier with `signoff extract` into the netlist that its benches simulate |
| `make test` | runs the compiler's tests (`cargo test`), the symbol check and the tests of the layout check and of the bench measurements |

`.ci/run` installs what it needs, runs both and `make check-layout`, then signs the cells off and prints `signoff/pending`. It prints the wall time of each phase and of each signoff check.

## 2. Tools

The project needs the Rust toolchain (cargo), Magic, Netgen, KLayout, xschem and ngspice with the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machine. `signoff run signoff/taftile.toml` runs the PDK's DRC and LVS, extracts parasitics, checks the LEF views, simulates the capacitor and pair benches on the extracted cells and the rectifier benches on the extracted rectifier. The rectifier's rows hold at the specification's three corners (tt, ss_hot, ff_cold) and at a fourth of the project's own, `ss_cold_4v5` (ss devices at -40 C on 4.5 V), and the pair rows at the first three, because the sizing table holds no VA for the fourth. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which also lists every part that is not built yet.

## 3. Cell descriptions

Each file in `cells/` describes one array or one standalone ring. The keys of an array are listed below, lengths in um.

| Key                    | Meaning                                                                    |
|------------------------|----------------------------------------------------------------------------|
| `kind`                 | `nfet_g5v0d10v5` or `pfet_g5v0d10v5`                                       |
| `w`, `l`, `fingers`    | unit device: width of one finger, gate length, fingers (default 1)         |
| `contacts`             | licons side by side in every source or drain column (default 2)            |
| `strap_vias`           | vias across the met2 strap of a net that carries device current (default 3) |
| `track_vias`           | vias across the met1 track of such a net (default 2)                       |
| `bulk`                 | body net, also the net of every dummy terminal and of the inner guard ring |
| `ports`                | subcircuit port order; every net must be a port                             |
| `devices.X`            | device letter X with nets `d`, `g`, `s` and `units`                        |
| `pattern`              | `abba`, `interdigitated`, `common_centroid`, or explicit rows such as `["ABBA", "ABBA"]` |
| `rows`                 | rows of a keyword pattern (default 1, and 2 for `common_centroid`)         |
| `dummies.ends`         | dummy units at each row end                                                |
| `dummies.rows`         | dummy rows above and below                                                 |
| `guard_ring.type`      | `substrate` (p+ tap) or `isolated` for n arrays, `nwell` (n+ tap in n-well) for p arrays |
| `guard_ring.width`     | tap width, at least 0.29                                                   |
| `guard_ring.well`      | net of the n-well ring of an isolated array                                |
| `guard_ring.substrate` | net of the outer substrate ring of an isolated array                       |

In `abba` every row reads A B B A, repeated for more units, so both centroids meet in each row. `interdigitated` spreads the units of each device evenly over the left half of a row and mirrors it, so A = 2 and B = 4 give B A B B A B. `common_centroid` places two or more devices over two or more rows so that every device's gate centroid lies on the centre of the array. When each device divides evenly over the rows, every row is mirrored and the order moves on by one device from row to row, which gives ABBA over BAAB. Otherwise the array is point-symmetric about its centre (A = 2 and B = 6 on two rows give B A B B over B B A B), and at most one device may have an odd count, which takes the centre unit.

An isolated array sits in its own p-well. From the inside out it has a p+ tap ring on the bulk net inside deep n-well, an n-well ring with n+ tap that reaches 1.03 um inside the deep n-well edge (nwell.6) and 0.4 um outside it (nwell.5), and an outer p+ substrate ring. Each p+ ring keeps 0.43 um from the n-well (hvdifftap.20), the n+ tap keeps 0.76 um from each p+ tap, and HVI covers every diffusion and tap by at least 0.18 um (hvdifftap.22). The outer ring is needed, because without it LVS cannot tell the isolated well from the substrate. Neither sign-off deck runs hvdifftap.20 or hvdifftap.22, so `taftile build` measures the five distances on every drawn cell and refuses one that breaks them. Deep n-well must keep 6.3 um from other deep n-well and 4.5 um from unrelated n-well, which the assembler holds between placed cells (Section 5).

Every source and drain column of a unit is strapped over its whole length. Its licons sit at the licon pitch (0.34 um), two side by side unless `contacts` says otherwise, under a local interconnect strip, with mcons at their own pitch (0.36 um) over the same span, a metal 1 strap over all of them and a metal 2 drop beside the strap, tied to it by a via 1 array along its length. The drop runs down to the column's own track below the row and lands on it through a via array, crossing the tracks of other nets on metal 2. The mcons cannot sit on every licon, because mcon spacing (ct.2, 0.19 um) exceeds licon spacing (licon.2, 0.17 um), and licons moved to the mcon pitch are no longer merged into one contact region by the extraction (taftile characterisation, Section 6.1). A column of one licon across is extracted badly for the same reason, hence the default of two. `taftile build` measures every column of every drawn cell and refuses one whose licons are not all within 0.18 um of an mcon or whose licon array is not covered by metal 1 over its whole length.

A net that is the drain or source of a device carries its current. Its track is `track_vias` vias high and its strap `strap_vias` vias wide, and the tracks of the gates and of a bulk net that only the dummies use are one via high. Every port is strapped on metal 2 from its lowest track to the top edge, once in a lane on each side of the units, with the ports that carry current nearest the units. The lanes lie outside the inner guard ring, whose left and right sides carry tap and local interconnect but no metal 1, so that the tracks cross them to the lanes. A bulk track ties to those sides through an mcon where it crosses them. A port that only an outer ring of an isolated array carries (its n-well and substrate nets) is strapped once, over the middle of the cell. The LEF view gives each port both of its pins.

Every diffusion must lie within 14.915 um of a tap contact of its own well. Magic's latch-up rules (LU.2, LU.2.1 in deep n-well, LU.3 for p diffusion) grow the contact cuts on tap in squares by that distance, in steps that never cross an n-well edge, and `taftile build` measures the same figure on every drawn cell and refuses one past it. Where the guard ring alone is too far, the tiler draws tap strips on the bulk net between rows or between columns, joined to the ring at both ends, symmetric about the centre of the array and no more than the rule needs. Every row keeps its pattern, so the centroids do not move. A row strip carries tap, local interconnect and metal 1 like the ring. A column strip carries tap, contacts and local interconnect only, because the tracks cross it. The device implant and HVNTM are drawn per block of units between strips. The build prints the strips of each cell. An n array without a guard ring is refused with the key `guard_ring`, and a unit too large for any strip to reach with the key `w`.

A standalone ring is described by the keys below. It draws a closed tap ring around an empty opening, for enclosing placed cells, with one pin on met2 at the top edge and HVI over the whole cell.

| Key       | Meaning                                                                        |
|-----------|--------------------------------------------------------------------------------|
| `ring`    | `substrate` (p+ tap) or `nwell` (n+ tap in an n-well annulus)                  |
| `net`     | net of the ring and name of its one port                                       |
| `width`   | tap width, at least 0.29                                                       |
| `opening` | width and height of the opening, which no ring layer but HVI enters, at least 1.27 each |

A description that cannot be built is refused with the file and the key at fault, and nothing is written.

## 4. Cells

The signed-off cells are listed below. Areas are the `CELL.area_um2` figures of `signoff run signoff/taftile.toml` on the cells built from this commit. Every array has one dummy unit at each row end.

| Cell              | Devices                                                             | Pattern                   | Ring      | Area (um2) |
|-------------------|---------------------------------------------------------------------|---------------------------|-----------|-----------:|
| `nmirror_abba`    | n mirror 1:1, 2 + 2 units of 5/2                                    | abba                      | substrate |     273.10 |
| `pmirror_abba`    | p mirror 1:1, 2 + 2 units of 2 x 2.5/2                              | abba                      | n-well    |     332.91 |
| `nmirror_1to2`    | n mirror 1:2, 2 + 4 units of 5/2                                    | interdigitated            | substrate |     343.36 |
| `mos_resistor`    | MA and MB, 4 + 4 units of 3.75/1 (15/1 each), body VREF, 8-via current straps | abba, 2 rows              | isolated  |    1051.40 |
| `mos_resistor_500`| MA and MB for 0.5 kOhm, 6 + 6 units of 4.25/1 (25.5/1 each), body VREF, 8-via current straps | abba, 3 rows          | isolated  |    1509.40 |
| `amp_input_pair`  | input amplifier p pair, 4 + 4 units of 4 x 5/4 (320 um2 of gate each) | common_centroid, 2 rows | n-well    |    2564.50 |
| `comp_input_pair` | comparator p pair, 2 + 2 units of 2 x 5/1                           | abba                      | n-well    |     370.41 |
| `diode_quad`      | M1 to M4, 2 units of 5/1 each                                        | common_centroid, 2 rows   | substrate |     568.92 |
| `mode_switch_n`   | n half of both transmission gates, 2 + 2 units, and the inverter pull-down, all 5/0.5 | interdigitated | substrate | 300.53 |
| `mode_switch_p`   | p half of both transmission gates, 2 + 2 units, and the inverter pull-up, all 5/0.5  | interdigitated | n-well    | 307.96 |
| `mos_cap`         | gain node capacitor, 8 units of 5/4, gate on TOP                    | rows AAAA, AAAA           | substrate |     569.69 |
| `ring_substrate`  | standalone ring on VSS around a 20 x 10 opening                     |                           | substrate |     240.69 |
| `ring_nwell`      | standalone ring on VDD around a 20 x 10 opening                     |                           | n-well    |     264.00 |
| `otra_sense_pair` | input cell sense pair, 16 + 16 units of 8 x 5/1 (640/1 each)         | common_centroid, 2 rows   | n-well    |    5301.20 |
| `otra_sense_cascode` | cascodes of the sense drains, 4 + 4 units of 2 x 5/1             | abba, 2 rows              | n-well    |     739.55 |
| `otra_amp_load`   | cascoded n load, 2 + 2 mirror and 4 + 4 cascode units of 10/8        | common_centroid, 2 rows   | substrate |    2803.80 |
| `otra_vcs`        | gate bias diodes of the sense cascodes, 2 + 2 units of 5/4           | abba                      | n-well    |     497.23 |
| `otra_nbias`      | n bias mirror from IBIAS, 28 units of 5/4                            | common_centroid, 2 rows   | substrate |    2930.48 |
| `otra_pbias`      | p bias mirror, tails and diamond sources, 72 units of 5/4            | common_centroid, 2 rows   | n-well    |    5938.08 |
| `otra_pdiodes`    | VCP diode, one unit of 3/4                                            | rows A                    | n-well    |     155.79 |
| `otra_ndiode`     | VCN diode, 2 units of 1/4                                             | rows AA                   | substrate |     136.72 |
| `otra_diamond_n`  | n inputs of the three diamonds, 4 + 4 + 4 units of 0.9/2             | common_centroid, 2 rows   | substrate |     569.32 |
| `otra_diamond_p`  | p inputs of the three diamonds, 4 + 4 + 4 units of 1.8/4             | common_centroid, 2 rows   | n-well    |     914.15 |
| `otra_follow_n`   | n followers of IP, IN and VO, 2 + 2 + 4 units of 5/1                 | common_centroid, 2 rows   | substrate |     785.93 |
| `otra_follow_p`   | p followers of IP, IN and VO, 4 + 4 + 16 units of 5/1                | common_centroid, 2 rows   | n-well    |    1317.38 |
| `otra_core_n`     | n side of the core, 13 devices of 4 x 5/4 units, k = 1/2             | common_centroid, 2 rows   | substrate |   14389.00 |
| `otra_core_p`     | p side of the core, 13 devices of 2 x 5/1 units, k = 1/2             | common_centroid, 2 rows   | n-well    |    6525.10 |

Four large arrays from `tests/cases/descriptions/lu_*.toml` are built into `build/cases` and signed off with the cells, to hold the tap strips to the kit's DRC and LVS. They are listed below.

| Cell                | Devices                                                           | Ring      | Strips                 | Area (um2) |
|---------------------|-------------------------------------------------------------------|-----------|------------------------|-----------:|
| `lu_nfet_substrate` | nfet, 4 + 4 + 12 units of 3 x 7/2, common_centroid, 4 rows        | substrate | one row strip          |    3491.10 |
| `lu_pfet_nwell`     | the same array in pfet                                            | n-well    | one row strip          |    3511.90 |
| `lu_nfet_isolated`  | the same nfet array in an isolated p-well                         | isolated  | one row strip          |    4158.60 |
| `lu_columns`        | nfet mirror, 2 + 2 units of 4 x 32/2, abba, one row              | substrate | two column strips      |    2807.50 |

The two test blocks of the assembler (Section 5) are built into `build/cases` from `tests/cases/floorplans` and signed off in the same way. They are listed below.

| Block        | Cells                                                                                                  | Area (um2) |
|--------------|--------------------------------------------------------------------------------------------------------|-----------:|
| `star_row`   | diode_quad, mos_resistor, otra_follow_p, otra_follow_n, mode_switch_n and mode_switch_p in one row, with the star nets IP, IN and VO | 15707.36 |
| `three_rows` | nmirror_abba and a mirrored pmirror_abba, otra_ndiode and a mirrored otra_pdiodes, a mirrored nmirror_1to2, ring_nwell and mos_resistor 3.145 um from it, with BIAS in all three rows | 8436.97 |

The rectifier itself, `otra_rect`, is assembled from `floorplans/otra_rect.toml` into `build/blocks` (Section 5) and signed off with the cells against `build/xschem/otra_rect.spice`. It holds the 38 primitive instances of the two schematics in five rows, measures 667.03 um by 289.01 um (192778 um2) and is described in taftile characterisation, Section 8.

In `diode_quad` devices A to D are M1 to M4 (M1 drain and gate C, source IN; M2 drain and gate IP, source C; M3 drain and gate B, source IP; M4 drain and gate IN, source B). In the mode switch, A passes IIN to B while MODE is high, B passes IIN to C while MODE is low, and C belongs to the MODE inverter, whose output MODEB joins the two arrays.

The capacitance of `mos_cap` is a row of the signoff configuration (`gain_node_cap`, 0.45 pF to 0.55 pF), measured by `benches/cells/mos_cap.spice` at 1 MHz with TOP at VREF. The table below gives it from `signoff sim signoff/taftile.toml capbench --corner CORNER`, on the schematic (`--schematic`) and on the extracted cell.

| Corner      | Schematic (pF) | Extracted (pF) |
|-------------|---------------:|---------------:|
| tt          |          0.471 |          0.504 |
| ss_hot      |          0.468 |          0.501 |
| ff_cold     |          0.474 |          0.506 |
| ss_cold_4v5 |          0.470 |          0.503 |

A hand calculation from the kit's model (toxe = 11.6 nm, so Cox = 2.98 fF/um2, and an effective length of 3.87 um) gives 57.6 fF of channel and 2.8 fF of overlap a unit, 483 fF for eight units, 2.4 % above the schematic figure at tt. An operating point of one unit at tt (not kept in the project) gives 3.3 % less intrinsic gate capacitance than the hand figure, which is the model's charge-centroid correction. The kit varies the oxide thickness only in the overlap terms, so the corners spread the figure by about 1 %, and the row leaves room for a 4 % oxide tolerance and for bias drift around VREF.

The resistance of the extracted MA/MB pairs is a pair of stretch rows (`pair_resistance_1k`, 990 to 1010 Ohm, and `pair_resistance_500`, 495 to 505 Ohm), measured by `benches/cells/mos_resistor.spice` and `mos_resistor_500.spice`. Each holds IP and IN at VREF, drives VO to VREF - 10 mV and VREF + 10 mV and gives R = 20 mV / ((iA - iB)(+10 mV) - (iA - iB)(-10 mV)), with VA and VB of the sizing table at the running corner. The two decks share their control steps in `benches/include/pair_bench.ctl`. `benches/measure/sizing_corner.ctl` finds that corner by temperature and supply and, where ss and ff share them, by the VB of a replica of MB in the deck, and refuses a corner that the table does not hold. `benches/measure/pair_resistance.ctl` computes R. Both are tested by `benches/tests/test_pair.py`. The rows are out of reach with the present pairs (taftile characterisation, Section 6) and stand as stretch rows, because `signoff/pending` may hold no row of the project's own. The figures are listed below.

| Corner  | 1k schematic (Ohm) | 1k extracted (Ohm) | 500 schematic (Ohm) | 500 extracted (Ohm) |
|---------|-------------------:|-------------------:|--------------------:|--------------------:|
| tt      |             1000.1 |             1022.4 |               500.0 |               510.2 |
| ss_hot  |              998.5 |             1018.9 |               498.8 |               508.7 |
| ff_cold |             1002.1 |             1026.5 |               501.5 |               512.0 |

The standalone rings hold no device, and signoff's LVS refuses a schematic without one, so their LVS items stand in `signoff/pending` as tool rows. The cargo test `standalone_rings_are_closed_and_pinned` checks in their place that tap, local interconnect and metal 1 each close and that the pin's via lands on the ring.

## 5. Block assembly

`taftile assemble --out DIR [--cells DIR] FLOORPLAN.toml...` places built cells (by default from `build/cells`, each as NAME.gds, NAME.lef and NAME.spice) in rows and routes them on met2 to met4. For each floorplan it writes `DIR/NAME.gds` with the cells as unchanged subcells, `DIR/NAME.lef` with every port on met3 at the left edge and all other metal under OBS, `DIR/NAME.spice` with the block's subcircuit of cell instances, and `DIR/NAME.placement` with the instance outlines and star points in um for scripts. `make` assembles the rectifier of `floorplans/otra_rect.toml` into `build/blocks` and the test blocks `star_row` and `three_rows` of `tests/cases/floorplans` into `build/cases`. signoff holds the rectifier to DRC, LVS against `build/xschem/otra_rect.spice`, extraction and the LEF check, and the test blocks to the same checks against their own netlists. A floorplan has the keys below.

| Key                 | Meaning                                                                                   |
|---------------------|-------------------------------------------------------------------------------------------|
| `ports`             | block ports in subcircuit order                                                           |
| `[[row]] instances` | rows from the bottom up, each from the left: `name` (starts with X), `cell`, `mirror` (about the vertical axis, default false) and `gap` (um before the instance, from the previous one or the left edge, default 0) |
| `[nets.INSTANCE]`   | the net of every port of the instance's cell, or `"open"` for a port the schematic leaves open |
| `[classes]`         | lists of nets by width class, `signal`, `current`, `star` and `supply`; every net has one   |
| `[stars.NET]`       | `point` and `sense` of each star net, each a pin written INSTANCE.PORT; `sense = "port"` lets the net's block port sense the star point |

Cells are placed bottom-aligned in each row. Above each row lies a channel. Every pin shape of a connected port rises on met2 above its cell edge, jogs on met2 where its pad needs room, and rises as a column to its net's own met3 track, where it lands through a via 2 array of at least 2 x 2 cuts on a pad that spans the track. Columns stay above their own cell, and neighbouring pads keep 0.82 um between the centres of two narrow columns (a 0.68 um pad and the met2 spacing, design review finding 38). A wide pin moves as little as it can, so current pins mostly rise straight. A net with tracks in several channels joins them by a met4 trunk at an x of its own, through via 3 arrays, and each port's lowest track runs to the left edge, where its pin and label lie. A column on a current, star or supply net is widened to a full pad before its via. Track heights and trunk widths are listed below, with 0.4 um between tracks and between trunks.

| Class   | Track and trunk (um) | Column above the jog                 |
|---------|----------------------|--------------------------------------|
| signal  | 0.8                  | the pin's width                      |
| current | 1.6                  | the pin's width, at least 0.68       |
| star    | 1.6                  | the pin's width, at least 0.68       |
| supply  | 2.0                  | the pin's width, at least 0.68       |

A star net has a main track that takes every pin but the sense pin, and the star point is where it meets the column of the star pin's lane nearest the net's other pins. That column rises on to a sense track of its own, 0.8 um high and above every other track of the channel, which also takes the sense pin. Where the sense is the block port, the sense track takes the star column alone and leaves the block as the port, so that the port reads the star point and not a point of the main track that carries current. All pins of a star net must lie in one row.

The gap between two cells is judged from the layers at their facing edges, whatever their nets, because neither sign-off deck knows nets (design review finding 39). For every rule below, the gap must reach the rule's spacing less the depth of each layer behind its edge. Where the layers of every rule that would need a gap reach both edges and merge, the cells may also abut. A row is placed above the channel below it and above every cell of the row below by the largest need of any pair of their top and bottom edges.

| Rule          | Layers                           | Spacing (um) | Abutment merges |
|---------------|----------------------------------|--------------|-----------------|
| dnwell.3      | deep n-well, deep n-well         | 6.3          | no              |
| nwell.7       | deep n-well, n-well              | 4.5          | no              |
| nwell.8       | n-well, n-well                   | 2.0          | yes             |
| hvi.5         | n-well or HVI, n-well or HVI     | 0.7          | yes             |
| hvdifftap.20  | n-well, p+ tap                   | 0.43         | no              |
| hvdifftap.24  | n-well, n+ diffusion             | 0.43         | no              |
| diff/tap.15a  | diffusion, diffusion             | 0.3          | no              |
| diff/tap.3    | diffusion or tap, tap            | 0.27         | no              |
| nsd.2, psd.2  | nsdm, nsdm and psdm, psdm        | 0.38         | yes             |
| poly.2        | poly, poly                       | 0.21         | no              |
| li.3          | local interconnect               | 0.17         | no              |
| m1.2, m2.2    | metal 1, metal 2                 | 0.14         | no              |

mos_resistor's deep n-well lies 1.355 um inside its edges, so it keeps 3.145 um to a cell whose n-well reaches the facing edge: the sides of ring_nwell and the top and bottom of every p array (`three_rows` places it so). The arrays' lanes lie outside their rings, so their n-wells sit 3.46 um to 13.46 um inside their sides, and HVI, which covers every cell, sets the gap beside them: 0 or at least 0.7 um. mos_resistor abuts otra_follow_p in `star_row`. Most arrays carry metal 1 to their side edges and need the 0.7 um.

A floorplan that cannot be built is refused with the file and the key at fault, and nothing is written: an unknown cell or port, a port without a net, a net with one pin that is no block port, a net without a class, two pins of different nets that need one column, a pad that breaks the met2 spacing, a gap under a rule of the table, a cell that draws above met2 or has a pin that does not reach its top edge, a star net without its star point or sense pin, or with pins in several rows, and wiring that begins left of the block's edge. Each track ends 0.1 um beyond its outermost pad, and the first trunk keeps that room from the left edge. A pad at the left edge would put a track's end outside the LEF's SIZE, so the first cell of every row of `floorplans/otra_rect.toml`, and diode_quad in `star_row`, keeps 0.5 um from that edge. The tests are in `crates/taftile/tests/assembly.rs`.

## 6. Layout check

`make check-layout` proves the matching of every built cell from its GDS with `checks/layout_check.py`, run by the Python that holds KLayout's module (`$PYTHON_EXE`, or `PYTHON=` on the make line). The check extracts the transistors and names each one by its gate net and both diffusion nets, followed through the cell's own wiring to the met2 labels. From the description it reads only the devices' nets, the bulk net, the pattern keyword and the ring type. The properties are listed below.

| Property   | Holds when                                                                                  |
|------------|---------------------------------------------------------------------------------------------|
| `identity` | every transistor is one device of the description or a dummy, and no two devices share gate and diffusion nets |
| `devices`  | every device has the gates that its units and fingers give                                  |
| `centroid` | the area-weighted gate centroids of all devices lie within 5 nm of each other, in each row for `abba` and `interdigitated`, over the whole array otherwise |
| `dummy`    | every row begins and ends in a gate whose terminals are all on the bulk net                 |
| `ring`     | each tap ring is one polygon with a rectangular outline whose rectangular holes hold every diffusion, one hole between each pair of tap strips, and three nested rings for an isolated array with the deep n-well over the inner one |

A block made by the assembler is checked with `layout_check.py --block BLOCK.gds CELLS_DIR`, normally with `cells` as the folder of descriptions. Every instance of the block's top cell is checked like a lone cell, on its subcell as placed, together with the top cell's own diffusion, tap, poly and licon to met2 shapes that touch the instance's bounding box. A short drawn by the assembler over a cell or against its pins is therefore seen by the identity check. Each line names the instance by its cell and its origin in um, followed by `mirrored` for an instance mirrored about the vertical axis, and one failing instance fails the block. A block without instances, an array reference, an instance that is rotated, mirrored about the horizontal axis or magnified, and a cell without a description stop the check with exit status 2.

Each report goes to `build/layout_check/CELL.txt`, and the target prints only the lines of a failing cell. A missing or unreadable GDS or description, a cell whose name differs from its description and a missing KLayout module stop the check with exit status 2, and the target fails. The planted faults `abba_to_aabb` and `guard_ring_cut` of the signoff configuration must make the target fail saying centroid and ring. The target also checks `build/cases/NAME.gds` for every floorplan `tests/cases/floorplans/NAME.toml` and counts the blocks in a line of their own, and a block without its GDS fails it. The check's own cases are in `tests/cases/layout/cases.toml`, and `make test` builds their layouts from the built cells with `checks/tests/make_layout_cases.py`. The block cases are in `tests/cases/layout/blocks.toml`, and `checks/tests/make_block_cases.py` places the built cells for them in a temporary folder.

## 7. Sizing of the MOS resistor

`make sizing` runs `taftile size`, which sizes the MA/MB pair from ngspice runs of the kit's nfet_g5v0d10v5 at six corners: tt at 27 C, ss at 125 C, ff at -40 C, and the crossings ss at -40 C, and ff and ss at 125 C with VDD at 4.5 V. It sweeps the gate and drain of one unit of each candidate width with source and body at VREF. From that grid it finds, for every candidate and for 0.5, 1 and 2 kOhm, the VA that gives the setting by the servo's definition (drains at VREF +-10 mV), the NF, the mean and peak of iA + iB over a 100 uA sine in both modes, the pair's noise, and vds/vdsat of MB at the mode 1 peak of a 100 uA input with MB's gate 10 mV below VB. The candidates are 4, 6 or 8 units of 3.0 to 5.0 um at L = 1 um (12/1 to 40/1), an overdrive of MB from 25 mV to 0.30 V in 25 mV steps, and VB either fixed above the highest threshold or following a diode-connected replica of MB at a fixed current.

At 1 kOhm the candidate with the smallest NF is chosen among those that keep VA at least 25 mV below VDD - 0.25 V and vds/vdsat at or below 0.8 at every corner, and meet the pair's supply and noise shares at ff_cold and ss_hot. The 25 mV leave room for the offset of the limited servo and of the VB source. Each further setting keeps the pair's units and VB rule and takes its own VB: the smallest overdrive from 25 mV to 0.60 V, in 25 mV steps, that keeps the margin and holds MB at or below 0.8 at that setting's own 100 uA peak at every corner. A setting at which no overdrive keeps the margin gets a pair of its own, chosen by the same rule with only headroom and triode binding, because the specification's supply and noise rows are written at 1 kOhm. A second run simulates every chosen pair alone at every corner. Each ngspice run has its own folder under `build/sizing/runs` and one thread.

The generated files are listed below. Each says that it is generated, and `make` writes the same files under `build/sizing`, where signoff's rebuilt check compares them with the committed ones.

| File                           | Contents                                                           |
|--------------------------------|--------------------------------------------------------------------|
| `sizing/mos_resistor.toml`     | W/L, the VB rule, and VB, VA and the figures of each chosen pair at every corner and setting |
| `benches/include/sizing.spice` | the same as `.param` lines: `mr_`, `vb_replica_current_S`, `vb_S_CORNER` and `va_S_CORNER` for the rectifier's pair at each setting S (500, 1k, 2k), and `mr500_`, `vb500_` and `va500_` for the 0.5 kOhm pair |
| `cells/mos_resistor.toml`      | the MA/MB array of the rectifier                                   |
| `cells/mos_resistor_500.toml`  | the MA/MB array for 0.5 kOhm                                       |
| `doc/sizing.rst`               | the report, with every candidate, the VB source and the budget lines that depend on the pair |

The rectifier's pair is 15/1 (4 units of 3.75/1 um) with VB from a replica of MB at 49.2 uA for 1 kOhm and at 185.1 uA for 2 kOhm. The 0.5 kOhm pair is 25.5/1 (6 units of 4.25/1 um) with VB from a replica at 14.8 uA. Whatever drives VB must be a replica of MB's units drawn as separate devices in an isolated p-well, with body and source on VREF and its current returning into VREF. A one-unit replica at a quarter of the current gives the same nominal VB, but its mismatch breaks the 10 mV that the sizing allows. That mismatch study (`python3 sizing/replica_mismatch.py`, run outside CI) writes `sizing/replica_mismatch.toml`, which the report quotes, and the sizing fails without it.

`taftile size --out DIR --setting OHMS` sizes another setting, in whole Ohm, by the same rule and writes `DIR/cells/mos_resistor_OHMS.toml` and `DIR/sizing/mos_resistor_OHMS.toml`, or exits non-zero naming the nearest candidate and how far it falls short. The sizing fails, and writes nothing, when ngspice, the kit, the study or a result cannot be read.

The findings of the design review are kept as a table in `doc/design_review.rst` (taftile design review), and the runs, budgets and studies behind them in `doc/characterisation.rst` (taftile characterisation).

## 8. Rectifier schematic

The OTRA is drawn in `xschem/otra.sch` from the `otra_*` cells, `mos_cap` and its own symbol `xschem/otra.sym`, and the rectifier in `xschem/otra_rect.sch` adds `mos_resistor`, `diode_quad` and the two mode switch arrays. Its pins are VDD, VSS, IIN, VO, VREF, VA, VB, MODE and IBIAS in that order, as in the taftile architecture, Section 1.2. The symbols of the cells in `xschem/symbols` are generated from `cells/*.toml` by `xschem/make_symbols.py` (`make symbols`, checked by `make check-symbols`). `make` netlists each schematic named in `TOPS` into `build/xschem/NAME.spice`, which signoff reads as the schematic of `otra_rect`. Cell ports that the OTRA leaves open are marked with noconn, because xschem reports an open net otherwise. The design and its budgets are set out in taftile characterisation, Sections 3 and 4, and its findings in the taftile design review.

## 9. Rectifier benches

The rectifier benches share `benches/include/rectifier_bench.spice`. It feeds `otra_rect` from its own supply `vdd_dut` with VREF at vdd/2, draws IBIAS as 10 uA from `vdd_dut`, shunts IIN by 1 GOhm to VREF and clamps it 0.5 V beyond each rail, and loads VO with 2 pF and 100 kOhm to VREF. Each deck gives its own input source `iin` from VREF into IIN. The rows are specified with IIN driven by an ideal current source with 1 GOhm to VREF. Capacitance on IIN delays the diodes' hand-over at each zero crossing, which the input must slew across: with 1 pF from IIN to ground the 1 MHz row still holds at tt, ss_hot and ff_cold, but with 2 pF it fails in mode 2 at ss_hot, and with 5 pF in mode 1 at ff_cold as well (taftile characterisation, Section 8.5), so a source with more than about 1 pF on IIN misses that row. VB comes from four diode-connected 3.75/1 um units at 49.2 uA (`vb_replica_current_1k`) with source and body on VREF. VA comes from a servo that holds a replica of MA and MB at 1 kOhm between VREF + 10 mV and VREF - 10 mV, limited to 0 V to VDD - 0.25 V and centred on the sizing table's VA. Every transient run prints `va_applied`, `vb_applied`, `servo_ua`, `replica_ua`, `clamp_ua` and `shunt_na` beside its figures. The benches are listed below.

| Bench      | Input                                        | Figures                                              |
|------------|----------------------------------------------|------------------------------------------------------|
| `tran100k` | 100 uA at 100 kHz, both modes                | `asymmetry_m1_pct`, `asymmetry_m2_pct`, `supply_ua`  |
| `tran10u`  | 10 uA at 100 kHz, both modes                 | `peak_error_pct` against 10 mV                       |
| `tran1m`   | 100 uA at 100 kHz, then 1 MHz, both modes    | `peak_change_pct`, `peak_error_pct` against 100 mV   |
| `zero`     | operating point at IIN = 0, both modes       | `offset_m1_mv`, `offset_m2_mv`                       |
| `noise`    | .noise at +50 uA DC, 1 kHz to 1 MHz, both modes | `inoise_na`, with `va_noise_na` and `vb_noise_na`  |
| `step`     | 10 uA to 60 uA with a 2 ns edge, both modes  | `overshoot_pct`, `overshoot_m1_pct`, `overshoot_m2_pct` |

The benches run on the extracted rectifier. signoff's rc netlist of `otra_rect` costs ten times the schematic's simulation time and more, so `make extracted` extracts it with `signoff extract` (the variable `reduced` set empty, which makes signoff extract rather than read) into `build/blocks/full` and reduces it with `benches/netlist/reduce_rc.py` into `build/blocks/otra_rect.rc.spice`, which `signoff/taftile.toml` names as the cell's extracted netlist and which signoff matches against the schematic. The reduced netlist keeps every wiring capacitor and the wiring resistance of the floorplan's star and current nets (IP, IN, VO, IIN, B, C, the followers' drains and the core's INV1 and INV2). Every other net becomes one node, the devices with all four terminals on one such net are dropped, and the devices on such nets only are merged where model, size and nets agree, with `m` and `mult` set to their count, so that the kit's mismatch scales with the merged area. A group stays device by device where a device of the same size that is written as it was shares an inner net with it (the VREF half of a sense pair beside its IP half, a mirror, a stack), because one merged instance loses the mean shift that mismatch gives a unit in weak inversion and would bias the offset (design review finding 51); capacitors (drain and source on one net) are always merged. Checked against signoff's full rc netlist, the reduced one gives every figure within a tenth of its row's margin but asymmetry_mode2, which it reads 0.19 to 0.35 points low because it joins VDD (design review finding 53). Every deck runs with the KLU solver and without gmin stepping (`[spice]` in `signoff/taftile.toml`), except that `noise` sets ngspice's sparse solver, because .noise refuses KLU. The reduction and its cost are set out in taftile characterisation, Section 8.

MODE starts at VDD and is set to 0 V by `alter` for the second run of one session. The transient benches simulate two input periods and measure the second with the scripts in `benches/measure`, which are kept apart from the stimulus. A bench sets `sourcepath` to that folder and, after each `tran`, sets `vout`, `isupply` and the `measure_*` variables before it sources a script. A measurement that cannot be made prints `measure error:`, prints no figure and ends ngspice with exit code 1. A half-wave that is missing or of the wrong sign is read as 0 V with a `measure warning:` line, so that its figure fails the row, and a run with both half-waves of the wrong sign is refused.

The offset rows run `zero` over 40 mismatch samples with signoff's fixed seeds at each corner. `make mc SAMPLES=300` (with `MC_JOBS=4` and `MC_CORNERS` to set) runs more samples and one run without mismatch through `signoff sim` into `build/mc` and writes the table `build/mc/offset.md` with `benches/mc/offset_table.py`, about 15 CPU-seconds a sample.

The noise bench copies the settled VA and VB of the servo and the replica onto noiseless sources that drive the DUT alone, so that the figure holds the rectifier's own noise. `benches/measure/noise_lines.py`, run by signoff after each run, integrates every device's line of the noise2 table, refers it to the input by the transresistance over the band and prints `inoise_na` for each mode. It reads the simulated netlist from the run's folder (`run.sp` and `cells.spice`) and places each device of the DUT in a block by the nets on its terminals, with every node cut at its double underscore, so that the schematic and the extracted netlist fall into the same blocks. The rules are tabulated at the top of the script, and dummies, with every terminal on one net, form a block of their own. A wiring resistor of the extraction (Rw) counts as wiring noise of its net, and bench devices are placed by instance name. The MODE inverter (gate on MODE, drain on MODEB) is excluded, a negative line of a switch (drain and source on IIN and B or C) counts as zero, and both are printed. The mode gives no figure when any other device reads nan or negative, and the run gives none when a line of the netlist cannot be read or a device or resistor fits no block or more than one. `va_noise_na` and `vb_noise_na` are what 10 uV rms of source noise on VA or VB, spread over the band, would add at the input.

`make test` runs the tests of the measurement scripts on synthetic inputs: `benches/tests/test_measure.py`, `test_step.py`, `test_noise.py`, `test_offset_table.py`, `test_pair.py`, `test_star_resistance.py`, `test_reduce_rc.py` (on `tests/cases/netlist/reduce.spice`) and `test_passive_crossing.py`. `test_noise.py` also places the lines of `tests/cases/noise/otra_rect_cut.spice`, a few dozen lines cut from the extracted `otra_rect`.

The planted faults `ma_width_half` (the tiler draws and netlists device A of the MOS resistor arrays at half width) and `m3_open` (M3's source on a private net of the diode quad, left open in the floorplan) must fail `spec:low_level_error` and `spec:asymmetry_mode1`. Both rebuild the cells, reassemble and extract the rectifier (`make cells blocks extracted`), so that each row is judged on the extracted netlist of the faulty layout.

The studies behind taftile characterisation, Sections 3 and 4, run outside CI. `python3 benches/study/otra_noise.py CORNER MODE` integrates each device's noise on the schematic, and `python3 benches/study/otra_offset.py pairs|circuit CORNER [SAMPLES]` draws the sense pair and load, or the whole schematic at zero input, over mismatch samples. `python3 benches/study/offset_lines.py CORNER [SAMPLES]` builds the offset budget device by device, `python3 benches/study/noise_checks.py [CORNER]` compares the noise bench with 4kT(gA + gB) and a trnoise transient, and `python3 benches/study/step_loop.py CORNER [Z_CAPS [STOP_US]]` compares the step overshoot with the loop's phase margin. The studies behind Section 6 take the pair cells after `make cells`: `python3 benches/study/column_extraction.py [CONTACTS ...]` extracts one unit's columns at several widths, `python3 benches/study/pair_side_by_side.py CELL CORNER` (after `signoff extract signoff/taftile.toml mos_resistor mos_resistor_500`) simulates the schematic and extracted pair in one deck beside the hand figure NF r/R, and `python3 benches/study/pair_length.py` draws and measures the 1 kOhm pair at L = 1, 2 and 3 um. `make star-report` extracts `star_row` with `signoff extract` and runs `benches/study/star_resistance.py`, which gives the resistance from each star point to every pin of its net and works one route by hand (taftile characterisation, Section 7). `make star-report-otra_rect` does the same for the rectifier's block and compares the IP and IN routes (Section 7.4). `python3 benches/study/assembly_probe.py` assembles the large OTRA arrays in four rows, signs the block off and prints the height of each channel. `python3 benches/study/passive_crossing.py RUN_FOLDER OUT_FOLDER low|high` reruns a finished `signoff sim` run of the extracted rectifier with its wiring resistors and capacitors scaled to the other passive corner (Section 8.7).
