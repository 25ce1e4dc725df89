// ============================================================================
// lib.rs : taftile array compiler
// ============================================================================

pub mod description;
pub mod gds;
pub mod geometry;
pub mod layout;
pub mod lef;
pub mod measure;
pub mod netlist;
pub mod pattern;
pub mod rules;

use std::path::{Path, PathBuf};

/// Read every description first and write nothing unless all of them are
/// sound; then write NAME.gds, NAME.lef and NAME.spice for each into `out`.
pub fn build(files: &[PathBuf], out: &Path) -> Result<Vec<PathBuf>, String> {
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

    std::fs::create_dir_all(out).map_err(|error| format!("{}: {error}", out.display()))?;
    let mut written = Vec::new();
    for description in &descriptions {
        let (cell, subcircuit) = match description {
            description::CellDescription::Array(array) => (layout::draw(array), netlist::write(array)),
            description::CellDescription::Ring(ring) => (layout::draw_ring_cell(ring), netlist::write_ring(ring)),
        };
        let base = out.join(description.name());
        let spice = base.with_extension("spice");
        std::fs::write(&spice, subcircuit).map_err(|error| format!("{}: {error}", spice.display()))?;
        let gds_path = base.with_extension("gds");
        gds::write(&cell, &gds_path)?;
        let lef_path = base.with_extension("lef");
        lef::write(&cell, description, &lef_path)?;
        written.extend([spice, gds_path, lef_path]);
    }
    Ok(written)
}
