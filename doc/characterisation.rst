========================
taftile characterisation
========================

taftile is a transresistance-mode precision full-wave rectifier on SKY130,
built around a single OTRA, four MOS diodes and the MOS resistor pair MA/MB
from nfet_g5v0d10v5 and pfet_g5v0d10v5 on a 5 V supply with VREF at 2.5 V.
The figures below come from runs of the kit's devices, of the generated
cells and of the otra_rect schematic, and each names the run that produced
it. The assembler's two test blocks are in Section 7, and the layout of
otra_rect, with its rows on the extracted netlist, in Section 8. The findings that these runs settle are listed under
the same numbers in the taftile design review.


1  MOS resistor change
======================

MA and MB sit in an isolated p-well with the body on VREF. The pair was
moved there after the tuning headroom run of Section 1.1 (finding 13),
because the lower threshold lets a 13/1 to 20/1 pair reach 1 kOhm below the
VA limit at every corner. The comparator's input (finding 12) could only be
reasoned through, in Section 1.2. The sizing code is the first test of
findings 14 to 20, and its runs are given in Section 1.5.


1.1  Tuning headroom run
------------------------

Finding 13 was run on one nfet_g5v0d10v5 pair (W/L = 20/1 as a single
device, body on VSS) with its sources held at VREF = 2.5 V by ideal sources
and its drains at VREF + 10 mV and VREF - 10 mV. R is 20 mV over the change
in iA - iB between the two drain points, as the servo of the taftile
architecture, Section 1.4, defines it, and VA is swept in 1 mV steps above
VB. VB leaves MB 0.15 V of overdrive above the model's threshold at the bias
of MB. The run is ``sh benches/review/va_headroom.sh`` from the top of the
repository with PDK_ROOT set, on ngspice 45 in batch mode with one thread.
It takes about 40 s.

The threshold of MB at each corner is given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Corner
     - Temperature (C)
     - Threshold (V)
   * - tt
     - 27
     - 1.4505
   * - ss
     - 125
     - 1.3826
   * - ff
     - -40
     - 1.4863
   * - ss (crossing)
     - -40
     - 1.5538

The gate voltages for 1 kOhm and 0.5 kOhm follow for three choices of VB.
The VB source "own" takes the corner's own threshold, "CI" the highest of
the three CI corners (ff -40 C), and "crossing" the highest including ss
-40 C. The last column is R with VA at the 4.75 V limit.

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 10 12 12 12 12

   * - Corner
     - VB from
     - VB (V)
     - VA 1 kOhm (V)
     - VA - VB (V)
     - VA 0.5 kOhm (V)
     - R at 4.75 V (Ohm)
     - Exceeds 4.75 V
   * - tt 27 C
     - own
     - 4.1005
     - 4.4924
     - 0.3920
     - 4.9384
     - 626.6
     - 0.5 kOhm
   * - ss 125 C
     - own
     - 4.0326
     - 4.7127
     - 0.6801
     - 5.5304
     - 952.0
     - 0.5 kOhm
   * - tt 27 C
     - CI
     - 4.1363
     - 4.5312
     - 0.3950
     - 4.9836
     - 665.4
     - 0.5 kOhm
   * - ss 125 C
     - CI
     - 4.1363
     - 4.8298
     - 0.6935
     - 5.6757
     - 1118.9
     - 1 kOhm and 0.5 kOhm
   * - tt 27 C
     - crossing
     - 4.2038
     - 4.6066
     - 0.4028
     - 5.0719
     - 754.5
     - 0.5 kOhm
   * - ss 125 C
     - crossing
     - 4.2038
     - 4.9096
     - 0.7058
     - 5.7754
     - 1266.4
     - 1 kOhm and 0.5 kOhm

The 1 kOhm gate voltages were cross-checked by a second method in the same
run. With VA at each 1 kOhm value and VO at VREF, the inverse of the
difference of the two devices' output conductances gives 981.5 to 987.8 Ohm
in every row, within 2 % of the large-signal figure.

The run confirms the hole and shows that the case as first raised
understates it. With VB from the CI corners and VA at the limit, the pair
gives 1118.9 Ohm at ss 125 C, 11.9 % high, and the binding rows at ss_hot
share this hole with the stretch row tuning_500_ohm. The case's figures at
ss 125 C (VA about 4.70 V, VB near 4.12 V, VA - VB about 0.58 V) are not
reproduced. With a fixed VB the pair needs 0.69 to 0.71 V of VA - VB,
and 0.5 kOhm needs 2.2 times that rather than twice. The plan's 4.67
to 4.72 V at ss 125 C is reproduced (4.713 V) only when VB follows the
corner's own threshold, which the fixed VB of the taftile architecture,
Section 1.4, does not allow. The 0.5 kOhm setting also runs out of VA at tt,
not only at ss 125 C.

The highest threshold lies at the ss -40 C crossing. With VB taken from the
CI corners, MB there has 82 mV of overdrive, below the 0.15 V that finding 1
requires. Taking VB from the crossing restores it but raises the 1 kOhm VA
at ss 125 C to 4.910 V. The new sizing must settle both together.


1.2  Comparator input
---------------------

Finding 12 was reasoned through on the plan and not simulated, because
neither hyst_comp nor otra_rect existed then. hyst_comp is not built yet,
and only its input pair (comp_input_pair) is generated and signed off.

In mode 1 the ideal output is VREF + R abs(IIN), which never falls below
VREF. The trip points of hyst_comp lie at VREF +/-2.5 to 7.5 mV for 5
to 15 mV of hysteresis, so a comparator on VO goes high as VO rises towards
VREF + 100 mV on the first half-wave and never switches again, because VO
only returns to VREF at each zero crossing. In mode 2 it stays low. The
rectifier's own offset (the specification's offset rows allow 5 mV) and the
disturbance while node B crosses its dead zone can move VO by a few
millivolts, so at best the output toggles on those and not once per zero
crossing. VO carries the magnitude of IIN and not its sign.

IIN carries the sign. By the diode table of the taftile architecture,
Section 1.1, positive input flows through M3 (mode 1) or M1 (mode 2), whose
anode is the switched node, so IIN sits a diode drop above VREF. Negative
input flows through M4 or M2, whose cathode is the switched node, so IIN
sits below VREF. This holds in both modes.

The crossing of VREF on IIN lags the input zero crossing, because the input
must first charge node B through part of the dead zone. Near the crossing
the charge grows with the square of time, so the lag is sqrt(2 C dV / (2 pi
f Ipk)). With the plan's 0.3 pF and 1.7 V to 2.2 V from the conducting
levels to VREF, a hand calculation gives about 0.4 us at 10 uA and 100 kHz
and about 40 ns at 100 uA and 1 MHz. The comparator's input capacitance adds
to C. The bench must therefore accept an edge within this lag plus the
comparator delay of each zero crossing.


1.3  Isolated array runs
------------------------

The isolated mos_resistor (p+ ring on VREF in deep n-well, n-well ring on
VDD and an outer substrate ring on VSS) passes signoff drc, lvs, pex and lef
in CI, and the layout check proves its three rings closed. The outer ring is
part of the primitive, because without it LVS cannot tell the isolated well
from the substrate.

The cargo tests in rings.rs measure the five distances that taftile build
keeps (hvdifftap.20, hvdifftap.22, nwell.5, nwell.6 and the 0.76 um n+ to p+
tap spacing) on the generated mos_resistor. Each lies exactly at its rule
value, HVI at 0.185 um, and each moved by one 5 nm step under its value must
fail. The same tests measure the HVI enclosure of every n-well and substrate
array.

Two runs outside CI back findings 13 and 15. Both first used the cells built
by ``make`` when mos_resistor was drawn at 16/1. After the sizing code
regenerated it at 13/1, the second run was repeated on the new mos_resistor,
and the first was not.

The first took a copy of the project, removed the deep n-well (64/18) from
build/cells/mos_resistor.gds with KLayout's Python module, listed only
mos_resistor in the copy's configuration and ran ``signoff run
signoff/taftile.toml --only lvs,drc`` there. DRC passed and LVS failed with
"the ports VREF and VSS are shorted (that net is the substrate's)", so with
the outer ring in place LVS holds the isolated well.

The second ran the kit's two KLayout decks on every cell with their
front-end rules switched on: sky130A_mr.drc with ``-rd feol=true -rd
beol=true -rd offgrid=true``, and a copy of the older sky130A.lydrc, which
holds hvdifftap.17 to hvdifftap.25, with FEOL set to true. Both reported no
item on any of the twelve cells, and none on the 13/1 mos_resistor
(Section 2.1 gives the rerun on the 15/1 array). An earlier amp_input_pair
with 10 um fingers showed twelve licon.12 items in the older deck, which
codes that rule as a width test ("max. sd width without licon : 5.7um") on
any diffusion under a gate. Its unit was redrawn as four 5 um fingers of the
same gate area, and both decks pass it.


1.4  Layout check runs
----------------------

checks/layout_check.py extracts the transistors of a cell from its GDS with
KLayout's Python module and names each one by its gate net and both
diffusion nets, reached through the cell's own wiring to the met2 labels. It
then proves the gate centroids of each array (row by row for abba and
interdigitated, over the whole array otherwise, limit 5 nm), the dummies at
both ends of every row, and the guard rings. ``make check-layout`` passes
every cell and test array built from this commit, seventeen in all.

The tests of findings 6 and 7 are cases of tests/cases/layout/cases.toml,
made from the built cells by checks/tests/make_layout_cases.py and run by
``make test``. Their results in that run are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - mos_resistor tiled AABB over BBAA, read as abba (finding 6)
     - fails saying centroid, 3740 nm in each row
   * - the same layout read as common_centroid
     - passes, both centroids on the centre of the array
   * - mos_resistor tiled AABB, AABB (finding 7)
     - fails saying centroid, A left of B by 3740 nm in each row
   * - its ABBA twin
     - passes
   * - a description whose B has the gate and source of A (finding 7)
     - fails saying identity, and device A and B are not found

The 3740 nm is two unit pitches, 2 x (1.57 + 0.30) um, as the test of the
centroid figure computes from the unit's drawn dimensions. The tiler's abba
keyword writes every row as A B B A, never ABBA over BAAB, so each row holds
its own centroid, and the cargo tests hold the tiler's rows to that pattern.

Both planted faults ran under ``signoff run signoff/taftile.toml``, which
passed its faults check with them. In a copy with the patch applied and the
cells rebuilt, abba_to_aabb failed comp_input_pair, mos_resistor,
mos_resistor_500, nmirror_abba, pmirror_abba and the test array lu_columns
saying centroid (6 of 17). guard_ring_cut failed every cell saying ring,
because the cut side belongs to the ring generator that all of them share,
tap strips included.


1.5  Sizing runs
----------------

``make sizing`` runs ``taftile size``, which simulates one nfet_g5v0d10v5 of
each candidate width at six corners with its source and body at VREF,
chooses the pair and then simulates each chosen pair alone with ideal
virtual grounds at every corner and setting. The corners are tt, ss 125 C
and ff -40 C at 5 V, the ss -40 C crossing, and ff and ss 125 C at 4.5 V
with VREF at 2.25 V. MOS resistor sizing holds the full tables, and the
figures below are from the run that wrote the committed files.

The first sizing ran five corners and chose 13/1 (four units of 3.25/1 um)
with VB from a replica at 33.6 uA. Adding ss 125 C at 4.5 V (finding 23) and
taking MB's triode test at the 100 uA peak with VB 10 mV low (finding 26)
moved the choice to 15/1, four units of 3.75/1 um, with VB from a
diode-connected replica of MB at 49.2 uA, which gives MB at least 0.175 V of
overdrive at every corner. 13/1 gives 1063 Ohm at the limit at ss 125 C
and 4.5 V, as finding 23 found, and every four-unit tracking candidate at
0.15 V of overdrive reads 0.815 to 0.816 at ff -40 C on the new triode test.
The resistor array was regenerated at 15/1 (378.09 um2) and signs off.

With VB tracking VREF, ss 125 C at 4.5 V is the corner that leaves VA least
room. There the 13/1 pair's VB from its four-unit replica at 33.6 uA is
3.223 V (finding 23). With both 4.5 V corners in the run, a fixed VB offset
of 0.15 V leaves 13/1, 14/1 and 15/1 above the limit at ss_hot_4v5, where
they give 1206, 1115 and 1038 Ohm (finding 17). The cargo tests hold the VA
limit at both 4.5 V corners (4.251 V refused, 4.249 V accepted) and name the
worst headroom corner in either order.

VA for 1 kOhm is listed below for the chosen pair, with the triode ratio at
the 100 uA peak.

.. list-table::
   :header-rows: 1

   * - Corner
     - VA for 1 kOhm (V)
     - Limit (V)
     - VB (V)
     - NF
     - vds/vdsat of MB
   * - tt, 27 C
     - 4.080
     - 4.75
     - 3.531
     - 1.808
     - 0.554
   * - ss, 125 C
     - 4.449
     - 4.75
     - 3.508
     - 1.651
     - 0.417
   * - ff, -40 C
     - 3.888
     - 4.75
     - 3.536
     - 1.970
     - 0.717
   * - ss, -40 C
     - 3.984
     - 4.75
     - 3.612
     - 1.952
     - 0.698
   * - ff, 125 C, 4.5 V
     - 4.056
     - 4.25
     - 3.177
     - 1.669
     - 0.430
   * - ss, 125 C, 4.5 V
     - 4.199
     - 4.25
     - 3.258
     - 1.651
     - 0.417

The proof gives 999.9 Ohm for the 15/1 pair at ss 125 C and 4.5 V, with VA
at 4.1986 V, 51 mV below the limit. At ss -40 C R rises 4.1 % at +100 mV
and 5.6 % at -100 mV against R at +/-10 mV, as finding 18 found. MB's vdsat
- vds at VREF + 100 mV is 48 mV (ff_cold) to 146 mV (ss_hot), so it is
positive at every corner (findings 1 and 16).

The cargo tests of the triode bound accept 0.799 and refuse 0.801 on a
synthetic pair, refuse a peak beyond the sweep and name the worst corner in
either order. One point is checked against the device's operating-point
vdsat, and a hand check at ff_cold puts the peak at 101.6 mV against
101.7 mV simulated and vdsat at 0.1396 V against 0.1419 V (finding 26).

In mode 2 at ff_cold the 15/1 pair draws a mean iA + iB of 152.3 uA and a
peak of 251.3 uA at 1 kOhm, and with the other lines of the budget the
supply comes to 417 uA (findings 2 and 14). The cargo test of that
measurement compares it with a linear pair whose sum is NF times the mean
input. At ff_cold gA/G is 1.485 and the output offset gain 1.56 (finding 3).
sqrt(gA^2 + gB^2) is 1.56 mS at ff_cold and 1.37 mS at ss_hot, so 5 uV rms
at the input node gives 7.8 and 6.8 nA, and 8 uV would give 12.5 and 10.9 nA
(findings 3 and 19). gA Rx is 0.80 to 0.89 % at 6 Ohm, and a route between
VO and the common drain is multiplied by the NF of the table above
(finding 20).

The 15/1 pair cannot reach 0.5 kOhm at ss 125 C and at both 4.5 V corners,
where VA at the limit gives 784.7, 838.7 and 953.9 Ohm, so the sizing chose
a pair of its own for that setting (finding 27) from candidates up to 40/1.
It is 24/1, eight units of 3.00/1 um in four ABBA rows, with VB from an
eight-unit replica at 14.7 uA (50 mV of overdrive), and it gives 500.0
to 500.1 Ohm at all six corners, with VA at most 4.2494 V against 4.25 V at
ss 125 C and 4.5 V and vds/vdsat at most 0.754 (ff -40 C). The 2 kOhm
setting is reached with VA within its limit at every corner, but MB leaves
triode at the 100 uA peak there (finding 28). Section 5 later gave 2 kOhm a
VB of its own and moved the 0.5 kOhm pair to 25.5/1.

mos_resistor_500 passes signoff drc, lvs, pex and lef, the layout check and
the rebuilt check in CI. The cargo tests check it by hand at tt (491.2 Ohm
from MA's kn'), accept 750 Ohm (18/1), refuse 100 Ohm naming 40/1 at
285.7 Ohm, and refuse garbled settings.

R from equation (4) with the operating-point kn' of the two devices lies
5.7 % below (ss 125 C) to 1.1 % above (ff -40 C) the simulated R at 1 kOhm.
At +250 mV MB leaves triode at every corner, and R at +250 mV is up to 23 %
above R at +10 mV (ff -40 C), which bears on the 250 uA linearity stretch
row.

The VB source is set out in MOS resistor sizing, Section 6. In the nominal
models a one-unit replica at a quarter of the current, four separate units
and the replica that sets VB give the same VB within 1 uV at every corner,
so the nominal run cannot tell them apart. The mismatch study ``python3
sizing/replica_mismatch.py`` (tt_mm models, seed 1, 400 samples a pair, run
outside CI) gives the replica less MB's own gate-source voltage as 3.08 mV
sigma for four separate units (9.2 mV at mean plus three sigma) and 4.53 mV
for one unit (13.7 mV), against the 10 mV that the triode test allows. The
VB source must therefore be MB's units drawn as separate devices in an
isolated p-well with body and source on VREF, and its 49.2 uA returns into
VREF. A replica drawn as one instance with m set to the units carries the
mismatch of one unit in the kit's models.


2  Rectifier plan repairs
=========================

The plan's rectifier sections were read again before the schematic work,
with probes of the sense pair, the latch-up rules and the generated resistor
cell on the kit's combined models (findings 21 to 26). Findings 27 and 28
came from the sizing runs that repaired findings 23 and 26. Those runs are
given in Section 1.5 and the later sizing repairs in Section 5. The sense
pair of the schematic is set out in Section 3.


2.1  Latch-up runs
------------------

The latch-up rules LU.2 (n diffusion to p tap), LU.2.1 (n diffusion in deep
n-well to p tap in it) and LU.3 (p diffusion to n tap) are run only by
Magic's full deck. It grows the licon cuts on tap in squares by 14.915 um,
in steps of 0.84 um for p taps and 1.27 um for n taps, and keeps each step
to the wells. The runs of Magic's full deck on small drawn layouts and on
the test arrays are listed below beside the figure of ``taftile build``.

``taftile build`` takes as its figure the least square grow of the tap
contact cuts, kept to the wells as Magic's deck keeps it, that covers every
diffusion, and holds it to 14.915 um with the fewest tap strips, drawn
symmetric about the centre of the array. It refuses a cell past the limit,
an n array without a ring and a unit that no strip can reach. The test
arrays lu_nfet_substrate, lu_pfet_nwell and lu_nfet_isolated hold the
failing description of finding 22 in each ring type (four common_centroid
rows, 3 fingers of 7/2 um a unit, 4 + 4 + 12 units, ring 0.29 um), and
lu_columns holds one row of 32 um units that only a column strip can reach.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Magic (full)
     - taftile figure
   * - diffusion edge 14.915 um right of a cut
     - clean
     - 14915 nm, pass
   * - diffusion edge 14.920 um right of a cut
     - LU.2
     - 14920 nm, fail
   * - corner 14.915 um right of and above a cut
     - clean
     - 14915 nm, pass
   * - the same, 14.920 um above
     - LU.2
     - 14920 nm, fail
   * - diffusion inside a 0.84 um n-well ring
     - LU.2
     - not reached, refused
   * - the same ring 0.835 um wide
     - clean
     - reached
   * - lu_nfet_substrate without strips
     - 28 LU.2
     - 19805 nm
   * - the same with one row strip
     - clean
     - 9260 nm
   * - lu_columns without strips
     - 16 LU.2
     - 17503 nm
   * - the same with one column strip
     - clean
     - 14855 nm

The figure counts gate area as diffusion, which Magic leaves out, so it is
never below Magic's. The layout check proves each ring closed with its
strips joined to it, but it does not know how many strips a cell needs, so a
strip that is not drawn at all is caught by ``taftile build`` and signoff's
DRC, not by the layout check.

The limit cases at 14.915 um and 14.920 um in x, in y and on the diagonal
run through Magic (above) and through the cargo tests. The three 7 um arrays
with one row strip each and lu_columns with one column strip pass signoff
drc, lvs, pex and lef and the layout check in CI. The layout cases cut a
strip from its ring in each ring type, and the planted fault guard_ring_cut
still fails every cell.

The kit's two KLayout decks were rerun, as in Section 1.3, on mos_resistor
(15/1), mos_resistor_500 and the four test arrays. The present deck
(sky130A_mr.drc with feol, beol and offgrid on) reports no item on any of
them. The older sky130A.lydrc with FEOL on reports licon.12 on every unit
wider than 5.7 um, 28 items on each of the three 7 um arrays and 6 on
lu_columns (32 um fingers), the width test of Section 1.3. These arrays are
test cases with the widths of the failing description, and the sign-off DRC
passes them. No other item was reported.


3  Rectifier schematic
======================

The OTRA of otra_rect is drawn in xschem/otra.sch from fourteen generated
cells, and otra_rect in xschem/otra_rect.sch adds mos_resistor, diode_quad
and the two mode switch arrays. Each input cell holds its node at VREF with
a pfet sense pair of 640/1 um a device at 30 uA a device, near weak
inversion. Its drains are cascoded by pfets whose gate bias hangs from the
tail (otra_vcs), and it is loaded by a cascoded n mirror. The amplifier
output G carries two mos_cap cells and drives a class-AB diamond. The
diamond's n and p followers meet at the input node, and their drain currents
are sensed by diode-connected mirrors in the core. The core copies the IN
cell's follower currents into Z with gain k = 1/2 through wide-swing
cascoded mirrors, and the IP cell's through a second 1:1 mirror that inverts
them. Thirteen mos_cap cells (6.5 pF, Section 8.4) load Z, and a third
diamond buffers Z onto VO. Everything is biased from IBIAS (10 uA) through otra_nbias and
otra_pbias.

The new cells are listed below. Each passes signoff drc, lvs, pex and lef
and make check-layout. Areas are the CELL.area_um2 figures of signoff's run 6
(Section 8).

.. list-table::
   :header-rows: 1
   :widths: 22 50 12

   * - Cell
     - Devices
     - Area (um2)
   * - otra_sense_pair
     - pfet, 16 + 16 units of 8 x 5/1, common centroid
     - 5301.2
   * - otra_sense_cascode
     - pfet, 4 + 4 units of 2 x 5/1, abba
     - 739.6
   * - otra_amp_load
     - nfet, 2 + 2 mirror and 4 + 4 cascode units of 10/8
     - 2803.8
   * - otra_vcs
     - pfet, the two sense cascode gate diodes, 5/4
     - 497.2
   * - otra_diamond_n, otra_diamond_p
     - n and p inputs of the three diamonds, 4 units of 0.9/2 and of 1.8/4
       each
     - 569.3, 914.2
   * - otra_follow_n, otra_follow_p
     - followers of both input cells and of the buffer, 5/1
     - 785.9, 1317.4
   * - otra_core_n
     - nfet, 4 x 5/4 units, both cells' sensors, copies and cascodes
     - 14389.1
   * - otra_core_p
     - pfet, 2 x 5/1 units, the same for the p side
     - 6525.1
   * - otra_nbias, otra_pbias
     - bias mirrors from IBIAS, 2.5 uA a unit
     - 2930.5, 5938.1
   * - otra_ndiode, otra_pdiodes
     - VCN and VCP diodes of the core cascodes
     - 136.7, 155.8

3.1  Budgets
------------

The three tables below were recomputed on this schematic, not on the plan's
16/1 pair. The supply table splits the operating point at IIN = 0 (an op of
build/xschem/otra_rect.spice with VA and VB from
benches/include/sizing.spice) by branch, and adds the mean with signal from
tran100k in mode 2.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Part, quiescent (uA)
     - tt
     - ss_hot
     - ff_cold
   * - IBIAS, the p reference and the VCN and VCP diodes
     - 40.0
     - 40.0
     - 40.0
   * - Two sense amplifier tails, 65 uA each with the cascode bias
     - 132.0
     - 132.5
     - 131.9
   * - Three diamonds, 10 uA in each input device
     - 60.0
     - 60.0
     - 60.0
   * - Input cell followers and their sensors
     - 21.2
     - 40.2
     - 8.4
   * - Core copies of the quiescent, k = 1/2
     - 21.2
     - 40.2
     - 8.4
   * - Buffer output
     - 31.0
     - 57.0
     - 12.8
   * - Total at the operating point
     - 307.0
     - 371.7
     - 263.6

The class-AB quiescent follows the diamonds' translinear loop, whose n and p
devices see a different body bias from the followers, so it spreads by 4.8
between ff_cold and ss_hot. With a 100 uA sine the pair adds its mean iA +
iB (152.4 uA at ff_cold and 115.8 uA at ss_hot in mode 2, from the sizing
table) and the core adds k times the signal currents. The mean with signal
is given with the bench results in Section 3.3.

The noise table integrates every device's contribution in ngspice's noise2
plot from 1 kHz to 1 MHz at +50 uA DC and refers it to the input by the
transresistance at that point (python3 benches/study/otra_noise.py CORNER
MODE on the schematic netlist, with the diamonds and buffer of
Section 8.4). The MODE inverter (devices C of the mode
switch arrays) is excluded by name, and no signal-path device gave a
negative or nan line. VA and VB are held by noiseless sources here.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Block (nA rms)
     - ss_hot, mode 1
     - ss_hot, mode 2
     - ff_cold, mode 1
     - ff_cold, mode 2
   * - Sense pairs
     - 9.25
     - 9.09
     - 6.45
     - 6.42
   * - Amplifier loads
     - 7.70
     - 7.56
     - 6.01
     - 5.99
   * - Core, n mirrors
     - 9.89
     - 8.12
     - 9.34
     - 6.19
   * - Core, p mirrors
     - 7.55
     - 6.74
     - 7.69
     - 6.11
   * - MA and MB
     - 5.79
     - 5.93
     - 6.03
     - 6.45
   * - Bias
     - 4.58
     - 2.60
     - 3.34
     - 1.28
   * - Diamonds, followers and sense cascodes
     - 1.57
     - 1.58
     - 1.23
     - 1.52
   * - Total (inoise_total)
     - 18.89
     - 17.19
     - 16.54
     - 14.09

The table closes under the 20 nA row by 1.1 nA at ss_hot in mode 1, which is
little. The core lines are the channel noise of the sensors, which carry the
whole signal current and are referred to the input through 1 + 1/k, and the
load lines are half flicker. The MA/MB line agrees with the sizing table's
channel share (5.6 nA budget, 5.8 to 6.5 nA here, flicker included). The
1 GOhm bench shunt adds 4 pA. The noise bench of the specification, with the
VA and VB source lines of finding 25, gives the same figures within 0.04 nA
(Section 4.2).

The offset table takes the input cell's lines from a mismatch run of the
sense pair and the load alone (python3 benches/study/otra_offset.py pairs
CORNER 100: 100 samples, each device as its cell's units, diode-connected at
30 uA) and the total from 40 mismatch samples of the whole schematic at
IIN = 0 (otra_offset.py circuit CORNER 40, one ngspice start a sample, VA
and VB fixed from the sizing table). The script then set ngspice's rndseed
to 1 to 40, which leaves the kit's mismatch draws unseeded (Section 4.1), so
these samples cannot be drawn again. The load's gate-source sigma is
referred to the input by gm of the load over gm of the sense device (0.18 at
both corners, from the operating point), and the cell's sigma reaches VO
through the pair's offset gain sqrt((gA/G)^2 + (gB/G)^2). The core line is
what the total leaves after the cell lines.

.. list-table::
   :header-rows: 1
   :widths: 46 16 16

   * - Line (mV)
     - ss_hot
     - ff_cold
   * - Sense pair sigma, one cell
     - 0.662
     - 0.746
   * - Load sigma, referred to the input
     - 0.18
     - 0.18
   * - Cell sigma
     - 0.686
     - 0.767
   * - Offset gain
     - 1.365
     - 1.562
   * - Both cells at VO, sigma
     - 0.94
     - 1.20
   * - Core and the rest, sigma (residual)
     - 1.24
     - 0.34
   * - Whole schematic, sigma (40 samples)
     - 1.552
     - 1.246
   * - Systematic part (mean of 40 samples)
     - 0.199
     - 0.025
   * - Mean plus three sigma, against 5 mV
     - 4.86
     - 3.76

The sense pair sigma agrees with the kit's 12 mV um over the square root of
the gate area (0.67 mV for 640 um2). The offset holds the 5 mV row at ss_hot
by 0.14 mV over 40 samples, whose sigma scatters by about 11 %, so it is not
closed with margin. The largest line is the core's offset current times R:
the sensors run near weak inversion at the class-AB quiescent and their
copies carry k times it, so their mismatch reaches Z as a current. The
levers are a lower quiescent at ss_hot (Section 3.2, finding 34) and longer
core devices. The zero bench of the specification and 300 mismatch samples
replace this estimate in Section 4.1.

3.2  Schematic probes
---------------------

The probes of the schematic work ran on the kit's combined models with
signoff's ngspice settings (ngbehavior=hsa). They are operating points of
single devices and first drafts of the schematic, and their decks are kept
outside the project.

pfet_g5v0d10v5 at L = 2 um gives a substrate current of 15 to 20 % of the
drain current at 4 V and ss 125 C (1.88 uA of 12.4 uA at W = 5) and none at
ff -40 C, while L = 1 and L = 4 give under 0.1 %. Under signoff's settings a
2.5 um finger at L = 2 (nf = 2, W = 5) gives 1.26 uA at 1 uA. An IP-path
copy at L = 2 moved VO by 1.7 mV at ss_hot in a first draft, and
pmirror_abba (2 x 2.5/2) gives 20 uA for 10 uA in at OUT = 2.5 V
(finding 29). No pfet of the OTRA has L = 2. The core's p units are 10/1,
the diamonds' 1.8/4 and the bias diodes 3/4 and 5/4.

nfet_g5v0d10v5 gives 1 to 3 % substrate current at 4 V. The IP path's n copy
feeds the inverting p diode near VDD, so in a first draft it sat at 3.5 V
and added its substrate current to Z (finding 30). Its second cascode,
device M of otra_core_n and otra_core_p, has its gate on the other side's
cascode bias.

A sense pair at L = 1 with an uncascoded load sees the drain voltages of the
load's diode side and of G, which differ by more than 1 V. A first draft
gave -4.3 mV of systematic input offset at tt, against 0.2 mV for the whole
rectifier (finding 31). With the cascoded load and otra_vcs, operating
points at the three corners give 0.12 to 0.21 mV, and the mean of the 40
offset samples of Section 3.1 is 0.20 mV at ss_hot.

With the plan's k = 0.3 (drawn as 1/3) and 20 uA a sense device the
schematic gave 24.0 nA of input noise at ss_hot in mode 1 (finding 32). With
30 uA a sense device and one mos_cap (0.47 pF) on G, the input cells' local
loops oscillated in mode 2, with IP and IN swinging by 80 mV at tt and VO
reading -128 mV for 100 uA (finding 33).

The class-AB quiescent of the followers is 4.2 uA a cell at ff_cold
and 20.1 uA at ss_hot (finding 34). Weakening the diamonds once, from 0.7/2
and 1.4/4 to 0.9/2 and 1.8/4, halved the ss_hot figure. With the p sensors
at W/L = 40 the mode 2 asymmetry at DC was 1.2 % at tt and 1.8 % at ff_cold,
because the sensors left saturation at the peak (finding 35).

The taftile architecture, Section 1.3, named k = 0.3 and left the core's
mirrors to the design. k is 1/2 (finding 32), which changes the supply
budget of its Section 1.5, and the Z capacitor is 4.2 pF.

3.3  Transient results on the schematic
---------------------------------------

The rectifier benches tran100k, tran10u and tran1m run otra_rect with the
bench circuit of benches/include/rectifier_bench.spice: an ideal sine
current with 1 GOhm to VREF and clamps 0.5 V beyond each rail, 2 pF in
parallel with 100 kOhm to VREF, VB from four diode-connected 3.75/1 um units
at 49.2 uA, and VA from a limited servo that holds a replica of MA and MB at
1 kOhm between VREF + 10 mV and VREF - 10 mV. The figures below come from
signoff sim signoff/taftile.toml tran100k tran10u tran1m --schematic with
the diamonds and buffer of Section 8.4 (spec/values.csv of that run). Largest values are given where a row prints
several.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 14 10

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - asymmetry_m1_pct
     - 0.082
     - 0.064
     - 0.124
     - 2
   * - asymmetry_m2_pct
     - 0.087
     - 0.027
     - 0.186
     - 2
   * - supply_ua, mode 1 and mode 2
     - 405.5, 445.7
     - 430.8, 457.1
     - 402.1, 464.2
     - 500
   * - tran10u peak_error_pct, largest
     - 1.41
     - 2.09
     - 1.33
     - 10
   * - tran1m peak_change_pct, largest
     - 4.66
     - 3.46
     - 5.13
     - 10
   * - va_applied (V), sizing table's VA
     - 4.0805, 4.0804
     - 4.4485, 4.4486
     - 3.8885, 3.8884
     -

The servo's VA agrees with the sizing table within 0.003 % at all three
corners. The clamps carry 12 pA and the shunt at most 1.9 nA. The 100 uA
peaks lie 1 to 6 % above 100 mV because the pair's resistance at 100 mV
exceeds its value at 10 mV, where the servo sets it (finding 18), so the
stretch row temperature_drift (1 MHz peak against 100 mV) reads 0.95,
0.93 and 1.12 % at tt and 25, 50 and 75 C, over its 1 % at 75 C. Each kind of figure was computed a second time from the
samples of one tt run written with wrdata, in Python: the asymmetry, the
supply mean and the peak errors agreed to five digits and the peak changes
to 0.0004 %, the rounding of the stored reference peaks.

3.4  Crossings
--------------

tran100k was run once on the schematic at the two crossings with signoff sim
signoff/taftile.toml tran100k --schematic, with the diamonds and buffer of
Section 8.4, at ss_hot with temp = -40 and at
ff_cold with temp = 125 and vdd = 4.5. tran10u was run at ss_hot with
vdd = 4.5, the headroom corner of finding 23. All held, as listed below. The
passive corners do not act on the schematic, whose only capacitors are MOS
devices, so that crossing waits for the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Crossing
     - Asymmetry m1, m2 (%)
     - supply_ua m1, m2
     - VA applied (V)
   * - ss, -40 C, 5.0 V
     - 0.120, 0.267
     - 399.7, 458.7
     - 3.9844
   * - ff, 125 C, 4.5 V
     - 0.029, 0.047
     - 430.8, 458.4
     - 4.0560
   * - ss, 125 C, 4.5 V (tran10u)
     - peak error 3.68 % largest
     -
     - 4.1985

3.5  Coverage of earlier findings
---------------------------------

The runs and tests that now cover the findings named for the schematic work
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 62

   * - No.
     - Run or test
   * - 1
     - tran100k on the schematic at the three corners and both crossings:
       the half-wave peaks differ by at most 0.27 % (Sections 3.3 and 3.4).
       dcsweep is not written yet.
   * - 2
     - tran100k supply_ua in both modes: 464.2 uA at ff_cold in mode 2 and
       at most 464.2 uA at the CI corners (Section 3.3), and the supply
       table of Section 3.1.
   * - 4
     - tran10u in both modes at the three corners, largest error 2.09 %
       (ss_hot), with the shunt current printed (shunt_na). The zero bench
       gives the systematic offset (Section 4.1).
   * - 13
     - The limited servo and va_applied in every bench. VA agrees with the
       sizing table at the CI corners and both crossings.
   * - 14
     - The supply and noise tables of Section 3.1 and supply_ua in mode 2 at
       ff_cold.
   * - 19
     - The noise table of Section 3.1, from .noise of the schematic at
       ss_hot and ff_cold in both modes, and the noise bench (Section 4.2).
   * - 21
     - The same table. The sense pairs give 9.2 nA at ss_hot with 640/1 um
       devices at 30 uA (finding 32 for the current).
   * - 24
     - The offset table of Section 3.1: 0.66 to 0.75 mV of sense pair sigma
       from 100 samples, and 4.86 mV for the whole schematic at ss_hot over
       40 samples, and the zero bench of Section 4.1.

Findings 5 and 20 wait for the layout and its extraction. Findings 3, 10, 11
and 25 are covered by the benches of Section 4.


4  Offset, noise and step on the schematic
==========================================

The zero, noise and step benches complete the binding rows of the
specification on the schematic, and the two circuit faults of the taftile
architecture, Section 5.3, are planted against them. Every figure below
comes from signoff's models (the kit's combined library with ngbehavior=hsa)
and names its run.

4.1  Offset
-----------

benches/zero.spice takes one operating point of otra_rect at IIN = 0 with
the servo and the VB replica of the transient benches, in mode 1 and then,
after an alter of MODE, in mode 2. At zero input no current flows through
the mode switch, so both modes give the same VO within 1e-5 mV. The rows
offset_mode1 and offset_mode2 run 40 mismatch samples at each CI corner with
signoff's fixed seeds (sample k uses seed k at every corner, so the corners
see the same draw). ``make mc SAMPLES=300`` runs the same bench through
signoff sim and writes build/mc/offset.md with benches/mc/offset_table.py.

The table below gives the 40 samples that CI judges (signoff sim
signoff/taftile.toml zero --schematic at each corner) beside 300 samples,
from ``make mc SAMPLES=300 MC_JOBS=8`` (build/mc/offset.md). The run
without mismatch (signoff sim --samples 0) is the systematic part.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (mV)
     - tt
     - ss_hot
     - ff_cold
   * - Without mismatch (systematic part)
     - 0.141
     - 0.208
     - 0.118
   * - Mean of 40 samples
     - 0.274
     - 0.308
     - 0.290
   * - Sigma of 40 samples
     - 1.135
     - 1.225
     - 1.081
   * - Mean plus three sigma, 40 samples (the row)
     - 3.68
     - 3.98
     - 3.53
   * - Mean of 300 samples
     - 0.049
     - 0.098
     - 0.051
   * - Sigma of 300 samples
     - 1.247
     - 1.372
     - 1.141
   * - Mean plus three sigma, 300 samples
     - 3.79
     - 4.21
     - 3.48
   * - Worst of 300 samples
     - -4.20 (sample 146)
     - -4.64 (sample 146)
     - 3.96 (sample 300)

Both rows hold at every corner on the schematic. The 40 samples of the CI
rows read low: at ss_hot their sigma is 11 % under that of 300 samples, as
much as a 40-sample sigma scatters by, so the margin to state is the
300-sample one, 0.79 mV at ss_hot. The figures above come from the
schematic with the diamonds and buffer of Section 8.4. The samples are
drawn device by device in netlist order, so that change drew new samples:
on the schematic before it, 300 samples gave 4.44 mV at ss_hot and the 40
of the row 3.79 mV.

The spread was compared once with a budget built device by device (python3
benches/study/offset_lines.py CORNER 100). Each device of otra_rect gets a
current source from drain to source in a copy of the netlists. A step of
that source in the nominal operating point gives the sensitivity of VO to
the device's current, and 100 mismatch copies of one unit at the device's
own terminal voltages (the kit's _mm corners) give the unit's current sigma.
A device's line is the product of the two and its current over the square
root of its units. The lines, summed by block in quadrature, are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 46 16 16

   * - Block (mV at VO, sigma)
     - ss_hot
     - ff_cold
   * - Sense pairs
     - 0.874
     - 1.001
   * - Amplifier loads
     - 0.239
     - 0.281
   * - Sense cascodes
     - 0.075
     - 0.096
   * - Core, n mirrors
     - 0.291
     - 0.141
   * - Core, p mirrors
     - 1.008
     - 0.404
   * - Bias, diamonds and followers
     - 0.008
     - 0.008
   * - Sum of lines
     - 1.388
     - 1.129
   * - Sigma of 300 samples
     - 1.372
     - 1.141

The lines come from a run with the diamonds and buffer of Section 8.4,
which left every line as it was. Their sum lies 1.2 % above (ss_hot) and
1.1 % below (ff_cold) the 300-sample sigma. The core's sensitivities agree with R/k: a current error
in one of the p copies that feed Z moves VO by 1980 V/A, against 2000 Ohm
for R = 1 kOhm and k = 1/2. The sense devices on IN reach VO through 2650
V/A at ss_hot and those on IP through 650 V/A, which is the pair's offset
gain split between gA and gB. The load units are 10/8 um and give 0.3 % of
current sigma a unit, so the load line is small.

The first runs of this study drew different samples on every start. Set
through .spiceinit, ngspice's rndseed does not reach the kit's agauss
mismatch draws, and only .option seed in the deck fixes them, as signoff's
runs do. Two runs of three units with rndseed 1 gave 9.390 and 9.469 uA for
the same unit, and two with .option seed=1 gave 9.655 uA both times. The
study scripts offset_lines.py and otra_offset.py now write .option seed, and
the figures above come from seeded runs. sizing/replica_mismatch.py, whose
400 samples MOS resistor sizing quotes, still sets only rndseed, so its
figures cannot be drawn again either.

The core's p mirrors carry the whole class-AB quiescent in 10/1 um units (4
to 5 % current sigma a unit at 10 uA, ss_hot) and are the largest line at
ss_hot, as Section 3.1 inferred from the residual. After extraction the
offset rows have no margin at ss_hot (Section 8.5, finding 52), and three
changes were tried against it on the extracted netlist of run 6, each on
the row's own 40 draws at ss_hot (5.11 mV at mean plus three sigma), by
appending devices or changing sizes in a copy of the run folders:

.. list-table::
   :header-rows: 1
   :widths: 46 16 38

   * - Change
     - Offset (mV)
     - Rows it breaks
   * - Input cells' diamonds twice as wide at the same current, so that
       the followers' quiescent halves
     - 3.32
     - step_overshoot up to 37.6 %, peak_at_1mhz up to 22.0 %
   * - The same, 1.5 times as wide
     - 3.77
     - step_overshoot up to 25.2 %, peak_at_1mhz up to 17.1 %
   * - Core p units at L = 4 um (W = 5 um)
     - 3.64
     - asymmetry_mode2 up to 15.5 % (ss_cold_4v5), 6.6 % at ff_cold
   * - Core p units 7.5/1.5 um (the same W/L, 2.25 times the area)
     - 4.20
     - asymmetry_mode2 up to 5.3 % (ss, -40 C, 5.0 V), 3.9 % at ff_cold

The followers' quiescent sets the input cells' speed. The core's p units
at L = 1.5, 2 and 4 um lower the second half-wave of mode 2 at 100 kHz
(109.0 to 101.9 mV at ff_cold with the 7.5/1.5 units), and the cause was
not traced. None of the changes was drawn, and the offset rows stand in
signoff/pending.

The systematic part, 0.21 mV at ss_hot, is 0.01 mV over the 0.2 mV line of
the low-level budget (taftile architecture, Section 1.5). The
low_level_error row that the line protects reads 2.09 % there (Section 3.3).
At the crossings the zero bench (signoff sim ... --samples 0) gives 0.138 mV
at ss -40 C and 0.368 mV at ff 125 C on 4.5 V, where tran10u reads 3.77 %
largest against 10 %.

4.2  Noise
----------

benches/noise.spice runs an operating point at +50 uA DC with the servo and
the VB replica of the transient benches, copies their settled VA and VB onto
two noiseless sources that drive the DUT alone, and runs .noise of VO - VREF
from 1 kHz to 1 MHz in both modes. The servo and the replica stay in the
deck on their own nodes, and their settled values are printed (va_applied,
vb_applied). benches/measure/noise_lines.py, run by signoff after each run,
reads the noise2 table, integrates every device's line, and refers the sum
to the input by the transresistance that white noise sees over the band (0.4
to 2.5 % below its 1 kHz value, from an AC run). The MODE inverter
(xdut.xsw[np].xc*) is excluded by name and printed, a negative line of a
signal-path switch counts as zero and is printed, and a nan or negative line
of any other device voids the mode's figure. The script also fails when a
device of the run's netlist has no line or when the lines do not add up to
ngspice's onoise_total.

The kit's nan for nfet_g5v0d10v5 is a negative integral printed as its
square root. In every run of mode 1 the inverter's pull-down (xswn.xc1)
reads nan, while onoise_total stays finite. The switches of the signal path
read exactly zero, because they lie in series with the ideal input source.
No signal-path device read nan or a negative line at any corner or crossing.

The figures of signoff sim signoff/taftile.toml noise --schematic, with the
diamonds and buffer of Section 8.4, are listed below, with the input-referred noise that 10 uV rms of source noise on VA or
on VB, spread evenly over the band, would add. The datasheet will state that
limit for the VA and VB sources (finding 25).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Point
     - inoise_na m1, m2
     - VA line m1, m2 (nA)
     - VB line m1, m2 (nA)
     - VA, VB applied (V)
   * - tt
     - 17.26, 14.71
     - 0.86, 0.85
     - 0.93, 0.96
     - 4.0804, 3.5313
   * - ss_hot
     - 18.91, 17.19
     - 0.48, 0.47
     - 0.57, 0.58
     - 4.4485, 3.5076
   * - ff_cold
     - 16.57, 14.13
     - 1.36, 1.35
     - 1.41, 1.45
     - 3.8885, 3.5357
   * - ss, -40 C
     - 16.68, 14.03
     - 1.29, 1.27
     - 1.35, 1.39
     - 3.9844, 3.6116
   * - ff, 125 C, 4.5 V
     - 18.99, 17.32
     - 0.52, 0.51
     - 0.61, 0.62
     - 4.0560, 3.1773

The lines of the bench at ss_hot and ff_cold are set beside the plan's
budget below (taftile architecture, Section 1.5, written for ff -40 C at
k = 0.3 with the 16/1 pair). The input node line holds the sense pairs,
their loads and cascodes, and the budget's line for the input pairs and core
mirrors is set against the core.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Line (nA rms)
     - Budget
     - ss_hot, m1
     - ss_hot, m2
     - ff_cold, m1
     - ff_cold, m2
   * - MA and MB, channel and flicker
     - 6.1
     - 5.80
     - 5.94
     - 6.05
     - 6.47
   * - Sense pairs
     -
     - 9.26
     - 9.09
     - 6.47
     - 6.44
   * - Amplifier loads
     -
     - 7.71
     - 7.56
     - 6.03
     - 6.01
   * - Sense cascodes
     -
     - 0.42
     - 0.42
     - 0.39
     - 0.39
   * - Input node, the three lines above
     - 9.4
     - 12.06
     - 11.83
     - 8.85
     - 8.82
   * - Core, n mirrors
     -
     - 9.90
     - 8.12
     - 9.36
     - 6.21
   * - Core, p mirrors
     -
     - 7.56
     - 6.74
     - 7.71
     - 6.13
   * - Core, both
     - 12.0
     - 12.46
     - 10.55
     - 12.12
     - 8.73
   * - Bias
     -
     - 4.58
     - 2.60
     - 3.34
     - 1.29
   * - Diamonds and followers
     -
     - 1.51
     - 1.52
     - 1.17
     - 1.48
   * - Load, capacitors, diodes, shunt, clamps, switch
     -
     - 0.04
     - 0.03
     - 0.03
     - 0.02
   * - Total (inoise_na)
     - 16.5
     - 18.91
     - 17.19
     - 16.57
     - 14.13

The bench gives the figures of the study in Section 3.1 within 0.04 nA. The
row holds by 1.09 nA at ss_hot in mode 1. The input node line lies over the
plan's at ss_hot (12.0 against 9.4 nA) and under it at ff_cold (8.8 nA), and
the core stays near its 12.0 nA line at k = 1/2 where the plan had k = 0.3
(finding 32).

The bench was compared twice (python3 benches/study/noise_checks.py). The
channel lines of MA and MB in mode 1 are 0.88 (tt) and 0.89 (ss_hot) of
4kT(gA + gB) from the sizing table referred to the input, and 0.94 and 0.93
of the same with gA and gB at the bench's operating point. A transient run
with a white trnoise current at IIN of the mode 1 figure's density gave a VO
rms over the band of 0.983 (tt) and 1.030 and 0.992 (ss_hot, two runs) of
the counted lines. trnoise does not repeat under a fixed seed in this
ngspice, so that study is not a CI check.

4.3  Step
---------

benches/step.spice holds IIN at 10 uA and steps it to 60 uA with a 2 ns edge
at 200 ns, in both modes, into the 2 pF and 100 kOhm load.
benches/measure/overshoot.ctl takes the level before the step over 0
to 200 ns and the level after it over 1.0 to 1.2 us after the edge, refuses
a window that spans more than 0.5 % of the change, and prints the largest
excursion beyond the level after, in the mode's direction, in percent of the
change. The figures below come from signoff sim signoff/taftile.toml step
--schematic at each corner and at the two crossings, with the diamonds and
buffer of Section 8.4.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Point
     - overshoot m1, m2 (%)
     - Levels m1 (mV)
     - Levels m2 (mV)
   * - tt
     - 0.017, 0.000
     - 10.14 to 60.88
     - -9.87 to -61.42
   * - ss_hot
     - 0.011, 0.000
     - 10.20 to 60.55
     - -9.79 to -60.88
   * - ff_cold
     - 0.012, 0.011
     - 10.14 to 61.57
     - -9.92 to -62.08
   * - ss, -40 C
     - 0.012, 0.007
     - 10.11 to 61.28
     - -9.87 to -61.81
   * - ff, 125 C, 4.5 V
     - 0.009, 0.000
     - 10.38 to 60.92
     - -9.66 to -60.93

The overshoot was compared with the loop's phase margin (python3
benches/study/step_loop.py CORNER). The study breaks the loop at the OTRA's
output, finds the loop gain by Middlebrook's double injection (checked first
on a toy loop of known gain) and turns the phase margin into the overshoot
of a second-order loop. With the diamonds and buffer of Section 8.4 the
loop crosses over at 2.9 to 3.5 MHz with 66 to 77 degrees on the
schematic, the least at ff 125 C on 4.5 V in mode 1 at 60 uA (3.14 MHz,
66.2 degrees, 3.85 % estimated, 0.009 % measured), and at ss_hot with 70.6
to 72.9 degrees (1.13 % estimated at most, 0.011 % measured). The
estimate is an upper bound at these margins. On the schematic drawn before
that change the loop crossed over at 4.10 MHz with 57.9 degrees at ff
125 C on 4.5 V (10.6 % estimated, 10.28 % measured), and the overshoot of
that schematic at ss_hot was computed a second time in Python from its
waveform (4.478 % against the bench's 4.48 %).

The loop crosses over far below the plan's k/(2 pi R Cz), because the
buffer drives the pair's conductance gA + gB through its own 1/gm, so that
VO follows Z by only 0.21 to 0.24 (Section 8.4). In mode 2 the step first
moves VO 45 to 70 % of the change against its direction, because the edge
reaches the 2 pF load through MA before the input cell takes the current
(finding 36). undershoot_m2_pct of the step bench reads 48.7, 46.7 and
60.4 % at tt, ss_hot and ff_cold, and 69.1 and 44.5 % at the crossings. A
20 ns edge halves the kick. Mode 1 settles with a tail of about 1.7 us at
tt that leaves 0.2 % of the change, so the level after the step reads that
much short and the overshoot reads high by as much. With fewer mos_cap
cells on Z (a study change only) the second-order estimate fell short of
the bench, at 4 to 5 cells by a factor of 1.3 to 4.3, so the estimate is no
bound below about 50 degrees.

4.4  Planted faults
-------------------

ma_width_half patches the tiler so that cells named mos_resistor* draw and
netlist device A at half the unit width (1.875/1 um in mos_resistor).
m3_open gives M3's source a new port M3S of diode_quad, left open in
otra_rect.sch, because the tiler takes every net as a port. Each patch
changes the layout and the netlist together: signoff drc and lvs pass on
every cell of both patched copies, the extracted mos_resistor holds its four
A units at w = 1.875, and the extracted diode_quad has M3's two units alone
on the private net. The layout check passes on the patched resistor cells
(A's centroid lies 2.5 nm low against 5 nm).

Both are [[fault]] entries with fails = "spec:ROW", and signoff runs them on
the schematic item of the row. The figures of the fault runs are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Fault, figure (%)
     - tt
     - ss_hot
     - ff_cold
   * - m3_open, asymmetry_m1_pct
     - 197.0
     - 200
     - 193.4
   * - ma_width_half, peak_error_pct mode 1
     - 234.6
     - 200.7
     - 271.6
   * - ma_width_half, peak_error_pct mode 2
     - 301.5
     - 222.7
     - 494.2

VA in the ma_width_half runs equals that of the clean runs (4.0805, 4.4485
and 3.8885 V), because the servo's replica lies outside otra_rect. With M3
open, node B has no path to IP in mode 1, so IIN drives it to the upper
clamp and the first half-wave is flat. benches/measure/half_waves.ctl
stopped with a measure error on such a half-wave before this work, which is
a crash and no catch. It now takes a half-wave that does not exceed its
excursion of the other sign as 0 V and prints a warning, so the asymmetry
reads 200 %. A run whose two half-waves are both of the other sign is still
refused.

4.5  Coverage of earlier findings
---------------------------------

The runs of this section that cover earlier findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 62

   * - No.
     - Run or test
   * - 3
     - The zero and noise benches at ff_cold on the schematic with the 15/1
       pair: 3.46 mV at mean plus three sigma over 40 samples and 16.37 nA
       in mode 1 (Sections 4.1 and 4.2).
   * - 4
     - The zero bench without mismatch gives 0.142, 0.209 and 0.118 mV of
       systematic offset at tt, ss_hot and ff_cold, and 0.368 mV at ff 125 C
       on 4.5 V, beside tran10u with its shunt current (Section 4.1). ss_hot
       and the crossing exceed the 0.2 mV line, while the low-level row
       holds at 2.09 % and 3.77 %.
   * - 8
     - ma_width_half and m3_open, each caught by its spec row at all three
       corners, with drc and lvs passing and the extracted devices of the
       patched cells compared with the clean ones (Section 4.4).
   * - 9
     - The CI time of Section 4.6.
   * - 10
     - The noise bench at ss_hot and ff_cold, every line from .noise of the
       kit devices, with the flicker lines of MA and MB inside the MA/MB
       line (Section 4.2).
   * - 11
     - The noise bench in mode 1 at tt gives 17.08 nA and names the excluded
       pull-down xswn.xc1, and the MA/MB channel lines are 0.88 to 0.94 of
       4kT(gA + gB) from the sizing table and the operating point
       (Section 4.2).
   * - 19
     - The noise bench at ss_hot: 18.82 nA in mode 1 (Section 4.2).
   * - 24
     - The offset rows and 300 samples of the zero bench: 4.44 mV at mean
       plus three sigma at ss_hot, and the device-by-device budget 2.3 %
       below the sigma (Section 4.1).
   * - 25
     - The noise bench holds VA and VB with noiseless sources at the servo's
       and the replica's settled values and prints the VA and VB lines for
       10 uV rms of source noise, 0.47 to 1.45 nA (Section 4.2).
   * - 33
     - The step bench at the three corners and both crossings: at most
       0.017 % overshoot on the schematic (Section 4.3).

Findings 5 and 20 still wait for the layout and its extraction, and the
offset, noise and step rows for the extracted netlist.

4.6  CI time
------------

The benches of this section add to the spec check of every CI run, and the
faults check runs the two new faults. Their costs, in CPU seconds of one run
from the signoff sim runs of this section (tran100k and tran10u from the CI
run of the schematic work), are listed below. Each CI corner runs each bench
once, and the zero bench once a sample.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Bench or fault
     - CPU s a run
     - Runs in CI
     - CPU min in all
   * - zero (two operating points)
     - 14
     - 120
     - 28
   * - noise (both modes)
     - 69
     - 3
     - 3.5
   * - step (both modes)
     - 53
     - 3
     - 2.7
   * - m3_open (tran100k, its build under 2 s)
     - 47
     - 3
     - 2.4
   * - ma_width_half (tran10u and a cargo rebuild of 25 s)
     - 23
     - 3
     - 1.6

A zero deck cut to one operating point took 12.4 s against about 14 s for
two, so most of a run is the loading of the kit's library, and the 40
samples of the offset rows are the largest share. The two layout faults now
rebuild only the cells and cases (make cells cases) instead of running make,
which reran the sizing for about 190 s each.

.ci/run prints the wall time of each phase (install, build, tests and each
signoff check) in the CI log. Before the rectifier benches, with the twelve
cells and the capacitor bench, two runs of .ci/run on clean clones with an
empty HOME took 80 s and 86 s under taskset on two CPUs (build 44 s, tests
31 s and signoff 12 s in the second), and one took 32 s on eight cores. No
run under taskset with the rectifier benches is given here.


5  Sizing repairs
=================

Findings 27 and 28 and two rooms of the crate that had grown too large were
repaired in the sizing. The figures of this section come from ``make
sizing`` of this change (taftile size on the kit's combined models at the
six sizing corners) and from sizing/replica_mismatch.py, run once outside
CI. The 1 kOhm pair of the rectifier, its VB and its VA are unchanged, so no
figure of Sections 3 and 4 moves.

5.1  VB of each setting
-----------------------

The sizing kept one VB for every setting of a pair. At 2 kOhm the 100 uA
peak lies about 200 mV above VREF, more than the 0.175 V of overdrive that
the 49.2 uA replica gives MB, so MB saturated there at every corner
(vds/vdsat 2.040 at ff_cold by the sizing's own measure), and a wider pair
only lowered VA - VB further. The overdrive of MB is now a choice for each
setting. The setting that a pair was chosen for keeps the chosen overdrive.
Every further setting keeps the pair's units and VB rule and takes the
smallest overdrive from 25 mV to 0.60 V, in 25 mV steps, that keeps VA 25 mV
under its limit (Section 5.2) and MB's vds/vdsat at or under 0.8 at that
setting's own 100 uA peak with VB 10 mV low at every corner. The result for
the rectifier's 15/1 pair is listed below, with R from the proof run over
the six corners.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 22 22 16

   * - Setting
     - Overdrive (V)
     - Replica current (uA)
     - Worst vds/vdsat at the peak
     - Least room under the VA limit (mV)
     - R (Ohm)
   * - 1 kOhm
     - 0.175
     - 49.20
     - 0.717 (ff_cold)
     - 51.4 (ss_hot_4v5)
     - 999.9 to 1000.2
   * - 2 kOhm
     - 0.375
     - 185.06
     - 0.768 (ff_cold)
     - 194.7 (ss_hot_4v5)
     - 1999.2 to 1999.7

One step less, 0.350 V, leaves 0.820 at ff_cold on the grid. The 2 kOhm
setting therefore meets triode at all six corners, and the tuning_2k_ohm row
waits only for a bench that tunes the rectifier to 2 kOhm. The taftile
architecture, Section 1.4, estimated VB about 0.20 V higher with VA at most
4.174 V. The tracking replica raises VB by 0.200 V at ff_cold but by 0.317 V
at ss_hot, because its current is set at the corner that needs the most, and
VA reaches 4.305 V at ss_hot (4.055 V at ss_hot_4v5), still inside its
limit. The price is paid at 2 kOhm only: NF rises to 5.25 at ff_cold against
1.97 at 1 kOhm, the mean iA + iB in mode 2 at ff_cold reaches 445 uA against
152 uA, and the replica's 185 uA return into VREF. Neither binds, because
the supply row is written at 1 kOhm, and MOS resistor sizing, Section 6.2,
states the current that the VB source must give at each setting. The check
ff_cold_2k_overdrive_by_hand compares the 2 kOhm vdsat and replica current
with a velocity-saturation estimate fitted at the 1 kOhm point (0.268 V
against 0.260 V, 193 uA against 185.1 uA).

5.2  Margin under the VA limit
------------------------------

The choice that takes the smallest NF had put mos_resistor_500 0.6 mV under
its VA limit at ss_hot_4v5 (finding 27). The servo's output is limited at
VDD - 0.25 V, so any offset of the servo or of the VB source that asks for
more VA there would move R instead. Every chosen setting now keeps VA at
least 25 mV under its limit at every corner. The margin is a headroom
failure of the choice, so a candidate short of it is never taken, and a
setting at which no overdrive of the pair keeps it gets a pair of its own.
The 0.5 kOhm pair moved from 24/1 (8 units of 3.00/1 um) to 25.5/1 (6 units
of 4.25/1 um), with the same 50 mV of overdrive from a replica at 14.79 uA.
It gives 500.0 Ohm at all six corners with at least 101.1 mV under the limit
(ss_hot_4v5) and vds/vdsat at most 0.750 (ff_cold). NF rises from 1.249
to 1.266, and the cell shrinks from 586.36 to 536.13 um2 in three ABBA rows.
The new cell passes signoff's drc, lvs, pex and lef and make check-layout in
the run of this change. The 15/1 pair keeps 51.4 mV at 1 kOhm and is not
moved.

5.3  Replica mismatch study
---------------------------

sizing/replica_mismatch.py set only ngspice's rndseed, which does not reach
the kit's agauss draws, so its samples could not be drawn again. It now also
sets ``.option seed`` in the deck and runs each distinct replica current
once (400 samples each, tt_mm, 27 C, 8.5 minutes on one thread). The
separate-unit replica of the 15/1 pair lies 9.6 mV from MB at mean plus
three sigma at 49.2 uA (9.2 mV in the unseeded run before) and 9.3 mV at
185.1 uA. The six-unit replica of mos_resistor_500 gives 6.8 mV. All three
lie inside the 10 mV that the triode test allows, with less room at 1 kOhm
than the earlier run showed.

5.4  Crate
----------

tiler/layout.rs and tiler/strips.rs called each other. The function that
plans the strips and draws the array now lies in strips.rs, which uses
layout.rs, and layout.rs uses nothing of strips.rs. All 81 files of
build/cells and the cases were byte for byte the same after that change, and
the hunk lines of the ma_width_half fault were regenerated for the moved
code. The sizing's mod.rs (1,228 lines) and output.rs (1,116 lines) were
split, in a commit that moves code only, into files by what they do: the
grid, the evaluation, the choice, the proof, the flow, the generated files,
and the report in three parts. Every generated file came out byte for byte
the same after the move, by diff of two sizing runs and by signoff's rebuilt
check. The choice's failures have a type, and the choice asks a failure's
kind instead of the first word of its text. The largest file of
crates/taftile/src is now tiler/layout.rs at 636 lines.

The tests of tests/sizing.rs rose from 62 to 81. The new ones cover the kind
of each typed failure and its place in the choice, the margin just inside
and just past at 5 V and 4.5 V, a VA that is missing or not a number, the
corner with the least room in either order, a candidate short of the margin
in either order, the refusal's ranking of a margin shortfall between triode
and headroom, a setting just inside and just past 0.8 at its own peak, two
settings of one pair whose overdrives differ in either order of settings and
of the scan, a setting that keeps no margin at any overdrive, the committed
table's margins, and the hand check of Section 5.1.


6  MOS resistor pair after extraction
=====================================

The pair is the only cell whose wiring enters a gain, because a series
resistance r in both devices raises R by about NF r/R, with NF from 1.2 to
2.0 in the sizing table. Before the terminal straps the bench of Section 6.2
gave 1142.6 Ohm at tt, 1128.6 Ohm at ss_hot and 1157.6 Ohm at ff_cold for
the extracted mos_resistor, and 628.6, 622.8 and 634.8 Ohm for
mos_resistor_500 (signoff sim pairbench and pair500bench on the cells of the
commit before this work). The tiler now straps every source and drain column
on local interconnect and metal 1 over its whole length, drops it on metal 2
to its track, and straps each port in lanes on both sides of the units.
Each figure below comes from signoff's extraction of the cells named.

6.1  Extraction of one column
-----------------------------

The study benches/study/column_extraction.py builds one nfet_g5v0d10v5
unit of w/1 um in a substrate ring, extracts it with signoff extract and
gives the resistance from the drain port to the device's drain terminal by
nodal analysis of the wiring resistors. The results are listed below for
one, two and three licons across the column, with the committed straps.

.. list-table::
   :header-rows: 1

   * - w (um)
     - One licon (Ohm)
     - Two licons (Ohm)
     - Three licons (Ohm)
   * - 3.75
     - 28.1
     - 22.4
     - 24.7
   * - 4.00
     - 27.8
     - 21.9
     - 23.8
   * - 4.25
     - 94.9
     - 20.7
     - 22.6
   * - 5.00
     - 95.0
     - 18.4
     - 20.0
   * - 7.50
     - 94.6
     - 14.1
     - 15.1
   * - 15.0
     - 97.5
     - 11.3
     - 11.4

A column of single licons is read as separate cuts, because the kit's
Magic input rules merge licons 0.17 um apart into one region and then drop
any region only 0.17 um wide. From 4.25 um up the extraction ties the device
terminal to the middle cuts only, and the other cuts are reached along the
diffusion at 114 Ohm per square (finding 43). Two licons across are merged
into one contact region, and the figure falls steadily with width. A fit of
a + K/w to the two-licon results at 3.75 and 7.5 um gives K of about 61 Ohm um
and a of about 6 Ohm for this one-unit cell, whose wiring to the port carries
the whole current. K is the contact region's resistance and the diffusion
between the gate edge and the region's centre, where the extraction places
its contact. A third licon across moves that centre away from the gate and
raises the figure, so two is the default. Licons moved to the mcon pitch
(0.36 um), so that an mcon could sit on each, are read as separate cuts too,
and a 3.75 um unit then gave 98 Ohm in a first layout of the straps that
was not kept (finding 44).

6.2  Pair rows
--------------

The benches benches/cells/mos_resistor.spice and mos_resistor_500.spice
hold IP and IN at VREF, drive VO to VREF - 10 mV and VREF + 10 mV with VA
and VB of the sizing table, and give R from the rise of iA - iB. They were
run with
signoff sim signoff/taftile.toml pairbench and pair500bench on the
committed cells, with --schematic for the schematic cells and with --at
temp and vdd for the three transistor crossings. The results are listed
below.

.. list-table::
   :header-rows: 1

   * - Corner
     - 1k schematic (Ohm)
     - 1k extracted (Ohm)
     - 500 schematic (Ohm)
     - 500 extracted (Ohm)
   * - tt
     - 1000.14
     - 1022.44
     - 500.00
     - 510.20
   * - ss_hot
     - 998.55
     - 1018.91
     - 498.85
     - 508.70
   * - ff_cold
     - 1002.14
     - 1026.47
     - 501.50
     - 512.04
   * - ss, -40 C
     - 998.73
     - 1022.8
     - 498.79
     - 509.30
   * - ff, 125 C, 4.5 V
     - 1001.7
     - 1022.3
     - 501.37
     - 511.26
   * - ss, 125 C, 4.5 V
     - 998.55
     - 1018.9
     - 498.85
     - 508.70

Both rows miss at every corner, by 1.9 to 2.4 % on the 1k pair and 1.9 to
2.1 % on the 0.5 kOhm pair, against 14.2 to 15.5 % before the straps. Three
attempts are recorded in MA/MB pair after extraction, first, second and
third attempt (one licon across, two licons across, and wider current
straps and tracks with the lanes outside the guard ring). The rows are
stretch rows with those records (finding 42). The passive crossings, wiring
extracted at the high resistance corner against the ff transistors and the
reverse, were not run, because signoff sim sets no resistance corner.

The schematic cells also stray from the sizing table. At the table's VA
and VB the bench gives 998.5 Ohm at ss_hot and 1002.1 Ohm at ff_cold, where
the sizing's own proof run gives 1000.0 to 1000.2 Ohm. The sizing loads the
kit's sky130.lib.spice sections, whose transistor files are the same
continuous files that signoff includes, so the cause is not the model set.
It was not looked into further, and it uses 0.2 % of the window at ff_cold.

6.3  Second simulation and hand calculation
--------------------------------------------

The study benches/study/pair_side_by_side.py simulates the schematic and
the extracted cell side by side in its own deck, with the model files of
signoff's run.sp, and computes two hand figures from the wiring resistors
of the extracted netlist. For each device it takes the resistance from its
source port and from VO to that device's terminals tied together, and
gives R (1 + NF (r_source + r_drain)/R) with the table's NF, and the exact
form 1/(gA/(1 + gA rA) - gB/(1 + gB rB)) with gA and gB from the table. It was
run as python3 benches/study/pair_side_by_side.py CELL CORNER after make
cells and signoff extract. The wiring per device is listed below, and it is
the same at every corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Source (Ohm)
     - Drain (Ohm)
     - Total (Ohm)
   * - mos_resistor
     - MA
     - 6.102
     - 6.182
     - 12.283
   * - mos_resistor
     - MB
     - 6.171
     - 6.249
     - 12.420
   * - mos_resistor_500
     - MA
     - 4.127
     - 4.162
     - 8.289
   * - mos_resistor_500
     - MB
     - 4.191
     - 4.207
     - 8.398

The figures of R are listed below. The last two columns give each hand
figure and, in brackets, its rise above the schematic R divided by the rise
that the extracted cell shows.

.. list-table::
   :header-rows: 1

   * - Cell, corner
     - NF
     - Bench, schematic
     - Bench, extracted
     - Deck, schematic
     - Deck, extracted
     - NF r/R form
     - Exact form
   * - mos_resistor, tt
     - 1.8075
     - 1000.14
     - 1022.44
     - 1000.14
     - 1022.44
     - 1022.47 (1.001)
     - 1022.41 (0.998)
   * - mos_resistor, ff_cold
     - 1.9698
     - 1002.14
     - 1026.47
     - 1002.14
     - 1026.47
     - 1026.47 (1.000)
     - 1026.41 (0.998)
   * - mos_resistor_500, tt
     - 1.2249
     - 500.00
     - 510.20
     - 500.00
     - 510.20
     - 510.22 (1.002)
     - 510.17 (0.997)
   * - mos_resistor_500, ff_cold
     - 1.2635
     - 501.50
     - 512.04
     - 501.50
     - 512.04
     - 512.04 (1.000)
     - 511.99 (0.996)

The deck and the bench agree within 0.01 Ohm, and both hand figures give
the rise within 0.4 %, so the whole excess is the wiring of the
extracted netlist. Of the 12.3 Ohm of a mos_resistor device, about 8 Ohm is
the K/w part of Section 6.1 for four units in parallel on each side, and the
rest is the drops, tracks and lane straps.

6.4  A longer pair
------------------

More gate width at the same W/L lowers the contact part of the wiring. The
study benches/study/pair_length.py draws mos_resistor at L = 1, 2 and 3 um
with 4 + 4 units of 3.75 L by L um, extracts each in a copy of the project,
sets VB by a four-unit replica of MB at the sizing's 49.204 uA and VA by a
sweep for 1000.00 Ohm on the schematic cell, and measures the extracted
cell at that VA and VB. It was run as python3 benches/study/pair_length.py
at tt and ff_cold only. The results are listed below, with r the mean
source and drain wiring of a device and C the capacitance of each node to
AC ground at 1 MHz on the extracted cell.

.. list-table::
   :header-rows: 1

   * - L (um)
     - Corner
     - NF
     - r (Ohm)
     - Excess (%)
     - C(VO) (fF)
     - C(IP) (fF)
     - Cell area (um2)
   * - 1
     - tt
     - 1.813
     - 12.35
     - 2.23
     - 113.2
     - 88.9
     - 1051
   * - 1
     - ff_cold
     - 1.980
     - 12.35
     - 2.43
     - 109.8
     - 87.0
     - 1051
   * - 2
     - tt
     - 1.856
     - 8.63
     - 1.59
     - 309.0
     - 163.2
     - 1551
   * - 2
     - ff_cold
     - 2.036
     - 8.63
     - 1.74
     - 300.9
     - 160.4
     - 1551
   * - 3
     - tt
     - 1.824
     - 7.98
     - 1.44
     - 554.5
     - 288.1
     - 2141
   * - 3
     - ff_cold
     - 1.992
     - 7.98
     - 1.57
     - 542.0
     - 284.6
     - 2141

NF r/R from these figures agrees with the simulated excess within 0.02
points in every row. The contact part falls as 1/W, but about 2 Ohm a
terminal of drops, tracks, vias and lane straps does not, and it grows as
the cell grows, so L = 3 um still leaves the pair 1.44 % high at tt for 4.9
times the capacitance on VO. A longer pair is therefore no fix on its own,
and the ss_hot and 4.5 V corners, the triode, supply, noise and mismatch
checks of the sizing, and every rectifier bench were not run for it. A VB
replica under the study's header reads 0.5 mV above the table at ff_cold,
from the simulator's compatibility setting, which the sizing does not use.

6.5  Cells
----------

The straps, the two licons across and the lanes grow every array. The
areas of signoff's run on the committed cells are given in the cell table
of the taftile README (Section 4). Against the cells before this work, all arrays together grew
from 30804 to 50128 um2 (1.63 times), from 1.23 times (mos_cap) to 2.88
times (otra_follow_n). The lanes cost most in the small cells with many
ports that carry current, and mos_resistor (2.78 times) and
mos_resistor_500 (2.82 times) carry the wider current straps and tracks
that their descriptions ask for. The standalone rings did not change.

Every cell and latch-up case passes signoff's drc, pex and lef, and lvs
but for the two standalone rings (tool rows, as before). make check-layout
passes on all 31, and the faults abba_to_aabb, guard_ring_cut, ma_width_half
and m3_open each fail their item in signoff run signoff/taftile.toml. The
latch-up case lu_columns now takes two column strips, because its units
are 1.7 um wider. The extracted capacitance of mos_cap rose by about 2 %, to
0.504 pF at tt, 0.501 pF at ss_hot and 0.506 pF at ff_cold (signoff sim
capbench), inside the 0.45 to 0.55 pF of gain_node_cap.

The tiler measures the columns of every drawn cell (Section 6.1, finding
44). Its first run found the strap ends of eight cells 10 to 110 nm short of
their licon arrays, where the licon array reached past the mcons, and a
strap narrower than a three-licon array. Both were mended in the tiler
before any cell was signed off.

7  Assembled test blocks
========================

The assembler (taftile README, Section 5) places the generated cells in
rows and routes them on met2 to met4. Its two test blocks are built by make
from tests/cases/floorplans and signed off as cells. star_row places
diode_quad, mos_resistor, otra_follow_p, otra_follow_n and the two mode
switch arrays in one row with the star nets IP, IN and VO, and three_rows
places mirrored cells in three rows with BIAS in all three. The figures
below come from the CI run of commit 0cde480 on a clean clone, and from
signoff extract signoff/taftile.toml star_row on the blocks of commit
15b1089, which are the same.

7.1  Placement and sign-off
---------------------------

Both blocks pass signoff's drc, lvs against their own netlists, pex and
lef. star_row covered 14878 um2 and three_rows 8596.6 um2 in that run.
The LEFs that make writes, where diode_quad keeps 0.5 um from the left
edge (design review finding 50), give star_row 200.81 um by 78.22 um
(15707.4 um2, with the 24 units of otra_follow_p of finding 54) and
three_rows 99.775 um by 84.56 um (8437.0 um2), as signoff's area figures
do. In star_row
mos_resistor abuts otra_follow_p, whose n-well lies 6.98 um inside its
side edge, so no well rule sets a gap there and HVI merges (design review
finding 45). In three_rows mos_resistor sits 3.145 um from ring_nwell,
whose n-well reaches its edge, the least gap that nwell.7 allows. make
check-layout proves the 13 placed subcells of both blocks, and with the
planted fault guard_ring_cut applied to a copy of the tree every one of
them fails on its ring, as the lone cells do.

7.2  Star point resistance
--------------------------

The main met3 track of each star net joins every pin but the sense pin at
the star point, on a column of XR, and that column continues to a sense
track of its own that takes the sense pin. The study
benches/study/star_resistance.py (make star-report) solves the extracted
netlist of star_row from the node at the star point to each pin. A pin is
the net's device terminals inside one instance's outline, shorted
together, so its figure includes the cell's own straps, and every other
node floats. The block port is the node of its label at the left edge.
The results are listed below, with the star pin and the sense pin of each
net marked.

.. list-table::
   :header-rows: 1

   * - Net
     - Pin
     - Role
     - R (Ohm)
   * - IN
     - block port
     - port
     - 1.539
   * - IN
     - XD.IN
     - 
     - 8.142
   * - IN
     - XR.IN
     - star
     - 6.242
   * - IN
     - XFP.IN
     - 
     - 12.800
   * - IN
     - XFN.IN
     - sense
     - 19.269
   * - IP
     - block port
     - port
     - 1.484
   * - IP
     - XD.IP
     - 
     - 8.015
   * - IP
     - XR.IP
     - star
     - 6.264
   * - IP
     - XFP.IP
     - 
     - 12.551
   * - IP
     - XFN.IP
     - sense
     - 19.567
   * - VO
     - block port
     - port
     - 1.602
   * - VO
     - XR.VO
     - star
     - 3.835
   * - VO
     - XFP.VO
     - sense
     - 13.249
   * - VO
     - XFN.VO
     - 
     - 9.112

The figures describe the test block, whose sense pins are follower sources
that carry current, and not the rectifier, whose wiring budget is judged on
the extracted otra_rect. The IP route from the star point up the star
column and along the sense track to the first column of XFN.IP was also
worked by hand from the drawn layout. It holds 24 via2 cuts under the star
point (0.142 Ohm), 32.80 um of met2 2.50 um wide (1.640 Ohm), 12 cuts at the
sense track (0.284 Ohm) and 58.495 um of met3 0.80 um wide (3.437 Ohm).
Lengths run from track centre to column centre, with Magic's 125 and
47 mOhm/sq and 3.41 Ohm for one via2 cut divided by the number of cuts. The
sum of 5.503 Ohm is within 0.1 % of the 5.499 Ohm that Magic's network gives
between the same two nodes, and the study fails beyond 25 %. signoff's
netlist does not keep the junction node, so that figure is solved on the
network that the extraction leaves in its folder (flat.res.ext), which
agrees with the netlist within 0.13 % on every pin above.

7.3  OTRA cells in four rows
----------------------------

benches/study/assembly_probe.py assembles 14 cells in four rows: the
otra_* arrays but the two followers, which star_row places, and mos_cap and
amp_input_pair. Every port is on a net and a block pin
of its own but VDD and VSS, so that the block tests the assembler on the
largest arrays and is no circuit. Run on the assembler of commit 0cde480
(unchanged up to ade4e16, which adds the study), the block of
438.34 x 307.10 um passes signoff's drc, lvs and lef. The channels take
181 um of its height, as listed below, because every net of a row gets a
track of its own (finding 47).

.. list-table::
   :header-rows: 1

   * - Row
     - Cells
     - Cell height (um)
     - Channel (um)
   * - 0
     - otra_core_n
     - 36.20
     - 45.92
   * - 1
     - otra_core_p, otra_sense_pair
     - 36.49
     - 43.88
   * - 2
     - otra_pbias, otra_nbias, otra_amp_load
     - 32.28
     - 34.20
   * - 3
     - the other eight
     - 21.13
     - 57.00

7.4  Star routes of otra_rect
-----------------------------

The bottom row of otra_rect holds the IP sense pair (xsensep), otra_follow_p
(xfollowp), the MA/MB pair (xpair), the diode quad (xquad), otra_follow_n
(xfollown) and the IN sense pair (xsensen). IP, IN and VO are star nets
whose star points lie on columns of xpair. The sense pins of IP and IN are
the gates of the sense pairs (xsensep.X and xsensen.X). VO is sensed by its
block port (sense = "port" in floorplans/otra_rect.toml), which leaves the
block on the sense track of VO, and that track takes only the star column,
so the port sees the star point. IP and IN are no block ports, and signoff's
netlist names them ip and in.

The study of Section 7.2 was first run on the block's first layout (nine Z
capacitors) as ::

    $PYTHON_EXE benches/study/star_resistance.py otra_rect.spice flat.res.ext \
        otra_rect.placement --floorplan otra_rect.toml --gds otra_rect.gds --pair IP IN

in a folder holding copies of signoff's extraction of otra_rect and the
flat.res.ext that signoff extract leaves in its rc folder, with the block's
placement, layout and floorplan. make star-report-otra_rect runs the same
study on the full rc netlist that make extracted leaves in
build/blocks/full. Run on the final layout (thirteen Z capacitors, commit
9682d58), it gave every figure of this section again but one: the VO
port's sense route reads 21.710 Ohm against 21.681 Ohm on the first
layout, because the first cell of each row now keeps 0.5 um from the left
edge (commit 2c6c4ab) and the port's track runs 0.5 um further to it
(0.8 um of met3, about 0.03 Ohm). The table gives the final figure. The
added capacitors lie in rows 1 and 4, and no other route of row 0 moved. Every resistance is at signoff's nominal resistance, because signoff
sets no resistance corner.

The netlist keeps the star node of IP but not those of IN and VO, so every
figure is solved on Magic's network in the res.ext, and the netlist agrees
with that network within 0.02 % from each star pin to every other pin. The
via2 array under each star point joins a node of the main track and a node
of the star column at the same place. The node of the main track is taken
as the star point, so the routes to xpair and to the sense end include the
array (24 cuts, 0.142 Ohm). A pin is the net's device terminals inside one
instance's outline, shorted together, as in Section 7.2. The outline figure
shorts every node of the net inside that instance's outline as well, so it
leaves out the cell's own wiring. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Net
     - Pin
     - Role
     - To the terminals (Ohm)
     - To the outline (Ohm)
   * - IP
     - xpair.IP
     - star
     - 6.263
     - 0.909
   * - IP
     - xquad.IP
     -
     - 7.547
     - 2.276
   * - IP
     - xfollowp.IP
     -
     - 13.027
     - 3.334
   * - IP
     - xfollown.IP
     -
     - 12.663
     - 3.549
   * - IP
     - xsensep.X
     - sense
     - 33.669
     - 16.660
   * - IN
     - xpair.IN
     - star
     - 6.241
     - 0.953
   * - IN
     - xquad.IN
     -
     - 7.547
     - 2.327
   * - IN
     - xfollowp.IN
     -
     - 13.400
     - 3.591
   * - IN
     - xfollown.IN
     -
     - 12.813
     - 3.684
   * - IN
     - xsensen.X
     - sense
     - 33.120
     - 16.102
   * - VO
     - xpair.VO
     - star
     - 3.834
     - 0.995
   * - VO
     - xfollowp.VO
     -
     - 9.186
     - 3.843
   * - VO
     - xfollown.VO
     -
     - 8.640
     - 3.831
   * - VO
     - block port
     - sense
     - 21.710
     -

The matching routes of IP and IN differ as listed below, on the figures to
the terminals.

.. list-table::
   :header-rows: 1

   * - Route
     - IP (Ohm)
     - IN (Ohm)
     - IP less IN (Ohm)
   * - Star pin, xpair
     - 6.263
     - 6.241
     - 0.021
   * - xquad
     - 7.547
     - 7.547
     - -0.001
   * - xfollowp
     - 13.027
     - 13.400
     - -0.374
   * - xfollown
     - 12.663
     - 12.813
     - -0.151
   * - Sense pin, xsensep or xsensen
     - 33.669
     - 33.120
     - 0.549

The routes to the sense ends carry no DC current, because the sense pins
are gates and VO is read at the port. The study also drives 1 A from each
other pin into the star pin and gives the voltage at the sense end less the
star pin's own route. This sense error is -0.077 Ohm for xquad.IP
and -0.079 Ohm for xquad.IN, no route exceeds 0.414 Ohm (xfollowp.VO), and
every error is negative because the sense end leaves from the column side
of the via array. The IP route from the star point to the first
column of xsensep.X on the sense track was worked by hand as in Section
7.2. It holds 24 via2 cuts under the star point (0.142 Ohm), 35.600 um of
met2 2.50 um wide (1.780 Ohm), 12 cuts at the sense track (0.284 Ohm) and
71.585 um of met3 0.80 um wide (4.206 Ohm). The sum of 6.412 Ohm is within
0.1 % of the 6.408 Ohm that Magic's network gives between the same two
nodes.

The wiring budget of the rectifier (taftile architecture, Section 1.5) was
judged on these figures with R = 1 kOhm and the gA/G, gB/G and NF of the
15/1 pair at ff_cold (1.485, 0.485, 1.970) and ss_hot (1.326, 0.326, 1.651)
from MOS resistor sizing, Section 3. The asymmetry term r/R takes the sense
error of the diode quad's route, which is the resistance that carries the
diode current between the sense end and the node where the routes of the
diodes and the pair meet. The terms inside the loop take the routes from the
star point to the outline of xpair: NF r/R on VO, (gA/G)^2 r/R on IP, which
is MA's own route, and (gB/G)^2 r/R on IN, which is MB's. They are added with
one sign as a bound. The low-level row adds gA Rx at 6 Ohm from MOS resistor
sizing, Section 7. None of the terms depends on the signal level, so they
hold at 10 uA. The terms are listed below.

.. list-table::
   :header-rows: 1

   * - Term
     - Figure used
     - ff_cold (%)
     - ss_hot (%)
     - Budget (%)
     - Result
   * - Asymmetry, r/R
     - sense error of xquad.IP, 0.077 Ohm, and of xquad.IN, 0.079 Ohm
     - 0.008
     - 0.008
     - 0.2
     - within
   * - NF r/R
     - xpair.VO to its outline, 0.995 Ohm
     - 0.196
     - 0.164
     -
     -
   * - (gA/G)^2 r/R
     - xpair.IP to its outline, 0.909 Ohm
     - 0.200
     - 0.160
     -
     -
   * - (gB/G)^2 r/R
     - xpair.IN to its outline, 0.953 Ohm
     - 0.022
     - 0.010
     -
     -
   * - gA Rx
     - Rx = 6 Ohm
     - 0.89
     - 0.80
     -
     -
   * - Low-level sum
     - the four terms above
     - 1.31
     - 1.13
     - 1.5
     - within

The sense errors of IP and IN differ by 0.002 Ohm, so the two half-waves
see nearly the same term. The largest sense error of any route, 0.414 Ohm,
would still give only 0.041 % if it carried the diode current. The outline
figures start at the main track's node, while the sense ends see the
column side of the via array, so they are high by the sense errors above.
The figures to the terminals add the pair's own straps, 2.8 Ohm on VO and
5.3 to 5.4 Ohm on IP and IN. With them the terms inside the loop would
come to 2.28 % at ff_cold and 1.80 % at ss_hot, and the low-level sum to
3.17 % and 2.60 %, beyond its 1.5 %. Those straps belong to the extracted
pair, whose R Section 6.2 gives 1.9 to 2.4 % above the schematic's, and they
are not counted a second time here.


8  otra_rect after extraction
=============================

The rectifier is assembled from floorplans/otra_rect.toml by the assembler
of Section 7, signed off with the cells and simulated on its extracted
netlist by every binding row. This section gives the block, the netlist
that the benches simulate, their cost against the schematic, the stability
change that the wiring forced, the rows on both netlists and the crossings.
Three whole runs of signoff run signoff/taftile.toml, each after make on
eight cores, are named below: run 4 at commit fbeaa72, on the merged
netlist of Section 8.2, run 5 at commit 9682d58, on the reduced netlist
that signoff now simulates, with gmin stepping left out (Section 8.3), and
run 6 on the layout with the diamonds and buffer of Section 8.4, with the
fourth corner ss_cold_4v5. Run 6 passed drc, lvs, pex, lef and the faults
(4 of 4), and every binding row but the offset rows at ss_hot
(Section 8.5) and behavioural_model, whose bench is not built.


8.1  Floorplan and sign-off
---------------------------

The floorplan places the 38 primitive instances of otra_rect.sch and
otra.sch (thirteen mos_cap cells on Z, Section 8.4) in five rows, from the
bottom up:

.. list-table::
   :header-rows: 1
   :widths: 8 62 15 15

   * - Row
     - Instances, from the left
     - Row height (um)
     - Channel above (um)
   * - 0
     - xsensep, xfollowp, xpair, xquad, xfollown, xsensen (mirrored)
     - 26.80
     - 54.22
   * - 1
     - xcascp, xloadp, xccp, xccp2, xcz1, xcz2, xswn, xswp, xcz3, xcz4,
       xccn2, xccn, xloadn (mirrored), xcascn (mirrored)
     - 32.28
     - 32.36
   * - 2
     - xcoren, xcorep
     - 36.49
     - 26.76
   * - 3
     - xnbias, xvcs, xpdiodes, xdiamn, xcz5 to xcz7, xdiamp, xndiode,
       xpbias
     - 27.24
     - 31.74
   * - 4
     - xcz10 to xcz13, xcz8, xcz9
     - 15.72
     - 5.40

Row 0 holds mos_resistor, diode_quad, otra_follow_n and otra_follow_p with
the two sense pairs at its ends, so that IP and IN are short stars on
xpair, whose sense pins are the sense pairs' gates (Section 7.4). The IP
side (xsensep, xfollowp) and the IN side (xfollown, xsensen) stand left and
right of xpair and xquad, and row 1 repeats the order with the cascodes, the
amplifier loads and the compensation capacitors of each side, the IN side
mirrored, so that each path of the IP side has its counterpart on the IN
side at a like distance. The star points of IP and IN lie 2.64 um apart on
xpair (placement file). VO is taken at the pair's common drain and sensed by
its block port on its own track (Section 7.4).

The block measures 667.03 um by 289.01 um, 192778 um2. The cells take
138.5 um of the height and the five channels 150.5 um (finding 47). The
rectifier_area stretch row (at most 40000 um2) is unmet: the two sense
pairs alone are 258.7 um wide each, and a second floorplan with the sense
pairs in rows of their own was not tried.

In runs 4 and 5 the block passed drc, lvs against
build/xschem/otra_rect.spice (pins and device sizes, no black box), pex and
the LEF check with the cells, and in the CI run of Section 8.6 make
check-layout found every placed array of the block as its description
draws it. The wiring
resistance of the IP, IN and VO routes against the budget of the taftile
architecture, Section 1.5, is in Section 7.4.


8.2  The simulated netlist
--------------------------

signoff's rc extraction of otra_rect (signoff extract with the variable
reduced set empty) holds 1387 devices, 80390 wiring resistors, 70483 of
them on VDD and VSS, and 3283 wiring capacitors of 17.1 pF in all, on
7202 nodes, counted on two extractions of the layout with the diamonds of
Section 8.4. The layout before that change gave 1355 devices and 99589 or
99599 wiring resistors in three extractions of one GDS, which differed
because the extraction is not repeatable (Section 8.5). The figures of
cost below come from that earlier layout. The cells' own wiring carries most of that
capacitance: 13.0 pF against 3.6 pF on the block's routes, taken from the
first layout with nine Z capacitors.

On that netlist ngspice's default solver did not finish the zero bench at tt
(two operating points) in 18 minutes. With KLU it took 221 s, against 3.9 s
for the schematic, and tran100k at tt took 730.6 s against 12.3 s, each
alone on a quiet machine with the first layout's nine Z capacitors. That is about 60 times the schematic, far beyond
the 1.8 times of the taftile architecture, Section 6.2 (finding 49). Three
reductions were tried, each written by a script from signoff's netlist:

- Rails lumped (commit a57a338): every net but the star and current nets
  of the floorplan becomes one node, so its wiring resistors go and its
  wiring capacitors move to that node, and dummies with all four terminals
  on one such net are dropped. zero at tt took 49 s.
- Merged (commit fbeaa72): as above, and the devices on joined nets only
  are merged where model, size and terminal nets agree, into one instance
  with m and mult set to their count (the kit's mismatch divides by the
  square root of mult). zero at tt took about 14 s. 605 devices went into
  50 instances, among them the 128 VREF-gated units of each sense pair,
  whose IP- and IN-gated halves stay device by device on the kept nets.
  That biased the offset (finding 51): 300 mismatch samples of zero at
  ss_hot (signoff sim ... zero --corner ss_hot --samples 300) gave a mean
  of 0.48 mV and a sigma of 1.55 mV, 5.12 mV at mean plus three sigma,
  against 0.18, 1.42 and 4.44 mV on the schematic (Section 4.1), while
  both give 0.22 mV without mismatch. A unit in weak inversion carries more
  current on average under mismatch than without, and the merged instance
  keeps little of that shift, on one half of the pair only.
- Partners apart (the netlist that signoff now simulates,
  benches/netlist/reduce_rc.py): as the merged one, but a group stays
  device by device where a device of the same model and size, written as
  it was, shares an inner net with it, repeated until nothing more splits,
  so that both halves of each sense pair, the core's mirror copies and the
  stacks above them are drawn unit by unit. Capacitors (drain and source
  on one net) are merged still. On the present layout it drops 78105
  resistors and 222 dummies, merges 287 devices into 35 instances, keeps
  342 device by device beside a partner, and holds 6481 elements. Beside
  the merged netlist, two runs at once, its zero deck at tt took 40 s
  against 23 s with gmin stepping, and about 20 s without it
  (Section 8.3).

The netlist keeps every wiring capacitor and the wiring resistance of IP,
IN, VO, IIN, B, C, the four follower drains and the core's INV1 and INV2.
make extracted writes it from signoff's netlist, and signoff's lvs matches
it against the schematic. Every deck runs with KLU (option klu under
[spice] of signoff/taftile.toml) but noise, because ngspice's .noise
refuses KLU; benches/noise.spice sets the sparse solver of its own.

The reduced netlist was checked against signoff's full rc netlist (signoff
sim -D reduced= ... --samples 0, which extracts the block again and
simulates that netlist, with the same [spice] options): zero, tran100k
and tran10u at tt, tran100k at ss_hot and ff_cold as well, and step and
tran1m at tt by ngspice on copies of their folders, because signoff ended
them after its 30 minutes. This is the longer run against which the
reduction is judged; noise was not run on the full netlist. A tenth of each row's margin is taken from the full
netlist's figure.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 16 14

   * - Figure
     - Full netlist
     - Reduced (run 5)
     - Difference
     - A tenth of the margin
   * - offset_m1_mv, zero, tt, no mismatch
     - 0.1451
     - 0.1462
     - 0.0011
     - 0.06
   * - supply_m1_ua, zero, tt
     - 267.33
     - 267.64
     - 0.31
     - 23
   * - asymmetry_m1_pct, tran100k, tt, ss_hot, ff_cold
     - 0.003, 0.076, 0.072
     - 0.017, 0.058, 0.101
     - at most 0.029
     - 0.19
   * - asymmetry_m2_pct, tran100k, tt, ss_hot, ff_cold
     - 0.424, 0.373, 0.620
     - 0.150, 0.180, 0.268
     - 0.19 to 0.35
     - 0.14 to 0.16
   * - supply_ua, tran100k, tt, ss_hot, ff_cold
     - 412.9, 413.1, 435.1
     - 413.3, 413.5, 435.8
     - at most 0.7
     - 6.5 to 8.7
   * - peak_error_pct, tran10u, tt, four values
     - 3.577, 3.473, 0.854, 0.827
     - 3.600, 3.489, 0.858, 0.876
     - at most 0.049
     - 0.64

step and tran1m on the full netlist at tt, run by ngspice on copies of
their folders with no time-out, had not finished after 55 minutes when this
section was written, so the step overshoot and the 1 MHz peak have no
full-netlist figure here. The nearest check of the wiring resistance that
the reduced netlist drops is a probe of Section 8.4 on the rails-lumped
netlist with nine Z capacitors: the step overshoot read 28.28 % with its
wiring resistors and 29.58 % with all of them shorted.

Every figure above agrees within a tenth of its margin but asymmetry_mode2,
which the reduced netlist reads 0.19 to 0.35 points low at every corner
(finding 53). The cause is the wiring of VDD: the reduced netlist with VDD
kept as well (reduce_rc.py ... --keep VDD, a probe on a copy of the run-5
tran100k folder at tt) gives 0.0055 and 0.4186 % against the full
netlist's 0.0027 and 0.4243 %. The supply current of the followers and the
core differs between the half-waves of mode 2, and its drop along VDD
shifts the sources of the p devices unequally. The same probe on the zero
bench took twice the time of the reduced netlist (63 s against 31 s, one
sample at tt), which would add about 40 CPU minutes to each CI run, so VDD
stays joined and the full netlist's figures are the extracted figures of
asymmetry_mode2 in Section 8.5. A probe with VSS kept did not converge
without gmin stepping and was not pursued. The full netlist costs 17 to
21 times the reduced one: under five or six runs at once, zero took 368 s,
tran100k 986 s and tran10u 690 s, and step and tran1m did not finish
within signoff's 30 minutes.


8.3  Cost of the benches
------------------------

Each bench's cost was measured on both netlists on this machine, as the
wall time of each run (from its deck to its last log line, one ngspice
thread a run), with about eight runs at once on eight cores, as signoff run
starts them. The extracted figures come from run 5; the schematic ones from
signoff sim ... --schematic at the three corners, with the same [spice]
options and nine to ten runs at once. The offset rows run zero once a
sample, and tran1m runs at the three corners and at tt at 25, 50 and 75 C
for the temperature_drift stretch row.

.. list-table::
   :header-rows: 1
   :widths: 22 14 16 16 12 20

   * - Bench
     - Runs in CI
     - Schematic (s a run)
     - Extracted (s a run)
     - Ratio
     - Extracted in CI (core-min)
   * - zero
     - 120
     - 9.6
     - 20.8
     - 2.2
     - 41.6
   * - tran100k
     - 3
     - 17.3
     - 47.1
     - 2.7
     - 2.4
   * - tran10u
     - 3
     - 15.2
     - 39.9
     - 2.6
     - 2.0
   * - tran1m
     - 6
     - 35.8
     - 82.7
     - 2.3
     - 8.3
   * - noise
     - 3
     - 61.7
     - 186.7
     - 3.0
     - 9.3
   * - step
     - 3
     - 29.9
     - 73.5
     - 2.5
     - 3.7
   * - All benches
     - 138
     - 1739 in all
     - 4034 in all
     - 2.3
     - 67.2

The spec phase costs 2.3 times the schematic's, not the 1.8 times of the
taftile architecture, Section 6.2 (finding 49). Run 5 as a whole, with drc,
lvs, pex, lef and the faults, took 12 min 39 s of wall time and 75.9 CPU
minutes, within the 80 core-minutes; its spec phase took 605 s of wall
time. No bench was shortened: the zero bench is 62 % of the cost, its two
operating points are the figures of two rows, and the reduction of the
netlist (Section 8.2) stands in for a shorter bench, with the full netlist
as the longer run.

Every operating point of every rectifier bench failed ngspice's plain
iteration, dynamic and true gmin stepping, and then converged by source
stepping. With gmin stepping left out (option gminsteps=0 under [spice])
ngspice goes from the plain iteration to source stepping at once. On the
zero deck of one tt sample, alone beside three other runs, that took 19.5 s
instead of 48.1 s, with the same figures to six digits. The run-5 decks of
each bench at tt, rerun with gmin stepping (ngspice on copies of the run
folders, about twelve runs at once, so a heavier load than run 5's), took
1.9 to 3.4 times as long and gave:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure at tt
     - Without gmin stepping (run 5)
     - With gmin stepping
     - A tenth of the margin
   * - asymmetry_m2_pct (tran100k)
     - 0.1497
     - 0.1612
     - 0.185
   * - peak_error_pct, mode 2 (tran10u)
     - 0.8578
     - 0.8698
     - 0.91
   * - peak_change_pct, mode 1 (tran1m)
     - 3.1649
     - 3.1647
     - 0.68
   * - overshoot_m2_pct (step)
     - 0.5166
     - 0.5163
     - 1.95
   * - offset_m2_mv, sample 1 (zero)
     - -0.43507
     - -0.43506
     - 0.06
   * - inoise_na, mode 1 (noise)
     - 17.5424
     - 17.5424
     - 0.25

The changes are of the size of the spread between runs (Section 8.5): the
CI run of commit c761787, without gmin stepping, read asymmetry_m2_pct
0.1612 at tt.

Leaving out gmin stepping makes the operating point less robust. On the
schematic, sample 39 of zero at ss_hot then fails (source stepping and
ngspice's transient fallback both fail), where gmin stepping converges and
gives 0.096 mV. On the extracted netlist no run has failed: 120 zero samples
in run 5, 300 more at ss_hot (Section 8.5) and every other bench at the
three corners and at the crossings. A run that fails voids its row, so such
a failure would show in CI and not pass unseen.

In the CI run of commit c761787 (Section 8.6) source stepping failed on
the mode-2 operating point of three tt samples of zero (4, 31 and 35), and
ngspice took it from its transient fallback, which signoff notes. Those
three run folders, rerun by ngspice with gmin stepping, converged by source
stepping after gmin stepping had failed, and gave:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - tt sample
     - offset_m2_mv, fallback
     - offset_m2_mv, gmin stepping
     - supply_m2_ua, fallback
     - supply_m2_ua, gmin stepping
   * - 4
     - -1.28248
     - -1.28482
     - 259.063
     - 262.242
   * - 31
     - 1.66012
     - 1.65750
     - 266.776
     - 264.059
   * - 35
     - -0.97620
     - -0.97190
     - 202.633
     - 270.603

VO had settled to within 0.005 mV, a hundredth of the offset rows' margin
at tt (0.57 mV), but the supply current of sample 35 is 68 uA short, so the fallback
leaves a bias node unsettled. The zero bench's supply current is no row's
figure, and no ss_hot or ff_cold sample fell back. The weakness stands:
a sample whose fallback left VO unsettled would pass unseen.


8.4  Stability of the extracted loop
------------------------------------

With the nine Z capacitors of the schematic (4.5 pF), the first extracted
block overshot by 28.28, 34.26 and 28.73 % in mode 1 of the step bench at
tt, ss_hot and ff_cold against the row's 20 %, and the 1 MHz peak rose
10.55 % at tt against 10 % (rails-lumped netlist, commit a57a338; the
schematic gives 0.017, 4.48 and 0.012 %, Section 4.3). The cause was sought
by removing groups of wiring capacitors from a copy of the tt run folder,
or shorting every wiring resistor, and rerunning the step bench:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Wiring capacitors removed
     - overshoot m1 at tt (%)
   * - none
     - 28.28
   * - all
     - 0.016
   * - none, every wiring resistor shorted instead
     - 29.58
   * - those on IP and IN
     - 14.48
   * - those on the bias nets
     - 6.57
   * - the couplings between signal nets
     - 10.28
   * - those on GP and GN
     - 37.13
   * - those on Z
     - 49.83

The wiring adds poles at the sense and bias nodes that the schematic does
not have, and lowers the phase margin. The capacitance already on Z and on
GP and GN helps, since removing it makes the overshoot worse, so the fix is
more dominant-pole capacitance on Z. A probe capacitor added on Z gave, at
tt in mode 1, 15.68 % for 1 pF, 12.26 % for 2 pF (8.31 % at ss_hot),
8.84 % for 3 pF, 4.69 % for 4 pF and 1.44 % for 6 pF. Each added
picofarad moves the 1 MHz peak down as well. With 17 mos_cap cells (8.5 pF,
commit eb2f8d0) the step rows read 4.31, 5.52 and 5.72 %, but the 1 MHz
peak of mode 2 fell by up to 14.73 % against the row's 10 %. Thirteen cells
(6.5 pF, commit b93a817 on) balance the two rows: in run 4 the step and
peak_at_1mhz rows both passed at all three corners, and in run 6 at all
four (Section 8.5).
benches/study/step_loop.py takes the count of Z capacitors
(Z_CAPS = 13 in its default). The case is finding 48 of the taftile design
review.

The wiring took the damping of the input cells' own loops as well (sense
pair, G, diamond, follower, back to IP or IN). At ss_cold_4v5 (ss devices
at -40 C on 4.5 V), with IIN held at -10 uA in mode 2, a 1 uA pulse of
30 ns left a ring near 14.5 MHz on VO that fell only from 3.0 to 1.8 mV
peak to peak over 0.5 us, and the small-signal transresistance from IIN to
VO peaked at 40.9 kOhm near 14.8 MHz against 1.02 kOhm at 100 kHz. The
schematic peaks at 2.3 kOhm near 26 MHz there. tran10u read 16.67 % and
tran1m 11.65 % in mode 1 and 10.29 % in mode 2 (finding 54). These are
probes on copies of the signoff sim run folders at that corner, with the
decks kept outside the project, as are the removals below. Removing the
wiring capacitors of one group of nets at a time gave the following peaks.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Wiring capacitors removed
     - Peak of VO/IIN (kOhm)
   * - none
     - 40.9
   * - those on the diamond outputs AP, BP, AN and BN
     - 3.3
   * - those on BP and BN alone
     - 2.9
   * - those on AP and AN alone
     - 13.6
   * - those on GP and GN
     - 6.7
   * - those on IP and IN
     - 8.2
   * - those between BP, BN and the tails
     - 14.0
   * - those on VO
     - 28.9

Each of AP, BP, AN and BN carries 255 to 370 fF of wiring from the
diamonds in row 3 to the followers in row 0, and each diamond input device
drove it through its own 1/gm at 5 uA. The diamonds and their bias units
are now doubled (4 units of 0.9/2 um and 1.8/4 um for each diamond, fed by
4 units of otra_nbias and otra_pbias), so that every diamond carries
10 uA at the same current density and the followers' class-AB quiescent
stays as it was. The peak then reads 3.97 kOhm and the pulse's ring falls
under 10 uV within 0.5 us. One more picofarad on each G damped the ring as
well, but it slowed the input cells inside the main loop, so that the step
overshoot rose to 22.5 % and the 1 MHz peak of mode 1 to 20 %.

The main loop crosses over at only 1.6 to 2.2 MHz at ss_cold_4v5, because
the buffer drives the pair's conductance gA + gB through its own 1/gm: with
Z broken at the buffer's diamond, VO follows Z by 0.24 in mode 1 and 0.15
in mode 2 at IIN = 50 uA, and the core passes k = 0.50 from IIN to Z in
every mode and half-wave up to 3 MHz. Mode 2, where the buffer's p follower
sinks iA + iB, therefore has the lower loop gain, and its 1 MHz peak fell
10 to 12 % under the 100 kHz one at ss_cold_4v5, on the schematic as well.
The buffer's p follower is now 16 units of 5/1 um instead of 8, and VO
follows Z by 0.21 in mode 2. The two changes together cost 31.3 uA of
supply at ff_cold (Section 8.5).


8.5  Rows on the schematic and after extraction
-----------------------------------------------

Each binding row is listed below with the worst figure at each corner of
signoff/taftile.toml on the schematic (S) and on the extracted otra_rect
(E), with the diamonds and the buffer's p follower of Section 8.4. E comes
from run 6, signoff run signoff/taftile.toml after make on eight cores at
the commit that brought that change. S comes from signoff sim
signoff/taftile.toml tran100k tran10u tran1m noise step zero --schematic at
each corner. The offset rows give mean minus and plus three sigma of their
40 samples, and ss_cold_4v5 is not among their corners.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Row (limit)
     - tt S
     - tt E
     - ss_hot S
     - ss_hot E
     - ff_cold S
     - ff_cold E
     - ss_cold_4v5 S
     - ss_cold_4v5 E
   * - asymmetry_mode1 (2 %)
     - 0.082
     - 0.000
     - 0.064
     - 0.076
     - 0.124
     - 0.099
     - 0.094
     - 0.077
   * - asymmetry_mode2 (2 %)
     - 0.087
     - 0.077
     - 0.027
     - 0.087
     - 0.186
     - 0.197
     - 0.516
     - 0.541
   * - offset_mode1 and 2 (5 mV)
     - -3.13, 3.68
     - -4.30, 4.44
     - -3.37, 3.98
     - -4.78, 5.11
     - -2.95, 3.53
     - -3.79, 3.81
     -
     -
   * - low_level_error (10 %)
     - 1.41
     - 3.60
     - 2.09
     - 4.05
     - 1.33
     - 3.58
     - 2.30
     - 4.21
   * - peak_at_1mhz (10 %)
     - 4.66
     - 6.17
     - 3.46
     - 2.62
     - 5.13
     - 6.15
     - 5.92
     - 8.93
   * - supply_current (500 uA)
     - 445.7
     - 447.5
     - 457.1
     - 457.7
     - 464.2
     - 467.1
     - 454.6
     - 457.3
   * - input_noise (20 nA)
     - 17.26
     - 17.44
     - 18.91
     - 19.64
     - 16.57
     - 16.76
     - 16.74
     - 16.95
   * - step_overshoot (20 %)
     - 0.017
     - 0.56
     - 0.011
     - 13.03
     - 0.012
     - 0.024
     - 0.230
     - 2.78

Every row but the offset passes after extraction at the four corners. The
offset rows fail at ss_hot, where mean plus three sigma of their 40 samples
reads 5.11 mV against 5 mV, and stand in signoff/pending. The figures that
differ most between the two netlists:

- The offset at ss_hot has no margin after extraction (finding 52). The
  samples are drawn device by device in netlist order, so a layout with
  other devices draws other samples. 300 samples of zero at ss_hot on the
  netlist of run 6 (signoff sim signoff/taftile.toml zero --corner ss_hot
  --samples 300, seeds 1 to 300) give a mean of 0.30 mV and a sigma of
  1.43 mV, 4.60 mV at mean plus three sigma, and the first 40 of them are
  the row's. On the layout before the change of Section 8.4 the same
  command gave 5.10 mV (sigma 1.62 mV) while the row read 4.83 mV. Adding
  the devices of that change at the end of the old netlist, which keeps
  the draw of every other device, moved the row's 40-sample figure at
  ss_hot from 4.827 to 4.836 mV, so the change itself leaves the offset as
  it was. Without mismatch the two netlists agree: 0.223 mV at ss_hot and
  0.149 mV at tt extracted, 0.208 and 0.141 mV on the schematic.
- low_level_error reads 3.6 to 4.2 % against 1.3 to 2.3 %, because the
  extracted pair's resistance lies 2 to 2.5 % above the schematic's
  (Section 6.2) and the wiring of IP, IN and VO adds its terms
  (Section 7.4).
- step_overshoot reaches 13.03 % at ss_hot in mode 2, where the buffer's
  wider p follower raised the loop gain, against nearly nothing on the
  schematic (Section 8.4).
- input_noise rises by 0.73 nA at ss_hot to 19.64 nA, 0.36 nA under its
  limit, and mode 1 at ss_hot is the tightest row of the block after the
  offset.
- asymmetry_mode2 reads up to 0.54 % at ss_cold_4v5 on both netlists. The
  reduced netlist that CI simulates joins VDD and reads this row low by
  0.19 to 0.35 points on the layout before the change (finding 53).

The extraction is not repeatable. On the layout before the change, three
CI runs extracted the same GDS into 99589 or 99599 wiring resistors, with
the resistances of the rails and of VO spread differently, and
low_level_error at ff_cold moved from 4.39 to 4.52 % with the netlist, the
widest spread of any row and under a fortieth of its margin. Two
extractions of this layout (make, and signoff extract a second time) gave
1387 devices and 80390 wiring resistors each, with the same values, and
differed only in the names of the inner nodes of IIN, as two of the earlier
ones did.

The rows hold with an ideal input source. tran1m was run again on copies
of run 6's folders at tt, ss_hot and ff_cold with a capacitor from IIN to
ground beside the bench's shunt. With 1 pF (shunt 1 GOhm) the largest
peak_change_pct reads 6.74 % (tt), 4.31 % (ss_hot) and 6.41 % (ff_cold).
With the shunt at 10 MOhm, 2 pF gives 14.58 % in mode 2 at ss_hot and
6.52 % at ff_cold, and 5 pF gives 12.42 % in mode 2 at ss_hot and 15.74 %
in mode 1 and 23.36 % in mode 2 at ff_cold, against 10 %. IIN swings by
about 3 V at each zero crossing before the other diode conducts, and the
capacitance delays that hand-over.

The faults of run 6 were caught on the extracted netlist of their faulty
layout: ma_width_half by low_level_error (604.1 % at ss_cold_4v5, all
sixteen values from 207.0 % up) and m3_open by asymmetry_mode1 (185.0 % at
tt, all four corners from 178.0 % up).


8.6  CI time
------------

.ci/run was run on clean clones with an empty HOME under taskset on two
CPUs (taskset -c 0,1): on commit 503ddf1 while full-netlist runs of Section
8.2 and short probes used other cores of the machine, and on commit c761787
with the machine otherwise idle. Both passed (SIGNOFF OPEN, with pending
rows only), in 54 min 24 s and 25 min 5 s. The phases are below, in
seconds of wall time as .ci/run prints them. signoff runs some checks side
by side, so its checks add up to more than its phase.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Phase or check
     - 503ddf1, loaded (s)
     - c761787, idle (s)
   * - install
     - 1.5
     - 1.2
   * - build (make)
     - 174.1
     - 110.4
   * - layout_check (make check-layout)
     - 13.7
     - 8.3
   * - tests (make test)
     - 272.3
     - 132.0
   * - signoff, whole
     - 2801.5
     - 1252.2
   * - signoff drc
     - 79.1
     - 62.7
   * - signoff lvs
     - 240.6
     - 111.1
   * - signoff pex
     - 297.5
     - 129.3
   * - signoff lef
     - 11.6
     - 6.9
   * - signoff spec
     - 2498.2
     - 1066.4
   * - signoff faults
     - 302.0
     - 185.1
   * - total
     - 3263
     - 1505

The spec phase is most of the run. Its runs took, from their folders, the
times below (s a run). The loaded run's cores shared the machine with
single-threaded ngspice runs on the other six, which more than doubled the
zero and noise runs.

.. list-table::
   :header-rows: 1
   :widths: 28 16 28 28

   * - Bench
     - Runs
     - 503ddf1, loaded
     - c761787, idle
   * - zero
     - 120
     - 24.5
     - 8.8
   * - tran100k
     - 3
     - 56.2
     - 61.0
   * - tran10u
     - 3
     - 46.7
     - 20.1
   * - tran1m
     - 6
     - 94.4
     - 45.1
   * - noise
     - 3
     - 232.0
     - 115.4
   * - step
     - 3
     - 76.4
     - 44.7

A first run on the clean clone of commit 3329400 failed in the tests phase,
because the layout check's tests did not yet expect the rectifier's
floorplan in make check-layout (fixed in 503ddf1). The loaded run left
about 6 minutes to the 60, the idle one 35. Each operating point of the
zero bench costs about 2300 Newton iterations of source stepping
(ngspice's rusage, one tt sample), 9 s of a loaded run's 20 s. Probes on
copies of that deck showed the plain iteration failing on the DUT with VA
and VB held by sources (1976 iterations) and on the servo and replica
without the DUT (643), and neither a .nodeset of VA and VB, a lower itl1,
nor a DC sweep of MODE in eight steps (21936 iterations) made it cheaper.


8.7  Crossings on the extracted netlist
---------------------------------------

Slow devices at -40 C on 4.5 V are a corner of signoff/taftile.toml
(ss_cold_4v5), so every row without corners of its own is held there in
CI (Section 8.5). The other crossings ran once outside CI on the extracted
otra_rect of this layout. The two transistor crossings ran every rectifier
bench with signoff sim and a configuration that includes
signoff/taftile.toml and adds them as corners (ss at -40 C on 5.0 V with
res and cap high, ff at 125 C on 4.5 V with res and cap low), zero without
mismatch. signoff sim sets the kit's passive corner with the transistor
corner and gives the extracted wiring at its nominal values, so the passive
crossings were run with python3 benches/study/passive_crossing.py on copies
of finished run folders: the ss_hot decks of tran100k, tran10u and zero
with every wiring resistor and capacitor scaled by 0.85 and the kit's
res_low__cap_low, and the ff_cold decks with 1.15 and res_high__cap_high.
The study copies signoff's .spiceinit beside each deck.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row (worst, limit)
     - ss, -40 C, 5.0 V
     - ff, 125 C, 4.5 V
     - ss_hot, wiring low
     - ff_cold, wiring high
     - Limit
   * - asymmetry_mode1 (%)
     - 0.090
     - 0.111
     - 0.054
     - 0.100
     - 2
   * - asymmetry_mode2 (%)
     - 0.275
     - 0.066
     - 0.078
     - 0.194
     - 2
   * - supply_current (uA)
     - 461.4
     - 459.0
     - 457.6
     - 467.6
     - 500
   * - low_level_error (%)
     - 3.44
     - 5.90
     - 3.74
     - 3.93
     - 10
   * - peak_at_1mhz (%)
     - 6.13
     - 2.88
     -
     -
     - 10
   * - input_noise (nA)
     - 16.88
     - 19.74
     -
     -
     - 20
   * - step_overshoot (%)
     - 0.34
     - 13.28
     -
     -
     - 20
   * - offset without mismatch (mV)
     - 0.141
     - 0.382
     - 0.221
     - 0.121
     -

All held. input_noise at ff 125 C on 4.5 V is the tightest figure, 0.26 nA
under its limit; before the diamond change of Section 8.4 it read 20.02 nA
there, over it, and tran10u read 14.53 % at ss, -40 C, 5.0 V. The passive
crossings move the asymmetry by at most 0.021 points from the ss_hot and
ff_cold figures of Section 8.5 and the offset by 2 uV.
