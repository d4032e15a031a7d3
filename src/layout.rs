// ----------------------------------------------------------------------------
// layout.rs  placeholder until written
// ----------------------------------------------------------------------------

use std::path::Path;

use anyhow::{bail, Result};

pub fn run(_dir: &Path) -> Result<()> {
    bail!("not written yet")
}
