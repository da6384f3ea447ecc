// ============================================================================
// main.rs -- the sirlay command
// ============================================================================

use sirlay::post::{cellarea, ncurve, retention, snm, writetrip};
use sirlay::{cells, emit, sizing};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "\
usage: sirlay build [--out DIR]     write GDS, LEF and SPICE of every signed-off cell (default DIR: build)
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
    for sub in ["gds", "lef", "spice"] {
        fs::create_dir_all(out.join(sub)).map_err(|e| format!("{}: {e}", out.join(sub).display()))?;
    }
    for top in tops {
        let gds_path = out.join("gds").join(format!("{top}.gds"));
        emit::gds(&lib, top).save(&gds_path).map_err(|e| format!("{}: {e:?}", gds_path.display()))?;
        let lef_path = out.join("lef").join(format!("{top}.lef"));
        write(&lef_path, &emit::lef_text(&lib, top)?)?;
        write(&out.join("spice").join(format!("{top}.spice")), &emit::spice(&lib, top))?;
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
