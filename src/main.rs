// ============================================================================
// main.rs                  pitchbank command line
// ============================================================================

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use pitchbank::block::{Bank, BankSize, BankSizing, ChargeSensor, DischargeSensor, Switches};
use pitchbank::geom::Length;
use pitchbank::kit::{Kit, KIT_NAME};
use pitchbank::draw::Tie;
use pitchbank::prim::{
    CapGrid, CapGridSize, Divider, DividerSize, GuardRing, GuardRingSize, Inverter, InverterSize, Tgate, TgateSize,
};
use pitchbank::sizing::{sizing_file, Edge, FallingSizing, RisingSizing, SwitchSizing};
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
    /// Draw one block from its sizing file and write its SPICE, GDS and LEF views
    Block {
        #[command(subcommand)]
        block: Block,
    },
}

#[derive(Subcommand)]
enum Block {
    /// Threshold sensor with its control gates, in a substrate guard ring
    Sensor {
        #[arg(long, value_enum)]
        edge: EdgeKind,
        /// ChSL reset of the charge sensor, yes by default
        #[arg(long, value_enum)]
        reset: Option<Answer>,
        /// Trip voltage of the sized design, V
        #[arg(long)]
        trip: f64,
        /// Sizing file, sizing/sensor_EDGE.toml by default
        #[arg(long)]
        sizing: Option<PathBuf>,
        #[command(flatten)]
        common: Common,
    },
    /// Bank switches, their gate drivers and the charge interlock, in a substrate guard ring
    Switches {
        /// Sizing file, sizing/switches.toml by default
        #[arg(long)]
        sizing: Option<PathBuf>,
        #[command(flatten)]
        common: Common,
    },
    /// The capacitor-bank tile: the cap grid, the switch block and both sensors
    Bank {
        /// Capacitors of the bank, CapA, CapB1 and CapB2
        #[arg(long)]
        subcaps: u32,
        /// Capacitance of each, pF
        #[arg(long = "unit-pf")]
        unit_pf: f64,
        /// Folder of the three sizing files, sizing by default
        #[arg(long)]
        sizing: Option<PathBuf>,
        #[command(flatten)]
        common: Common,
    },
}

#[derive(Clone, Copy, clap::ValueEnum)]
enum EdgeKind {
    /// Discharge sensor, sensor_fall
    Falling,
    /// Charge sensor with its divider, sensor_rise
    Rising,
}

#[derive(Clone, Copy, PartialEq, Eq, clap::ValueEnum)]
enum Answer {
    Yes,
    No,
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
    /// Ratioed divider: pRef stack from VDD to X, nRef from X to VSS, gates on IN
    Divider {
        /// Width of each pRef device, one finger, um
        #[arg(long, default_value = "0.3")]
        wp: Length,
        /// pRef channel length, um
        #[arg(long, default_value = "0.4")]
        lp: Length,
        /// pRef devices in series
        #[arg(long, default_value_t = 2)]
        series: u32,
        /// nRef width over all fingers, um
        #[arg(long, default_value = "1.0")]
        wn: Length,
        /// nRef channel length, um
        #[arg(long, default_value = "4.0")]
        ln: Length,
        /// nRef fingers
        #[arg(long, default_value_t = 1)]
        fingers: u32,
        #[command(flatten)]
        common: Common,
    },
    /// Closed ring of contacted taps around a clear area
    Guardring {
        /// Width of the clear area, um
        #[arg(long, default_value = "10")]
        width: Length,
        /// Height of the clear area, um
        #[arg(long, default_value = "10")]
        height: Length,
        #[arg(long, value_enum, default_value_t = TieKind::Substrate)]
        tie: TieKind,
        #[command(flatten)]
        common: Common,
    },
    /// Grid of square cap_cmim units, outer rings dummies, split into capacitors
    Capgrid {
        #[arg(long, value_enum)]
        unit: UnitKind,
        #[arg(long)]
        rows: u32,
        #[arg(long)]
        cols: u32,
        /// Dummy rings around the active units
        #[arg(long)]
        dummies: u32,
        /// Side of one unit, um
        #[arg(long = "unit-um")]
        unit_um: Length,
        /// Capacitor names, in port order
        #[arg(long, default_value = "CapA,CapB1,CapB2")]
        caps: String,
        #[command(flatten)]
        common: Common,
    },
}

#[derive(Clone, Copy, clap::ValueEnum)]
enum UnitKind {
    /// MIM capacitor between Metal5 and TopMetal1
    #[value(name = "cap_cmim")]
    CapCmim,
}

#[derive(Clone, Copy, clap::ValueEnum)]
enum TieKind {
    /// P+ taps in pSD on VSS
    Substrate,
    /// N+ taps in NWell on VDD
    Well,
}

fn run(arguments: Arguments) -> pitchbank::Result<Vec<PathBuf>> {
    match arguments.command {
        Command::Block { block: Block::Sensor { edge, reset, trip, sizing, common } } => {
            let edge = match edge {
                EdgeKind::Falling => Edge::Falling,
                EdgeKind::Rising => Edge::Rising,
            };
            let path = sizing.unwrap_or_else(|| sizing_file(Path::new("sizing"), edge));
            let kit = Kit::open(&common.kit)?;
            let cell = match edge {
                Edge::Falling => {
                    if reset.is_some() {
                        return Err(pitchbank::Error::BadValue {
                            what: "--reset".to_string(),
                            reason: "the falling sensor has no ChSL reset, so --reset is for --edge rising".to_string(),
                        });
                    }
                    DischargeSensor::new(&kit, FallingSizing::read(&path, trip)?)?.build()?
                }
                Edge::Rising => {
                    let design = RisingSizing::read(&path, trip, reset != Some(Answer::No))?;
                    ChargeSensor::new(&kit, design)?.build()?
                }
            };
            views::write_all(&kit, &cell, &common.out)
        }
        Command::Block { block: Block::Switches { sizing, common } } => {
            let path = sizing.unwrap_or_else(|| Path::new("sizing").join("switches.toml"));
            let kit = Kit::open(&common.kit)?;
            let cell = Switches::new(&kit, SwitchSizing::read(&path)?)?.build()?;
            views::write_all(&kit, &cell, &common.out)
        }
        Command::Block { block: Block::Bank { subcaps, unit_pf, sizing, common } } => {
            let size = BankSize { subcaps, unit_pf };
            size.check()?;
            let kit = Kit::open(&common.kit)?;
            let sizing = BankSizing::read(&sizing.unwrap_or_else(|| PathBuf::from("sizing")))?;
            let cell = Bank::new(&kit, size, sizing)?.build()?;
            views::write_all(&kit, &cell, &common.out)
        }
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
            Primitive::Divider { wp, lp, series, wn, ln, fingers, common } => {
                let kit = Kit::open(&common.kit)?;
                let cell = Divider::new(&kit, DividerSize { wp, lp, series, wn, ln, fingers })?.build()?;
                views::write_all(&kit, &cell, &common.out)
            }
            Primitive::Guardring { width, height, tie, common } => {
                let kit = Kit::open(&common.kit)?;
                let tie = match tie {
                    TieKind::Substrate => Tie::Substrate,
                    TieKind::Well => Tie::Well,
                };
                let cell = GuardRing::new(&kit, GuardRingSize { width, height, tie })?.build()?;
                views::write_all(&kit, &cell, &common.out)
            }
            Primitive::Capgrid { unit: UnitKind::CapCmim, rows, cols, dummies, unit_um, caps, common } => {
                let kit = Kit::open(&common.kit)?;
                let caps = caps.split(',').map(|name| name.trim().to_string()).collect();
                let size = CapGridSize { rows, columns: cols, dummies, side: unit_um, caps };
                let cell = CapGrid::new(&kit, size)?.build()?;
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
