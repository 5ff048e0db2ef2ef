// ============================================================================
// tests/gates.rs           inverter, NAND2 and NOR2 parts of the sensors
// ============================================================================

use pitchbank::block::gates::{inverter, inverter_on, nand, nor};
use pitchbank::cell::MosKind;
use pitchbank::geom::Length;
use pitchbank::row::Part;
use pitchbank::sizing::Mos;

fn entry(kind: MosKind, w: i64, series: u32) -> Mos {
    Mos { kind, w: Length(w), l: Length(130), fingers: 1, series }
}

// Name, drain, gate and source of each device, NMOS half first.
fn netlist(part: &Part) -> Vec<[String; 4]> {
    part.nmos
        .iter()
        .chain(&part.pmos)
        .map(|d| [d.name.clone(), d.drain.clone(), d.gate.clone(), d.source.clone()])
        .collect()
}

fn rows(rows: &[[&str; 4]]) -> Vec<[String; 4]> {
    rows.iter().map(|row| row.map(str::to_string)).collect()
}

#[test]
fn inverter_is_one_device_in_each_half() {
    let part = inverter("LSEN", "senb", "DsChSen", &entry(MosKind::Nmos, 300, 1), &entry(MosKind::Pmos, 500, 1)).unwrap();
    assert_eq!(part.name, "LSEN");
    assert_eq!(netlist(&part), rows(&[["MLSENN", "senb", "DsChSen", "VSS"], ["MLSENP", "senb", "DsChSen", "VDD"]]));
    assert_eq!((part.nmos[0].w, part.pmos[0].w), (300, 500));
}

#[test]
fn nand_stacks_its_nmos_and_nor_its_pmos() {
    let (n, p) = (entry(MosKind::Nmos, 300, 1), entry(MosKind::Pmos, 500, 1));
    let gate = nand("LSET", "setb", ["DsChSLSet", "senb"], &n, &p).unwrap();
    assert_eq!(
        netlist(&gate),
        rows(&[
            ["MLSETNA", "setb", "DsChSLSet", "lset_mid"],
            ["MLSETNB", "lset_mid", "senb", "VSS"],
            ["MLSETPA", "setb", "DsChSLSet", "VDD"],
            ["MLSETPB", "setb", "senb", "VDD"],
        ])
    );
    let gate = nor("LIDLE", "idle", ["DsChSen", "DsChSLSet"], &n, &p).unwrap();
    assert_eq!(
        netlist(&gate),
        rows(&[
            ["MLIDLENA", "idle", "DsChSen", "VSS"],
            ["MLIDLENB", "idle", "DsChSLSet", "VSS"],
            ["MLIDLEPA", "lidle_mid", "DsChSen", "VDD"],
            ["MLIDLEPB", "idle", "DsChSLSet", "lidle_mid"],
        ])
    );
}

#[test]
fn a_stacked_entry_stacks_every_device_of_the_gate() {
    let (n, p) = (entry(MosKind::Nmos, 300, 2), entry(MosKind::Pmos, 500, 1));
    let gate = nand("LSET", "setb", ["DsChSLSet", "senb"], &n, &p).unwrap();
    let names: Vec<&str> = gate.nmos.iter().map(|d| d.name.as_str()).collect();
    assert_eq!(names, ["MLSETNA_0", "MLSETNA_1", "MLSETNB_0", "MLSETNB_1"]);
    assert_eq!(gate.nmos[1].source, "lset_mid");
}

#[test]
fn an_entry_of_the_wrong_kind_fails() {
    let n = entry(MosKind::Nmos, 300, 1);
    assert!(inverter("I1", "y1", "x", &n, &n).is_err());
}

#[test]
fn an_inverter_on_another_supply_has_its_pmos_source_and_well_there() {
    let part = inverter_on("DRIVE", "gate", "On", &entry(MosKind::Nmos, 500, 1), &entry(MosKind::Pmos, 1000, 1), "VSRC").unwrap();
    assert_eq!(netlist(&part), rows(&[["MDRIVEN", "gate", "On", "VSS"], ["MDRIVEP", "gate", "On", "VSRC"]]));
    assert_eq!((part.nmos[0].bulk.as_str(), part.pmos[0].bulk.as_str()), ("VSS", "VSRC"));
    assert_eq!(part.well(), Some("VSRC"));
}
