//! Cells: shapes, pins, subcells and netlist

use std::collections::BTreeMap;
use std::rc::Rc;

use crate::geometry::{bounding_box, Nm, Rect, GRID};
use crate::tech::Layer;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port on metal, labelled with its net name
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

impl Pin {
    /// Where the GDS writer puts the pin's label: the rectangle's centre on the grid
    pub fn label_point(&self) -> (Nm, Nm) {
        self.rect.centre()
    }
}

/// A placed subcell, moved by (dx, dy)
#[derive(Clone, Debug)]
pub struct Instance {
    pub cell: Rc<Cell>,
    pub dx: Nm,
    pub dy: Nm,
}

/// One line of a subcircuit
#[derive(Clone, Debug, PartialEq)]
pub enum Element {
    /// A kit device, written as an X line with its model parameters
    Device {
        name: String,
        model: String,
        nodes: Vec<String>,
        params: Vec<(String, String)>,
    },
    /// An instance of another cell of the library
    Subcell {
        name: String,
        cell: String,
        nodes: Vec<String>,
    },
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Netlist {
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub instances: Vec<Instance>,
    pub netlist: Netlist,
    /// Cells that the netlist names but the layout does not place, such as gates drawn flat in a row
    pub netlist_cells: Vec<Rc<Cell>>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell {
            name: name.into(),
            shapes: Vec::new(),
            pins: Vec::new(),
            instances: Vec::new(),
            netlist: Netlist::default(),
            netlist_cells: Vec::new(),
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Adds a pin; its metal must be drawn as a shape of its own
    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect) {
        self.pins.push(Pin {
            name: name.to_string(),
            layer,
            rect,
        });
    }

    pub fn place(&mut self, cell: Rc<Cell>, dx: Nm, dy: Nm) {
        self.instances.push(Instance { cell, dx, dy });
    }

    /// Every shape of the cell and its subcells, in this cell's coordinates
    pub fn flat_shapes(&self) -> Vec<Shape> {
        let mut out = self.shapes.clone();
        for inst in &self.instances {
            for s in inst.cell.flat_shapes() {
                out.push(Shape {
                    layer: s.layer,
                    rect: s.rect.translate(inst.dx, inst.dy),
                });
            }
        }
        out
    }

    pub fn bbox(&self) -> Rect {
        let shapes = self.flat_shapes();
        bounding_box(shapes.iter().map(|s| &s.rect)).unwrap_or(Rect::new(0, 0, 0, 0))
    }

    /// Moves everything so that the bounding box starts at the origin
    pub fn normalise(&mut self) -> (Nm, Nm) {
        let b = self.bbox();
        let (dx, dy) = (-b.x0, -b.y0);
        for s in &mut self.shapes {
            s.rect = s.rect.translate(dx, dy);
        }
        for p in &mut self.pins {
            p.rect = p.rect.translate(dx, dy);
        }
        for i in &mut self.instances {
            i.dx += dx;
            i.dy += dy;
        }
        (dx, dy)
    }

    /// This cell and every subcell below it, each once, children first
    pub fn hierarchy(&self) -> Vec<&Cell> {
        fn walk<'a>(cell: &'a Cell, seen: &mut BTreeMap<String, ()>, out: &mut Vec<&'a Cell>) {
            for inst in &cell.instances {
                walk(&inst.cell, seen, out);
            }
            if seen.insert(cell.name.clone(), ()).is_none() {
                out.push(cell);
            }
        }
        let mut seen = BTreeMap::new();
        let mut out = Vec::new();
        walk(self, &mut seen, &mut out);
        out
    }

    /// Every cell whose subcircuit the netlist needs, each once, children first.
    /// A cell's unplaced netlist cells come before its placed subcells, at every level.
    pub fn netlist_hierarchy(&self) -> Vec<&Cell> {
        fn walk<'a>(cell: &'a Cell, out: &mut Vec<&'a Cell>) {
            for c in &cell.netlist_cells {
                walk(c, out);
            }
            for inst in &cell.instances {
                walk(&inst.cell, out);
            }
            if !out.iter().any(|o| o.name == cell.name) {
                out.push(cell);
            }
        }
        let mut out = Vec::new();
        walk(self, &mut out);
        out
    }

    pub fn pin_named(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }

    /// The first shape, pin or placement of this cell or a subcell that is off the manufacturing
    /// grid, named for an error message; None when all are on it. Labels need no check: they sit
    /// at `Rect::centre`, which is a grid point by construction.
    pub fn off_grid(&self) -> Option<String> {
        for cell in self.hierarchy() {
            let at = |what: String| Some(format!("{} in {}", what, cell.name));
            if let Some(s) = cell.shapes.iter().find(|s| !s.rect.on_grid()) {
                return at(format!("{:?} shape {:?}", s.layer, s.rect));
            }
            if let Some(pin) = cell.pins.iter().find(|p| !p.rect.on_grid()) {
                return at(format!("pin {} {:?}", pin.name, pin.rect));
            }
            if let Some(i) = cell.instances.iter().find(|i| i.dx % GRID != 0 || i.dy % GRID != 0) {
                return at(format!("placement of {} at ({}, {})", i.cell.name, i.dx, i.dy));
            }
        }
        None
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn normalise_moves_shapes_pins_and_instances() {
        let mut leaf = Cell::new("leaf");
        leaf.add(Layer::Metal1, Rect::new(0, 0, 100, 100));
        let mut top = Cell::new("top");
        top.add(Layer::Metal1, Rect::new(-50, -20, 0, 0));
        top.pin("A", Layer::Metal1, Rect::new(-50, -20, 0, 0));
        top.place(Rc::new(leaf), 10, 10);
        top.normalise();
        assert_eq!(top.bbox(), Rect::new(0, 0, 160, 130));
        assert_eq!(top.pins[0].rect, Rect::new(0, 0, 50, 20));
        assert_eq!((top.instances[0].dx, top.instances[0].dy), (60, 30));
    }

    #[test]
    fn netlist_hierarchy_adds_unplaced_cells_once_before_their_user() {
        let leaf = Rc::new(Cell::new("leaf"));
        let mut gate = Cell::new("gate");
        gate.place(leaf.clone(), 0, 0);
        let mut top = Cell::new("top");
        top.place(leaf.clone(), 0, 0);
        top.netlist_cells.push(Rc::new(gate));
        let names: Vec<_> = top.netlist_hierarchy().iter().map(|c| c.name.clone()).collect();
        assert_eq!(names, vec!["leaf", "gate", "top"]);
        let layout: Vec<_> = top.hierarchy().iter().map(|c| c.name.clone()).collect();
        assert_eq!(layout, vec!["leaf", "top"]);

        // a block that places the top also gets the gate its netlist names
        let mut block = Cell::new("block");
        block.place(Rc::new(top), 0, 0);
        let names: Vec<_> = block.netlist_hierarchy().iter().map(|c| c.name.clone()).collect();
        assert_eq!(names, vec!["leaf", "gate", "top", "block"]);
    }

    #[test]
    fn hierarchy_lists_each_cell_once_children_first() {
        let leaf = Rc::new(Cell::new("leaf"));
        let mut mid = Cell::new("mid");
        mid.place(leaf.clone(), 0, 0);
        let mid = Rc::new(mid);
        let mut top = Cell::new("top");
        top.place(mid.clone(), 0, 0);
        top.place(leaf.clone(), 5, 0);
        let names: Vec<_> = top.hierarchy().iter().map(|c| c.name.clone()).collect();
        assert_eq!(names, vec!["leaf", "mid", "top"]);
    }
}
