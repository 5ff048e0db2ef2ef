// ============================================================================
// sizing.rs                sized sensor designs from the sizing study
// ============================================================================

use std::path::{Path, PathBuf};

use crate::cell::MosKind;
use crate::error::{Error, Result};
use crate::geom::{Length, Nm};

// Only the falling sensor is drawn so far.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Falling,
}

impl Edge {
    pub fn name(&self) -> &'static str {
        match self {
            Edge::Falling => "falling",
        }
    }
}

// The file that the sizing study writes for one edge, in its folder.
pub fn sizing_file(folder: &Path, edge: Edge) -> PathBuf {
    folder.join(format!("sensor_{}.toml", edge.name()))
}

// One device entry. w is the total width over the fingers, as the models
// take it, and series devices of this size are stacked.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mos {
    pub kind: MosKind,
    pub w: Length,
    pub l: Length,
    pub fingers: u32,
    pub series: u32,
}

#[derive(Clone, Debug)]
pub struct FallingSizing {
    pub path: PathBuf,
    pub trip_v: f64,
    pub pref: Mos,
    pub nref: Mos,
    pub n1: Mos,
    pub p1: Mos,
    pub follower_n: Mos,
    pub follower_p: Mos,
    pub logic_n: Mos,
    pub logic_p: Mos,
    pub set: Mos,
    pub idle: Mos,
}

impl FallingSizing {
    // Reads the file and holds it to the trip asked for. A trip that the
    // file was not sized for is refused rather than drawn from other sizes.
    pub fn read(path: &Path, trip_v: f64) -> Result<FallingSizing> {
        let fault = |reason: String| Error::Sizing { path: path.to_path_buf(), reason };
        if !path.is_file() {
            return Err(fault("is missing".to_string()));
        }
        let text = std::fs::read_to_string(path).map_err(|error| fault(format!("can't be read: {error}")))?;
        let table: toml::Table = text.parse().map_err(|error: toml::de::Error| {
            fault(format!("is not TOML: {}", error.message()))
        })?;

        let edge = table.get("edge").and_then(|value| value.as_str()).ok_or_else(|| fault("has no edge".to_string()))?;
        if edge != Edge::Falling.name() {
            return Err(fault(format!("is for the {edge} edge, not the falling edge")));
        }
        let file_trip = table.get("trip_v").and_then(number).ok_or_else(|| fault("has no trip_v".to_string()))?;
        if (file_trip - trip_v).abs() > 1.0e-9 {
            return Err(fault(format!("is sized for a trip of {file_trip} V, and no design is sized for {trip_v} V")));
        }

        let entry = |key: &str, kind: MosKind| -> Result<Mos> {
            let (group, name) = key.split_once('.').unwrap_or((key, ""));
            let item = table
                .get(group)
                .and_then(|value| value.get(name))
                .and_then(|value| value.as_table())
                .ok_or_else(|| fault(format!("has no {key}")))?;
            let model = item.get("model").and_then(|value| value.as_str()).unwrap_or("");
            if model != kind.model() {
                return Err(fault(format!("gives {key} as model '{model}', where {} is drawn", kind.model())));
            }
            let size = |field: &str| -> Result<Length> {
                let value = item.get(field).and_then(number).ok_or_else(|| fault(format!("has no {key}.{field}")))?;
                micrometres(value).ok_or_else(|| fault(format!("gives {key}.{field} as {value}, not a whole number of nanometres")))
            };
            let count = |field: &str, default: Option<i64>| -> Result<u32> {
                let value = match item.get(field) {
                    Some(value) => value.as_integer(),
                    None => default,
                };
                value
                    .and_then(|value| u32::try_from(value).ok())
                    .filter(|value| *value > 0)
                    .ok_or_else(|| fault(format!("has no whole positive {key}.{field}")))
            };
            Ok(Mos { kind, w: size("w_um")?, l: size("l_um")?, fingers: count("fingers", None)?, series: count("series", Some(1))? })
        };

        Ok(FallingSizing {
            path: path.to_path_buf(),
            trip_v: file_trip,
            pref: entry("core.pref", MosKind::Pmos)?,
            nref: entry("core.nref", MosKind::Nmos)?,
            n1: entry("core.n1", MosKind::Nmos)?,
            p1: entry("core.p1", MosKind::Pmos)?,
            follower_n: entry("followers.n", MosKind::Nmos)?,
            follower_p: entry("followers.p", MosKind::Pmos)?,
            logic_n: entry("logic.n", MosKind::Nmos)?,
            logic_p: entry("logic.p", MosKind::Pmos)?,
            set: entry("control.set", MosKind::Pmos)?,
            idle: entry("control.idle", MosKind::Nmos)?,
        })
    }
}

fn number(value: &toml::Value) -> Option<f64> {
    value.as_float().or_else(|| value.as_integer().map(|whole| whole as f64))
}

fn micrometres(value: f64) -> Option<Length> {
    let nm = value * 1000.0;
    let whole = nm.round();
    let fits = value.is_finite() && value > 0.0 && whole < 1.0e12 && (nm - whole).abs() < 1.0e-6;
    fits.then_some(Length(whole as Nm))
}
