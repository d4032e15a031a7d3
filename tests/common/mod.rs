// ----------------------------------------------------------------------------
// common/mod.rs  KLayout script runs shared by the layout check tests
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Exit code and output of one KLayout script run.
pub struct Run {
    pub code: Option<i32>,
    pub stdout: String,
    pub stderr: String,
}

/// A script run in KLayout from the project root, each argument given as
/// -rd NAME=VALUE. The scripts run here need no kit technology, so
/// KLAYOUT_PATH is removed and the PCell library is never loaded.
pub fn klayout_script(script: &str, args: &[String]) -> Run {
    let mut command = Command::new("klayout");
    command.current_dir(root()).env_remove("KLAYOUT_PATH").arg("-zz").arg("-r").arg(script);
    for arg in args {
        command.arg("-rd").arg(arg);
    }
    let output = command.output().expect("klayout runs (is it installed and on PATH?)");
    Run {
        code: output.status.code(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
    }
}

/// The GDS of a drawn case, which must exist.
pub fn drawn_case(dir: &Path, name: &str) -> PathBuf {
    let path = dir.join(format!("{name}.gds"));
    assert!(path.is_file(), "{}: case not drawn", path.display());
    path
}
