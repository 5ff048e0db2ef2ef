// ============================================================================
// tests/hierarchy.rs       instances, their checks and their views
// ============================================================================

mod common;

use std::rc::Rc;

use gds21::{GdsElement, GdsLibrary, GdsStructRef};
use pitchbank::cell::{Capacitor, Cell, Device, Direction, MosKind};
use pitchbank::geom::{Length, Orientation, Rect, Transform};
use pitchbank::prim::{CapGrid, CapGridSize};
use pitchbank::views;

// ---------------------------------------------------------------- helpers --
// A cap_cmim between A and B with a Metal1 strip on A and an inner net n
fn leaf(name: &str, width: i64) -> Rc<Cell> {
    let mut cell = Cell::new(name);
    cell.port("A", Direction::InOut);
    cell.port("B", Direction::InOut);
    cell.net("n");
    cell.capacitor(Capacitor::cmim("C", "A", "n", 2_000, 2_000));
    cell.device(Device::mos("MN", MosKind::Nmos, ["n", "A", "B", "B"], 300, 130, 1));
    cell.draw("Metal1", Rect::new(0, 0, width, 200), Some("A"));
    Rc::new(cell.finish_child().unwrap())
}

// A top cell with ports P and Q, a labelled Metal1 strip on each
fn top(name: &str) -> Cell {
    let mut cell = Cell::new(name);
    cell.port("P", Direction::InOut);
    cell.port("Q", Direction::InOut);
    for (index, port) in ["P", "Q"].iter().enumerate() {
        let rect = Rect::new(0, 1_000 * index as i64, 500, 1_000 * index as i64 + 200);
        cell.draw("Metal1", rect, Some(port));
        cell.pin(port, "Metal1", rect);
    }
    cell
}

fn refused(cell: Cell) -> String {
    match cell.finish() {
        Ok(_) => panic!("the cell was accepted"),
        Err(error) => error.to_string(),
    }
}

fn references(library: &GdsLibrary, name: &str) -> Vec<GdsStructRef> {
    let structure = library.structs.iter().find(|item| item.name == name).unwrap();
    structure
        .elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsStructRef(reference) => Some(reference.clone()),
            _ => None,
        })
        .collect()
}

// FNV-1a over a listing of the shapes, and of the capacitors without names
fn digest(text: &str) -> u64 {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in text.bytes() {
        hash ^= byte as u64;
        hash = hash.wrapping_mul(0x0100_0000_01b3);
    }
    hash
}

fn listing(cell: &Cell) -> (usize, u64, usize, u64) {
    let mut shapes = String::new();
    for shape in &cell.shapes {
        let r = shape.rect;
        let net = shape.net.as_deref().unwrap_or("-");
        shapes += &format!("{} {} {} {} {} {net}\n", shape.layer, r.x0, r.y0, r.x1, r.y1);
    }
    let mut units = String::new();
    for unit in &cell.capacitors {
        units += &format!("{} {} {} {}\n", unit.plus, unit.minus, unit.w, unit.l);
    }
    (cell.shapes.len(), digest(&shapes), cell.capacitors.len(), digest(&units))
}

// ------------------------------------------------------------- validation --
#[test]
fn distinct_names_are_accepted() {
    let child = leaf("leaf", 400);
    let mut cell = top("pair");
    cell.net("x");
    cell.device(Device::mos("M1", MosKind::Nmos, ["P", "x", "Q", "Q"], 300, 130, 1));
    cell.device(Device::mos("M2", MosKind::Nmos, ["P", "x", "Q", "Q"], 300, 130, 1));
    cell.instance("U1", &child, Transform::at(1_000, 0), &[("A", "P"), ("B", "Q")]);
    cell.instance("U2", &child, Transform::at(2_000, 0), &[("A", "P"), ("B", "x")]);
    let cell = cell.finish().unwrap();
    assert_eq!(cell.instances.len(), 2);
}

#[test]
fn a_repeated_net_is_refused() {
    // SPICE reads x and X as one net
    let mut cell = top("pair");
    cell.net("x");
    cell.net("X");
    assert!(refused(cell).contains("net X is declared twice"));
}

#[test]
fn a_repeated_device_name_is_refused() {
    let mut cell = top("pair");
    cell.device(Device::mos("M1", MosKind::Nmos, ["P", "P", "Q", "Q"], 300, 130, 1));
    cell.device(Device::mos("M1", MosKind::Pmos, ["P", "P", "Q", "Q"], 300, 130, 1));
    assert!(refused(cell).contains("device name M1 is used twice"));
}

#[test]
fn a_repeated_instance_name_is_refused() {
    let child = leaf("leaf", 400);
    let mut cell = top("pair");
    cell.instance("U1", &child, Transform::at(1_000, 0), &[("A", "P"), ("B", "Q")]);
    cell.instance("U1", &child, Transform::at(2_000, 0), &[("A", "P"), ("B", "Q")]);
    assert!(refused(cell).contains("instance name U1 is used twice"));
}

#[test]
fn an_instance_may_not_share_a_device_name() {
    let child = leaf("leaf", 400);
    let mut cell = top("pair");
    cell.device(Device::mos("U1", MosKind::Nmos, ["P", "P", "Q", "Q"], 300, 130, 1));
    cell.instance("U1", &child, Transform::at(1_000, 0), &[("A", "P"), ("B", "Q")]);
    assert!(refused(cell).contains("instance name U1 is used twice"));
}

#[test]
fn every_port_of_a_child_is_joined_once_to_a_declared_net() {
    let child = leaf("leaf", 400);
    let mut open = top("pair");
    open.instance("U1", &child, Transform::at(1_000, 0), &[("A", "P")]);
    assert!(refused(open).contains("port B of instance U1 is joined 0 times"));

    let mut twice = top("pair");
    twice.instance("U1", &child, Transform::at(1_000, 0), &[("A", "P"), ("B", "Q"), ("B", "P")]);
    assert!(refused(twice).contains("port B of instance U1 is joined 2 times"));

    let mut unknown = top("pair");
    unknown.instance("U1", &child, Transform::at(1_000, 0), &[("A", "P"), ("B", "Q"), ("Z", "Q")]);
    assert!(refused(unknown).contains("joins Z, which leaf has no port of"));

    let mut undeclared = top("pair");
    undeclared.instance("U1", &child, Transform::at(1_000, 0), &[("A", "P"), ("B", "nowhere")]);
    assert!(refused(undeclared).contains("undeclared net nowhere"));
}

#[test]
fn two_different_children_of_one_name_are_refused() {
    let mut cell = top("pair");
    cell.instance("U1", &leaf("leaf", 400), Transform::at(1_000, 0), &[("A", "P"), ("B", "Q")]);
    cell.instance("U2", &leaf("LEAF", 600), Transform::at(2_000, 0), &[("A", "P"), ("B", "Q")]);
    assert!(refused(cell).contains("two different cells below it are named LEAF"));

    // equal cells built twice are one child
    let mut cell = top("pair");
    cell.instance("U1", &leaf("leaf", 400), Transform::at(1_000, 0), &[("A", "P"), ("B", "Q")]);
    cell.instance("U2", &leaf("leaf", 400), Transform::at(2_000, 0), &[("A", "P"), ("B", "Q")]);
    assert_eq!(cell.finish().unwrap().children().len(), 1);
}

#[test]
fn a_child_named_as_its_parent_is_refused() {
    let mut cell = top("leaf");
    cell.instance("U1", &leaf("leaf", 400), Transform::at(1_000, 0), &[("A", "P"), ("B", "Q")]);
    assert!(refused(cell).contains("two different cells below it are named leaf"));
}

// ------------------------------------------------------------------ views --
#[test]
fn a_child_placed_twice_is_written_once() {
    let kit = common::kit();
    let child = leaf("leaf", 400);
    let mut cell = top("pair");
    cell.instance("U1", &child, Transform::at(1_000, 0), &[("A", "P"), ("B", "Q")]);
    cell.instance("U2", &child, Transform::at(2_000, 0), &[("B", "P"), ("A", "Q")]);
    let cell = cell.finish().unwrap();

    let spice = views::spice::render(&cell);
    let lines: Vec<&str> = spice.lines().collect();
    assert_eq!(lines[0], "* pair: written by pitchbank from the cell declaration");
    assert_eq!(lines[1], ".subckt leaf A B");
    assert_eq!(lines.iter().filter(|line| line.starts_with(".subckt leaf ")).count(), 1);
    assert!(lines.contains(&"XC A n cap_cmim w=2u l=2u"));
    let top_line = lines.iter().position(|line| *line == ".subckt pair P Q").unwrap();
    assert!(top_line > lines.iter().position(|line| *line == ".ends leaf").unwrap());
    // nets in the child's port order, whatever the order they were given in
    assert_eq!(lines[top_line + 1..top_line + 3], ["XU1 P Q leaf", "XU2 Q P leaf"]);

    let library = GdsLibrary::from_bytes(views::gds::render(&kit, &cell).unwrap()).unwrap();
    let names: Vec<&str> = library.structs.iter().map(|structure| structure.name.as_str()).collect();
    assert_eq!(names, ["leaf", "pair"]);
    assert_eq!(references(&library, "pair").len(), 2);
    // only the top cell is labelled
    let texts = |name: &str| {
        let structure = library.structs.iter().find(|item| item.name == name).unwrap();
        structure.elems.iter().filter(|element| matches!(element, GdsElement::GdsTextElem(_))).count()
    };
    assert_eq!((texts("leaf"), texts("pair")), (0, 4));
}

#[test]
fn references_put_the_child_where_flatten_does() {
    let kit = common::kit();
    let child = leaf("leaf", 400);
    let mut cell = top("pair");
    for (index, orientation) in Orientation::ALL.into_iter().enumerate() {
        let name = format!("U{index}");
        let transform = Transform::new(3_000 + 1_000 * index as i64, 5_000, orientation);
        cell.instance(&name, &child, transform, &[("A", "P"), ("B", "Q")]);
    }
    let cell = cell.finish().unwrap();
    let flat = cell.flatten();
    let strip = child.shapes[0].rect;

    let library = GdsLibrary::from_bytes(views::gds::render(&kit, &cell).unwrap()).unwrap();
    let placed = references(&library, "pair");
    assert_eq!(placed.len(), 8);
    for (reference, instance) in placed.iter().zip(&cell.instances) {
        // reflect about x, turn, then move, as GDS STRANS reads
        let strans = reference.strans.clone().unwrap_or_default();
        let angle = strans.angle.unwrap_or(0.0).round() as i64;
        let corner = |x: i64, y: i64| {
            let y = if strans.reflected { -y } else { y };
            let (x, y) = match angle {
                0 => (x, y),
                90 => (-y, x),
                180 => (-x, -y),
                270 => (y, -x),
                _ => panic!("angle {angle}"),
            };
            (x + reference.xy.x as i64, y + reference.xy.y as i64)
        };
        let (x0, y0) = corner(strip.x0, strip.y0);
        let (x1, y1) = corner(strip.x1, strip.y1);
        let from_gds = Rect::new(x0, y0, x1, y1);
        let wanted = instance.transform.rect(&strip);
        assert_eq!(from_gds, wanted, "{}", instance.name);
        assert!(flat.shapes.iter().any(|shape| shape.rect == wanted && shape.net.as_deref() == Some("P")));
    }
    assert_eq!(placed[0].strans, None);
    let first = cell.instances[0].transform;
    assert_eq!((placed[0].xy.x as i64, placed[0].xy.y as i64), (first.dx, first.dy));
    let mirrored = placed[4].strans.clone().unwrap();
    assert_eq!((mirrored.reflected, mirrored.angle), (true, None));
}

#[test]
fn flatten_names_inner_nets_and_devices_after_the_instance() {
    let child = leaf("leaf", 400);
    let mut cell = top("pair");
    cell.instance("U1", &child, Transform::at(1_000, 0), &[("A", "P"), ("B", "Q")]);
    let flat = cell.finish().unwrap().flatten();
    assert!(flat.instances.is_empty());
    assert_eq!(flat.nets, ["P", "Q", "U1_n"]);
    assert_eq!((flat.capacitors[0].name.as_str(), flat.capacitors[0].plus.as_str()), ("U1_C", "P"));
    let device = &flat.devices[0];
    assert_eq!([&device.name, &device.drain, &device.gate, &device.source], ["U1_MN", "U1_n", "P", "Q"]);
}

#[test]
fn copied_drawing_keeps_its_instances_in_place() {
    let child = leaf("leaf", 400);
    let mut inner = top("pair");
    inner.instance("U1", &child, Transform::new(1_000, 0, Orientation::MY), &[("A", "P"), ("B", "Q")]);
    let inner = inner.finish().unwrap();
    let mut outer = Cell::new("outer");
    for port in &inner.ports {
        outer.port(&port.name, port.direction);
    }
    outer.copy_drawing(&inner, 700, 300);
    assert_eq!(outer.instances[0].transform, inner.instances[0].transform.shift(700, 300));
    // finish moves the copy back to the origin
    let outer = outer.finish().unwrap();
    assert_eq!(outer.flatten().shapes, inner.flatten().shapes);
}

// ------------------------------------------------------------ bank grid --
fn grid(rows: u32, columns: u32, side: i64, caps: &[&str]) -> Cell {
    let size = CapGridSize {
        rows,
        columns,
        dummies: 1,
        side: Length(side),
        caps: caps.iter().map(|cap| cap.to_string()).collect(),
    };
    CapGrid::new(&common::kit(), size).unwrap().build().unwrap()
}

// Listings of the flat grids of main at e19895e, before the grid placed its
// units by reference: shape count and digest, capacitor count and digest.
#[test]
fn flattened_grids_have_the_shapes_of_the_flat_ones() {
    let bank = grid(18, 14, 14_380, &["CapA", "CapB1", "CapB2"]);
    assert_eq!(listing(&bank.flatten()), (27_279, 0x9805_6d3a_fb49_6b39, 252, 0xa640_7c0d_26c3_ec85));
    let smallest = grid(3, 3, 1_145, &["Cap"]);
    assert_eq!(listing(&smallest.flatten()), (80, 0x6c08_fa9b_d0e7_b7b0, 9, 0x3f03_f3ba_93b0_3101));
}

#[test]
fn bank_grid_places_two_unit_cells_by_reference() {
    let kit = common::kit();
    let bank = grid(18, 14, 14_380, &["CapA", "CapB1", "CapB2"]);
    let children: Vec<String> = bank.children().iter().map(|child| child.name.clone()).collect();
    assert_eq!(children, ["capgrid_r18_c14_d1_s14p38_dummy", "capgrid_r18_c14_d1_s14p38_unit"]);
    assert!(bank.capacitors.is_empty());
    let library = GdsLibrary::from_bytes(views::gds::render(&kit, &bank).unwrap()).unwrap();
    assert_eq!(library.structs.len(), 3);
    let placed = references(&library, &bank.name);
    assert_eq!(placed.len(), 252);
    assert!(placed.iter().all(|reference| reference.strans.is_none()));
    for instance in &bank.instances {
        let (dx, dy) = (instance.transform.dx, instance.transform.dy);
        assert!(dx % 5 == 0 && dy % 5 == 0, "{} off the 5 nm grid", instance.name);
        assert!(bank.boundary.unwrap().contains(&instance.bbox().unwrap()), "{}", instance.name);
    }
}

#[test]
fn bank_grid_lef_is_the_committed_one() {
    let bank = grid(18, 14, 14_380, &["CapA", "CapB1", "CapB2"]);
    let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("lef/capgrid_r18_c14_d1_s14p38.lef");
    assert_eq!(views::lef::render(&bank).unwrap(), std::fs::read_to_string(path).unwrap());
}
