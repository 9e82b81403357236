use std::sync::Arc;

use crate::bitcell::Bit8t;
use crate::component::{Component, View};
use crate::error::ParamError;
use crate::geom::{Nm, Place, Rect};
use crate::layout::{Layout, Shape};
use crate::netlist::{Instance, Mos, Subckt};
use crate::prim::guard_ring::MIN_WIDTH_NM;
use crate::prim::{DummyEdge, GuardRing, RingKind, Side};
use crate::tech::{self, Layer};

/// What the tiler draws round the cells.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ArrayOptions {
    /// a row of dummies above and below the cells and a column at each side
    pub dummies: bool,
    /// the width of a ptap guard ring round everything, or no ring
    pub guard_ring: Option<Nm>,
}

impl ArrayOptions {
    /// the cells alone
    pub const BARE: ArrayOptions = ArrayOptions { dummies: false, guard_ring: None };
    /// dummies and a guard ring of the minimum width
    pub const EDGED: ArrayOptions = ArrayOptions { dummies: true, guard_ring: Some(MIN_WIDTH_NM) };
}

/// Mirrors every odd row about the VDD rail it shares with the row below, so that row pairs share
/// taps, rails and n-wells, and abuts the columns. Ports take the row or column index after the
/// name, e.g. WWL3. The netlist holds one instance of the cell a position and the dummies'
/// devices, and its file holds the cell's subcircuit too.
///
/// The edge is built as if a cell stood beyond it: each dummy strip is a `DummyEdge::along` the
/// cell strip that the missing neighbour would turn towards the array, in that strip's place, so
/// that every real cell sees the same poly lines and diffusion on each side. Below the first row
/// and above an even last row that is the neighbour's n-strip across the shared ptap; above an odd
/// last row its p-strip and read stack across the shared ntap; left of the first column the read
/// stack of the cell before; right of the last column the n-strip of the cell after. The dummies
/// put their poly contacts on the side away from the array, and li1 ties each to the tap of its
/// kind under the nearest rail of the array. The read stacks above an odd last row have no ptap
/// near, so mcons tie them to a met1 rail across the top. The corners hold the strips that stand
/// near the corner cells: the n-strips at the right corners, and above an odd last row the read
/// stack at the left one. So within 0.555 um of its outline every cell sees the interior's
/// diffusion and gates. Just past that stands the p-strip of the cell after the last column,
/// which is not repeated: its poly end caps would stand 0.045 um from the n-strip dummy's
/// contacts.
///
/// Every cell holds a ptap and an ntap under its rails, and every dummy stands within a cell's
/// height of a tap of the other kind, far inside the 15 um of LU.2 and LU.3; every cell also holds
/// a met2 VSS and VDD strap, so that the supplies are a mesh at the cell's pitch. So the tiler
/// adds no tap or power strap.
/// With dummies, a met1 VSS spine at each side joins the rows' VSS rails; the guard ring joins
/// them on met1 only and keeps its gap to every tap inside.
pub struct Array {
    name: String,
    rows: usize,
    cols: usize,
    cell: Bit8t,
    options: ArrayOptions,
}

const ROW_NETS: [&str; 2] = ["WWL", "RWL"];
const COL_NETS: [&str; 3] = ["WBL", "WBLB", "RBL"];
const GLOBAL_NETS: [&str; 2] = ["VDD", "VSS"];

/// the cell's frame in the array's, for a row and column, either of which may lie one step outside
pub(crate) struct Grid {
    pitch_x: Nm,
    pair_pitch: Nm,
    y_vdd: Nm,
}

impl Grid {
    /// The cell's width is the column pitch, and twice the distance between its VSS and VDD rail
    /// centres the pitch of a mirrored pair of rows.
    pub(crate) fn from_cell(cell: &Layout) -> Grid {
        let pin_y = |net: &str| -> Nm {
            let pin = cell.pins.iter().find(|p| p.net == net).expect("the cell has VDD and VSS rails");
            (pin.rect.y0 + pin.rect.y1) / 2
        };
        let (y_vss, y_vdd) = (pin_y("VSS"), pin_y("VDD"));
        Grid { pitch_x: cell.boundary().width(), pair_pitch: 2 * (y_vdd - y_vss), y_vdd }
    }

    pub(crate) fn place(&self, row: i64, col: i64) -> Place {
        let base = row.div_euclid(2) * self.pair_pitch;
        let dx = col * self.pitch_x;
        if row.rem_euclid(2) == 0 {
            Place::at(dx, base)
        } else {
            Place { mirror_y: true, mirror_x: false, dx, dy: base + 2 * self.y_vdd }
        }
    }
}

/// the dummies' shapes and devices as placed so far
#[derive(Default)]
struct Edge {
    layout: Layout,
    devices: Vec<Mos>,
}

impl Edge {
    /// Places `dummy` and renames its devices `<tag>_<name>`, and a bare junction's node likewise.
    fn put(&mut self, dummy: &DummyEdge, at: Place, tag: &str) -> Layout {
        let rail = dummy.rail();
        let rename = |net: &str| if net == rail { net.to_string() } else { format!("{tag}_{net}") };
        let mut placed = Layout::new();
        placed.place(&dummy.layout(), at, &rename);
        self.layout.shapes.extend(placed.shapes.iter().cloned());
        for mut device in dummy.devices() {
            device.name = format!("{tag}_{}", device.name);
            for net in [&mut device.drain, &mut device.gate, &mut device.source, &mut device.body] {
                *net = rename(net);
            }
            self.devices.push(device);
        }
        placed
    }

    /// li1 from each contacted junction of the placed dummy to the tap's li1 band, across it in y
    fn tie(&mut self, dummy: &DummyEdge, at: Place, tap_li: Rect) -> Vec<Rect> {
        let mut ties = vec![];
        for j in 0..=dummy.count() {
            if let Some(li) = dummy.row().junction_li(j) {
                let li = at.rect(&li);
                let tie = Rect::new(li.x0, li.y0.min(tap_li.y0), li.x1, li.y1.max(tap_li.y1));
                self.layout.add_net(Layer::Li, tie, dummy.rail());
                ties.push(tie);
            }
        }
        ties
    }

    /// Fills the gap between a dummy's implant or well and the facing cell's, where the gap is
    /// under the spacing rule, as the cell itself does between its read stack and its ntap.
    fn fill_gaps(&mut self, placed: &Layout, facing: &[Shape]) {
        for (layer, rule) in [(Layer::Nsdm, tech::NSDM_1.nm), (Layer::Psdm, tech::NSDM_1.nm), (Layer::Nwell, tech::NWELL_2A.nm)] {
            for mine in placed.on(layer) {
                for theirs in facing.iter().filter(|s| s.layer == layer).map(|s| &s.rect) {
                    let (x0, x1) = (mine.x0.max(theirs.x0), mine.x1.min(theirs.x1));
                    let (y0, y1) = (mine.y1.min(theirs.y1), mine.y0.max(theirs.y0));
                    if x0 < x1 && y0 < y1 && y1 - y0 < rule {
                        self.layout.add(layer, Rect::new(x0, y0, x1, y1));
                    }
                }
            }
        }
    }
}

/// The widest li1 shape of the net inside its rail's band: the strap's li1 under the rail.
fn tap_li(cell: &Layout, net: &str) -> Rect {
    let rail = cell.pins.iter().find(|p| p.net == net).expect("the cell has VDD and VSS rails").rect;
    cell.shapes
        .iter()
        .filter(|s| s.layer == Layer::Li && s.net.as_deref() == Some(net) && s.rect.y0 >= rail.y0 && s.rect.y1 <= rail.y1)
        .map(|s| s.rect)
        .max_by_key(|r| r.width())
        .expect("a tap strap's li1 under each rail")
}

impl Array {
    pub fn new(name: &str, rows: usize, cols: usize, cell: Bit8t, options: ArrayOptions) -> Result<Array, ParamError> {
        if rows == 0 {
            return Err(ParamError::new("rows", "0", "an array holds at least one row"));
        }
        if cols == 0 {
            return Err(ParamError::new("cols", "0", "an array holds at least one column"));
        }
        if let Some(width) = options.guard_ring {
            // the ring's own checks, on a box that any array exceeds
            GuardRing::new(Rect::new(0, 0, 1000, 1000), RingKind::Ptap, width)?;
        }
        Ok(Array { name: name.to_string(), rows, cols, cell, options })
    }

    fn rename(row: usize, col: usize, net: &str) -> String {
        if ROW_NETS.contains(&net) {
            format!("{net}{row}")
        } else if COL_NETS.contains(&net) {
            format!("{net}{col}")
        } else if GLOBAL_NETS.contains(&net) {
            net.to_string()
        } else {
            format!("r{row}c{col}_{net}")
        }
    }

    pub fn ports(&self) -> Vec<String> {
        let mut ports = vec![];
        for row in 0..self.rows {
            for net in ROW_NETS {
                ports.push(format!("{net}{row}"));
            }
        }
        for col in 0..self.cols {
            for net in COL_NETS {
                ports.push(format!("{net}{col}"));
            }
        }
        ports.extend(GLOBAL_NETS.iter().map(|s| s.to_string()));
        ports
    }

    pub fn options(&self) -> ArrayOptions {
        self.options
    }

    /// Draws the dummies. Returns them with the met1 VSS bands that the spines and the ring join.
    fn edge(&self, cell: &View, grid: &Grid, spines: bool) -> Result<(Edge, Vec<(Nm, Nm)>), ParamError> {
        let strips = self.cell.strips()?;
        let (rows, cols) = (self.rows as i64, self.cols as i64);
        let (vss_li, vdd_li) = (tap_li(&cell.layout, "VSS"), tap_li(&cell.layout, "VDD"));
        let facing = |row: i64, col: i64| -> Vec<Shape> {
            let at = grid.place(row, col);
            cell.layout.shapes.iter().map(|s| Shape { layer: s.layer, rect: at.rect(&s.rect), net: None }).collect()
        };
        let n_dummy = DummyEdge::along(&strips.n_strip.0, Side::Top)?;
        let p_dummy = DummyEdge::along(&strips.p_strip.0, Side::Bottom)?;
        let read_dummy = DummyEdge::along(&strips.read_stack.0, Side::Bottom)?;
        let mut edge = Edge::default();
        let mut bands = vec![];

        // below and above, the right corners with them: their ties meet the right column's
        for c in 0..=cols {
            let at = grid.place(-1, c).after(&strips.n_strip.1);
            edge.put(&n_dummy, at, &format!("dummy_b{c}"));
            edge.tie(&n_dummy, at, grid.place(0, c.min(cols - 1)).rect(&vss_li));
        }
        let top_reads: Vec<Rect> = if rows % 2 == 0 {
            for c in 0..=cols {
                let at = grid.place(rows, c).after(&strips.n_strip.1);
                edge.put(&n_dummy, at, &format!("dummy_t{c}"));
                edge.tie(&n_dummy, at, grid.place(rows - 1, c.min(cols - 1)).rect(&vss_li));
            }
            vec![]
        } else {
            // the top left corner's read stack joins the others on their rail
            let at = grid.place(rows, -1).after(&strips.read_stack.1);
            edge.put(&read_dummy, at, "dummy_trl");
            let mut bars = vec![at.rect(&read_dummy.bar())];
            for licon in read_dummy.pad_licons() {
                edge.layout.add_net(Layer::Mcon, at.rect(&licon), "VSS");
            }
            for c in 0..cols {
                let at = grid.place(rows, c).after(&strips.p_strip.1);
                let placed = edge.put(&p_dummy, at, &format!("dummy_tp{c}"));
                edge.tie(&p_dummy, at, grid.place(rows - 1, c).rect(&vdd_li));
                edge.fill_gaps(&placed, &facing(rows - 1, c));
                let at = grid.place(rows, c).after(&strips.read_stack.1);
                let placed = edge.put(&read_dummy, at, &format!("dummy_tr{c}"));
                edge.fill_gaps(&placed, &facing(rows - 1, c));
                for licon in read_dummy.pad_licons() {
                    edge.layout.add_net(Layer::Mcon, at.rect(&licon), "VSS");
                }
                bars.push(at.rect(&read_dummy.bar()));
            }
            bars
        };

        // left and right
        for r in 0..rows {
            let tap = grid.place(r, 0).rect(&vss_li);
            let at = grid.place(r, -1).after(&strips.read_stack.1);
            edge.put(&read_dummy, at, &format!("dummy_l{r}"));
            let ties = edge.tie(&read_dummy, at, tap);
            let x0 = ties.iter().map(|t| t.x0).min().expect("a contacted junction");
            edge.layout.add_net(Layer::Li, Rect::new(x0, tap.y0, tap.x0 + tech::LI_1.nm, tap.y1), "VSS");

            let tap = grid.place(r, cols - 1).rect(&vss_li);
            let at = grid.place(r, cols).after(&strips.n_strip.1);
            edge.put(&n_dummy, at, &format!("dummy_r{r}"));
            let ties = edge.tie(&n_dummy, at, tap);
            let x1 = ties.iter().map(|t| t.x1).max().expect("a contacted junction");
            edge.layout.add_net(Layer::Li, Rect::new(tap.x1 - tech::LI_1.nm, tap.y0, x1, tap.y1), "VSS");
        }

        // VSS spines
        let extent = edge.layout.bbox().expect("the dummies draw shapes");
        let width = cell.layout.pins.iter().find(|p| p.net == "VSS").expect("a VSS rail").rect.height();
        let (left, right) = (0, cols * grid.pitch_x);
        for r in 0..rows {
            let rail = grid.place(r, 0).rect(&cell.layout.pins.iter().find(|p| p.net == "VSS").expect("a VSS rail").rect);
            if !bands.contains(&(rail.y0, rail.y1)) {
                bands.push((rail.y0, rail.y1));
            }
        }
        for (y0, y1) in &bands {
            edge.layout.add_net(Layer::Met1, Rect::new(extent.x0, *y0, left, *y1), "VSS");
            edge.layout.add_net(Layer::Met1, Rect::new(right, *y0, extent.x1, *y1), "VSS");
        }
        if let Some(bar) = top_reads.first() {
            let band = (bar.y0 - tech::M1_4.nm, bar.y1 + tech::M1_4.nm);
            edge.layout.add_net(Layer::Met1, Rect::new(extent.x0, band.0, extent.x1, band.1), "VSS");
            bands.push(band);
        }
        if spines {
            let (y0, y1) = (bands.iter().map(|b| b.0).min().expect("a band"), bands.iter().map(|b| b.1).max().expect("a band"));
            edge.layout.add_net(Layer::Met1, Rect::new(extent.x0, y0, extent.x0 + width, y1), "VSS");
            edge.layout.add_net(Layer::Met1, Rect::new(extent.x1 - width, y0, extent.x1, y1), "VSS");
        }
        Ok((edge, bands))
    }
}

impl Component for Array {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn source(&self) -> &'static str {
        "src/array/tiler.rs"
    }

    fn build(&self) -> Result<View, ParamError> {
        let mut drawn = self.draw()?;
        if let Some(width) = self.options.guard_ring {
            drawn.ring(width)?;
        }
        Ok(View { netlist: drawn.netlist, layout: drawn.layout.finish() })
    }
}

/// An array before its guard ring, in the frame of the cell at row 0 and column 0.
pub(crate) struct Drawn {
    pub netlist: Subckt,
    pub layout: Layout,
    /// the met1 VSS bands that a ring joins
    pub bands: Vec<(Nm, Nm)>,
    /// the x span inside the bands' joins
    pub inside: (Nm, Nm),
}

impl Drawn {
    /// Draws a ptap ring round everything, joined to the VSS bands on met1. Returns the ring's hole.
    pub(crate) fn ring(&mut self, width: Nm) -> Result<Rect, ParamError> {
        let guard = GuardRing::new(self.layout.bbox().expect("cells draw shapes"), RingKind::Ptap, width)?;
        self.layout.place(&guard.layout(), Place::default(), &|n| n.to_string());
        let hole = guard.rings()[0].hole();
        for (y0, y1) in &self.bands {
            self.layout.add_net(Layer::Met1, Rect::new(hole.x0, *y0, self.inside.0, *y1), "VSS");
            self.layout.add_net(Layer::Met1, Rect::new(self.inside.1, *y0, hole.x1, *y1), "VSS");
        }
        Ok(hole)
    }
}

impl Array {
    /// Everything but the guard ring, unfinished.
    pub(crate) fn draw(&self) -> Result<Drawn, ParamError> {
        self.draw_with(true)
    }

    /// Without the met1 VSS spines at the sides, for a block whose row drivers stand there and
    /// whose word lines cross the dummies on met1.
    pub(crate) fn draw_open(&self) -> Result<Drawn, ParamError> {
        self.draw_with(false)
    }

    fn draw_with(&self, spines: bool) -> Result<Drawn, ParamError> {
        let cell = self.cell.build()?;
        let grid = Grid::from_cell(&cell.layout);
        let child = Arc::new(cell.netlist.clone());
        let mut layout = Layout::new();
        let mut instances = vec![];
        for r in 0..self.rows {
            for c in 0..self.cols {
                let at = grid.place(r as i64, c as i64);
                layout.place(&cell.layout, at, &|n| Array::rename(r, c, n));
                let nets = child.ports.iter().map(|p| Array::rename(r, c, p)).collect();
                instances.push(Instance { name: format!("r{r}c{c}"), cell: child.clone(), nets });

                // pins once per net
                for pin in &cell.layout.pins {
                    let net = Array::rename(r, c, &pin.net);
                    let first = (ROW_NETS.contains(&pin.net.as_str()) && c == 0)
                        || (COL_NETS.contains(&pin.net.as_str()) && r == 0)
                        || (GLOBAL_NETS.contains(&pin.net.as_str()) && r == 0 && c == 0);
                    if first {
                        layout.pin(&net, pin.layer, at.rect(&pin.rect));
                    }
                }
                for label in &cell.layout.labels {
                    layout.label(&Array::rename(r, c, &label.net), label.layer, at.rect(&label.rect));
                }
            }
        }
        layout.shapes.retain(|s| s.layer != Layer::Boundary);

        // dummies
        let mut devices = vec![];
        let mut bands = vec![];
        let mut inside = (0, (self.cols as i64) * grid.pitch_x);
        if self.options.dummies {
            let (edge, edge_bands) = self.edge(&cell, &grid, spines)?;
            let extent = edge.layout.bbox().expect("the dummies draw shapes");
            inside = (extent.x0, extent.x1);
            layout.shapes.extend(edge.layout.shapes);
            devices = edge.devices;
            bands = edge_bands;
        } else if self.options.guard_ring.is_some() {
            for r in 0..self.rows {
                let rail = grid.place(r as i64, 0).rect(&cell.layout.pins.iter().find(|p| p.net == "VSS").expect("a VSS rail").rect);
                if !bands.contains(&(rail.y0, rail.y1)) {
                    bands.push((rail.y0, rail.y1));
                }
            }
        }

        let ports = self.ports();
        let port_refs: Vec<&str> = ports.iter().map(|s| s.as_str()).collect();
        let mut netlist = Subckt::new(self.name.clone(), &port_refs);
        netlist.devices = devices;
        netlist.instances = instances;
        Ok(Drawn { netlist, layout, bands, inside })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell() -> Bit8t {
        Bit8t::designed("c")
    }

    #[test]
    fn zero_rows_or_columns_are_refused() {
        assert_eq!(Array::new("a", 0, 2, cell(), ArrayOptions::BARE).err().unwrap().param, "rows");
        assert_eq!(Array::new("a", 2, 0, cell(), ArrayOptions::BARE).err().unwrap().param, "cols");
        assert!(Array::new("a", 1, 1, cell(), ArrayOptions::EDGED).is_ok());
    }

    #[test]
    fn a_ring_under_the_minimum_width_is_refused() {
        let narrow = ArrayOptions { dummies: true, guard_ring: Some(MIN_WIDTH_NM - 5) };
        let error = Array::new("a", 2, 2, cell(), narrow).err().unwrap();
        assert_eq!(error.param, "width_nm");
        assert!(error.rule.starts_with("licon.7"), "{error}");
    }

    #[test]
    fn nets_are_renamed_by_row_and_column() {
        assert_eq!(Array::rename(3, 5, "WWL"), "WWL3");
        assert_eq!(Array::rename(3, 5, "RBL"), "RBL5");
        assert_eq!(Array::rename(3, 5, "VSS"), "VSS");
        assert_eq!(Array::rename(3, 5, "Q"), "r3c5_Q");
    }

    #[test]
    fn rows_outside_the_array_continue_the_mirroring() {
        // VSS at y = -50 and VDD at y = 200 in the cell
        let grid = Grid { pitch_x: 100, pair_pitch: 500, y_vdd: 200 };
        let y = |row: i64, cell_y: Nm| grid.place(row, 0).point(&crate::geom::Point::new(0, cell_y)).y;
        assert_eq!(y(-1, -50), y(0, -50), "rows -1 and 0 share VSS");
        assert_eq!(y(0, 200), y(1, 200), "rows 0 and 1 share VDD");
        assert_eq!(y(1, -50), y(2, -50), "rows 1 and 2 share VSS");
        assert!(grid.place(-1, 0).mirror_y && !grid.place(0, 0).mirror_y && grid.place(1, 0).mirror_y);
        assert_eq!(grid.place(2, -1), Place::at(-100, 500));
        assert_eq!(grid.place(1, 3).dx, 300);
    }
}
