// ----------------------------------------------------------------------------
// main.rs  bitwain command line
// ----------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use bitwain::kit::Overrides;
use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(name = "bitwain", version, about = "Sizes and generates the SG13G2 bidirectional amplifier")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Size a block from its specification file
    Size {
        #[arg(long)]
        spec: PathBuf,
        #[arg(long)]
        kit: String,
        #[arg(long)]
        out: PathBuf,
    },
    /// Write the schematic netlist and the corner decks
    Netlist {
        dir: PathBuf,
        /// Corner or crossing, changed by the options below
        #[arg(long, default_value = "typ")]
        corner: String,
        /// Process corner of the MOS libraries: tt, ss, ff, sf or fs
        #[arg(long)]
        process: Option<String>,
        /// rppd library corner: typ, bcs or wcs
        #[arg(long)]
        res: Option<String>,
        /// cap_cmim library corner: typ, bcs or wcs
        #[arg(long)]
        cap: Option<String>,
        /// npn13G2 library corner: typ, bcs or wcs
        #[arg(long)]
        hbt: Option<String>,
        /// Temperature in C
        #[arg(long, value_name = "C", allow_hyphen_values = true)]
        temp: Option<String>,
        /// Supply in V
        #[arg(long, value_name = "V", allow_hyphen_values = true)]
        vdd: Option<String>,
    },
    /// Cut a net and report the S-probe loop
    Probe {
        dir: PathBuf,
        #[arg(long)]
        node: Vec<String>,
    },
    /// Draw the leaves and the top cell
    Gds { dir: PathBuf },
    /// Write the pin view
    Lef { dir: PathBuf },
    /// Write the symbol, Verilog-A model and datasheet
    Sheet {
        dir: PathBuf,
        #[arg(long)]
        datasheet: bool,
    },
}

fn not_built(command: &str) -> anyhow::Result<()> {
    anyhow::bail!("`bitwain {command}` is not built yet")
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Size { spec, kit, out } => bitwain::size::run(&spec, &kit, &out),
        Command::Netlist { dir, corner, process, res, cap, hbt, temp, vdd } => {
            let overrides = Overrides { process, res, cap, hbt, temp, vdd };
            bitwain::netlist::run_with(&dir, &corner, &overrides)
        }
        Command::Gds { dir } => bitwain::layout::run(&dir),
        Command::Probe { .. } => not_built("probe"),
        Command::Lef { .. } => not_built("lef"),
        Command::Sheet { .. } => not_built("sheet"),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("bitwain: error: {error:#}");
            ExitCode::FAILURE
        }
    }
}
