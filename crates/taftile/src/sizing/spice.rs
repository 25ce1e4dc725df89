// ============================================================================
// spice.rs : ngspice batch runs and their result tables
// ============================================================================

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Line that every deck echoes after its last analysis; a log without it
/// comes from a run that stopped early.
pub const DONE_MARKER: &str = "taftile run complete";

/// Name of the table that every deck writes with wrdata.
pub const TABLE_FILE: &str = "table.txt";

/// The kit's combined model library.
pub fn model_library() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let pdk = std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string());
    let library = Path::new(&root).join(&pdk).join("libs.tech/combined/sky130.lib.spice");
    if !library.is_file() {
        return Err(format!("{}: no such model library", library.display()));
    }
    Ok(library)
}

/// Run one deck in its own folder with one thread and a fixed seed, and
/// return the log.
pub fn run(folder: &Path, deck: &str) -> Result<String, String> {
    fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let write = |name: &str, text: &str| {
        fs::write(folder.join(name), text).map_err(|error| format!("{}: {error}", folder.join(name).display()))
    };
    write(".spiceinit", "set num_threads=1\nset rndseed=1\n")?;
    write("deck.spice", deck)?;
    let _ = fs::remove_file(folder.join(TABLE_FILE));

    let output = Command::new("ngspice")
        .args(["-b", "deck.spice"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| format!("cannot start ngspice: {error}"))?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    write("run.log", &log)?;
    if !output.status.success() {
        return Err(format!("{}: ngspice failed ({}), see run.log", folder.display(), output.status));
    }
    Ok(log)
}

/// Read the table of a finished run.
pub fn read_table(folder: &Path, log: &str, columns: usize, rows: usize) -> Result<Table, String> {
    check_log(log).map_err(|error| format!("{}: {error}", folder.display()))?;
    let path = folder.join(TABLE_FILE);
    let text = fs::read_to_string(&path).map_err(|error| format!("{}: {error}", path.display()))?;
    parse_table(&text, columns, rows).map_err(|error| format!("{}: {error}", path.display()))
}

/// A log must end its analyses with the marker and report no error.
pub fn check_log(log: &str) -> Result<(), String> {
    if let Some(line) = log.lines().find(|line| {
        let lower = line.to_ascii_lowercase();
        lower.starts_with("error") || lower.contains("fatal") || lower.contains("no such vector") || lower.contains("singular matrix")
    }) {
        return Err(format!("ngspice reports `{}`", line.trim()));
    }
    if !log.lines().any(|line| line.trim() == DONE_MARKER) {
        return Err("the ngspice log stops before the end of the run".to_string());
    }
    Ok(())
}

/// Values of a wrdata file, one row a sweep point, the sweep value dropped
/// from each (x, y) pair of columns.
#[derive(Clone, Debug)]
pub struct Table {
    pub sweep: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn column(&self, index: usize) -> impl Iterator<Item = f64> + '_ {
        self.values.iter().map(move |row| row[index])
    }
}

pub fn parse_table(text: &str, columns: usize, rows: usize) -> Result<Table, String> {
    let mut sweep = Vec::with_capacity(rows);
    let mut values = Vec::with_capacity(rows);
    for (number, line) in text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty()) {
        let fields: Result<Vec<f64>, _> = line.split_whitespace().map(str::parse::<f64>).collect();
        let fields = fields.map_err(|_| format!("line {}: not a row of numbers", number + 1))?;
        if fields.len() != 2 * columns {
            return Err(format!("line {}: {} fields, {} expected", number + 1, fields.len(), 2 * columns));
        }
        if fields.iter().any(|value| !value.is_finite()) {
            return Err(format!("line {}: a value is not finite", number + 1));
        }
        if fields.chunks(2).any(|pair| pair[0] != fields[0]) {
            return Err(format!("line {}: the sweep columns disagree", number + 1));
        }
        sweep.push(fields[0]);
        values.push(fields.chunks(2).map(|pair| pair[1]).collect());
    }
    if values.len() != rows {
        return Err(format!("{} rows, {} expected", values.len(), rows));
    }
    Ok(Table { sweep, values })
}
