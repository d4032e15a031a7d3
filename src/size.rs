// ----------------------------------------------------------------------------
// size.rs  placeholder until written
// ----------------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Result};

pub fn run(_dir: &Path, _kit: &str, _out: &Path) -> Result<()> {
    bail!("not written yet")
}
