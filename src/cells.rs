//! The cells the library builds, by name: what `crustcell list` prints and `crustcell build` writes.

use crate::array::Array;
use crate::bitcell::Bit8t;
use crate::component::Component;
use crate::netlist::MosKind;
use crate::prim::TapKind;
use crate::sample::{DiffRowSample, TapStrapSample};

/// Every cell, in build order.
pub fn all() -> Vec<Box<dyn Component>> {
    use MosKind::{Nfet, Pfet};
    vec![
        // The 8T cell at the sizes its sizing routine chooses.
        Box::new(Bit8t::designed("cc_bit8t")),
        // Four cells as the tiler places them: rails, taps, wells and bitlines abut.
        Box::new(Array::new("cc_s_bit8t_2x2", 2, 2, Box::new(Bit8t::designed("cc_bit8t"))).expect("2 x 2 is a valid size")),
        // DiffRow: minimum nfet and pfet, a 4-gate shared-contact row, a 2-gate series stack, a
        // jogged pair (widths 0.84 and 0.42, as a pass gate beside a pull-down), and W = 2 um x 3.
        Box::new(DiffRowSample::new("cc_s_diffrow_nmin", Nfet, &[(420, 150)], &[true, true])),
        Box::new(DiffRowSample::new("cc_s_diffrow_pmin", Pfet, &[(420, 150)], &[true, true])),
        Box::new(DiffRowSample::new("cc_s_diffrow_n4", Nfet, &[(420, 150); 4], &[true; 5])),
        Box::new(DiffRowSample::new("cc_s_diffrow_nstack2", Nfet, &[(420, 150); 2], &[true, false, true])),
        Box::new(DiffRowSample::new("cc_s_diffrow_njog", Nfet, &[(840, 150), (420, 150)], &[true, true, true])),
        Box::new(DiffRowSample::new("cc_s_diffrow_n3w2", Nfet, &[(2000, 150); 3], &[true; 4])),
        Box::new(DiffRowSample::new("cc_s_diffrow_p3w2", Pfet, &[(2000, 150); 3], &[true; 4])),
        // TapStrap: ptap and ntap at the shortest length and at 5 um.
        Box::new(TapStrapSample::new("cc_s_tapstrap_pmin", TapKind::Ptap, crate::prim::tap_strap::MIN_LENGTH_NM)),
        Box::new(TapStrapSample::new("cc_s_tapstrap_p5", TapKind::Ptap, 5000)),
        Box::new(TapStrapSample::new("cc_s_tapstrap_nmin", TapKind::Ntap, crate::prim::tap_strap::MIN_LENGTH_NM)),
        Box::new(TapStrapSample::new("cc_s_tapstrap_n5", TapKind::Ntap, 5000)),
    ]
}

/// The cell of that name, or None.
pub fn by_name(name: &str) -> Option<Box<dyn Component>> {
    all().into_iter().find(|c| c.name() == name)
}
