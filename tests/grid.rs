//! Every shape, pin and placement of every primitive on the kit's 5 nm grid, at sizes
//! whose sides or widths are odd multiples of 5 nm, where halving a length in whole nanometres
//! lands between grid points. The sizes are fixed lists, so the test is the same on every run.

mod common;

use gropa::cell::Cell;
use gropa::primitives::cap_array::CapArray;
use gropa::primitives::guard_ring::RingedMos;
use gropa::primitives::mim_cap::MimCap;
use gropa::primitives::mirror::Mirror;
use gropa::primitives::mos::Mos;
use gropa::primitives::pair::Pair;
use gropa::primitives::resistor::Resistor;
use gropa::primitives::transmission_gate::TransmissionGate;
use gropa::tech::Tech;
use gropa::writers::gds;

fn tech() -> Tech {
    Tech::load(common::KIT).unwrap()
}

fn assert_on_grid(cell: &Cell) {
    if let Some(what) = cell.off_grid() {
        panic!("{}: {what} is off the grid", cell.name);
    }
}

#[test]
fn transistors_in_rings_at_odd_sizes() {
    let tech = tech();
    let mut built = 0;
    for device in ["sg13_hv_nmos", "sg13_hv_pmos"] {
        for w in [0.305, 0.425, 1.005, 2.335] {
            for l in [0.455, 0.505, 1.005, 5.005] {
                for fingers in [1, 3] {
                    let w = w * fingers as f64;
                    let mos = Mos::new(&tech, device, w, l, fingers).unwrap();
                    assert_on_grid(&mos.build(&tech).unwrap().cell);
                    assert_on_grid(&RingedMos::build(&tech, &mos).unwrap().cell);
                    built += 1;
                }
            }
        }
    }
    assert_eq!(built, 64);
}

#[test]
fn transmission_gates_at_odd_sizes() {
    let tech = tech();
    for (nw, nl, pw, pl) in [
        (0.425, 0.455, 1.005, 0.405),
        (1.005, 0.455, 0.425, 0.405),
        (0.305, 0.505, 0.305, 0.505),
        (0.735, 1.005, 0.905, 0.455),
    ] {
        assert_on_grid(&TransmissionGate::new(&tech, nw, nl, pw, pl).unwrap().build(&tech).unwrap());
    }
}

#[test]
fn mirrors_and_pairs_at_odd_sizes() {
    let tech = tech();
    for (device, w, l) in [("sg13_hv_nmos", 1.005, 0.455), ("sg13_hv_pmos", 0.425, 1.005), ("sg13_hv_nmos", 2.335, 5.005)] {
        assert_on_grid(&Mirror::new(&tech, device, w, l, 1, &[3]).unwrap().build(&tech).unwrap().cell);
        assert_on_grid(&Mirror::new(&tech, device, w, l, 2, &[1, 3]).unwrap().build(&tech).unwrap().cell);
        for pattern in ["abba", "cc"] {
            assert_on_grid(&Pair::new(&tech, device, w, l, 2, pattern).unwrap().build(&tech).unwrap().cell);
        }
    }
}

#[test]
fn resistors_at_odd_sizes() {
    let tech = tech();
    for (w, l) in [(0.505, 5.005), (0.755, 7.335), (1.005, 10.005)] {
        for segments in [1, 2, 3] {
            assert_on_grid(&Resistor::new(&tech, w, l, segments).unwrap().build(&tech).unwrap().cell);
        }
    }
}

#[test]
fn mim_capacitors_at_odd_sizes() {
    let tech = tech();
    for (w, l) in [(10.0, 10.005), (10.005, 10.0), (9.355, 28.525), (7.005, 7.005), (30.005, 20.015)] {
        assert_on_grid(&MimCap::new(&tech, w, l).unwrap().build(&tech).unwrap().cell);
    }
}

#[test]
fn capacitor_arrays_at_units_of_10_nm() {
    // The array refuses a unit that is not a multiple of 10 nm, so odd halves cannot arise from
    // the unit; these check the shapes at units between the usual ones and odd field sizes
    let tech = tech();
    for (unit, rows, cols, hole, cs) in [(3.01, 3, 3, 1, 1), (3.51, 5, 7, 3, 1), (3.33, 7, 8, 4, 2)] {
        assert_on_grid(&CapArray::new(&tech, unit, rows, cols, hole, cs).unwrap().build(&tech).unwrap());
    }
    assert!(CapArray::new(&tech, 3.005, 3, 3, 1, 1).is_err(), "a unit off the 10 nm step must be refused");
}

#[test]
fn the_writers_refuse_a_shape_pin_or_placement_off_the_grid() {
    use gropa::geometry::Rect;
    use gropa::tech::Layer;
    let dir = std::env::temp_dir().join(format!("gropa_grid_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join("cell.gds");

    let mut clean = Cell::new("clean");
    clean.add(Layer::Metal1, Rect::new(0, 0, 300, 200));
    clean.pin("A", Layer::Metal1, Rect::new(0, 0, 300, 200));
    gds::write(&clean, &path).unwrap();

    // a shape 2.5 nm off cannot be drawn in whole nm; 3 nm off stands for it
    let mut shape = clean.clone();
    shape.add(Layer::Metal2, Rect::new(3, 0, 303, 200));
    assert!(gds::write(&shape, &path).is_err());
    assert!(gropa::writers::lef::write(&shape, &dir.join("cell.lef")).is_err());

    // a pin off the grid over a shape on it
    let mut pin = clean.clone();
    pin.pin("B", Layer::Metal1, Rect::new(0, 0, 152, 200));
    assert!(gds::write(&pin, &path).is_err());

    // a pin of 10 x 10.005 um: its label sits on the grid, below the true centre
    let mut label = Cell::new("label");
    label.add(Layer::Metal1, Rect::new(0, 0, 10000, 10005));
    label.pin("A", Layer::Metal1, Rect::new(0, 0, 10000, 10005));
    assert_eq!(label.pins[0].label_point(), (5000, 5000));
    gds::write(&label, &path).unwrap();

    let mut placed = Cell::new("placed");
    placed.place(std::rc::Rc::new(clean.clone()), 5, 7);
    assert!(gds::write_top(&placed, &path).is_err());
    let _ = std::fs::remove_dir_all(&dir);
}
