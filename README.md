# taftile

taftile is a transresistance-mode precision full-wave rectifier for the SKY130 process, together with the Rust array compiler that draws its layout. The rectifier follows the single-OTRA circuit of "Full-Phase Operation Transresistance-Mode Precision Full-Wave Rectifier Designs Using Single Operational Transresistance Amplifier" (Section 2): an OTRA, four MOS diodes (M1 to M4), the MOS resistor pair MA/MB and a transmission-gate mode switch, all built from nfet_g5v0d10v5 and pfet_g5v0d10v5 devices on one 5 V supply with a 2.5 V reference. A hysteretic comparator follows it as the zero-crossing detector.

Every layout comes from a textual description of a matched device array in `cells/`, which the compiler in `crates/taftile` turns into a SPICE subcircuit, a GDS cell and a LEF abstract, one cell per file.

## 1. Set-up

The main job and the tests each have one command.

| Command     | What it does                                                                   |
|-------------|--------------------------------------------------------------------------------|
| `make`      | builds the compiler and writes every cell to `build/cells/NAME.{spice,gds,lef}` |
| `make test` | runs the compiler's tests (`cargo test`)                                       |

`.ci/run` installs what it needs, runs both, then signs the cells off and prints `signoff/pending`. It prints the wall time of each phase and of each signoff check.

## 2. Tools

The project needs the Rust toolchain (cargo), Magic, Netgen, KLayout and ngspice with the sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machine. `signoff run signoff/taftile.toml` runs the PDK's DRC and LVS, extracts parasitics and checks the LEF views. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which also lists every part that is not built yet.

## 3. Cell descriptions

Each file in `cells/` describes one array. The keys are listed below, lengths in um.

| Key                  | Meaning                                                                  |
|----------------------|--------------------------------------------------------------------------|
| `kind`               | `nfet_g5v0d10v5` or `pfet_g5v0d10v5`                                     |
| `w`, `l`, `fingers`  | unit device: width of one finger, gate length, fingers (default 1)       |
| `bulk`               | body net, also the net of every dummy terminal and of the guard ring     |
| `ports`              | subcircuit port order; every net must be a port                           |
| `devices.X`          | device letter X with nets `d`, `g`, `s` and `units`                      |
| `pattern`            | `abba`, `interdigitated`, or explicit rows such as `["ABBA", "ABBA"]`    |
| `rows`               | rows of a keyword pattern (default 1)                                    |
| `dummies.ends`       | dummy units at each row end                                              |
| `dummies.rows`       | dummy rows above and below                                               |
| `guard_ring.type`    | `substrate` (p+ tap) for n arrays, `nwell` (n+ tap in n-well) for p arrays |
| `guard_ring.width`   | tap width, at least 0.29                                                 |

In `abba` every row reads A B B A, repeated for more units, so both centroids meet in each row. `interdigitated` spreads the units of each device evenly over the left half of a row and mirrors it, so A = 2 and B = 4 give B A B B A B. A description that cannot be built is refused with the file and the key at fault, and nothing is written.

## 4. Cells

The signed-off cells are listed below. Each unit is one device of W = 5 um and L = 2 um.

| Cell           | Devices                                      | Pattern        | Ring      |
|----------------|----------------------------------------------|----------------|-----------|
| `nmirror_abba` | n mirror 1:1, 2 + 2 units                    | abba           | substrate |
| `pmirror_abba` | p mirror 1:1, 2 + 2 units of 2 x 2.5 um      | abba           | n-well    |
| `nmirror_1to2` | n mirror 1:2, 2 + 4 units                    | interdigitated | substrate |

The design review of the plan is kept in `doc/design_review.rst`.
