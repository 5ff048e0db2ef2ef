// ============================================================================
// block/sensor.rs          discharge sensor on one row in a guard ring
// ============================================================================

use crate::cell::{Cell, Device, Direction, MosKind};
use crate::draw::Rules;
use crate::error::{Error, Result};
use crate::kit::Kit;
use crate::prim::guardring::wrap;
use crate::prim::{check_fingers, check_length, check_nref_length, check_series, check_width};
use crate::row::{self, Part};
use crate::sizing::{FallingSizing, Mos};

pub const PORTS: [(&str, Direction); 6] = [
    ("DsChSL", Direction::InOut),
    ("DsChSLSet", Direction::Input),
    ("DsChSen", Direction::Input),
    ("DsChFin", Direction::Output),
    ("VDD", Direction::Power),
    ("VSS", Direction::Ground),
];

// Every entry of a sensor's sizing file against the generator's ranges.
// nRef keeps its own length range.
pub(crate) fn check_entries(rules: &Rules, entries: &[(&str, &Mos)]) -> Result<()> {
    for (key, mos) in entries {
        let what = format!("sensor {key}");
        check_fingers(&format!("{what} fingers"), mos.fingers)?;
        check_width(rules, &format!("{what} w"), mos.w, mos.fingers)?;
        if *key == "core.nref" {
            check_nref_length(rules, &format!("{what} l"), mos.l)?;
        } else {
            check_length(rules, &format!("{what} l"), mos.l)?;
        }
        check_series(&format!("{what} series"), mos.series)?;
    }
    Ok(())
}

// The devices of one entry, a stack where it has a series count.
pub(crate) fn stack(name: &str, mos: &Mos, terminals: [&str; 4]) -> Vec<Device> {
    Device::stack(name, mos.kind, terminals, mos.w.0, mos.l.0, mos.fingers, mos.series).0
}

// The falling-edge sensor of the sizing study: the core divider on DsChSL
// with its first inverter, a follower onto DsChFin, and the control gates
// of the set PMOS and of the idle pull-down of DsChSL.
#[derive(Clone, Debug)]
pub struct Sensor {
    rules: Rules,
    pub sizing: FallingSizing,
}

impl Sensor {
    pub fn new(kit: &Kit, sizing: FallingSizing) -> Result<Sensor> {
        let rules = Rules::from_kit(kit)?;
        let entries = [
            ("core.pref", &sizing.pref),
            ("core.nref", &sizing.nref),
            ("core.n1", &sizing.n1),
            ("core.p1", &sizing.p1),
            ("followers.n", &sizing.follower_n),
            ("followers.p", &sizing.follower_p),
            ("logic.n", &sizing.logic_n),
            ("logic.p", &sizing.logic_p),
            ("control.set", &sizing.set),
            ("control.idle", &sizing.idle),
        ];
        check_entries(&rules, &entries)?;
        Ok(Sensor { rules, sizing })
    }

    pub fn name(&self) -> String {
        "sensor_fall".to_string()
    }

    // ---------------------------------------------------------- devices --
    fn groups(&self) -> Vec<(&'static str, Vec<Device>, Vec<Device>)> {
        let s = &self.sizing;
        let inverter = |name: &str, output: &str, input: &str, n: &Mos, p: &Mos| {
            (stack(&format!("M{name}N"), n, [output, input, "VSS", "VSS"]), stack(&format!("M{name}P"), p, [output, input, "VDD", "VDD"]))
        };

        // core on DsChSL, node x, and the first inverter onto y1
        let core = (stack("MNREF", &s.nref, ["x", "DsChSL", "VSS", "VSS"]), stack("MPREF", &s.pref, ["x", "DsChSL", "VDD", "VDD"]));
        let first = inverter("I1", "y1", "x", &s.n1, &s.p1);
        let follower = inverter("I2", "DsChFin", "y1", &s.follower_n, &s.follower_p);
        let sense = inverter("LSEN", "senb", "DsChSen", &s.logic_n, &s.logic_p);

        // set PMOS enabled by NAND2(DsChSLSet, senb)
        let mut nand_n = stack("MLSETNA", &s.logic_n, ["setb", "DsChSLSet", "lset_mid", "VSS"]);
        nand_n.extend(stack("MLSETNB", &s.logic_n, ["lset_mid", "senb", "VSS", "VSS"]));
        let mut nand_p = stack("MLSETPA", &s.logic_p, ["setb", "DsChSLSet", "VDD", "VDD"]);
        nand_p.extend(stack("MLSETPB", &s.logic_p, ["setb", "senb", "VDD", "VDD"]));

        // idle = NOR2(DsChSen, DsChSLSet)
        let mut nor_n = stack("MLIDLENA", &s.logic_n, ["idle", "DsChSen", "VSS", "VSS"]);
        nor_n.extend(stack("MLIDLENB", &s.logic_n, ["idle", "DsChSLSet", "VSS", "VSS"]));
        let mut nor_p = stack("MLIDLEPA", &s.logic_p, ["lidle_mid", "DsChSen", "VDD", "VDD"]);
        nor_p.extend(stack("MLIDLEPB", &s.logic_p, ["idle", "DsChSLSet", "lidle_mid", "VDD"]));

        // set PMOS and idle pull-down. control.idle is always two devices on
        // different gates, whatever its series entry says, as in the study's
        // netlist.
        let set = stack("MSET", &s.set, ["DsChSL", "setb", "VDD", "VDD"]);
        let idle = &s.idle;
        let pull = vec![
            Device::mos("MIDLEA", MosKind::Nmos, ["DsChSL", "idle", "idle_mid", "VSS"], idle.w.0, idle.l.0, idle.fingers),
            Device::mos("MIDLEB", MosKind::Nmos, ["idle_mid", "DsChFin", "VSS", "VSS"], idle.w.0, idle.l.0, idle.fingers),
        ];

        // parts from left to right, each beside the parts it drives
        vec![
            ("core", core.0, core.1),
            ("first", first.0, first.1),
            ("follower", follower.0, follower.1),
            ("control", pull, set),
            ("nand", nand_n, nand_p),
            ("sense", sense.0, sense.1),
            ("nor", nor_n, nor_p),
        ]
    }

    // Every device in the order of the study's netlist.
    pub fn devices(&self) -> Vec<Device> {
        let groups = self.groups();
        let find = |name: &str| -> Vec<Device> {
            let mut found: Vec<Device> = groups
                .iter()
                .flat_map(|(_, nmos, pmos)| nmos.iter().chain(pmos))
                .filter(|device| device.name == name || device.name.starts_with(&format!("{name}_")))
                .cloned()
                .collect();
            found.sort_by(|a, b| a.name.cmp(&b.name));
            found
        };
        let order = [
            "MPREF", "MNREF", "MI1N", "MI1P", "MI2N", "MI2P", "MLSENN", "MLSENP", "MLSETNA", "MLSETNB", "MLSETPA",
            "MLSETPB", "MSET", "MLIDLENA", "MLIDLENB", "MLIDLEPA", "MLIDLEPB", "MIDLEA", "MIDLEB",
        ];
        order.iter().flat_map(|name| find(name)).collect()
    }

    // ------------------------------------------------------------ build --
    pub fn build(&self) -> Result<Cell> {
        let mut cell = Cell::new(&self.name());
        for (port, direction) in PORTS {
            cell.port(port, direction);
        }
        let devices = self.devices();
        for device in &devices {
            for net in [&device.drain, &device.gate, &device.source, &device.bulk] {
                cell.net(net);
            }
        }
        for device in devices {
            cell.device(device);
        }

        let parts = self
            .groups()
            .into_iter()
            .map(|(name, nmos, pmos)| Part::new(name, nmos, pmos))
            .collect::<Result<Vec<Part>>>()?;
        let signals: Vec<&str> = PORTS.iter().map(|(port, _)| *port).filter(|port| !["VDD", "VSS"].contains(port)).collect();
        let drawn = row::draw(&self.rules, &mut cell, &parts, &signals)?;
        for port in signals {
            let track = drawn.tracks.get(port).copied().ok_or_else(|| Error::BadValue {
                what: format!("cell {}", cell.name),
                reason: format!("port {port} has no track"),
            })?;
            cell.pin(port, "Metal3", track);
        }
        cell.pin("VDD", "Metal1", drawn.vdd);
        cell.pin("VSS", "Metal1", drawn.vss);
        wrap(&self.rules, &cell.finish()?)
    }
}
