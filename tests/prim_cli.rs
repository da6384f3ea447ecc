// ============================================================================
// prim_cli.rs -- sirlay prim run as a command
// ============================================================================

use std::fs;
use std::path::PathBuf;
use std::process::{Command, Output};

fn prim(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_sirlay")).arg("prim").args(args).output().unwrap()
}

fn out_dir(name: &str) -> PathBuf {
    std::env::temp_dir().join(format!("sirlay-prim-{}-{name}", std::process::id()))
}

#[test]
fn writes_the_three_views() {
    let dir = out_dir("views");
    let output = prim(&["pair", "kind=nfet", "w=1.5", "l=0.45", "--out", dir.to_str().unwrap()]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let name = "pair_nfet_w1500_l450_cc_d1";
    for (sub, ext) in [("gds", "gds"), ("lef", "lef"), ("spice", "spice")] {
        let path = dir.join(sub).join(format!("{name}.{ext}"));
        assert!(path.is_file(), "{} is missing", path.display());
    }
    let spice = fs::read_to_string(dir.join("spice").join(format!("{name}.spice"))).unwrap();
    assert!(spice.contains(&format!(".subckt {name} da db ga gb s b")), "{spice}");
    let lef = fs::read_to_string(dir.join("lef").join(format!("{name}.lef"))).unwrap();
    for pin in ["da", "db", "ga", "gb", "s", "b"] {
        assert!(lef.contains(&format!("PIN {pin}")), "no PIN {pin} in the LEF");
    }
    fs::remove_dir_all(dir).unwrap();
}

#[test]
fn missing_or_garbled_parameters_fail_with_a_message() {
    let dir = out_dir("bad");
    let out = dir.to_str().unwrap();
    let cases: [(&[&str], &str); 6] = [
        (&[], "usage: sirlay prim"),
        (&["mos", "kind=nfet", "w=1.5", "l=0.15", "--out", out], "`fingers` is missing"),
        (&["mos", "kind=nfet", "w=1.5um", "l=0.15", "fingers=2", "--out", out], "not a length in um"),
        (&["mos", "kind=nfet", "w=0.415", "l=0.15", "fingers=2", "--out", out], "difftap.2"),
        (&["mirror", "kind=nfet", "w=1.5", "l=1.5", "ref=1", "out=4", "--out"], "usage: sirlay prim"),
        (&["tapring", "kind=ptap", "box=0,0,5,x", "--out", out], "box: `x` is not a length"),
    ];
    for (args, expected) in cases {
        let output = prim(args);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{args:?} succeeded");
        assert!(stderr.contains(expected), "{args:?}: `{stderr}` should contain `{expected}`");
    }
    assert!(!dir.exists(), "a refused primitive wrote files");
}
