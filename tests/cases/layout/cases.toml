# ============================================================================
# cases.toml : layout check cases made from the built cells
# ============================================================================
# Each case starts from build/cells/CELL.gds (or from CELL.gds in the folder
# `built`), or from the cell rebuilt with the pattern given in `tiled`,
# applies its edit and runs the layout check against `description` (the
# cell's own description unless given). `expect` is "pass", "cannot run" or
# the properties that must fail. Each `shows` entry is a pattern that must
# match one line of the report.

# ----------------------------------------------------------------------------
# Centroid limit, one unit of device C moved
# ----------------------------------------------------------------------------

[[case]]
name   = "gate_moved_4nm"
cell   = "mode_switch_n"
move   = [{ row = 1, slots = [3], dx = 4 }]
expect = "pass"
shows  = ['row 1 .* spread 4\.0 nm, limit 5 nm pass']

[[case]]
name   = "gate_moved_5nm"
cell   = "mode_switch_n"
move   = [{ row = 1, slots = [3], dx = 5 }]
expect = "pass"
shows  = ['row 1 .* spread 5\.0 nm, limit 5 nm pass']

[[case]]
name   = "gate_moved_6nm"
cell   = "mode_switch_n"
move   = [{ row = 1, slots = [3], dx = 6 }]
expect = ["centroid"]
shows  = ['row 1 .* spread 6\.0 nm, limit 5 nm FAIL']

# ----------------------------------------------------------------------------
# Unequal pairs in both orders
# ----------------------------------------------------------------------------

[[case]]
name   = "a_left_of_b"
cell   = "nmirror_abba"
move   = [{ row = 1, slots = [1, 4], dx = -6 }]
expect = ["centroid"]
shows  = ['row 1 A \(13\.7940, .* B \(13\.8000, .* spread 6\.0 nm']

[[case]]
name   = "b_left_of_a"
cell   = "nmirror_abba"
move   = [{ row = 1, slots = [1, 4], dx = 6 }]
expect = ["centroid"]
shows  = ['row 1 A \(13\.8060, .* B \(13\.8000, .* spread 6\.0 nm']

[[case]]
name   = "row_1_worse"
cell   = "mos_resistor"
move   = [{ row = 1, slots = [1, 4], dx = 6 }, { row = 2, slots = [1, 4], dx = 2 }]
expect = ["centroid"]
shows  = ['row 1 .* spread 6\.0 nm, limit 5 nm FAIL', 'row 2 .* spread 2\.0 nm, limit 5 nm pass']

[[case]]
name   = "row_2_worse"
cell   = "mos_resistor"
move   = [{ row = 1, slots = [1, 4], dx = 2 }, { row = 2, slots = [1, 4], dx = 6 }]
expect = ["centroid"]
shows  = ['row 1 .* spread 2\.0 nm, limit 5 nm pass', 'row 2 .* spread 6\.0 nm, limit 5 nm FAIL']

# ----------------------------------------------------------------------------
# Tilings of the MA/MB pair (design review findings 6 and 7)
# ----------------------------------------------------------------------------

[[case]]
name   = "aabb_over_bbaa"
cell   = "mos_resistor"
tiled  = ["AABB", "BBAA"]
expect = ["centroid"]
shows  = ['row 1 .* FAIL', 'row 2 .* FAIL']

[[case]]
name        = "aabb_over_bbaa_as_common_centroid"
cell        = "mos_resistor"
tiled       = ["AABB", "BBAA"]
description = "tests/cases/layout/checked_as_common_centroid/mos_resistor.toml"
expect      = "pass"
shows       = ['centroid: array .* spread 0\.0 nm']

[[case]]
name   = "ma_mb_aabb"
cell   = "mos_resistor"
tiled  = ["AABB", "AABB"]
expect = ["centroid"]
shows  = ['row 1 .* FAIL', 'row 2 .* FAIL']

[[case]]
name   = "ma_mb_abba"
cell   = "mos_resistor"
tiled  = ["ABBA", "ABBA"]
expect = "pass"

[[case]]
name        = "same_identity"
cell        = "mos_resistor"
description = "tests/cases/layout/same_identity/mos_resistor.toml"
expect      = ["identity", "devices"]
shows       = ['devices A and B both have gate VA', 'device B is not found']

[[case]]
name         = "unlabelled_gate_net"
cell         = "mos_resistor"
remove_label = "VB"
expect       = ["identity", "devices", "centroid"]
shows        = ['the transistor at \([0-9.]+, [0-9.]+\) has a net that reaches no port label', 'device B is not found']

# ----------------------------------------------------------------------------
# Dummies and rings
# ----------------------------------------------------------------------------

[[case]]
name   = "no_end_dummy"
cell   = "mos_resistor"
remove = { row = 2, slot = -1 }
expect = ["dummy"]
shows  = ['row 2 ends with A ', 'row 1 begins and ends in a dummy pass']

[[case]]
name   = "ring_gap_one_grid_step"
cell   = "nmirror_abba"
cut    = { ring = 0, side = "right" }
expect = ["ring"]
shows  = ['not a closed ring \(0 holes\)']

[[case]]
name   = "isolated_outer_ring_cut"
cell   = "mos_resistor"
cut    = { ring = 2, side = "left" }
expect = ["ring"]
shows  = ['the tap shape at \(0\.185, 0\.185\) .* not a closed ring', '2 of 3 tap shapes are closed rings, the isolated guard ring needs 3']

[[case]]
name   = "isolated_inner_ring_cut"
cell   = "mos_resistor"
cut    = { ring = 0, side = "top" }
expect = ["ring"]
shows  = ['the tap shape at \(11\.405, 2\.815\) .* not a closed ring']

[[case]]
name         = "isolated_without_deep_nwell"
cell         = "mos_resistor"
remove_layer = [64, 18]
expect       = ["ring"]
shows        = ['deep n-well leaves part of the inner ring uncovered']

# ----------------------------------------------------------------------------
# Rings with tap strips (issue 12)
# ----------------------------------------------------------------------------

[[case]]
name        = "row_strip_joined"
cell        = "lu_nfet_substrate"
built       = "build/cases"
description = "tests/cases/descriptions/lu_nfet_substrate.toml"
expect      = "pass"
shows       = ['1 closed ring around 28 diffusions, the inner one with 2 holes between its tap strips pass']

[[case]]
name        = "row_strip_cut_left"
cell        = "lu_nfet_substrate"
built       = "build/cases"
description = "tests/cases/descriptions/lu_nfet_substrate.toml"
cut_strip   = { strip = 0, end = "left" }
expect      = ["ring"]
shows       = ['not a closed ring \(the hole at .* is no rectangle, so a strip or a side is cut\)']

[[case]]
name        = "row_strip_cut_right_nwell"
cell        = "lu_pfet_nwell"
built       = "build/cases"
description = "tests/cases/descriptions/lu_pfet_nwell.toml"
cut_strip   = { strip = 0, end = "right" }
expect      = ["ring"]
shows       = ['hole at .* is no rectangle', '0 of 1 tap shapes are closed rings']

[[case]]
name        = "row_strip_cut_isolated"
cell        = "lu_nfet_isolated"
built       = "build/cases"
description = "tests/cases/descriptions/lu_nfet_isolated.toml"
cut_strip   = { strip = 0, end = "left" }
expect      = ["ring"]
shows       = ['hole at .* is no rectangle', '2 of 3 tap shapes are closed rings, the isolated guard ring needs 3']

[[case]]
name        = "column_strip_cut_top"
cell        = "lu_columns"
built       = "build/cases"
description = "tests/cases/descriptions/lu_columns.toml"
cut_strip   = { strip = 0, end = "top" }
expect      = ["ring"]
shows       = ['hole at .* is no rectangle']

[[case]]
name        = "column_strip_cut_bottom"
cell        = "lu_columns"
built       = "build/cases"
description = "tests/cases/descriptions/lu_columns.toml"
cut_strip   = { strip = 0, end = "bottom" }
expect      = ["ring"]
shows       = ['hole at .* is no rectangle']

[[case]]
name        = "ring_with_strips_cut_top"
cell        = "lu_nfet_substrate"
built       = "build/cases"
description = "tests/cases/descriptions/lu_nfet_substrate.toml"
cut         = { ring = 0, side = "top" }
expect      = ["ring"]
shows       = ['not a closed ring \(its outline is no rectangle\)']

# ----------------------------------------------------------------------------
# Inputs the check cannot read
# ----------------------------------------------------------------------------

[[case]]
name   = "missing_gds"
cell   = "nmirror_abba"
gds    = "missing"
expect = "cannot run"
shows  = ['no such GDS']

[[case]]
name   = "truncated_gds"
cell   = "nmirror_abba"
gds    = "truncated"
expect = "cannot run"
shows  = ['unreadable GDS']

[[case]]
name   = "garbled_gds"
cell   = "nmirror_abba"
gds    = "garbled"
expect = "cannot run"
shows  = ['unreadable GDS']

[[case]]
name        = "description_of_another_cell"
cell        = "nmirror_abba"
description = "cells/mos_resistor.toml"
expect      = "cannot run"
shows       = ['the cell is `nmirror_abba`, the description is `mos_resistor`']

[[case]]
name        = "missing_description"
cell        = "nmirror_abba"
description = "tests/cases/layout/nmirror_abba_missing.toml"
expect      = "cannot run"
shows       = ['no such description']

[[case]]
name        = "garbled_description"
cell        = "nmirror_abba"
description = "tests/cases/descriptions/garbled.toml"
expect      = "cannot run"
shows       = ['unreadable description']

[[case]]
name        = "unknown_pattern_keyword"
cell        = "nmirror_abba"
description = "tests/cases/descriptions/unknown_pattern.toml"
expect      = "cannot run"
shows       = ['unknown pattern `zigzag`']
