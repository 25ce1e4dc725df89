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
        match description::load(file) {
            Ok(description) => descriptions.push(description),
            Err(error) => errors.push(error.to_string()),
        }
    }
    let mut names = std::collections::BTreeMap::new();
    for description in &descriptions {
        if let Some(other) = names.insert(description.name.clone(), description.file.clone()) {
            errors.push(format!(
                "{}: cell name `{}` is also given by {}",
                description.file.display(),
                description.name,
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
        let cell = layout::draw(description);
        let base = out.join(&description.name);
        let spice = base.with_extension("spice");
        std::fs::write(&spice, netlist::write(description)).map_err(|error| format!("{}: {error}", spice.display()))?;
        let gds_path = base.with_extension("gds");
        gds::write(&cell, &gds_path)?;
        let lef_path = base.with_extension("lef");
        lef::write(&cell, description, &lef_path)?;
        written.extend([spice, gds_path, lef_path]);
    }
    Ok(written)
}
