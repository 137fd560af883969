//! MIM capacitor array

use super::name_um;
use crate::cell::{Cell, Element, Netlist};
use crate::error::{Error, Result};
use crate::geometry::{subtract_all, Nm, Rect, GRID};
use crate::sizing;
use crate::tech::{Layer, Tech};

/// Gap between the field and the dummy ring. It holds the SUM island, the OUT tab and the ring's Via4 tabs.
pub const RING_GAP: Nm = 2800;
/// Gap on each side of the Cs core. The B island sits at its far side, 1.5 um clear of the A plate.
pub const CORE_GAP: Nm = 4000;
/// Gap between the outermost Ci of the middle row and a dummy group, which holds the group's ties
pub const TIE_GAP: Nm = 2700;
/// Gap above and below the middle row; the A tab sits in the lower one
pub const ROW_GAP: Nm = 2000;
/// Space from a Metal5 tab or island to another net's Metal5
const TAB_SPACE: Nm = 300;
/// Keeps every TopVia1 this far from a MIM edge, clear of the top-plate vias
const TOPVIA1_MIM_SPACE: Nm = 900;
/// Width of the Metal4 lanes and lines
const LINE: Nm = 400;
const B_LINE: Nm = 300;
/// Margin of the Metal3 floor around A and the shield, and the pitch of its vias to the shield
pub const FLOOR_MARGIN: Nm = 400;
const STITCH: Nm = 5000;
/// Length of Metal4 left of the ring, where the pins are
pub const PIN_REACH: Nm = 2000;
const PIN_LENGTH: Nm = 500;

/// Least space from the B island to the A plate
const A_ISLAND_SPACE: Nm = 1500;

/// How far TopMetal1, its TopVia1 and the island under it lie from the MIM that a gap's strip faces
struct Reach {
    /// TopMetal1 in a gap stops this far from the MIM it faces, so that it clears that unit's strip (TM1.b)
    /// and the MIM itself (MIM.e)
    gap: Nm,
    topvia1_near: Nm,
    island_near: Nm,
}

impl Reach {
    fn of(tech: &Tech, unit: Nm) -> Reach {
        let r = &tech.rules;
        let inset = (unit - r.topmetal1_width) / 2;
        let gap = (r.topmetal1_space - inset).max(r.topmetal1_mim_space);
        let topvia1_near = gap + r.topmetal1_enc_topvia1;
        Reach {
            gap,
            topvia1_near,
            island_near: topvia1_near + r.topvia1_size + r.metal5_enc_topvia1,
        }
    }
}

/// What a unit of the array is connected to
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Unit {
    /// Integrating capacitor, top plate SUM and bottom plate OUT
    Ci,
    /// Sampling capacitor, top plate B and bottom plate A
    Cs,
    /// Both plates on VSS
    Dummy,
}

/// Square cap_cmim units on a grid inside a ring of dummies.
///
/// The field has an odd number of rows. Every unit is a Ci but for a run of `hole` units in the
/// middle of the middle row: the Cs units in its centre and dummies on either side. The Ci units
/// share one Metal5 bottom plate; Cs, the dummies of the middle row and the ring have their own.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CapArray {
    pub unit: Nm,
    pub rows: usize,
    pub cols: usize,
    pub hole: usize,
    pub cs_units: usize,
}

/// Column and row positions of the units' lower-left corners, ring included
struct Grid {
    unit: Nm,
    x: Vec<Nm>,
    y: Vec<Nm>,
}

impl Grid {
    /// Lower-left corner of field unit (row, col); -1 and rows/cols are the ring
    fn at(&self, row: i64, col: i64) -> (Nm, Nm) {
        (self.x[(col + 1) as usize], self.y[(row + 1) as usize])
    }

    fn mim(&self, row: i64, col: i64) -> Rect {
        let (x, y) = self.at(row, col);
        Rect::new(x, y, x + self.unit, y + self.unit)
    }

    fn col_x(&self, col: i64) -> Nm {
        self.x[(col + 1) as usize]
    }

    fn row_y(&self, row: i64) -> Nm {
        self.y[(row + 1) as usize]
    }
}

impl CapArray {
    /// Checks the arrangement; the unit side is in um
    pub fn new(tech: &Tech, unit_um: f64, rows: usize, cols: usize, hole: usize, cs_units: usize) -> Result<CapArray> {
        let cell = format!("cap array {rows}x{cols}");
        let unit = super::to_nm(&cell, "unit", unit_um)?;
        let r = &tech.rules;
        let strip_inset = (unit - r.topmetal1_width) / 2;
        if unit % (2 * GRID) != 0 {
            return Err(Error::parameter(&cell, "unit", "must be a multiple of 10 nm so that its centre is on the grid"));
        }
        if unit < r.mim_width || unit * unit < r.mim_area_min || unit * unit > r.mim_area_max {
            return Err(Error::parameter(&cell, "unit", "is outside the MIM width and area rules (MIM.a, MIM.f, MIM.g)"));
        }
        if 2 * strip_inset + r.mim_space < r.topmetal1_space {
            return Err(Error::parameter(
                &cell,
                "unit",
                format!(
                    "{} um is too small: TopMetal1 strips of neighbouring units would be closer than {} um (TM1.b)",
                    unit as f64 / 1e3,
                    r.topmetal1_space as f64 / 1e3
                ),
            ));
        }
        let reach = Reach::of(tech, unit);
        if CORE_GAP - reach.island_near - r.metal5_enc_mim < A_ISLAND_SPACE {
            return Err(Error::parameter(
                &cell,
                "unit",
                format!(
                    "{} um is too small: the gaps are drawn for units from 3 um, and a smaller unit brings the B island \
                     closer than {} um to the A plate",
                    unit as f64 / 1e3,
                    A_ISLAND_SPACE as f64 / 1e3
                ),
            ));
        }
        if rows < 3 || rows % 2 == 0 || rows > 101 {
            return Err(Error::parameter(&cell, "rows", "must be odd, from 3 to 101"));
        }
        if cols < 3 || cols > 101 {
            return Err(Error::parameter(&cell, "cols", "must be from 3 to 101"));
        }
        if cs_units != 1 && cs_units != 2 {
            return Err(Error::parameter(&cell, "cs units", "must be 1 or 2"));
        }
        if hole < cs_units || (hole - cs_units) % 2 != 0 || (cols - hole) % 2 != 0 {
            return Err(Error::parameter(
                &cell,
                "hole",
                "must hold the Cs units with as many dummies on either side, centred in the row",
            ));
        }
        if hole + 2 > cols {
            return Err(Error::parameter(&cell, "hole", "must leave at least one Ci at each end of the middle row"));
        }
        Ok(CapArray {
            unit,
            rows,
            cols,
            hole,
            cs_units,
        })
    }

    /// The ramp's array, with the unit size and counts of the sizing study.
    /// Of the fields whose middle row can hold the Cs units, the one with the fewest dummies inside
    /// and a height under twice its width is taken.
    pub fn ramp(tech: &Tech) -> Result<CapArray> {
        let design = sizing::ramp();
        let cs = design.cs_units as usize;
        let ci = design.ci_units as usize;
        if design.cs_unit != design.ci_unit {
            return Err(Error::parameter("ramp array", "unit", "Cs and Ci units differ in size"));
        }
        let mut best: Option<(usize, usize, usize)> = None;
        for rows in (3..=101).step_by(2) {
            for cols in 3..=101 {
                let total = rows * cols;
                if total < ci + cs {
                    continue;
                }
                let hole = total - ci;
                if hole < cs || hole + 2 > cols || (hole - cs) % 2 != 0 || (cols - hole) % 2 != 0 {
                    continue;
                }
                if rows > 2 * cols || cols > 2 * rows {
                    continue;
                }
                if best.map_or(true, |(_, _, h)| hole < h) {
                    best = Some((rows, cols, hole));
                }
            }
        }
        let (rows, cols, hole) =
            best.ok_or_else(|| Error::parameter("ramp array", "units", "no field holds these counts"))?;
        CapArray::new(tech, design.ci_unit as f64 / 1e3, rows, cols, hole, cs)
    }

    pub fn name(&self) -> String {
        format!(
            "cap_array_u{}_{}x{}_cs{}_d{}",
            name_um(self.unit),
            self.rows,
            self.cols,
            self.cs_units,
            self.hole - self.cs_units
        )
    }

    fn middle_row(&self) -> usize {
        self.rows / 2
    }

    /// First column of the hole, of the Cs core, and the number of dummies on each side
    fn hole_columns(&self) -> (usize, usize, usize) {
        let first = (self.cols - self.hole) / 2;
        let dummies = (self.hole - self.cs_units) / 2;
        (first, first + dummies, dummies)
    }

    /// The field, row 0 at the bottom; the ring is not included
    pub fn map(&self) -> Vec<Vec<Unit>> {
        let (first, core, _) = self.hole_columns();
        let mut map = vec![vec![Unit::Ci; self.cols]; self.rows];
        for col in first..first + self.hole {
            let unit = if (core..core + self.cs_units).contains(&col) {
                Unit::Cs
            } else {
                Unit::Dummy
            };
            map[self.middle_row()][col] = unit;
        }
        map
    }

    /// Units of Ci, Cs and dummies, the ring included
    pub fn counts(&self) -> (usize, usize, usize) {
        let ring = 2 * (self.rows + self.cols) + 4;
        let ci = self.rows * self.cols - self.hole;
        (ci, self.cs_units, self.hole - self.cs_units + ring)
    }

    /// The subcircuit: every unit as its own cap_cmim, top plate first
    pub fn netlist(&self) -> Netlist {
        let size = super::spice_um(self.unit);
        let mut elements = Vec::new();
        let mut counters = [0usize; 3];
        let mut add = |unit: Unit| {
            let (prefix, index, top, bottom) = match unit {
                Unit::Ci => ("CI", 0, "SUM", "OUT"),
                Unit::Cs => ("CS", 1, "B", "A"),
                Unit::Dummy => ("CD", 2, "VSS", "VSS"),
            };
            counters[index] += 1;
            elements.push(Element::Device {
                name: format!("{prefix}{}", counters[index]),
                model: "cap_cmim".to_string(),
                nodes: vec![top.to_string(), bottom.to_string()],
                params: vec![("w".to_string(), size.clone()), ("l".to_string(), size.clone())],
            });
        };
        for row in self.map().iter().rev() {
            for &unit in row {
                add(unit);
            }
        }
        let (_, _, dummies) = self.counts();
        for _ in 0..dummies - (self.hole - self.cs_units) {
            add(Unit::Dummy);
        }
        Netlist {
            ports: ["A", "B", "SUM", "OUT", "VSS"].iter().map(|s| s.to_string()).collect(),
            elements,
        }
    }

    fn grid(&self) -> Grid {
        let (first, core, dummies) = self.hole_columns();
        let last = first + self.hole - 1;
        let col_gap = |col: usize| -> Nm {
            if dummies > 0 && (col + 1 == first || col == last) {
                TIE_GAP
            } else if col + 1 == core || col == core + self.cs_units - 1 {
                CORE_GAP
            } else {
                600
            }
        };
        let middle = self.middle_row();
        let row_gap = |row: usize| -> Nm {
            if row + 1 == middle || row == middle {
                ROW_GAP
            } else {
                600
            }
        };
        let step = |gaps: &dyn Fn(usize) -> Nm, count: usize| -> Vec<Nm> {
            let mut at = vec![-(self.unit + RING_GAP), 0];
            for i in 0..count - 1 {
                let next = at[at.len() - 1] + self.unit + gaps(i);
                at.push(next);
            }
            let ring = at[at.len() - 1] + self.unit + RING_GAP;
            at.push(ring);
            at
        };
        Grid {
            unit: self.unit,
            x: step(&col_gap, self.cols),
            y: step(&row_gap, self.rows),
        }
    }

    pub fn build(&self, tech: &Tech) -> Result<Cell> {
        let r = &tech.rules;
        let mut cell = Cell::new(self.name());
        let grid = self.grid();
        let u = self.unit;
        let half = u / 2;
        let (rows, cols) = (self.rows as i64, self.cols as i64);
        let middle = self.middle_row() as i64;
        let (first, core, dummies) = self.hole_columns();
        let (first, core, dummies) = (first as i64, core as i64, dummies as i64);
        let cs = self.cs_units as i64;
        let last = first + self.hole as i64 - 1;
        let core_last = core + cs - 1;
        let inset = (u - r.topmetal1_width) / 2;
        let strip = r.topmetal1_width;
        let via = r.topvia1_size;
        let via4 = r.via_n_size;
        let enc4 = r.metal_n_enc_via;
        let plate = r.metal5_enc_mim;

        let Reach {
            gap: reach,
            topvia1_near,
            island_near,
        } = Reach::of(tech, u);
        let island_far = topvia1_near - r.metal5_enc_topvia1;
        debug_assert!(TIE_GAP - topvia1_near - via >= TOPVIA1_MIM_SPACE);

        // Every unit: MIM and one via to its top plate at the centre
        let sites = (-1..=rows).flat_map(|row| (-1..=cols).map(move |col| (row, col)));
        for (row, col) in sites {
            let mim = grid.mim(row, col);
            cell.add(Layer::Mim, mim);
            let (cx, cy) = mim.centre();
            cell.add(Layer::Vmim, Rect::centred(cx, cy, via, via));
        }

        // Ring: plate, TopMetal1 loop, and a tie from top to bottom plate at the middle of each side
        let ring_mims = grid.mim(-1, -1).union(&grid.mim(rows, cols));
        let ring_inner = grid.mim(0, 0).union(&grid.mim(rows - 1, cols - 1)).grow(RING_GAP - plate);
        for part in subtract_all(&ring_mims.grow(plate), &[ring_inner]) {
            cell.add(Layer::Metal5, part);
        }
        let loop_outer = ring_mims.grow(-inset);
        let loop_inner = loop_outer.grow(-strip);
        for part in subtract_all(&loop_outer, &[loop_inner]) {
            cell.add(Layer::TopMetal1, part);
        }
        let ym = grid.row_y(middle) + half;
        let xm = grid.col_x(cols / 2) + half;
        let outward = [
            (ring_mims.x0, ym, -1, 0),
            (ring_mims.x1, ym, 1, 0),
            (xm, ring_mims.y0, 0, -1),
            (xm, ring_mims.y1, 0, 1),
        ];
        for (ex, ey, dx, dy) in outward {
            let along = |near: Nm, far: Nm, across: Nm| -> Rect {
                if dx != 0 {
                    Rect::new(ex + dx * near, ey - across, ex + dx * far, ey + across)
                } else {
                    Rect::new(ex - across, ey + dy * near, ex + across, ey + dy * far)
                }
            };
            let via_near = TOPVIA1_MIM_SPACE;
            cell.add(Layer::TopVia1, along(via_near, via_near + via, via / 2));
            cell.add(Layer::Metal5, along(plate, via_near + via + r.metal5_enc_topvia1, via / 2 + r.metal5_enc_topvia1));
            cell.add(Layer::TopMetal1, along(-inset - strip / 2, via_near + via + r.topmetal1_enc_topvia1, strip / 2));
        }

        // Middle row: Cs core, dummy groups and their ties
        let row_y = grid.row_y(middle);
        let mut hole_plates: Vec<Rect> = Vec::new();
        let mut small_cuts: Vec<Rect> = Vec::new();
        let core_plate = grid.mim(middle, core).union(&grid.mim(middle, core_last)).grow(plate);
        cell.add(Layer::Metal5, core_plate);
        hole_plates.push(core_plate);

        // A tab below the core, onto the A lane
        let core_x = (grid.mim(middle, core).x0 + grid.mim(middle, core_last).x1) / 2;
        let a_via = Rect::centred(core_x, row_y - r.via4_mim_space - via4 / 2, via4, via4);
        let a_tab = Rect::new(core_x - LINE / 2, a_via.y0 - enc4, core_x + LINE / 2, row_y - plate);
        cell.add(Layer::Via4, a_via);
        cell.add(Layer::Metal5, a_tab);
        small_cuts.push(a_tab.grow(TAB_SPACE));

        // B: one TopMetal1 strip over the core, out to an island at the far side of the left core gap
        let facing = grid.mim(middle, core - 1).x1;
        let strip_y = Rect::new(0, row_y + inset, 0, row_y + inset + strip);
        let b_strip = Rect::new(facing + reach, strip_y.y0, grid.mim(middle, core_last).x1 - inset, strip_y.y1);
        cell.add(Layer::TopMetal1, b_strip);
        let b_topvia1 = Rect::new(facing + topvia1_near, row_y + half - via / 2, facing + topvia1_near + via, row_y + half + via / 2);
        let b_island = b_topvia1.grow(r.metal5_enc_topvia1);
        let (bx, by) = b_topvia1.centre();
        let b_via = Rect::centred(bx, by, via4, via4);
        cell.add(Layer::TopVia1, b_topvia1);
        cell.add(Layer::Metal5, b_island);
        cell.add(Layer::Via4, b_via);
        small_cuts.push(b_island.grow(TAB_SPACE));
        debug_assert_eq!(b_island.x0, facing + island_far);
        debug_assert_eq!(b_island.x1, facing + island_near);

        // Dummy groups: a plate, a TopMetal1 strip and a tab that ties both to VSS
        if dummies > 0 {
            for (group_first, group_last, side) in [(first, core - 1, -1), (core_last + 1, last, 1)] {
                let outer_mim = if side < 0 { grid.mim(middle, group_first) } else { grid.mim(middle, group_last) };
                let group_plate = grid.mim(middle, group_first).union(&grid.mim(middle, group_last)).grow(plate);
                cell.add(Layer::Metal5, group_plate);
                hole_plates.push(group_plate);

                // The tab reaches into the tie gap; its TopVia1 lies under the strip's end
                let edge = if side < 0 { outer_mim.x0 } else { outer_mim.x1 };
                let span = |near: Nm, far: Nm| -> (Nm, Nm) {
                    if side < 0 {
                        (edge - far, edge - near)
                    } else {
                        (edge + near, edge + far)
                    }
                };
                let via_near = TIE_GAP - topvia1_near - via;
                let (vx0, vx1) = span(via_near, via_near + via);
                cell.add(Layer::TopVia1, Rect::new(vx0, row_y + half - via / 2, vx1, row_y + half + via / 2));
                let (tx0, tx1) = span(plate, via_near + via + r.metal5_enc_topvia1);
                let (wx0, wx1) = span(r.via4_mim_space, r.via4_mim_space + via4);
                let tie_via = Rect::new(wx0, row_y + 155, wx1, row_y + 155 + via4);
                let tab = Rect::new(tx0, tie_via.y0 - enc4, tx1, row_y + half + via / 2 + r.metal5_enc_topvia1);
                cell.add(Layer::Via4, tie_via);
                cell.add(Layer::Metal5, tab);
                small_cuts.push(tab.grow(TAB_SPACE));

                let inner = if side < 0 { grid.mim(middle, group_last).x1 - inset } else { grid.mim(middle, group_first).x0 + inset };
                let (outer_end, _) = span(TIE_GAP - reach, TIE_GAP - reach);
                cell.add(Layer::TopMetal1, Rect::new(outer_end, strip_y.y0, inner, strip_y.y1));
            }
        }

        // Ci field: one plate with the middle row's hole cut out, and the OUT tab
        let field = grid.mim(0, 0).union(&grid.mim(rows - 1, cols - 1));
        let hole_box = hole_plates.iter().skip(1).fold(hole_plates[0], |b, p| b.union(p));
        let mut cuts = vec![hole_box.grow(r.metal_n_wide_space)];
        cuts.extend(small_cuts.iter().copied());
        for part in subtract_all(&field.grow(plate), &cuts) {
            cell.add(Layer::Metal5, part);
        }
        let out_row = (middle + 3).min(rows - 1);
        let out_y = grid.row_y(out_row) + half;
        let out_via = Rect::new(field.x0 - r.via4_mim_space - via4, out_y - via4 / 2, field.x0 - r.via4_mim_space, out_y - via4 / 2 + via4);
        cell.add(Layer::Via4, out_via);
        cell.add(Layer::Metal5, Rect::new(out_via.x0 - enc4, out_y - LINE / 2, field.x0 - plate, out_y + LINE / 2));

        // SUM: a TopMetal1 strip over every column, broken at the hole, joined over the first and last rows
        for col in 0..cols {
            let x0 = grid.col_x(col) + inset;
            let spans = if (first..=last).contains(&col) {
                vec![(0, middle - 1), (middle + 1, rows - 1)]
            } else {
                vec![(0, rows - 1)]
            };
            for (low, high) in spans {
                cell.add(Layer::TopMetal1, Rect::new(x0, grid.row_y(low), x0 + strip, grid.row_y(high) + u));
            }
        }
        for row in [0, rows - 1] {
            let y0 = grid.row_y(row) + inset;
            cell.add(Layer::TopMetal1, Rect::new(field.x0 + inset, y0, field.x1 - inset, y0 + strip));
        }
        let sum_row = (middle - 3).max(0);
        let sum_y = grid.row_y(sum_row);
        let ring_edge = field.x0 - RING_GAP;
        cell.add(Layer::TopMetal1, Rect::new(ring_edge + reach, sum_y + inset, field.x0 + inset + strip, sum_y + inset + strip));
        let sum_topvia1 = Rect::new(ring_edge + topvia1_near, sum_y + half - via / 2, ring_edge + topvia1_near + via, sum_y + half + via / 2);
        let (sx, sy) = sum_topvia1.centre();
        let sum_via = Rect::centred(sx, sy, via4, via4);
        cell.add(Layer::TopVia1, sum_topvia1);
        cell.add(Layer::Metal5, sum_topvia1.grow(r.metal5_enc_topvia1));
        cell.add(Layer::Via4, sum_via);

        // Metal4: A and B lanes under the middle row, with VSS shields between and around them
        let left = ring_mims.x0 - PIN_REACH;
        let ring_inner_left = ring_edge;
        let ring_inner_right = field.x1 + RING_GAP;
        let lane = |centre: Nm, width: Nm| Rect::new(0, centre - width / 2, 0, centre + width / 2);
        let shield_y = row_y + 250;
        let shield = lane(shield_y, LINE);
        for centre in [shield_y, row_y + u - LINE / 2, row_y - ROW_GAP - LINE / 2] {
            let y = lane(centre, LINE);
            let start = if centre == shield_y { left } else { ring_inner_left + r.via4_mim_space - enc4 };
            cell.add(Layer::Metal4, Rect::new(start, y.y0, ring_inner_right - r.via4_mim_space + enc4, y.y1));
            for (via_x0, tab_x0, tab_x1) in [
                (ring_inner_left + r.via4_mim_space, ring_inner_left + plate, ring_inner_left + r.via4_mim_space + via4 + enc4),
                (ring_inner_right - r.via4_mim_space - via4, ring_inner_right - r.via4_mim_space - via4 - enc4, ring_inner_right - plate),
            ] {
                cell.add(Layer::Via4, Rect::new(via_x0, centre - via4 / 2, via_x0 + via4, centre - via4 / 2 + via4));
                cell.add(Layer::Metal5, Rect::new(tab_x0, y.y0, tab_x1, y.y1));
            }
        }
        self.pin(&mut cell, "VSS", Rect::new(left, shield.y0, left + PIN_LENGTH, shield.y1));

        // Tie the substrate to VSS at both ends of the shield, so that it is no floating node
        for x in [ring_inner_left + RING_GAP / 2, ring_inner_right - RING_GAP / 2] {
            self.substrate_tie(tech, &mut cell, x, shield_y);
        }

        // B's lane is narrow, to keep B's own capacitance low
        let b_lane = lane(by, B_LINE);
        let b_shape = Rect::new(left, b_lane.y0, b_via.x1 + enc4, b_lane.y1);
        cell.add(Layer::Metal4, b_shape);
        self.pin(&mut cell, "B", Rect::new(left, b_lane.y0, left + PIN_LENGTH, b_lane.y1));
        let a_lane = lane(a_via.centre().1, LINE);
        cell.add(Layer::Metal4, Rect::new(left, a_lane.y0, a_via.x1 + enc4, a_lane.y1));
        self.pin(&mut cell, "A", Rect::new(left, a_lane.y0, left + PIN_LENGTH, a_lane.y1));

        // A Metal3 floor under A and the shield, stitched to the shield, closes the path below the shield
        let floor = Rect::new(ring_mims.x0, a_lane.y0 - FLOOR_MARGIN, a_via.x1 + FLOOR_MARGIN, shield.y1 + FLOOR_MARGIN);
        cell.add(Layer::Metal3, floor);
        let tie_via = Rect::centred(ring_inner_left + RING_GAP / 2, shield_y, via4, via4);
        let mut stitch = floor.x0 + FLOOR_MARGIN;
        while stitch + via4 <= floor.x1 - FLOOR_MARGIN {
            let via = Rect::new(stitch, shield_y - via4 / 2, stitch + via4, shield_y - via4 / 2 + via4);
            if !via.grow(STITCH / 5).overlaps(&tie_via) {
                cell.add(Layer::Via3, via);
            }
            stitch += STITCH;
        }

        // Metal4 lines of OUT and SUM
        for (name, line_via) in [("OUT", out_via), ("SUM", sum_via)] {
            let y = lane(line_via.centre().1, LINE);
            cell.add(Layer::Metal4, Rect::new(left, y.y0, line_via.x1 + enc4, y.y1));
            self.pin(&mut cell, name, Rect::new(left, y.y0, left + PIN_LENGTH, y.y1));
        }

        cell.netlist = self.netlist();
        cell.normalise();
        Ok(cell)
    }

    /// Hand estimate of the wiring capacitance from A to B, in fF, with the kit's Magic coefficients.
    ///
    /// B's TopMetal1 strip crosses the A plate outside the MIMs once a Cs unit: over the border
    /// where it leaves the core, and over each gap between core units. The A plate's edge lies
    /// under the strip where it leaves, and the B island faces the A plate across the core gap.
    pub fn hand_coupling_ab(&self, tech: &Tech) -> f64 {
        let r = &tech.rules;
        let k = &tech.coupling;
        let um = |nm: Nm| nm as f64 / 1e3;
        let crossings = self.cs_units as f64;
        let crossing = um(r.metal5_enc_mim);
        let strip = um(r.topmetal1_width);
        let island_near = Reach::of(tech, self.unit).island_near;
        let island = um(r.topvia1_size + 2 * r.metal5_enc_topvia1);
        let separation = um(CORE_GAP - island_near - r.metal5_enc_mim);

        let area = crossings * crossing * strip * k.topmetal1_metal5_area;
        let strip_edges = crossings * 2.0 * crossing * k.topmetal1_edge_metal5;
        let plate_edge = strip * k.metal5_edge_topmetal1;
        let island_side = island * k.metal5_sidewall / (separation + k.metal5_sidewall_offset);
        (area + strip_edges + plate_edge + island_side) / 1e3
    }

    /// A p-tap under a stack of vias up to a Metal4 lane that passes over (x, y)
    fn substrate_tie(&self, tech: &Tech, cell: &mut Cell, x: Nm, y: Nm) {
        let r = &tech.rules;
        let pad = 500;
        let activ = Rect::centred(x, y, pad, pad);
        cell.add(Layer::Activ, activ);
        cell.add(Layer::PSd, activ.grow(r.psd_enc_ptap));
        cell.add(Layer::Cont, Rect::centred(x, y, r.cont_size, r.cont_size));
        for metal in [Layer::Metal1, Layer::Metal2, Layer::Metal3] {
            cell.add(metal, Rect::centred(x, y, pad, pad));
        }
        for via in [Layer::Via1, Layer::Via2, Layer::Via3] {
            cell.add(via, Rect::centred(x, y, r.via_n_size, r.via_n_size));
        }
    }

    /// Adds a pin on Metal4; its metal is part of a lane drawn separately
    fn pin(&self, cell: &mut Cell, name: &str, rect: Rect) {
        cell.pin(name, Layer::Metal4, rect);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load("ihp-sg13g2").unwrap()
    }

    #[test]
    fn ramp_array_holds_the_sizing_counts() {
        let array = CapArray::ramp(&tech()).unwrap();
        let (ci, cs, _) = array.counts();
        assert_eq!((ci, cs), (512, 2));
        assert_eq!((array.rows, array.cols, array.hole), (29, 18, 10));
        let map = array.map();
        let count = |unit: Unit| map.iter().flatten().filter(|&&u| u == unit).count();
        assert_eq!(count(Unit::Ci), 512);
        assert_eq!(count(Unit::Cs), 2);
        assert_eq!(count(Unit::Dummy), 8);
    }

    #[test]
    fn cs_and_ci_share_a_centroid() {
        for array in [
            CapArray::ramp(&tech()).unwrap(),
            CapArray::new(&tech(), 3.0, 3, 3, 1, 1).unwrap(),
            CapArray::new(&tech(), 3.0, 7, 8, 4, 2).unwrap(),
        ] {
            let grid = array.grid();
            let map = array.map();
            let centroid = |unit: Unit| -> (i128, i128, i128) {
                let mut sum = (0i128, 0i128, 0i128);
                for (row, units) in map.iter().enumerate() {
                    for (col, &u) in units.iter().enumerate() {
                        if u == unit {
                            let (cx, cy) = grid.mim(row as i64, col as i64).centre();
                            sum = (sum.0 + cx as i128, sum.1 + cy as i128, sum.2 + 1);
                        }
                    }
                }
                sum
            };
            let (cx, cy, n) = centroid(Unit::Ci);
            let (sx, sy, m) = centroid(Unit::Cs);
            assert_eq!(cx * m, sx * n, "{}", array.name());
            assert_eq!(cy * m, sy * n, "{}", array.name());
        }
    }

    #[test]
    fn netlist_lists_every_unit_top_plate_first() {
        let array = CapArray::new(&tech(), 3.0, 3, 3, 1, 1).unwrap();
        let netlist = array.netlist();
        assert_eq!(netlist.elements.len(), 25);
        let nodes = |prefix: &str| -> Vec<Vec<String>> {
            netlist
                .elements
                .iter()
                .filter_map(|e| match e {
                    Element::Device { name, nodes, .. } if name.starts_with(prefix) => Some(nodes.clone()),
                    _ => None,
                })
                .collect()
        };
        assert_eq!(nodes("CS"), vec![vec!["B".to_string(), "A".to_string()]]);
        assert_eq!(nodes("CI").len(), 8);
        assert!(nodes("CI").iter().all(|n| n == &["SUM", "OUT"]));
        assert_eq!(nodes("CD").len(), 16);
    }

    #[test]
    fn every_pin_lies_on_its_metal() {
        for array in [CapArray::ramp(&tech()).unwrap(), CapArray::new(&tech(), 3.0, 3, 3, 1, 1).unwrap()] {
            let cell = array.build(&tech()).unwrap();
            let mut names: Vec<_> = cell.pins.iter().map(|p| p.name.as_str()).collect();
            names.sort();
            assert_eq!(names, vec!["A", "B", "OUT", "SUM", "VSS"]);
            for pin in &cell.pins {
                assert!(
                    cell.shapes.iter().any(|s| s.layer == pin.layer && s.rect.contains(&pin.rect)),
                    "{} floats",
                    pin.name
                );
            }
            assert!(cell.shapes.iter().all(|s| s.rect.on_grid()), "{} is off the grid", array.name());
        }
    }

    #[test]
    fn vias_keep_clear_of_every_mim() {
        let t = tech();
        for array in [CapArray::ramp(&t).unwrap(), CapArray::new(&t, 3.0, 3, 3, 1, 1).unwrap()] {
            let cell = array.build(&t).unwrap();
            let of = |layer: Layer| -> Vec<Rect> {
                cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
            };
            let mims = of(Layer::Mim);
            let distance = |a: &Rect, b: &Rect| -> f64 {
                let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0) as f64;
                let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0) as f64;
                (dx * dx + dy * dy).sqrt()
            };
            for (layer, least) in [(Layer::Via4, t.rules.via4_mim_space), (Layer::TopVia1, TOPVIA1_MIM_SPACE)] {
                let vias = of(layer);
                assert!(!vias.is_empty());
                let nearest = vias
                    .iter()
                    .flat_map(|v| mims.iter().map(move |m| distance(v, m)))
                    .fold(f64::INFINITY, f64::min);
                println!("{}: nearest {layer:?} to a MIM {nearest} nm", array.name());
                assert!(nearest >= least as f64, "{layer:?} {nearest} nm from a MIM");
            }
        }
    }

    #[test]
    fn hand_coupling_of_one_and_two_units() {
        // one crossing: 0.6 x 1.64 um at 42.708 aF/um2, two 0.6 um strip edges at 65.859 aF/um,
        // 1.64 um of plate edge at 36.377 aF/um, and a 0.62 um island 1.5 um from the plate
        let one = 0.984 * 42.708 + 1.2 * 65.859 + 1.64 * 36.377 + 0.62 * 53.129 / 1.521;
        let single = CapArray::new(&tech(), 3.0, 3, 3, 1, 1).unwrap();
        assert!((single.hand_coupling_ab(&tech()) * 1e3 - one).abs() < 0.01);

        // a second unit adds the crossing of the gap between them, which has no plate edge
        let two = one + 0.984 * 42.708 + 1.2 * 65.859;
        let pair = CapArray::new(&tech(), 3.0, 7, 8, 4, 2).unwrap();
        assert!((pair.hand_coupling_ab(&tech()) * 1e3 - two).abs() < 0.01);
        assert!((two - 323.5).abs() < 0.5, "{two}");
    }

    #[test]
    fn smallest_unit_is_3_um() {
        assert!(CapArray::new(&tech(), 3.0, 3, 3, 1, 1).unwrap().build(&tech()).is_ok());
        assert!(CapArray::new(&tech(), 2.99, 3, 3, 1, 1).is_err());
        assert!(CapArray::new(&tech(), 4.0, 3, 3, 1, 1).unwrap().build(&tech()).is_ok());
    }

    #[test]
    fn bad_arrangements_fail() {
        let t = tech();
        let cases: Vec<(f64, usize, usize, usize, usize, &str)> = vec![
            (3.0, 4, 4, 2, 2, "rows"),
            (3.0, 1, 3, 1, 1, "rows"),
            (3.0, 3, 3, 1, 3, "cs units"),
            (3.0, 3, 3, 1, 0, "cs units"),
            (3.0, 3, 4, 1, 1, "hole"),
            (3.0, 3, 3, 3, 1, "hole"),
            (3.0, 3, 4, 3, 2, "hole"),
            (2.1, 3, 3, 1, 1, "unit"),
            (2.99, 3, 3, 1, 1, "unit"),
            (1.0, 3, 3, 1, 1, "unit"),
            (3.005, 3, 3, 1, 1, "unit"),
            (f64::NAN, 3, 3, 1, 1, "unit"),
        ];
        for (unit, rows, cols, hole, cs, parameter) in cases {
            match CapArray::new(&t, unit, rows, cols, hole, cs) {
                Err(Error::Parameter { parameter: p, .. }) => assert_eq!(p, parameter, "{unit} {rows}x{cols} {hole} {cs}"),
                other => panic!("{unit} {rows}x{cols} hole {hole} cs {cs}: expected a {parameter} error, got {other:?}"),
            }
        }
    }
}
