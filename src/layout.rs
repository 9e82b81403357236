use gds21::{GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse,
    LefPoint, LefPort, LefShape,
};

use crate::geom::{bbox, Nm, Place, Point, Rect};
use crate::tech::Layer;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Layout {
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    /// inner nets that benches probe (Q, QB), written to GDS only
    pub labels: Vec<Pin>,
}

/// fixed, so that a rebuild is byte-identical
fn fixed_dates() -> GdsDateTimes {
    let date = GdsDateTime { year: 100, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: date.clone(), accessed: date }
}

fn lef_nm(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3)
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

    pub fn pin(&mut self, net: &str, layer: Layer, rect: Rect) {
        let shape = Shape { layer, rect, net: Some(net.to_string()) };
        if !self.shapes.contains(&shape) {
            self.shapes.push(shape);
        }
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    pub fn label(&mut self, net: &str, layer: Layer, rect: Rect) {
        self.labels.push(Pin { net: net.to_string(), layer, rect });
    }

    /// Leaves out the child's pins and labels, since only the top cell's ports are pins.
    pub fn place(&mut self, child: &Layout, at: Place, rename: &dyn Fn(&str) -> String) {
        for shape in &child.shapes {
            self.shapes.push(Shape { layer: shape.layer, rect: at.rect(&shape.rect), net: shape.net.as_deref().map(rename) });
        }
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }

    pub fn bbox(&self) -> Option<Rect> {
        bbox(self.shapes.iter().filter(|s| s.layer != Layer::Boundary).map(|s| &s.rect))
    }

    pub fn bbox_of(&self, layers: &[Layer]) -> Option<Rect> {
        bbox(self.shapes.iter().filter(|s| layers.contains(&s.layer)).map(|s| &s.rect))
    }

    /// Moves the bounding box to the origin and draws the boundary.
    pub fn finish(mut self) -> Layout {
        let bounds = self.bbox().expect("a cell draws at least one shape");
        let at = Place::at(-bounds.x0, -bounds.y0);
        for shape in &mut self.shapes {
            shape.rect = at.rect(&shape.rect);
        }
        for pin in self.pins.iter_mut().chain(self.labels.iter_mut()) {
            pin.rect = at.rect(&pin.rect);
        }
        self.shapes.retain(|s| s.layer != Layer::Boundary);
        self.add(Layer::Boundary, Rect::new(0, 0, bounds.width(), bounds.height()));
        self
    }

    pub fn boundary(&self) -> Rect {
        self.on(Layer::Boundary).next().copied().unwrap_or_else(|| self.bbox().expect("empty layout"))
    }

    /// database unit 1 nm
    pub fn gds(&self, name: &str) -> GdsLibrary {
        let mut cell = GdsStruct::new(name);
        cell.dates = fixed_dates();
        for shape in &self.shapes {
            let (layer, datatype) = shape.layer.gds();
            cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer,
                datatype,
                xy: rect_xy(&shape.rect),
                ..Default::default()
            }));
        }

        // pin shapes and labels
        let marks = self.pins.iter().map(|p| (p, true)).chain(self.labels.iter().map(|p| (p, false)));
        for (pin, is_pin) in marks {
            if is_pin {
                let (layer, datatype) = pin.layer.pin_gds().expect("pins are on li1 or metal");
                cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                    layer,
                    datatype,
                    xy: rect_xy(&pin.rect),
                    ..Default::default()
                }));
            }
            let (layer, texttype) = pin.layer.label_gds().expect("pins and labels are on li1 or metal");
            let centre: Point = pin.rect.centre();
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.net.clone(),
                layer,
                texttype,
                xy: GdsPoint::new(centre.x as i32, centre.y as i32),
                ..Default::default()
            }));
        }

        let mut library = GdsLibrary::new(name);
        library.dates = fixed_dates();
        library.units = GdsUnits::new(1e-3, 1e-9);
        library.structs.push(cell);
        library
    }

    /// Pins carry every met1 and met2 shape of the port's net, and OBS every other li1 and metal shape.
    pub fn lef(&self, name: &str, ports: &[String]) -> LefLibrary {
        let boundary = self.boundary();
        let mut lef_macro = LefMacro::new(name);
        lef_macro.class = Some(LefMacroClass::Block { tp: None });
        lef_macro.origin = Some(LefPoint::new(lef_nm(0), lef_nm(0)));
        lef_macro.size = Some((lef_nm(boundary.width()), lef_nm(boundary.height())));
        let routing = [Layer::Li, Layer::Met1, Layer::Met2];
        let pin_layers = [Layer::Met1, Layer::Met2];

        // pins
        for port in ports {
            let mut layers = vec![];
            for layer in pin_layers {
                let rects: Vec<Rect> = self
                    .shapes
                    .iter()
                    .filter(|s| s.layer == layer && s.net.as_deref() == Some(port.as_str()))
                    .map(|s| s.rect)
                    .collect();
                if !rects.is_empty() {
                    layers.push(lef_layer(layer, &rects));
                }
            }
            let use_ = if port.starts_with("VDD") {
                LefPinUse::Power
            } else if port.starts_with("VSS") {
                LefPinUse::Ground
            } else {
                LefPinUse::Signal
            };
            lef_macro.pins.push(LefPin {
                name: port.clone(),
                direction: Some(LefPinDirection::Inout),
                use_: Some(use_),
                ports: vec![LefPort { class: None, layers }],
                ..Default::default()
            });
        }

        // obstructions
        for layer in routing {
            let rects: Vec<Rect> = self
                .shapes
                .iter()
                .filter(|s| s.layer == layer)
                .filter(|s| !(pin_layers.contains(&layer) && s.net.as_ref().is_some_and(|n| ports.contains(n))))
                .map(|s| s.rect)
                .collect();
            if !rects.is_empty() {
                lef_macro.obs.push(lef_layer(layer, &rects));
            }
        }

        let mut library = LefLibrary::new();
        library.version = Some(LefDecimal::new(58, 1));
        library.bus_bit_chars = Some(('[', ']'));
        library.divider_char = Some('/');
        library.macros.push(lef_macro);
        library
    }
}

fn rect_xy(rect: &Rect) -> Vec<GdsPoint> {
    let (x0, y0, x1, y1) = (rect.x0 as i32, rect.y0 as i32, rect.x1 as i32, rect.y1 as i32);
    GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)])
}

fn lef_layer(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.lef_name().expect("routing layer").to_string(),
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
