// ============================================================================
// main.rs -- the sirlay command
// ============================================================================

use sirlay::post::{cellarea, ncurve, retention, snm, writetrip};
use sirlay::cell::Library;
use sirlay::{cells, emit, prim, sizing};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "\
usage: sirlay build [--out DIR]     write GDS, LEF and SPICE of every signed-off cell (default DIR: build)
       sirlay prim KIND key=value ...  write GDS, LEF and SPICE of one primitive (sirlay prim for the keys)
       sirlay snm [--dir DIR]       print hold_snm_mv and read_snm_mv from a butterfly run (default DIR: $SIGNOFF_DIR)
       sirlay write-trip ...        print write_margin_mv from a write-trip run
       sirlay retention ...         print drv_mv from a retention search
       sirlay ncurve ...            print the N-curve margins
       sirlay cellarea [LEF]        print bitcell_um2 from the LEF of cell6t
       sirlay sizing [TABLE]        print the eq. 1 and eq. 2 bounds and margins per corner";

fn build(args: &[String]) -> Result<(), String> {
    let out = match args {
        [] => PathBuf::from("build"),
        [flag, dir] if flag == "--out" => PathBuf::from(dir),
        _ => return Err(USAGE.to_string()),
    };
    let (lib, tops) = cells::signed_off();
    write_views(&out, &lib, tops.iter().copied())?;
    let (lib, tops) = cells::demo::signed_off();
    write_views(&out, &lib, tops.iter().map(String::as_str))
}

/// `sirlay prim KIND key=value ... [--out DIR]`
fn primitive(args: &[String]) -> Result<(), String> {
    let (kind, rest) = args.split_first().ok_or_else(|| prim::params::USAGE.to_string())?;
    let (words, out) = match rest {
        [words @ .., flag, dir] if flag == "--out" => (words, PathBuf::from(dir)),
        words => (words, PathBuf::from("build/prim")),
    };
    if words.iter().any(|w| w.starts_with("--")) {
        return Err(prim::params::USAGE.to_string());
    }
    let cell = prim::params::primitive(kind, words)?;
    let mut lib = Library::default();
    let name = cell.name.clone();
    lib.add(cell);
    write_views(&out, &lib, [name.as_str()].into_iter())
}

fn write_views<'a>(out: &Path, lib: &Library, tops: impl Iterator<Item = &'a str>) -> Result<(), String> {
    for sub in ["gds", "lef", "spice"] {
        fs::create_dir_all(out.join(sub)).map_err(|e| format!("{}: {e}", out.join(sub).display()))?;
    }
    for top in tops {
        let gds_path = out.join("gds").join(format!("{top}.gds"));
        emit::gds(lib, top).save(&gds_path).map_err(|e| format!("{}: {e:?}", gds_path.display()))?;
        let lef_path = out.join("lef").join(format!("{top}.lef"));
        write(&lef_path, &emit::lef_text(lib, top)?)?;
        write(&out.join("spice").join(format!("{top}.spice")), &emit::spice(lib, top))?;
        println!("{top}: {}, {}", gds_path.display(), lef_path.display());
    }
    Ok(())
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("prim") => primitive(&args[1..]),
        Some("snm") => snm::snm_main(&args[1..]),
        Some("write-trip") => writetrip::main(&args[1..]),
        Some("retention") => retention::main(&args[1..]),
        Some("ncurve") => ncurve::main(&args[1..]),
        Some("cellarea") => cellarea::main(&args[1..]),
        Some("sizing") => sizing::main(&args[1..]),
        _ => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("sirlay: {message}");
            ExitCode::FAILURE
        }
    }
}
