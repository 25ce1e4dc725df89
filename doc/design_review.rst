=====================
taftile design review
=====================

taftile is a transresistance-mode precision full-wave rectifier on SKY130,
built around a single OTRA, four MOS diodes and the MOS resistor pair MA/MB
from nfet_g5v0d10v5 and pfet_g5v0d10v5 on a 5 V supply with VREF at 2.5 V.
Its plan (the taftile architecture) was read against the requirements before
the design work and again at each later stage, up to the plan for assembling
otra_rect. The figures of a failing case come from hand calculation or from
short ngspice probes of the kit's devices and cells, whose decks are not
kept in the project, unless the taftile characterisation gives the run that
made them. The diode table of the taftile architecture, Section 1.1, was
worked through against equations (2) and (3) of Full-Phase Operation
Transresistance-Mode Precision Full-Wave Rectifier Designs Using Single
Operational Transresistance Amplifier, Section 2, and found correct in
signs, conducting diodes and MODE polarity. Since the layout of otra_rect
was assembled, its rows are judged on the extracted block (taftile
characterisation, Section 8). The findings are listed below with the test
or run that must show each fix.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A 40/1 pair leaves MB about 60 mV of overdrive at tt, so MB saturates
       at VREF + 100 mV in mode 1 and the 100 uA half-wave peaks read 107.7
       and 96.0 mV.
     - Blocker
     - MB keeps at least 0.15 V of overdrive at the corner with the highest
       threshold, with VB from the sizing table, and the pair is sized near
       20/1.
     - MB's triode margin in the sizing table (findings 16 and 26) and
       tran100k on the schematic at every corner. dcsweep is not written
       yet. taftile characterisation, Sections 1.5 and 3.5.
   * - 2
     - MA and MB both conduct from VO into the virtual grounds, so the
       buffer supplies iA + iB and not abs(IIN). A 40/1 pair drew 223 uA
       mean and 379 uA peak in mode 2 at ff -40 C, a supply near 537 uA and
       a peak above the buffer's rating.
     - Blocker
     - The pair is sized near 20/1 (145 uA mean, 243 uA peak at ff -40 C).
       The supply budget is written for ff -40 C in mode 2 from the
       simulated sum with 200 uA quiescent and k = 0.4, and the buffer and
       the input cells' p devices are rated for the simulated peak.
     - The mean and peak of iA + iB in the sizing table and tran100k
       supply_ua on the schematic. taftile characterisation, Sections 1.5
       and 3.3.
   * - 3
     - At ff -40 C an 80/1 pair needs only 61 mV of VA - VB, so gA/G is
       2.68. The input node noise reaches 19 nA, the total about 22 nA
       against 20 nA, and the offset sigma 1.27 mV.
     - Major
     - The pair is sized near 20/1 for 1 kOhm. The 0.5 kOhm setting is a
       stretch row whose unreachable corners are reported.
     - The zero and noise benches at ff_cold on the schematic with the
       chosen pair. taftile characterisation, Sections 1.5 and 4.5.
   * - 4
     - At 10 uA a 1 mV systematic offset is already 10 % of the peak. A
       servo set at +50 mV left 948 Ohm at -10 mV, and a 10 MOhm shunt to
       VSS lost 0.41 uA with node B at 4.1 V, so mode 2 at ff -40 C would
       read about -18 %.
     - Major
     - Systematic offset under 0.2 mV at every corner inside a low-level
       budget of 7.2 %, the servo set at +/-10 mV and averaged, and a 1 GOhm
       bench shunt to VREF with rail clamps that never conduct.
     - tran10u in both modes with the shunt current, and the zero bench. The
       0.2 mV line is exceeded at ss_hot and at ff 125 C on 4.5 V, while the
       low-level row holds. taftile characterisation, Sections 3.5 and 4.5.
   * - 5
     - Resistance between an input amplifier's regulated node and the star
       of the diodes and MA or MB carries diode current on one half-wave
       only. 10 Ohm in each route (about a single-cut via2 and 50 um of
       met3) gave 0.98 % asymmetry with an ideal core.
     - Major
     - Each input amplifier senses its node at the star on a wire of its
       own, the star is joined with via arrays, and the budget keeps 0.2 %
       for the remaining wiring.
     - tran100k asymmetry on the schematic, taftile characterisation,
       Section 3.3, and on the extracted otra_rect at the three CI corners,
       Section 8.5. The star routes of the extracted block, Section 7.4.
       The 10 Ohm probe was not run.
   * - 6
     - Patching ABBA over BAAB to AABB over BBAA puts both centroids at
       (1.5, 0.5), so a check over the whole array passes. Cells written as
       explicit rows are not touched by the patch.
     - Major
     - abba and interdigitated arrays are proved row by row and
       common_centroid arrays over the whole array. The matched arrays of
       otra_rect use the keyword patterns.
     - A two-row AABB/BBAA case that must fail saying centroid, and the
       abba_to_aabb fault. Both hold. taftile characterisation, Section 1.4.
   * - 7
     - MA and MB share their drain VO, so a check that names devices by the
       drain net merges them and an AABB MA/MB array passes.
     - Major
     - Devices are named by the gate net and both diffusion nets, and two
       devices of one matched group with one identity fail the check.
     - An AABB MA/MB case, its ABBA twin and a description that wires B like
       A. All hold. taftile characterisation, Section 1.4.
   * - 8
     - One unit device serves the whole MA/MB array, so halving its width
       halves MB too, and halving A's units stops the build. Removing the
       floorplan strap to IP opens M2 and M3 together.
     - Minor
     - ma_width_half draws and netlists only device A at half width, and
       m3_open gives M3's source a private net. Both keep LVS passing.
     - The extracted devices of the patched cells against the clean ones,
       then the two fault entries. Both faults are caught. taftile
       characterisation, Section 4.4.
   * - 9
     - The plan's 20-minute estimate on 8 cores is about 160 core-minutes,
       80 minutes on the 2-core CI machine. Loading the kit's library takes
       about 6 s a start, 12 core-minutes for 120 offset samples.
     - Blocker
     - The signoff run is budgeted at 80 core-minutes with a measured share
       for each bench. Transients start the servo from the sizing table's VA
       and measure one settled period, and the offset bench is one operating
       point a sample.
     - Partly met. The wall time of each phase is in the CI log and each new
       bench's cost is measured, but the two-CPU runs on record predate the
       rectifier benches. taftile characterisation, Section 4.6.
   * - 10
     - At the first budget's 28 uA a 40/2 nfet input device gives 15 uV rms
       over the band and a pfet 8.4 (tt) to 10.2 uV (ss 125 C), with flicker
       corners near 1 MHz. The input node line is then 19.6 nA at ss 125 C,
       the total about 22 nA, and MA's flicker noise (2.1 to 2.4 nA) was
       missing.
     - Major
     - pfet input pairs of several hundred square microns, every noise line
       from .noise of the kit devices at their size and corner, and the
       flicker noise of MA and MB in the budget.
     - .noise of the schematic at ss_hot and ff_cold, then the noise bench.
       taftile characterisation, Sections 3.1 and 4.2.
   * - 11
     - The kit's nfet_g5v0d10v5 noise turns nan once VGS - VT exceeds about
       2 V, as in the pull-down of the MODE inverter with MODE high (an
       inverter alone gave onoise_total = -nan). Clamping negative switch
       lines neither catches a nan nor looks at the inverter.
     - Major
     - The figure is built from each device's line in the noise2 plot.
       Devices outside the signal path are excluded by name and printed, and
       a nan in the signal path voids the figure.
     - The mode 1 noise bench at tt gives a finite figure, names the
       excluded pull-down and matches 4kT(gA + gB). taftile
       characterisation, Section 4.2.
   * - 12
     - hyst_comp on VO, as first planned, sticks after its first edge,
       because VO only returns to VREF at each zero crossing. The diode
       node, the other input named, has no pin and is B in mode 1 and C in
       mode 2.
     - Major
     - hyst_comp compares IIN with VREF and has a pin table (taftile
       architecture, Section 4). Its input capacitance is counted with node
       B.
     - A bench of otra_rect driving hyst_comp in both modes with one correct
       edge per zero crossing. Not built yet, because hyst_comp is not
       built. taftile characterisation, Section 1.2.
   * - 13
     - The ideal tuning servo of the taftile architecture, Sections 1.4
       and 5.1, has no output limit, so an unreachable setting reads as met.
       With the body on VSS a 20/1 pair cannot reach 1 kOhm at ss 125 C with
       VA under VDD - 0.25 V.
     - Blocker
     - The servo is limited to VSS to VDD - 0.25 V and VA is printed in
       every bench. MA and MB sit in an isolated p-well with the body on
       VREF, inside an outer substrate ring.
     - va_headroom.sh, the isolated array signed off in CI, the sizing runs
       and va_applied of every bench. taftile characterisation,
       Sections 1.1, 1.3, 1.5 and 3.5.
   * - 14
     - The supply and noise budgets were written for a 20/1 pair with the
       body on VSS. With the body on VREF that pair draws 207 uA in mode 2
       at ff -40 C (495 uA of supply at k = 0.4), and its NF of 2.83 puts
       the input node line near 15 nA.
     - Major
     - The pair is 13/1 to 16/1, chosen by the sizing code, with k = 0.3, a
       supply budget of 449 uA and an input node target of 5 uV rms, and the
       noise budget is written at ff -40 C and ss 125 C.
     - The NF and iA + iB of the sizing table, supply_ua at ff_cold and the
       noise bench at both extreme corners. taftile characterisation,
       Sections 1.5, 3.1 and 4.2.
   * - 15
     - The kit's KLayout deck states hvdifftap.20 (0.43 um from high-voltage
       n-well to p+ tap) and hvdifftap.22 (0.18 um of HVI around diffusion
       or tap), but neither Magic's deck nor signoff's checks them. A trial
       isolated array with 0.13 um passed.
     - Minor
     - The tiler keeps both by construction from named rule values, and
       taftile build measures them with nwell.5, nwell.6 and the n+ to p+
       tap spacing on every cell and refuses a cell that breaks one.
     - Cargo tests at and one step under each rule, and the kit's decks with
       their front-end rules on. taftile characterisation, Section 1.3.
   * - 16
     - R at +100 mV lies 1.6 to 5.7 % above R at +/-10 mV with MB well in
       triode, and R at -100 mV 3 to 7 % above it. The 2 % bound of
       finding 1 fails a sound pair and says nothing about saturation.
     - Minor
     - The sizing code reports vdsat - vds of MB at +100 mV and +250 mV,
       positive at +100 mV at every corner, and prints R at +/-100 and
       +/-250 mV against R at +/-10 mV.
     - The sizing table at the six corners, with one point checked against
       the operating-point vdsat. taftile characterisation, Section 1.5.
   * - 17
     - At ff 125 C and 4.5 V VREF is 2.25 V while an absolute VB stays at
       3.59 V, so MB has 0.68 V of overdrive (NF 2.91). A 16/1 pair then
       needs VA = 4.41 V and a 13/1 pair 4.62 V against 4.25 V.
     - Major
     - VB is set above VREF, the VA limit applies at the 4.5 V crossings
       too, and a VB that tracks the threshold is evaluated beside a fixed
       offset.
     - Fixed. The sizing at both 125 C corners on 4.5 V, and tran100k and
       tran10u at ff 125 C on 4.5 V. taftile characterisation, Sections 1.5,
       3.4 and 4.1.
   * - 18
     - R rises 4.5 to 5.6 % from 10 mV to 100 mV at ss -40 C with MB at
       0.157 V of overdrive (vdsat 149 mV). 0.36 V still leaves 2.2
       and 5.5 %, at about 1.3 more NF and 560 uA of supply.
     - Major
     - MB's vds at the peak is at most 0.8 of its vdsat at every corner, and
       R(+/-100 mV)/R(+/-10 mV) is reported on each side.
     - Fixed. The bound at every corner, with cargo tests just inside and
       just past it. taftile characterisation, Section 1.5.
   * - 19
     - At 20 uA a device a pfet sense device has about 3.3 uV of white noise
       over the band, a pair 4.6 to 5.0 uV at tt and about 6 uV at ss 125 C,
       so the 5 uV target sits at that floor before flicker.
     - Major
     - Noise and supply are solved together from .noise of one input cell at
       its budgeted current at ss_hot and ff_cold.
     - Met on the schematic. The noise table and the noise bench at ss_hot
       and ff_cold. taftile characterisation, Sections 1.5, 3.1 and 4.2.
   * - 20
     - The pair multiplies series resistance (gA Rx and gB Rx, NF r/R on the
       VO route, (gA/G)^2 r/R on MA's own). A 50 um met3 track with a via2
       cut at each end is 21.6 Ohm at the high-resistance corner, adds 4.0 %
       and takes the low-level budget to 11.1 %.
     - Major
     - The VO pin is taken at the pair's common drain on a wire of its own,
       and the budget carries each route with its multiplier.
     - tran10u (low_level_error) on the extracted otra_rect at the three CI
       corners, taftile characterisation, Section 8.5, and the VO and pair
       routes with their multipliers, Section 7.4. The 10 Ohm probe was not
       run. The multipliers are in the sizing, Section 1.5.
   * - 21
     - A sense pair drawn like amp_input_pair (16 units of 5/4, 320 um2) at
       20 uA a device gives 14.1 uV rms at ss 125 C, more than 90 % white,
       or 17.8 nA from one node through the pair's 1.27 mS.
     - Major
     - Wide, short sense devices near weak inversion, with the load and
       mirror noise taken from .noise of the chosen cells.
     - Fixed by 640/1 um sense devices at 30 uA. The noise table and the
       noise bench. taftile characterisation, Sections 3.1 and 4.2.
   * - 22
     - A four-row common_centroid array of 7 um fingers passed the layout
       check, but Magic's full deck gave 28 LU.2 items, and the p and
       isolated arrays of the same size 28 LU.3 and 28 LU.2.1.
     - Major
     - taftile build measures the latch-up figure, draws the fewest tap
       strips that hold it to 14.915 um and refuses a cell past the limit.
     - Fixed. Limit cases through Magic and the cargo tests, and the test
       arrays signed off in CI. taftile characterisation, Section 2.1.
   * - 23
     - At ss 125 C on 4.5 V the 13/1 tracking pair needs VA = 4.324 V for
       1 kOhm against 4.25 V, 6.3 % of the 10 % low-level row on gain alone.
       The sizing did not run that corner.
     - Major
     - The sizing runs ss 125 C at 4.5 V as its sixth corner, which moved
       the choice to 15/1 with a 49.2 uA replica.
     - Fixed. The sizing table and proof at that corner, its cargo tests and
       tran10u there. taftile characterisation, Sections 1.5 and 3.4.
   * - 24
     - With about 5.4 mV of threshold sigma for one 5/1 pfet unit, a 64 x
       5/1 sense device (320 um2) has 0.96 mV of pair sigma, so the sense
       pairs alone give 4.0 mV at three sigma against the 5 mV row.
     - Major
     - The sense devices are sized from mismatch and noise together, and the
       offset budget has lines for the load, Ios R and the systematic part.
     - Met on the schematic. The offset table, the zero bench at 40 and 300
       samples and the budget device by device. taftile characterisation,
       Sections 3.1 and 4.1.
   * - 25
     - At +50 uA and ff -40 C the pair turns gate noise into input current
       through about 115 uS from VA and 116 uS from VB. A plain limited
       servo passes its replicas' noise about five times over into VA (14
       to 18 nA), and the VB replica adds 2 to 4 nA.
     - Major
     - VA and VB are inputs whose noise belongs to their source. The noise
       bench holds them with noiseless sources and prints what a stated
       source noise adds.
     - Met. The noise bench prints the VA and VB lines. taftile
       characterisation, Section 4.2.
   * - 26
     - At ff -40 C with 0.150 V of overdrive the 100 uA peak sits at
       VREF + 104.9 mV, which takes MB's vds/vdsat from 0.757 to 0.793, and
       a VB 4 mV low gives 0.809. The replica mismatches MB by about 3.3 mV
       sigma.
     - Minor
     - The sizing holds MB at or below 0.8 at the 100 uA peak with VB 10 mV
       low, which moved MB to 0.175 V of overdrive. MOS resistor sizing,
       Section 6.2, states what the VB source must provide.
     - Fixed. Cargo tests at the new point and the replica mismatch study.
       taftile characterisation, Sections 1.5 and 5.3.
   * - 27
     - The sizing set no pair for 0.5 kOhm, which the 13/1 pair reached at
       two corners only, and its equation (4) estimate (W/L 24.3) was of a
       kind already wrong for 12/1.
     - Major
     - taftile size chooses a pair of its own for every setting that the
       1 kOhm pair cannot reach, by the same rule and proof with headroom
       and triode binding. ``--setting OHMS`` sizes any other setting.
     - Fixed. The proof at all six corners and mos_resistor_500 signed off
       in CI. The tune bench of tuning_500_ohm is not written yet. taftile
       characterisation, Sections 1.5 and 5.2.
   * - 28
     - At 2 kOhm the 100 uA peak sits up to VREF + 289 mV, and MB leaves the
       0.8 bound at every corner (0.863 at ss 125 C to 2.040 at ff -40 C).
       No candidate up to 40/1 at 0.30 V of overdrive stays below it (0.884
       at best).
     - Minor
     - MB's overdrive is chosen for each setting, and the 15/1 pair takes
       0.375 V at 2 kOhm.
     - Fixed in the sizing, MOS resistor sizing, Section 6. The tune bench
       of tuning_2k_ohm is not written yet. taftile characterisation,
       Sections 5.1 and 5.4.
   * - 29
     - pfet_g5v0d10v5 at L = 2 um draws a large substrate current at 4 V and
       ss 125 C. It moved VO in a first draft and doubles the output of
       pmirror_abba under signoff's settings.
     - Major
     - No pfet of the OTRA has L = 2. pmirror_abba is not used in otra_rect
       and stays in the library as signed off, with its ratio under
       signoff's settings not repaired.
     - Operating points of single devices, and the benches on the schematic.
       taftile characterisation, Sections 3.2 and 3.3.
   * - 30
     - nfet_g5v0d10v5 also draws substrate current at 4 V, and the IP path's
       n copy sat near VDD and added its substrate current to Z.
     - Minor
     - A second cascode (device M of otra_core_n and otra_core_p) halves the
       drain voltage of that copy on both sides.
     - tran100k asymmetry and the zero-input offset of the schematic.
       taftile characterisation, Sections 3.1, 3.2 and 3.3.
   * - 31
     - A sense pair at L = 1 with an uncascoded load sees unequal drain
       voltages, and a first draft gave far more systematic offset than the
       0.2 mV line.
     - Major
     - The load is a cascoded mirror and the sense drains are cascoded from
       the tail (otra_vcs), so the sense devices see equal drain voltages.
     - The 40-sample offset runs and operating points at the three corners.
       taftile characterisation, Section 3.2.
   * - 32
     - With the plan's k = 0.3 and 20 uA a sense device the input noise
       passed the 20 nA row at ss_hot, because the core sensors' noise is
       referred to the input through 1 + 1/k.
     - Major
     - k is 1/2, the sense devices run at 30 uA and the load units are
       10/8 um (the same W/L, a quarter of the flicker). This changes the
       taftile architecture, Sections 1.3 and 1.5.
     - The noise table and the noise bench of the schematic. taftile
       characterisation, Sections 3.1, 3.2 and 4.2.
   * - 33
     - With 30 uA a sense device and one mos_cap on G, the input cells'
       local loops oscillated in mode 2.
     - Major
     - Two mos_cap cells on each G, and nine on Z for k = 1/2.
     - tran100k and tran1m at the three corners, and the step bench at the
       three corners and both crossings. taftile characterisation,
       Sections 3.2, 3.3 and 4.3.
   * - 34
     - The class-AB quiescent of the followers spreads by 4.8 over the
       corners, because the diamond inputs and the followers sit at
       different body bias. It sets the ss_hot supply and the core's offset
       current.
     - Minor
     - Not fixed. The diamonds were weakened once. Followers and diamond
       inputs in wells of their own would make the loop exact.
     - The supply table and supply_ua of tran100k. taftile characterisation,
       Sections 3.1 and 3.2.
   * - 35
     - The wide-swing cascodes must hold the sensors from near zero to the
       250 uA peak of iA + iB, and p sensors at W/L = 40 left saturation
       there in mode 2.
     - Major
     - The p sensors are W/L = 80 (8 units of 10/1), and the n sensors
       W/L = 20 at L = 4.
     - tran100k asymmetry_m2_pct at the three corners. taftile
       characterisation, Sections 3.2 and 3.3.
   * - 36
     - In mode 2 a step with a 2 ns edge first moves VO by more than half
       the change against its direction, because the edge reaches the 2 pF
       load through MA before the input cell takes the current.
     - Minor
     - None. No row judges the kick, and the comparator compares IIN with
       VREF, not VO (finding 12). The datasheet will state it.
     - undershoot_m2_pct of the step bench at the three corners and both
       crossings. taftile characterisation, Section 4.3.
   * - 37
     - Each source and drain of the generated mos_resistor is a 0.17 um li
       strip with one mcon at one end, about 80 Ohm in each device's path.
       The extracted pair reads 14 to 16 % above its schematic R.
     - Blocker
     - The tiler straps every source and drain of every cell on met1 along
       its whole length, with mcons over the whole licon array (finding
       44), drops each column on met2 to its track and widens the straps
       and tracks of current-carrying nets. The pair falls from +14.2 % to
       +2.2 % at tt, short of the 1 % window (finding 42).
     - The pair rows pair_resistance_1k and pair_resistance_500 (benches
       benches/cells/mos_resistor.spice and mos_resistor_500.spice) at the
       three CI corners, the tiler's terminal measurement and its tests
       (crates/taftile/tests/terminals.rs), taftile characterisation,
       Section 6.
   * - 38
     - A via2 pad and its two met2 spacings need 0.56 um between pins at a
       0.40 um pitch, where 0.54 um is free, and a 2 x 2 array on
       diode_quad's IP shorts IP, IN and C.
     - Blocker
     - The assembler extends each pin above the cell edge and jogs it on
       met2 to a pitch of at least 0.82 um before any via, and refuses pads
       that break the met2 spacing.
     - The cargo tests adjacent_pins_land_four_cut_arrays,
       current_nets_change_layer_on_four_cuts and
       pads_under_the_met2_spacing_are_refused (crates/taftile/tests/assembly.rs),
       and signoff drc on star_row and three_rows.
   * - 39
     - The plan exempted n-wells on one net, but the kit's decks know no
       nets, so mos_resistor's deep n-well 1.0 um from otra_follow_p's
       n-well, both on VDD, fails nwell.7 (4.5 um).
     - Blocker
     - Gaps come from the layers whatever the net. mos_resistor keeps
       3.145 um to any n-well cell, and two n-well cells abut or keep
       2.0 um.
     - The cargo tests deep_nwell_to_nwell_gap_in_both_orders,
       nwell_cells_abut_or_keep_two_um, deep_nwell_cells_keep_dnwell_spacing,
       largest_need_wins_in_both_orders and rows_keep_the_largest_well_need,
       and signoff drc on three_rows (mos_resistor 3.145 um from ring_nwell)
       and star_row (mos_resistor abutting otra_follow_p, finding 45).
   * - 40
     - The extraction renames nodes (B__label1xt0) and adds wiring resistors
       (Rw0, Rw1), so the noise figure cannot place the lines of the
       extracted netlist and input_noise fails on every extracted run.
     - Major
     - Each node is mapped to its net by cutting at the double underscore,
       the MODE inverter and the switches are found by their terminal nets,
       and Rw lines count as wiring noise of their net.
     - benches/tests/test_noise.py on tests/cases/noise/otra_rect_cut.spice,
       cut from the extracted otra_rect, with a line that cannot be placed,
       and the noise row on the extracted otra_rect at the three CI
       corners, taftile characterisation, Section 8.5.
   * - 41
     - A CI ceiling of 2.7 times the schematic's 2147 CPU-seconds is
       96.6 core-minutes for the spec phase alone, against 80 for the whole
       signoff run.
     - Major
     - The ceiling comes from the 80 core-minutes. The spec phase may cost
       about 1.8 times its schematic figure, and the block's checks and
       fault runs fit in the remaining 16 core-minutes.
     - Each bench's extracted cost against its schematic cost, taftile
       characterisation, Section 8.3, and the whole CI time under taskset on
       two CPUs, Section 8.6. The 1.8 times do not hold (finding 49).
   * - 42
     - With every column strapped, the extracted pairs still read 1022.4 and
       510.2 Ohm at tt (1026.5 and 512.0 Ohm at ff_cold) against 990 to 1010
       and 495 to 505 Ohm. The extraction gives each source or drain column
       about 60 Ohm um of licon contact and diffusion, 4 Ohm a terminal of a
       15 um device, which NF = 1.8 turns into about 1.5 % before any metal.
     - Major
     - Not fixed here. Metal cannot lower the contact part, and a longer
       pair at the same W/L still reads +1.44 % at L = 3 um, with 4.9 times
       the capacitance on VO. A tuning replica drawn with the same columns
       would carry the same wiring and take it out of R, but it changes the
       VA source of the rectifier, so it belongs to the rectifier layout
       work. The two rows stand as out of reach with three recorded
       attempts, and the low-level error row keeps its 10 % limit with the
       pair about 2.2 to 2.4 % high.
     - pair_resistance_1k and pair_resistance_500 with their attempt
       records, taftile characterisation, Sections 6.2 to 6.4.
   * - 43
     - The extraction reads a column of single licons as separate cuts and,
       at many unit widths (4.25 to 15 um among those run), ties the device
       terminal to its middle cuts only and reaches the others along the
       diffusion: 95 Ohm from a unit terminal to its port against 28 Ohm at
       3.75 um. Every mirror of the block would carry such terminals.
     - Major
     - Every column holds two licons across by default (key contacts),
       which the extraction merges into one contact region: 11 to 22 Ohm
       over the same widths, falling with width.
     - benches/study/column_extraction.py, taftile characterisation,
       Section 6.1, and the tiler test a_column_holds_two_licons_across.
   * - 44
     - An mcon at each licon position cannot be drawn. Mcon spacing (ct.2,
       0.19 um) exceeds licon spacing (licon.2, 0.17 um), and licons moved
       to the mcon pitch are no longer merged into one contact region, which
       brings back finding 43.
     - Minor
     - Licons keep their pitch and mcons take theirs over the same span, so
       every licon lies within 0.18 um of an mcon. taftile build measures
       that and the metal 1 cover of every column and refuses a cell that
       breaks either, as it did for strap ends short of the licon array in
       eight cells and for a strap narrower than a three-licon array.
     - crates/taftile/tests/terminals.rs (cut strap, missing mcon, each
       limit just inside and just past, the worse of two columns in both
       orders, an array without columns), taftile characterisation,
       Section 6.1.
   * - 45
     - Finding 39's case no longer holds at the sides of the arrays. Since
       the lanes moved outside the rings, the n-wells of the p arrays lie
       3.46 um to 13.46 um inside their side edges (6.98 um in
       otra_follow_p), so nwell.7 needs no gap between mos_resistor and
       otra_follow_p, while the 3.145 um still holds to a cell whose n-well
       reaches its edge (the sides of ring_nwell, the top and bottom of
       every p array).
     - Minor
     - Gaps are computed from the depth of each layer behind the facing
       edges, not from a cell's kind, so both cases take what they need.
     - signoff drc on star_row (mos_resistor abuts otra_follow_p) and
       three_rows (mos_resistor 3.145 um from ring_nwell), and the cargo
       test rows_keep_the_largest_well_need.
   * - 46
     - HVI covers every cell up to its edges, so two cells less than
       0.7 um apart break hvi.5 unless they abut, and most arrays carry
       metal 1 to their side edges, which forbids abutment (m1.2). A gap of
       0.14 um to 0.7 um passes the well rules and breaks hvi.5 as the kit's
       Magic deck states it (0.7 um, touching allowed); no block was drawn
       with such a gap.
     - Minor
     - The gap rules also hold hvi.5 (merging at abutment), m1.2, m2.2,
       li.3, poly.2, the diffusion and tap spacings and the implant
       spacings, each from the layers at the edges.
     - The cargo tests nwell_cells_abut_or_keep_two_um (0.005 um refused)
       and largest_need_wins_in_both_orders, and signoff drc on both test
       blocks.
   * - 47
     - One track a net and channel makes the channels take most of a
       block's height. With the OTRA cells in four rows the channels are
       34 um to 57 um high, 181 um of 307 um (taftile characterisation,
       Section 7.3), which weighs on the rectifier_area stretch row.
     - Minor
     - None yet. Nets whose spans in a channel do not overlap could share a
       track, and the otra_rect floorplan can keep the rows with many ports
       short; both belong to the rectifier's floorplan.
     - benches/study/assembly_probe.py, and otra_rect, whose five channels
       take 150.5 um of its 289.0 um (taftile characterisation,
       Section 8.1).

   * - 48
     - The wiring capacitance of the extracted otra_rect rings the loop.
       With the schematic's nine Z capacitors the step bench overshoots by
       28.28 to 34.26 % in mode 1 against 20 %, and the 1 MHz peak rises
       10.55 % at tt against 10 %; removing all wiring capacitors brings
       the overshoot back to 0.016 %.
     - Major
     - Thirteen mos_cap cells on Z (6.5 pF) instead of nine. Seventeen cured
       the step but moved the 1 MHz peak of mode 2 down by up to 14.73 %.
     - The step and peak_at_1mhz rows on the extracted otra_rect at the
       three CI corners, and the probes of taftile characterisation,
       Section 8.4.
   * - 49
     - The plan lets the spec phase cost about 1.8 times its schematic
       figure on the extracted netlist (finding 41), but signoff's rc
       netlist of otra_rect, with about 99600 wiring resistors on 7280
       nodes, costs about 60 times the schematic with KLU, and more than 270
       times with ngspice's default solver.
     - Major
     - The benches simulate a reduced netlist (benches/netlist/reduce_rc.py)
       that keeps every wiring capacitor and the wiring of the star and
       current nets, joins every other net into one node and merges like
       devices (finding 51), with KLU and without gmin stepping. The spec
       phase then costs 2.3 times the schematic's, 67 of the whole run's
       76 CPU minutes; the 1.8 times do not hold, and no bench was
       shortened. Without gmin stepping one schematic sample at ss_hot no
       longer converges. No extracted run has failed, but three tt samples
       of zero take mode 2's operating point from ngspice's transient
       fallback, with VO within 0.005 mV of gmin stepping's and a bias
       node unsettled; that weakness is open.
     - The reduced netlist against the full one at tt, and each bench's
       cost against the schematic's, taftile characterisation, Sections 8.2
       and 8.3; CI time, Section 8.6.
   * - 50
     - The assembler ran a met3 track 0.1 um beyond its outermost pad, and
       with a pad at the block's left edge the track began at x = -0.1 um,
       outside the LEF's SIZE.
     - Minor
     - The first trunk now keeps half its width and the track's end from
       the left edge, the first cell of every row of
       floorplans/otra_rect.toml keeps 0.5 um from it, and the assembler
       refuses a floorplan whose wiring begins left of the edge. That
       refusal found the same fault in the test block star_row, whose
       diode_quad now keeps 0.5 um from the edge too.
     - The cargo test wiring_left_of_the_block_edge_is_refused (the gap
       that brings the track to the edge, and one grid step less), and
       signoff's lef check on otra_rect and star_row in every run.
   * - 51
     - The first reduced netlist merged the 128 VREF-gated units of each
       sense pair into one instance while their IP- and IN-gated halves,
       on kept nets, stayed device by device. Over 300 mismatch samples at
       ss_hot it gave a mean offset of 0.48 mV and a sigma of 1.55 mV
       (5.12 mV at mean plus three sigma) against 0.18 mV and 1.42 mV on
       the schematic, with 0.22 mV without mismatch on both, and the offset
       rows failed at 5.19 mV over their 40 samples. A unit in weak
       inversion carries more current on average under mismatch than
       without, and a merged instance, whose threshold spread is the
       square root of n times smaller, loses most of that shift, on one
       half of the pair only.
     - Major
     - reduce_rc.py keeps a group device by device where a device of the
       same model and size, written as it was, shares an inner net with it,
       and repeats until nothing more splits; capacitors are merged still.
     - benches/tests/test_reduce_rc.py (a pair half, a stack, ports only, a
       capacitor), and the offset rows over 40 and 300 samples on the new
       netlist, taftile characterisation, Section 8.5.
   * - 52
     - After extraction the offset at ss_hot leaves no margin: the rows'
       40 samples read 5.11 mV at mean plus three sigma against 5 mV, and
       300 samples 4.60 mV (5.10 mV on the layout before finding 54, whose
       devices drew other samples), where the schematic gives 4.21 mV.
     - Major
     - None yet. Wider input diamonds (less follower quiescent) and longer
       core p units each broke other rows on the extracted netlist
       (taftile characterisation, Section 4.1); the rows stand in
       signoff/pending.
     - The 300-sample run at ss_hot, taftile characterisation, Section 8.5;
       the offset rows in every CI run.
   * - 53
     - The reduced netlist that CI simulates joins VDD into one node, and so
       reads asymmetry_mode2 0.19 to 0.35 points under signoff's full rc
       netlist (0.150, 0.180 and 0.268 % against 0.424, 0.373 and 0.620 %
       at tt, ss_hot and ff_cold), more than a tenth of the row's margin.
       The followers' and the core's supply current differs between the
       half-waves of mode 2, and its drop along VDD shifts the p devices'
       sources unequally.
     - Minor
     - None in CI: keeping VDD's wiring reproduces the full figure
       (0.4186 % at tt) but doubles the zero bench's time, about 40 CPU
       minutes a CI run. The full netlist's figures stand as the extracted
       figures of the row, which passes on both with at least 1.38 points
       to spare.
     - tran100k on the full netlist at the three CI corners and the VDD
       probe, taftile characterisation, Section 8.2.
   * - 54
     - At ss, -40 C, 4.5 V the extracted input cells rang near 14.5 MHz
       (low_level_error 16.7 %).
     - Major
     - Diamonds and their bias doubled against AP and BP wiring, buffer p
       follower doubled.
     - Corner ss_cold_4v5 in CI, taftile characterisation, Section 8.4.
