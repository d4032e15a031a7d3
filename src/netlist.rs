// ----------------------------------------------------------------------------
// netlist.rs  placeholder until written
// ----------------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Result};

pub fn run(_dir: &Path, _corner: &str) -> Result<()> {
    bail!("not written yet")
}
