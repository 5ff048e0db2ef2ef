// ============================================================================
// sizing.rs                sized sensors and switches from the sizing study
// ============================================================================

use std::path::{Path, PathBuf};

use crate::cell::MosKind;
use crate::error::{Error, Result};
use crate::geom::{Length, Nm};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Falling,
    Rising,
}

impl Edge {
    pub fn name(&self) -> &'static str {
        match self {
            Edge::Falling => "falling",
            Edge::Rising => "rising",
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

// ------------------------------------------------------------------- core --
// The entries that both sensor files hold, from pRef to the control gates.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ThresholdCore {
    pub pref: Mos,
    pub nref: Mos,
    pub n1: Mos,
    pub p1: Mos,
    pub follower_n: Mos,
    pub follower_p: Mos,
    pub logic_n: Mos,
    pub logic_p: Mos,
}

impl ThresholdCore {
    fn read(file: &SizingFile) -> Result<ThresholdCore> {
        Ok(ThresholdCore {
            pref: file.mos("core.pref", MosKind::Pmos)?,
            nref: file.mos("core.nref", MosKind::Nmos)?,
            n1: file.mos("core.n1", MosKind::Nmos)?,
            p1: file.mos("core.p1", MosKind::Pmos)?,
            follower_n: file.mos("followers.n", MosKind::Nmos)?,
            follower_p: file.mos("followers.p", MosKind::Pmos)?,
            logic_n: file.mos("logic.n", MosKind::Nmos)?,
            logic_p: file.mos("logic.p", MosKind::Pmos)?,
        })
    }

    // Each entry under its key in the file.
    pub fn entries(&self) -> [(&'static str, &Mos); 8] {
        [
            ("core.pref", &self.pref),
            ("core.nref", &self.nref),
            ("core.n1", &self.n1),
            ("core.p1", &self.p1),
            ("followers.n", &self.follower_n),
            ("followers.p", &self.follower_p),
            ("logic.n", &self.logic_n),
            ("logic.p", &self.logic_p),
        ]
    }
}

// ---------------------------------------------------------------- sensors --
#[derive(Clone, Debug)]
pub struct FallingSizing {
    pub path: PathBuf,
    pub trip_v: f64,
    pub core: ThresholdCore,
    pub set: Mos,
    pub idle: Mos,
}

impl FallingSizing {
    // Reads the file and holds it to the trip asked for. A trip that the
    // file was not sized for is refused rather than drawn from other sizes.
    pub fn read(path: &Path, trip_v: f64) -> Result<FallingSizing> {
        let file = SizingFile::open(path)?;
        Ok(FallingSizing {
            path: path.to_path_buf(),
            trip_v: file.trip(Edge::Falling, trip_v)?,
            core: ThresholdCore::read(&file)?,
            set: file.mos("control.set", MosKind::Pmos)?,
            idle: file.mos("control.idle", MosKind::Nmos)?,
        })
    }
}

// The cap_cmim divider of the charge sensor: top units from the tap to
// ChSL, bottom units from the tap to VSS.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct DividerUnits {
    pub unit_w: Length,
    pub unit_l: Length,
    pub top_units: u32,
    pub bottom_units: u32,
}

#[derive(Clone, Debug)]
pub struct RisingSizing {
    pub path: PathBuf,
    pub trip_v: f64,
    pub core: ThresholdCore,
    pub reset: Mos,
    pub clamp: Mos,
    pub divider: DividerUnits,
}

impl RisingSizing {
    // As FallingSizing::read. Every rising design of the study resets ChSL,
    // so one without the reset is refused too.
    pub fn read(path: &Path, trip_v: f64, reset: bool) -> Result<RisingSizing> {
        let file = SizingFile::open(path)?;
        let trip_v = file.trip(Edge::Rising, trip_v)?;
        if !reset {
            let reason = "holds a sensor with its ChSL reset (control.reset), and no design is sized without one";
            return Err(file.fault(reason.to_string()));
        }
        Ok(RisingSizing {
            path: path.to_path_buf(),
            trip_v,
            core: ThresholdCore::read(&file)?,
            reset: file.mos("control.reset", MosKind::Nmos)?,
            clamp: file.mos("control.clamp", MosKind::Nmos)?,
            divider: DividerUnits {
                unit_w: file.size("divider", "unit_w_um")?,
                unit_l: file.size("divider", "unit_l_um")?,
                top_units: file.count("divider", "top_units", None)?,
                bottom_units: file.count("divider", "bottom_units", None)?,
            },
        })
    }
}

// --------------------------------------------------------------- switches --
// The two halves of one switch. A switch without a half has None there.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct SwitchSize {
    pub nmos: Option<Mos>,
    pub pmos: Option<Mos>,
}

// One inverter size of the gate drivers, an NMOS and a PMOS entry.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Driver {
    pub n: Mos,
    pub p: Mos,
}

#[derive(Clone, Debug)]
pub struct SwitchSizing {
    pub path: PathBuf,
    pub charge: SwitchSize,
    pub discharge: SwitchSize,
    pub sw1: SwitchSize,
    pub sw2: SwitchSize,
    pub charge_sense: SwitchSize,
    pub discharge_sense: SwitchSize,
    pub clamp: SwitchSize,
    pub logic: Driver,
    pub drive: Driver,
    pub drive_mid: Driver,
    pub drive_large: Driver,
    pub clamp_logic: Driver,
}

impl SwitchSizing {
    // The charge switch is a PMOS alone, and the DsChSen gate and the
    // empty-bank clamp are NMOS alone.
    // A half that a switch does not have is refused, so that no entry of
    // the file goes undrawn.
    pub fn read(path: &Path) -> Result<SwitchSizing> {
        let file = SizingFile::open(path)?;
        Ok(SwitchSizing {
            path: path.to_path_buf(),
            charge: file.switch("charge", false, true)?,
            discharge: file.switch("discharge", true, true)?,
            sw1: file.switch("sw1", true, true)?,
            sw2: file.switch("sw2", true, true)?,
            charge_sense: file.switch("charge_sense", true, true)?,
            discharge_sense: file.switch("discharge_sense", true, false)?,
            clamp: file.switch("clamp", true, false)?,
            logic: file.driver("logic")?,
            drive: file.driver("drive")?,
            drive_mid: file.driver("drive_mid")?,
            drive_large: file.driver("drive_large")?,
            clamp_logic: file.driver("clamp_logic")?,
        })
    }

    // Each entry under its key in the file, switches first.
    pub fn entries(&self) -> Vec<(String, Mos)> {
        let switches = [
            ("charge", &self.charge),
            ("discharge", &self.discharge),
            ("sw1", &self.sw1),
            ("sw2", &self.sw2),
            ("charge_sense", &self.charge_sense),
            ("discharge_sense", &self.discharge_sense),
            ("clamp", &self.clamp),
        ];
        let drivers = [
            ("logic", &self.logic),
            ("drive", &self.drive),
            ("drive_mid", &self.drive_mid),
            ("drive_large", &self.drive_large),
            ("clamp_logic", &self.clamp_logic),
        ];
        let mut entries = Vec::new();
        for (key, switch) in switches {
            entries.extend(switch.nmos.map(|mos| (format!("{key}.n"), mos)));
            entries.extend(switch.pmos.map(|mos| (format!("{key}.p"), mos)));
        }
        for (key, driver) in drivers {
            entries.push((format!("{key}.n"), driver.n));
            entries.push((format!("{key}.p"), driver.p));
        }
        entries
    }
}

// ------------------------------------------------------------------- file --
// A sizing file read as TOML. Each device is one table of model, w_um,
// l_um, fingers and an optional series count.
struct SizingFile {
    path: PathBuf,
    table: toml::Table,
}

impl SizingFile {
    fn open(path: &Path) -> Result<SizingFile> {
        let fault = |reason: String| Error::Sizing { path: path.to_path_buf(), reason };
        if !path.is_file() {
            return Err(fault("is missing".to_string()));
        }
        let text = std::fs::read_to_string(path).map_err(|error| fault(format!("can't be read: {error}")))?;
        let table: toml::Table = text.parse().map_err(|error: toml::de::Error| {
            fault(format!("is not TOML: {}", error.message()))
        })?;
        Ok(SizingFile { path: path.to_path_buf(), table })
    }

    // The trip of a sensor file, which must be of this edge and this trip.
    fn trip(&self, edge: Edge, trip_v: f64) -> Result<f64> {
        let found = self.table.get("edge").and_then(|value| value.as_str());
        let found = found.ok_or_else(|| self.fault("has no edge".to_string()))?;
        if found != edge.name() {
            return Err(self.fault(format!("is for the {found} edge, not the {} edge", edge.name())));
        }
        let file_trip = self.table.get("trip_v").and_then(number).ok_or_else(|| self.fault("has no trip_v".to_string()))?;
        if (file_trip - trip_v).abs() > 1.0e-9 {
            return Err(self.fault(format!("is sized for a trip of {file_trip} V, and no design is sized for {trip_v} V")));
        }
        Ok(file_trip)
    }

    fn fault(&self, reason: String) -> Error {
        Error::Sizing { path: self.path.clone(), reason }
    }

    fn item(&self, key: &str) -> Result<&toml::Table> {
        let (group, name) = key.split_once('.').unwrap_or((key, ""));
        let group = self.table.get(group).and_then(|value| value.as_table());
        let item = match name {
            "" => group,
            _ => group.and_then(|group| group.get(name)).and_then(|value| value.as_table()),
        };
        item.ok_or_else(|| self.fault(format!("has no {key}")))
    }

    fn size(&self, key: &str, field: &str) -> Result<Length> {
        let item = self.item(key)?;
        let value = item.get(field).and_then(number).ok_or_else(|| self.fault(format!("has no {key}.{field}")))?;
        micrometres(value)
            .ok_or_else(|| self.fault(format!("gives {key}.{field} as {value}, not a whole number of nanometres")))
    }

    fn count(&self, key: &str, field: &str, default: Option<i64>) -> Result<u32> {
        let item = self.item(key)?;
        let value = match item.get(field) {
            Some(value) => value.as_integer(),
            None => default,
        };
        value
            .and_then(|value| u32::try_from(value).ok())
            .filter(|value| *value > 0)
            .ok_or_else(|| self.fault(format!("has no whole positive {key}.{field}")))
    }

    fn mos(&self, key: &str, kind: MosKind) -> Result<Mos> {
        let item = self.item(key)?;
        let model = item.get("model").and_then(|value| value.as_str()).unwrap_or("");
        if model != kind.model() {
            return Err(self.fault(format!("gives {key} as model '{model}', where {} is drawn", kind.model())));
        }
        Ok(Mos {
            kind,
            w: self.size(key, "w_um")?,
            l: self.size(key, "l_um")?,
            fingers: self.count(key, "fingers", None)?,
            series: self.count(key, "series", Some(1))?,
        })
    }

    fn switch(&self, key: &str, nmos: bool, pmos: bool) -> Result<SwitchSize> {
        let group = self.item(key)?;
        let half = |name: &str, kind: MosKind, wanted: bool| -> Result<Option<Mos>> {
            let entry = format!("{key}.{name}");
            if wanted {
                return self.mos(&entry, kind).map(Some);
            }
            if group.contains_key(name) {
                return Err(self.fault(format!("has {entry}, a half that the {key} switch does not have")));
            }
            Ok(None)
        };
        Ok(SwitchSize { nmos: half("n", MosKind::Nmos, nmos)?, pmos: half("p", MosKind::Pmos, pmos)? })
    }

    fn driver(&self, key: &str) -> Result<Driver> {
        Ok(Driver { n: self.mos(&format!("{key}.n"), MosKind::Nmos)?, p: self.mos(&format!("{key}.p"), MosKind::Pmos)? })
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
