// ============================================================================
// main.rs                  pitchbank command line
// ============================================================================

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use pitchbank::geom::Length;
use pitchbank::kit::{Kit, KIT_NAME};
use pitchbank::prim::{Inverter, InverterSize, Tgate, TgateSize};
use pitchbank::views;

#[derive(Parser)]
#[command(name = "pitchbank", about = "Layout primitives and the capacitor-bank tile for IHP SG13G2")]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Draw one primitive and write its SPICE, GDS and LEF views
    Prim {
        #[command(subcommand)]
        primitive: Primitive,
    },
}

#[derive(clap::Args)]
struct Common {
    /// Folder for the views
    #[arg(long, default_value = "build/prim")]
    out: PathBuf,
    /// Process kit under $PDK_ROOT
    #[arg(long, default_value = KIT_NAME)]
    kit: String,
}

#[derive(Subcommand)]
enum Primitive {
    /// Inverter, NMOS and PMOS sharing their gate fingers
    Inverter {
        /// NMOS width over all fingers, um
        #[arg(long, default_value = "1.0")]
        wn: Length,
        /// PMOS width over all fingers, um
        #[arg(long, default_value = "2.0")]
        wp: Length,
        /// Channel length, um
        #[arg(long, default_value = "0.13")]
        l: Length,
        #[arg(long, default_value_t = 2)]
        fingers: u32,
        #[command(flatten)]
        common: Common,
    },
    /// Transmission gate, NMOS gate EN and PMOS gate ENB
    Tgate {
        /// Width of each device over all fingers, um
        #[arg(long, default_value = "2.0")]
        w: Length,
        /// Channel length, um
        #[arg(long, default_value = "0.13")]
        l: Length,
        #[arg(long, default_value_t = 4)]
        fingers: u32,
        #[command(flatten)]
        common: Common,
    },
}

fn run(arguments: Arguments) -> pitchbank::Result<Vec<PathBuf>> {
    match arguments.command {
        Command::Prim { primitive } => match primitive {
            Primitive::Inverter { wn, wp, l, fingers, common } => {
                let kit = Kit::open(&common.kit)?;
                let cell = Inverter::new(&kit, InverterSize { wn, wp, l, fingers })?.build()?;
                views::write_all(&kit, &cell, &common.out)
            }
            Primitive::Tgate { w, l, fingers, common } => {
                let kit = Kit::open(&common.kit)?;
                let cell = Tgate::new(&kit, TgateSize { w, l, fingers })?.build()?;
                views::write_all(&kit, &cell, &common.out)
            }
        },
    }
}

fn main() -> ExitCode {
    match run(Arguments::parse()) {
        Ok(paths) => {
            for path in paths {
                println!("{}", path.display());
            }
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("pitchbank: {error}");
            ExitCode::FAILURE
        }
    }
}
