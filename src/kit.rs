// ============================================================================
// kit.rs                   layer numbers and rule values of the kit
// ============================================================================

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::geom::Nm;

pub const KIT_NAME: &str = "ihp-sg13g2";

const LAYER_FILE: &str = "libs.tech/klayout/tech/sg13g2.lyp";
const RULE_FILE: &str = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json";
pub const CORNER_FILE: &str = "libs.tech/ngspice/models/cornerCAP.lib";
pub const CAPACITOR_FILE: &str = "libs.tech/ngspice/models/capacitors_mod.lib";

// Layers and rules that the primitives draw with. A kit file that lacks one
// is refused when it is read, so nothing is drawn from half a kit.
pub const LAYERS: &[&str] = &[
    "Activ.drawing",
    "GatPoly.drawing",
    "Cont.drawing",
    "pSD.drawing",
    "NWell.drawing",
    "Metal1.drawing",
    "Metal1.pin",
    "Metal1.text",
    "Via1.drawing",
    "Metal2.drawing",
    "Metal2.pin",
    "Metal2.text",
    "Via2.drawing",
    "Metal3.drawing",
    "Metal3.pin",
    "Metal3.text",
    "Via3.drawing",
    "Metal4.drawing",
    "Metal4.pin",
    "Metal4.text",
    "Via4.drawing",
    "Metal5.drawing",
    "Metal5.pin",
    "Metal5.text",
    "MIM.drawing",
    "Vmim.drawing",
    "TopVia1.drawing",
    "TopMetal1.drawing",
    "TopMetal1.pin",
    "TopMetal1.text",
    "TopVia2.drawing",
    "TopMetal2.drawing",
    "TopMetal2.pin",
    "TopMetal2.text",
    "prBoundary.drawing",
];

pub const RULES: &[&str] = &[
    "grid", "NW_a", "NW_b", "NW_c", "NW_d", "NW_e", "NW_f", "Act_a", "Act_b", "Act_c", "Gat_a",
    "Gat_b", "Gat_c", "Gat_d", "pSD_a", "pSD_b", "pSD_c", "pSD_c1", "pSD_d", "pSD_d1", "pSD_i",
    "pSD_j", "pSD_l", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f", "Cnt_g1", "Cnt_g2",
    "M1_a", "M1_b", "M1_c1", "M1_d", "M1_e", "V1_a", "V1_b", "V1_c", "V1_c1", "Mn_a", "Mn_b",
    "Mn_c", "Mn_c1", "Mn_d", "Mn_e", "Mn_f", "Mn_f_w", "Vn_a", "Vn_b", "Vn_c", "Vn_c1", "LU_a",
    "LU_b", "Mim_a", "Mim_b", "Mim_c", "Mim_d", "Mim_e", "Mim_f", "Mim_g", "TV1_a", "TV1_b",
    "TV1_c", "TV1_d", "TM1_a", "TM1_b", "TV2_a", "TV2_b", "TV2_c", "TV2_d", "TM2_a", "TM2_b",
];

#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub dir: PathBuf,
    layers: BTreeMap<String, (i16, i16)>,
    params: BTreeMap<String, f64>,
}

impl Kit {
    // ---------------------------------------------------------------- open --
    pub fn open(kit: &str) -> Result<Kit> {
        let root = std::env::var_os("PDK_ROOT").ok_or(Error::NoPdkRoot)?;
        if root.is_empty() {
            return Err(Error::NoPdkRoot);
        }
        Kit::open_at(Path::new(&root), kit)
    }

    pub fn open_at(root: &Path, kit: &str) -> Result<Kit> {
        let dir = root.join(kit);
        if kit.is_empty() || kit.contains('/') || !dir.is_dir() {
            return Err(Error::NoKit { kit: kit.to_string(), root: root.to_path_buf() });
        }
        if kit != KIT_NAME {
            return Err(Error::UnknownKit { kit: kit.to_string() });
        }
        Kit::from_files(kit, &dir, &dir.join(LAYER_FILE), &dir.join(RULE_FILE))
    }

    pub fn from_files(name: &str, dir: &Path, layer_file: &Path, rule_file: &Path) -> Result<Kit> {
        let layers = read_layers(layer_file)?;
        let params = read_rules(rule_file)?;
        let kit = Kit { name: name.to_string(), dir: dir.to_path_buf(), layers, params };
        for layer in LAYERS {
            if !kit.layers.contains_key(*layer) {
                return Err(garbled(layer_file, &format!("no layer {layer}")));
            }
        }
        for rule in RULES {
            if !kit.params.contains_key(*rule) {
                return Err(garbled(rule_file, &format!("no numeric rule {rule} in techParams")));
            }
        }
        let grid = kit.params["grid"];
        if grid.is_nan() || grid <= 0.0 || to_nm(grid).is_none() {
            return Err(garbled(rule_file, &format!("grid {grid} is not a whole number of nanometres")));
        }
        for rule in RULES {
            let value = kit.params[*rule];
            if value.is_nan() || value < 0.0 || !value.is_finite() {
                return Err(garbled(rule_file, &format!("rule {rule} is {value}")));
            }
        }
        Ok(kit)
    }

    // -------------------------------------------------------------- lookup --
    pub fn layer(&self, name: &str) -> Result<(i16, i16)> {
        self.layers.get(name).copied().ok_or_else(|| Error::NoLayer { name: name.to_string() })
    }

    // A length rule in nanometres. Rule names are the kit's techParams keys.
    pub fn rule(&self, key: &str) -> Result<Nm> {
        let value = *self.params.get(key).ok_or_else(|| Error::NoRule { rule: rule_name(key) })?;
        to_nm(value).ok_or_else(|| Error::GarbledKitFile {
            path: self.dir.join(RULE_FILE),
            reason: format!("rule {key} is {value} um, not a whole number of nanometres"),
        })
    }

    // An area rule in square nanometres.
    pub fn area_rule(&self, key: &str) -> Result<i128> {
        let value = *self.params.get(key).ok_or_else(|| Error::NoRule { rule: rule_name(key) })?;
        Ok((value * 1.0e6).round() as i128)
    }

    pub fn grid(&self) -> Nm {
        to_nm(self.params["grid"]).unwrap_or(1)
    }

    pub fn cmim(&self) -> Result<Cmim> {
        Cmim::read(&self.dir.join(CORNER_FILE), &self.dir.join(CAPACITOR_FILE))
    }
}

// The kit's rule manual writes Gat.a where techParams has Gat_a.
pub fn rule_name(key: &str) -> String {
    match key.split_once('_') {
        Some((head, tail)) => format!("{head}.{tail}"),
        None => key.to_string(),
    }
}

fn to_nm(um: f64) -> Option<Nm> {
    let nm = um * 1000.0;
    let whole = nm.round();
    if (nm - whole).abs() < 1.0e-6 {
        Some(whole as Nm)
    } else {
        None
    }
}

fn garbled(path: &Path, reason: &str) -> Error {
    Error::GarbledKitFile { path: path.to_path_buf(), reason: reason.to_string() }
}

fn read_text(path: &Path) -> Result<String> {
    if !path.is_file() {
        return Err(Error::MissingKitFile { path: path.to_path_buf() });
    }
    std::fs::read_to_string(path).map_err(|error| garbled(path, &error.to_string()))
}

// ------------------------------------------------------------- layer file --
fn read_layers(path: &Path) -> Result<BTreeMap<String, (i16, i16)>> {
    let text = read_text(path)?;
    let document = roxmltree::Document::parse(&text).map_err(|error| garbled(path, &error.to_string()))?;
    let mut layers = BTreeMap::new();
    for node in document.descendants().filter(|node| node.has_tag_name("properties")) {
        let child = |tag: &str| {
            node.children().find(|item| item.has_tag_name(tag)).and_then(|item| item.text()).map(str::trim)
        };
        let (Some(name), Some(source)) = (child("name"), child("source")) else {
            continue;
        };
        let number = source.split('@').next().unwrap_or("");
        let parsed = number
            .split_once('/')
            .and_then(|(layer, datatype)| Some((layer.trim().parse().ok()?, datatype.trim().parse().ok()?)));
        match parsed {
            Some(pair) => {
                layers.insert(name.to_string(), pair);
            }
            None => return Err(garbled(path, &format!("layer {name} has source '{source}'"))),
        }
    }
    if layers.is_empty() {
        return Err(garbled(path, "no layer has both a name and a source"));
    }
    Ok(layers)
}

// -------------------------------------------------------------- rule file --
fn read_rules(path: &Path) -> Result<BTreeMap<String, f64>> {
    let text = read_text(path)?;
    let value: serde_json::Value = serde_json::from_str(&text).map_err(|error| garbled(path, &error.to_string()))?;
    let params = value
        .get("techParams")
        .and_then(|params| params.as_object())
        .ok_or_else(|| garbled(path, "no techParams table"))?;
    Ok(params
        .iter()
        .filter_map(|(key, value)| value.as_f64().map(|number| (key.clone(), number)))
        .collect())
}

// --------------------------------------------------------------- cap_cmim --
// cap_cmim at cap_typ. The kit's subcircuit divides w and l by sf = 1e-6
// before they reach cmim_core, so CJ acts per um2 and CJSW per um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Cmim {
    pub area: f64, // F/um2, cap_carea
    pub edge: f64, // F/um, CJSW
}

impl Cmim {
    pub fn read(corner_file: &Path, model_file: &Path) -> Result<Cmim> {
        let corner = spice_lines(&read_text(corner_file)?);
        let start = corner
            .iter()
            .position(|line| words(line).eq(["lib", "cap_typ"]))
            .ok_or_else(|| garbled(corner_file, "no section cap_typ"))?;
        let area = corner[start + 1..]
            .iter()
            .take_while(|line| !line.to_lowercase().starts_with(".endl"))
            .find_map(|line| {
                let (key, value) = line.split_once('=')?;
                let key: Vec<String> = key.split_whitespace().map(str::to_lowercase).collect();
                (key == [".param", "cap_carea"]).then(|| value.trim().to_string())
            })
            .ok_or_else(|| garbled(corner_file, "cap_typ sets no cap_carea"))?;
        let area = positive(&area).ok_or_else(|| garbled(corner_file, &format!("cap_carea of cap_typ is '{area}'")))?;

        let models = spice_lines(&read_text(model_file)?);
        let model = models
            .iter()
            .find(|line| words(line).take(2).eq(["model", "cmim_core"]))
            .ok_or_else(|| garbled(model_file, "no model cmim_core"))?;
        let spaced = model.replace(['(', ')'], " ").replace('=', " = ");
        let tokens: Vec<&str> = spaced.split_whitespace().collect();
        let edge = tokens
            .windows(3)
            .find(|three| three[0].eq_ignore_ascii_case("cjsw") && three[1] == "=")
            .map(|three| three[2])
            .ok_or_else(|| garbled(model_file, "cmim_core has no CJSW"))?;
        let edge = positive(edge).ok_or_else(|| garbled(model_file, &format!("CJSW of cmim_core is '{edge}'")))?;
        Ok(Cmim { area, edge })
    }

    // One unit of w by l, in farads.
    pub fn unit(&self, w: Nm, l: Nm) -> f64 {
        let (w, l) = (w as f64 / 1000.0, l as f64 / 1000.0);
        self.area * w * l + self.edge * 2.0 * (w + l)
    }
}

// Lines of a deck with comments dropped and continuations joined.
fn spice_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines().map(str::trim) {
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(line.to_string()),
        }
    }
    lines
}

// Lower-case words of a dot card, without its dot: ".LIB cap_typ" -> lib cap_typ.
fn words(line: &str) -> impl Iterator<Item = String> + '_ {
    line.strip_prefix('.').unwrap_or("").split_whitespace().map(str::to_lowercase)
}

fn positive(text: &str) -> Option<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite() && *value > 0.0)
}
