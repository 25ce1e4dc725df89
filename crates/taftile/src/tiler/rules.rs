// ============================================================================
// rules.rs : sky130A layers and rule values
// ============================================================================
//
// Every length is in nanometres. Each value carries the rule name used by the
// kit's Magic deck (sky130A.tech, drc section) or KLayout deck (sky130A_mr.drc).

// ----------------------------------------------------------------------------
// GDS layers
// ----------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub number: i16,
    pub datatype: i16,
}

const fn layer(number: i16, datatype: i16) -> Layer {
    Layer { number, datatype }
}

pub const DNWELL:      Layer = layer(64, 18);
pub const NWELL:       Layer = layer(64, 20);
pub const DIFF:        Layer = layer(65, 20);
pub const TAP:         Layer = layer(65, 44);
pub const POLY:        Layer = layer(66, 20);
pub const LICON:       Layer = layer(66, 44);
pub const NPC:         Layer = layer(95, 20);
pub const NSDM:        Layer = layer(93, 44);
pub const PSDM:        Layer = layer(94, 20);
pub const HVI:         Layer = layer(75, 20);
pub const HVNTM:       Layer = layer(125, 20);
pub const LI:          Layer = layer(67, 20);
pub const MCON:        Layer = layer(67, 44);
pub const MET1:        Layer = layer(68, 20);
pub const VIA1:        Layer = layer(68, 44);
pub const MET2:        Layer = layer(69, 20);
pub const MET2_LABEL:  Layer = layer(69, 5);
pub const MET2_PIN:    Layer = layer(69, 16);
pub const PR_BOUNDARY: Layer = layer(235, 4);

// ----------------------------------------------------------------------------
// Grid and devices
// ----------------------------------------------------------------------------

/// Manufacturing grid (x.1b).
pub const GRID: i64 = 5;

/// Least gate length (poly.13) and transistor width (diff/tap.2) of the
/// thick-oxide devices.
pub const G5V0D10V5_MIN_L: i64 = 500;
pub const G5V0D10V5_MIN_W: i64 = 420;

// ----------------------------------------------------------------------------
// Diffusion and tap
// ----------------------------------------------------------------------------

/// MV diffusion spacing (diff/tap.15a).
pub const MV_DIFF_SPACE: i64 = 300;
/// MV n-diffusion to MV p-tap spacing (diff/tap.15b).
pub const MV_NDIFF_TO_PTAP: i64 = 370;
/// MV diffusion to MV tap spacing (diff/tap.3).
pub const MV_DIFF_TO_TAP: i64 = 270;
/// Diffusion overhang of a gate (poly.7).
pub const DIFF_PAST_GATE: i64 = 250;
/// N-well overlap of MV p-diffusion (diff/tap.17).
pub const NWELL_ENCLOSE_MV_PDIFF: i64 = 330;
/// N-well overlap of MV n-tap (diff/tap.19).
pub const NWELL_ENCLOSE_MV_NTAP: i64 = 330;
/// P-tap to n-well spacing (diff/tap.11).
pub const PTAP_TO_NWELL: i64 = 130;
/// MV n-tap in n-well to p-tap spacing (Magic's diff/tap.20 + diff/tap.17,19).
pub const MV_NTAP_TO_PTAP: i64 = 760;
/// High-voltage n-well to p-tap spacing (hvdifftap.20, not run by the
/// sign-off decks).
pub const HV_NWELL_TO_PTAP: i64 = 430;
/// High-voltage n-diffusion to n-well spacing (hvdifftap.24).
pub const HV_NDIFF_TO_NWELL: i64 = 430;
/// HVI enclosure of diffusion and tap (hvdifftap.22, not run by the
/// sign-off decks).
pub const HVI_ENCLOSE_DIFFTAP: i64 = 180;

// ----------------------------------------------------------------------------
// Wells
// ----------------------------------------------------------------------------

/// N-well width (nwell.1).
pub const NWELL_WIDTH: i64 = 840;
/// N-well spacing (nwell.2a).
pub const NWELL_SPACE: i64 = 1270;

// ----------------------------------------------------------------------------
// Deep n-well
// ----------------------------------------------------------------------------

/// Width (dnwell.2 in Magic's deck).
pub const DNWELL_WIDTH: i64 = 3000;
/// N-well reach outside the deep n-well edge (nwell.5).
pub const NWELL_ENCLOSE_DNWELL: i64 = 400;
/// N-well reach inside the deep n-well edge, the deep n-well's enclosure of
/// the n-well hole (nwell.6).
pub const DNWELL_ENCLOSE_NWELL_HOLE: i64 = 1030;

// ----------------------------------------------------------------------------
// Implants and markers
// ----------------------------------------------------------------------------

/// Implant enclosure of diffusion and tap (nsd.5a, psd.5a).
pub const IMPLANT_ENCLOSE: i64 = 125;
/// Implant width and spacing (nsdm.1, nsdm.2, psdm.1, psdm.2).
pub const IMPLANT_WIDTH: i64 = 380;
/// HVI enclosure of MV diffusion and tap, as Magic's HVI output grows it.
pub const HVI_ENCLOSE: i64 = 185;
/// HVNTM enclosure of MV n-diffusion (hvntm.3).
pub const HVNTM_ENCLOSE: i64 = 185;
/// HVNTM width (hvntm.1).
pub const HVNTM_WIDTH: i64 = 700;
/// HVNTM spacing (hvntm.2). Magic rebuilds HVNTM from the n-diffusion and
/// cuts it 0.185 um around every p-tap before it checks this.
pub const HVNTM_SPACE: i64 = 700;

// ----------------------------------------------------------------------------
// Latch-up
// ----------------------------------------------------------------------------

/// Reach of a tap contact (LU.2, LU.2.1, LU.3 in Magic's full deck). The
/// deck grows the contact cuts in squares by this much, 15 um from the centre
/// of a 0.17 um cut, and flags any diffusion left outside.
pub const LATCHUP_REACH: i64 = 14915;
/// Grow step of the p-tap reach (ptap_reach, dptap_reach), at most the
/// n-well width, so that the reach never jumps an n-well.
pub const PTAP_REACH_STEP: i64 = 840;
/// Grow step of the n-tap reach (ntap_reach), at most the n-well spacing,
/// so that the reach never jumps from one n-well to another.
pub const NTAP_REACH_STEP: i64 = 1270;

// ----------------------------------------------------------------------------
// Poly
// ----------------------------------------------------------------------------

/// Poly spacing (poly.2).
pub const POLY_SPACE: i64 = 210;
/// Poly overhang of a transistor (poly.8).
pub const POLY_ENDCAP: i64 = 130;
/// Poly spacing to diffusion (poly.4).
pub const POLY_TO_DIFF: i64 = 75;
/// Poly spacing to MV tap (poly.5).
pub const POLY_TO_TAP: i64 = 55;

// ----------------------------------------------------------------------------
// Local interconnect contact
// ----------------------------------------------------------------------------

/// Contact width (licon.1).
pub const LICON_SIZE: i64 = 170;
/// Contact spacing (licon.2).
pub const LICON_SPACE: i64 = 170;
/// Diffusion contact to gate (licon.11).
pub const LICON_TO_GATE: i64 = 55;
/// Diffusion overlap of its contact (licon.5a).
pub const DIFF_ENCLOSE_LICON: i64 = 40;
/// Diffusion overlap of its contact in one direction (licon.5c).
pub const DIFF_ENCLOSE_LICON_ONE: i64 = 60;
/// Poly overlap of its contact (licon.8).
pub const POLY_ENCLOSE_LICON: i64 = 50;
/// Poly overlap of its contact in one direction (licon.8a).
pub const POLY_ENCLOSE_LICON_ONE: i64 = 80;
/// Poly contact spacing to p-diffusion (licon.9 with psdm.5a), the larger of
/// the two poly contact spacings to diffusion (licon.14 gives 190).
pub const POLY_LICON_TO_DIFF: i64 = 235;
/// NPC enclosure of a poly contact, as Magic grows it.
pub const NPC_ENCLOSE_LICON: i64 = 100;
/// Diffusion contact spacing to NPC (licon.4).
pub const DIFF_LICON_TO_NPC: i64 = 90;
/// NPC width (npc.1).
pub const NPC_WIDTH: i64 = 270;

// ----------------------------------------------------------------------------
// Local interconnect
// ----------------------------------------------------------------------------

/// Width (li.1).
pub const LI_WIDTH: i64 = 170;
/// Spacing (li.3).
pub const LI_SPACE: i64 = 170;
/// Overlap of a contact in one direction (li.5).
pub const LI_ENCLOSE_LICON_ONE: i64 = 80;

// ----------------------------------------------------------------------------
// Metal 1 and its contact
// ----------------------------------------------------------------------------

/// Contact width (ct.1).
pub const MCON_SIZE: i64 = 170;
/// Contact spacing (ct.2).
pub const MCON_SPACE: i64 = 190;
/// Metal 1 overlap of mcon (met1.4).
pub const MET1_ENCLOSE_MCON: i64 = 30;
/// Metal 1 overlap of mcon in one direction (met1.5).
pub const MET1_ENCLOSE_MCON_ONE: i64 = 60;
/// Width (met1.1).
pub const MET1_WIDTH: i64 = 140;
/// Spacing (met1.2).
pub const MET1_SPACE: i64 = 140;

// ----------------------------------------------------------------------------
// Via 1 and metal 2
// ----------------------------------------------------------------------------

/// Via width (via.1a).
pub const VIA1_SIZE: i64 = 150;
/// Via spacing (via.2).
pub const VIA1_SPACE: i64 = 170;
/// Metal 1 overlap of via (via.4a).
pub const MET1_ENCLOSE_VIA1: i64 = 55;
/// Metal 1 overlap of via on two adjacent edges (via.5a).
pub const MET1_ENCLOSE_VIA1_ONE: i64 = 85;
/// Metal 2 overlap of via (met2.4).
pub const MET2_ENCLOSE_VIA1: i64 = 55;
/// Metal 2 overlap of via on two adjacent edges (met2.5).
pub const MET2_ENCLOSE_VIA1_ONE: i64 = 85;
/// Width (met2.1).
pub const MET2_WIDTH: i64 = 140;
/// Spacing (met2.2).
pub const MET2_SPACE: i64 = 140;

/// Round up to the manufacturing grid.
pub fn snap_up(value: i64) -> i64 {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

/// Round down to the manufacturing grid.
pub fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}
