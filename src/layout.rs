//! Shapes, pins and labels, and the GDS (gds21) and LEF (lef21) writers.

use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape,
};

use crate::geom::{bbox, Nm, Place, Point, Rect};
use crate::tech::Layer;

/// One rectangle on one layer, with the net it belongs to where the drawing code knows it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A port's pin: a rectangle on metal in the top cell, written as a pin shape, a label and a LEF PIN.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A flat layout: every shape of the cell and its pins.
#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Layout {
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    /// Labels on metal for inner nets that benches probe (Q, QB): written in GDS, not in LEF.
    pub labels: Vec<Pin>,
}

/// The fixed library and structure date, so that a rebuild is byte-identical.
fn fixed_dates() -> GdsDateTimes {
    let t = GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: t.clone(), accessed: t }
}

fn lef_nm(v: Nm) -> LefDecimal {
    LefDecimal::new(v, 3)
}

impl Layout {
    pub fn new() -> Self {
        Layout::default()
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn add_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
    }

    /// A pin of port `net`: the metal shape itself, and its pin and label.
    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        let shape = Shape { layer, rect, net: Some(net.to_string()) };
        if !self.shapes.contains(&shape) {
            self.shapes.push(shape);
        }
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    /// A label on an inner net's metal, so benches can probe it (for example `xdut.q`).
    pub fn label(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.labels.push(Pin { net: net.to_string(), layer, rect });
    }

    /// Copies another layout's shapes in, placed by `at`; its pins and labels are dropped, since
    /// only the top cell's ports are pins. `rename` maps the child's net names to this cell's.
    pub fn place(&mut self, child: &Layout, at: Place, rename: &dyn Fn(&str) -> String) {
        for s in &child.shapes {
            self.shapes.push(Shape { layer: s.layer, rect: at.rect(&s.rect), net: s.net.as_deref().map(rename) });
        }
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    /// The bounding box of every drawn layer: taps, wells and implants included.
    pub fn bbox(&self) -> Option<Rect> {
        bbox(self.shapes.iter().filter(|s| s.layer != Layer::Boundary).map(|s| &s.rect))
    }

    /// The bounding box of the given layers only.
    pub fn bbox_of(&self, layers: &[Layer]) -> Option<Rect> {
        bbox(self.shapes.iter().filter(|s| layers.contains(&s.layer)).map(|s| &s.rect))
    }

    /// Moves everything so that the bounding box starts at (0, 0), and draws the boundary.
    pub fn finish(mut self) -> Layout {
        let b = self.bbox().expect("a cell draws at least one shape");
        let at = Place::at(-b.x0, -b.y0);
        for s in &mut self.shapes {
            s.rect = at.rect(&s.rect);
        }
        for p in self.pins.iter_mut().chain(self.labels.iter_mut()) {
            p.rect = at.rect(&p.rect);
        }
        self.shapes.retain(|s| s.layer != Layer::Boundary);
        self.add(Layer::Boundary, Rect::new(0, 0, b.width(), b.height()));
        self
    }

    /// The cell outline, drawn by [`Layout::finish`].
    pub fn boundary(&self) -> Rect {
        self.on(Layer::Boundary).next().copied().unwrap_or_else(|| self.bbox().expect("empty layout"))
    }

    /// The GDS library: one structure named `name`, database unit 1 nm, fixed dates.
    pub fn gds(&self, name: &str) -> GdsLibrary {
        let mut st = GdsStruct::new(name);
        st.dates = fixed_dates();
        for s in &self.shapes {
            let (layer, datatype) = s.layer.gds();
            st.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer,
                datatype,
                xy: rect_xy(&s.rect),
                ..Default::default()
            }));
        }
        // Pins get a pin shape and a label; inner-net labels only the label.
        let marks = self.pins.iter().map(|p| (p, true)).chain(self.labels.iter().map(|p| (p, false)));
        for (p, is_pin) in marks {
            if is_pin {
                let (layer, datatype) = p.layer.pin_gds().expect("pins are on li1 or metal");
                st.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                    layer,
                    datatype,
                    xy: rect_xy(&p.rect),
                    ..Default::default()
                }));
            }
            let (layer, texttype) = p.layer.label_gds().expect("pins and labels are on li1 or metal");
            let c: Point = p.rect.centre();
            st.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: p.net.clone(),
                layer,
                texttype,
                xy: GdsPoint::new(c.x as i32, c.y as i32),
                ..Default::default()
            }));
        }
        let mut lib = GdsLibrary::new(name);
        lib.dates = fixed_dates();
        lib.units = GdsUnits::new(1e-3, 1e-9);
        lib.structs.push(st);
        lib
    }

    /// The LEF abstract: CLASS BLOCK, SIZE of the boundary, a PIN per port on its metal (every
    /// routing-layer shape of the port's net), OBS for all other li1 and metal.
    pub fn lef(&self, name: &str, ports: &[String]) -> LefLibrary {
        let b = self.boundary();
        let mut mac = LefMacro::new(name);
        mac.class = Some(LefMacroClass::Block { tp: None });
        mac.origin = Some(LefPoint::new(lef_nm(0), lef_nm(0)));
        mac.size = Some((lef_nm(b.width()), lef_nm(b.height())));
        let routing = [Layer::Li, Layer::Met1, Layer::Met2];
        let pin_layers = [Layer::Met1, Layer::Met2];
        for port in ports {
            let mut layers = vec![];
            for l in pin_layers {
                let rects: Vec<Rect> = self
                    .shapes
                    .iter()
                    .filter(|s| s.layer == l && s.net.as_deref() == Some(port.as_str()))
                    .map(|s| s.rect)
                    .collect();
                if !rects.is_empty() {
                    layers.push(lef_layer(l, &rects));
                }
            }
            let use_ = if port.starts_with("VDD") {
                LefPinUse::Power
            } else if port.starts_with("VSS") {
                LefPinUse::Ground
            } else {
                LefPinUse::Signal
            };
            mac.pins.push(LefPin {
                name: port.clone(),
                direction: Some(LefPinDirection::Inout),
                use_: Some(use_),
                ports: vec![LefPort { class: None, layers }],
                ..Default::default()
            });
        }
        for l in routing {
            let rects: Vec<Rect> = self
                .shapes
                .iter()
                .filter(|s| s.layer == l)
                .filter(|s| !(pin_layers.contains(&l) && s.net.as_ref().is_some_and(|n| ports.contains(n))))
                .map(|s| s.rect)
                .collect();
            if !rects.is_empty() {
                mac.obs.push(lef_layer(l, &rects));
            }
        }
        let mut lib = LefLibrary::new();
        lib.version = Some(LefDecimal::new(58, 1));
        lib.bus_bit_chars = Some(('[', ']'));
        lib.divider_char = Some('/');
        lib.macros.push(mac);
        lib
    }
}

fn rect_xy(r: &Rect) -> Vec<GdsPoint> {
    let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
    GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)])
}

fn lef_layer(l: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: l.lef_name().expect("routing layer").to_string(),
        geometries: rects
            .iter()
            .map(|r| {
                LefGeometry::Shape(LefShape::Rect(
                    LefPoint::new(lef_nm(r.x0), lef_nm(r.y0)),
                    LefPoint::new(lef_nm(r.x1), lef_nm(r.y1)),
                ))
            })
            .collect(),
        ..Default::default()
    }
}
