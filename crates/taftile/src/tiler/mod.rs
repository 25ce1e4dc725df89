// ============================================================================
// mod.rs : array tiler, from cell description to SPICE, GDS and LEF
// ============================================================================

pub mod cell;
pub mod description;
pub mod gds;
pub mod geometry;
pub mod layout;
pub mod lef;
pub mod measure;
pub mod netlist;
pub mod pattern;
pub mod rules;
pub mod strips;
pub mod terminals;
pub mod unit;

use std::path::{Path, PathBuf};

use cell::{CellDescription, RingKind};

/// Refuse a drawn cell that breaks a well or tap rule which the sign-off
/// decks do not run, a latch-up rule, or the strapping of its source and
/// drain columns. An isolated array must yield every well figure, and an
/// array its columns.
pub fn well_rules(description: &CellDescription, cell: &layout::Cell) -> Result<(), String> {
    let fail = |message: String| format!("{}: cell {}: {message}", description.file().display(), description.name());
    let figures = measure::measure(&cell.drawing).map_err(fail)?;
    let latch_up = measure::latch_up(&cell.drawing).map_err(fail)?;
    let terminal_figures = terminals::measure(&cell.drawing);
    let mut violations = measure::check(&figures);
    violations.extend(measure::check_latch_up(&latch_up));
    violations.extend(terminals::check(&terminal_figures));
    if !violations.is_empty() {
        let list: Vec<String> = violations.iter().map(ToString::to_string).collect();
        return Err(fail(format!("drawn geometry breaks {}", list.join(", "))));
    }
    let isolated = matches!(
        description,
        CellDescription::Array(array)
            if array.guard_ring.as_ref().is_some_and(|ring| ring.kind == RingKind::Isolated)
    );
    let all = [
        figures.nwell_outside_dnwell,
        figures.nwell_inside_dnwell,
        figures.ntap_to_ptap,
        figures.nwell_to_ptap,
        figures.hvi_around_difftap,
    ];
    if isolated && all.iter().any(Option::is_none) {
        return Err(fail(format!("an isolated array must show every well figure, found {figures:?}")));
    }
    if matches!(description, CellDescription::Array(_)) && terminal_figures.licon_to_mcon.is_none() {
        return Err(fail("an array must show its source and drain columns, found none".to_string()));
    }
    Ok(())
}

/// What a build wrote, and the tap strips of each cell that has any.
#[derive(Clone, Debug, Default)]
pub struct Built {
    pub files: Vec<PathBuf>,
    pub strips: Vec<(String, layout::Strips)>,
}

/// Read every description first and write nothing unless all of them are
/// sound; then write NAME.gds, NAME.lef and NAME.spice for each into `out`.
pub fn build(files: &[PathBuf], out: &Path) -> Result<Built, String> {
    let mut descriptions = Vec::new();
    let mut errors = Vec::new();
    for file in files {
        match description::load_cell(file) {
            Ok(description) => descriptions.push(description),
            Err(error) => errors.push(error.to_string()),
        }
    }
    let mut names = std::collections::BTreeMap::new();
    for description in &descriptions {
        if let Some(other) = names.insert(description.name().to_string(), description.file().to_path_buf()) {
            errors.push(format!(
                "{}: cell name `{}` is also given by {}",
                description.file().display(),
                description.name(),
                other.display()
            ));
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }

    // Draw and check every cell before the first file is written
    let mut drawn = Vec::new();
    let mut built = Built::default();
    for description in &descriptions {
        let (cell, subcircuit) = match description {
            CellDescription::Array(array) => match strips::plan(array) {
                Ok(strips) => {
                    if !strips.is_empty() {
                        built.strips.push((array.name.clone(), strips.clone()));
                    }
                    (layout::draw_with(array, &strips), netlist::write(array))
                }
                Err(error) => {
                    let refused = description::DescriptionError { file: array.file.clone(), key: error.key, message: error.message };
                    errors.push(refused.to_string());
                    continue;
                }
            },
            CellDescription::Ring(ring) => (layout::draw_ring_cell(ring), netlist::write_ring(ring)),
        };
        match well_rules(description, &cell) {
            Ok(()) => drawn.push((description, cell, subcircuit)),
            Err(error) => errors.push(error),
        }
    }
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }

    std::fs::create_dir_all(out).map_err(|error| format!("{}: {error}", out.display()))?;
    for (description, cell, subcircuit) in drawn {
        let base = out.join(description.name());
        let spice = base.with_extension("spice");
        std::fs::write(&spice, subcircuit).map_err(|error| format!("{}: {error}", spice.display()))?;
        let gds_path = base.with_extension("gds");
        gds::write(&cell, &gds_path)?;
        let lef_path = base.with_extension("lef");
        lef::write(&cell, description, &lef_path)?;
        built.files.extend([spice, gds_path, lef_path]);
    }
    Ok(built)
}
