use crate::geom::Nm;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Npc,
    Nsdm,
    Psdm,
    Licon,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
    /// prBoundary
    Boundary,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Boundary => (235, 4),
        }
    }
    pub fn label_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 5)),
            Layer::Met1 => Some((68, 5)),
            Layer::Met2 => Some((69, 5)),
            _ => None,
        }
    }
    pub fn pin_gds(self) -> Option<(i16, i16)> {
        match self {
            Layer::Li => Some((67, 16)),
            Layer::Met1 => Some((68, 16)),
            Layer::Met2 => Some((69, 16)),
            _ => None,
        }
    }
    /// as in the kit's technology LEF
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            _ => None,
        }
    }
    pub fn all() -> [Layer; 14] {
        use Layer::*;
        [Nwell, Diff, Tap, Poly, Npc, Nsdm, Psdm, Licon, Li, Mcon, Met1, Via, Met2, Boundary]
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    pub what: &'static str,
    pub nm: Nm,
}

impl Rule {
    pub fn text(&self) -> String {
        format!("{}: {} {} um", self.name, self.what, crate::geom::um_text(self.nm))
    }
}

macro_rules! rule {
    ($id:ident, $name:literal, $what:literal, $nm:expr) => {
        #[doc = concat!($name, ": ", $what)]
        pub const $id: Rule = Rule { name: $name, what: $what, nm: $nm };
    };
}

// diff and tap
rule!(DIFFTAP_1, "difftap.1", "min. width of diff or tap", 150);
rule!(DIFFTAP_2, "difftap.2", "min. width of a transistor's diffusion (channel width)", 420);
rule!(DIFFTAP_3, "difftap.3", "min. spacing of diff or tap to diff or tap", 270);
rule!(DIFFTAP_8, "difftap.8", "min. enclosure of p+ diff by nwell", 180);
rule!(DIFFTAP_9, "difftap.9", "min. spacing of n+ diff to nwell", 340);
rule!(DIFFTAP_10, "difftap.10", "min. enclosure of n+ tap by nwell", 180);
rule!(DIFFTAP_11, "difftap.11", "min. spacing of p+ tap to nwell", 130);
// nwell
rule!(NWELL_1, "nwell.1", "min. nwell width", 840);
rule!(NWELL_2A, "nwell.2a", "min. nwell spacing", 1270);
// poly
rule!(POLY_1A, "poly.1a", "min. poly width (transistor length)", 150);
rule!(POLY_2, "poly.2", "min. poly spacing", 210);
rule!(POLY_4, "poly.4", "min. spacing of poly on field to diff", 75);
rule!(POLY_5, "poly.5", "min. spacing of poly on field to tap", 55);
rule!(POLY_7, "poly.7", "min. extension of diff beyond poly (source or drain)", 250);
rule!(POLY_8, "poly.8", "min. extension of poly beyond diff (end cap)", 130);
// implants
rule!(NSD_5A, "nsd.5a", "min. enclosure of diff or tap by its select implant", 125);
rule!(NSDM_1, "nsdm.1", "min. nsdm or psdm spacing in periphery", 380);
rule!(NSDM_2, "nsdm.2", "min. nsdm or psdm width in periphery", 380);
// npc
rule!(NPC_1, "npc.1", "min. npc width", 270);
rule!(NPC_2, "npc.2", "min. npc spacing", 270);
// licon
rule!(LICON_1, "licon.1", "licon size", 170);
rule!(LICON_2, "licon.2", "min. licon spacing", 170);
rule!(LICON_4, "licon.4", "min. spacing of licon on diff to npc", 90);
rule!(LICON_5A, "licon.5a", "min. enclosure of licon by diff", 40);
rule!(LICON_5C, "licon.5c", "min. enclosure of licon by diff on two opposite sides", 60);
rule!(LICON_7, "licon.7", "min. enclosure of licon by tap on two opposite sides", 120);
rule!(LICON_8, "licon.8", "min. enclosure of poly licon by poly", 50);
rule!(LICON_8A, "licon.8a", "min. enclosure of poly licon by poly on two opposite sides", 80);
rule!(LICON_9, "licon.9", "min. enclosure of poly licon by npc", 100);
rule!(LICON_11, "licon.11", "min. spacing of diff licon to gate", 55);
rule!(LICON_14, "licon.14", "min. spacing of poly licon to diff", 190);
rule!(LICON_9_PSDM_5A, "licon.9 + psdm.5a", "min. spacing of poly licon to p+ diff", 235);
// li1
rule!(LI_1, "li.1", "min. li1 width", 170);
rule!(LI_3, "li.3", "min. li1 spacing", 170);
rule!(LI_5, "li.5", "min. enclosure of licon by li1 on two opposite sides", 80);
/// li.6, min. li1 area in nm2
pub const LI_6_AREA_NM2: i128 = 56_100;
// mcon
rule!(CT_1, "ct.1", "mcon size", 170);
rule!(CT_2, "ct.2", "min. mcon spacing", 190);
// met1
rule!(M1_1, "m1.1", "min. met1 width", 140);
rule!(M1_2, "m1.2", "min. met1 spacing", 140);
rule!(M1_4, "m1.4", "min. enclosure of mcon by met1", 30);
rule!(M1_5, "m1.5", "min. enclosure of mcon by met1 on two opposite sides", 60);
/// m1.6, min. met1 area in nm2
pub const M1_6_AREA_NM2: i128 = 83_000;
// via and met2
rule!(VIA_1A, "via.1a", "via size", 150);
rule!(VIA_2, "via.2", "min. via spacing", 170);
rule!(VIA_4A, "via.4a", "min. enclosure of via by met1", 55);
rule!(VIA_5A, "via.5a", "min. enclosure of via by met1 on two opposite sides", 85);
rule!(M2_1, "m2.1", "min. met2 width", 140);
rule!(M2_2, "m2.2", "min. met2 spacing", 140);
rule!(M2_4, "m2.4", "min. enclosure of via by met2", 55);
rule!(M2_5, "m2.5", "min. enclosure of via by met2 on two opposite sides", 85);
// latch-up
rule!(LU_2, "LU.2", "max. distance from n+ diff to a p+ tap", 15_000);
rule!(LU_3, "LU.3", "max. distance from p+ diff to an n+ tap", 15_000);

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rule_text_names_the_rule_and_value() {
        assert_eq!(DIFFTAP_2.text(), "difftap.2: min. width of a transistor's diffusion (channel width) 0.42 um");
    }

    #[test]
    fn every_layer_has_a_distinct_gds_pair() {
        let mut seen = std::collections::HashSet::new();
        for layer in Layer::all() {
            assert!(seen.insert(layer.gds()), "{layer:?} repeats a GDS pair");
        }
    }
}
