// ============================================================================
// main.rs : taftile command line
// ============================================================================

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: taftile build --out DIR CELL.toml...";

fn main() -> ExitCode {
    let mut arguments = std::env::args().skip(1);
    if arguments.next().as_deref() != Some("build") {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    }
    let mut out = None;
    let mut files = Vec::new();
    while let Some(argument) = arguments.next() {
        if argument == "--out" {
            out = arguments.next().map(PathBuf::from);
        } else {
            files.push(PathBuf::from(argument));
        }
    }
    let (Some(out), false) = (out, files.is_empty()) else {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    };

    match taftile::build(&files, &out) {
        Ok(written) => {
            for path in written {
                println!("wrote {}", path.display());
            }
            ExitCode::SUCCESS
        }
        Err(message) => {
            eprintln!("{message}");
            ExitCode::FAILURE
        }
    }
}
