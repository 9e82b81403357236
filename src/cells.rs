use crate::array::{Array, ArrayOptions};
use crate::block::Sram;
use crate::bitcell::{Bit8t, DeviceTable};
use crate::component::Component;
use crate::netlist::MosKind;
use crate::periph::{foot, Column, ColumnFoot, Inverter, Nand2, Precharge, Stage, WlDriver, WriteDriver};
use crate::prim::{RingKind, TapKind};
use crate::sample::{DiffRowSample, DummyEdgeSample, GuardRingSample, LogicRowSample, TapStrapSample, WlDriverSample, WriteDriverSample};

pub fn all() -> Vec<Box<dyn Component>> {
    use MosKind::{Nfet, Pfet};
    vec![
        // bit cell and array
        Box::new(Bit8t::designed("cc_bit8t")),
        Box::new(Array::new("cc_s_bit8t_2x2", 2, 2, Bit8t::designed("cc_bit8t"), ArrayOptions::BARE).expect("2 x 2 is a valid size")),
        Box::new(Array::new("cc_array8x8", 8, 8, Bit8t::designed("cc_bit8t"), ArrayOptions::EDGED).expect("8 x 8 is a valid size")),
        Box::new(Array::new("cc_array16x16", 16, 16, Bit8t::designed("cc_bit8t"), ArrayOptions::EDGED).expect("16 x 16 is a valid size")),
        // periphery
        Box::new(Inverter::new("cc_inv", 420, 150, 840, 150).expect("0.42 / 0.84 um is a valid inverter")),
        Box::new(sense()),
        Box::new(Precharge::designed("cc_rbl_precharge").expect("the keeper rule holds for the committed table")),
        Box::new(column("cc_col16", 16)),
        Box::new(Nand2::designed("cc_nand2").expect("the designed NAND2 fits cc_bit8t's frame")),
        Box::new(wl_driver()),
        Box::new(WlDriverSample::new("cc_s_wl_driver_4", wl_driver(), 4).expect("four rows is a valid stack")),
        Box::new(write_driver()),
        Box::new(WriteDriverSample::new("cc_s_write_driver_2", write_driver(), 2).expect("two columns is a valid row")),
        // block
        Box::new(sram("cc_sram8x8", 8, 8)),
        // LogicRow sample: an inverter into a NAND2 of three fingers an input, on two contact levels
        Box::new(LogicRowSample::new(
            "cc_s_logicrow_nand2x3",
            vec![Stage::inverter("D", "A", 1, 420, 440), Stage::nand2("A", "B", "Y", 3, 420, 440)],
            &["D", "B", "Y", "VDD", "VSS"],
        )),
        // DiffRow samples
        Box::new(DiffRowSample::new("cc_s_diffrow_nmin", Nfet, &[(420, 150)], &[true, true])),
        Box::new(DiffRowSample::new("cc_s_diffrow_pmin", Pfet, &[(420, 150)], &[true, true])),
        Box::new(DiffRowSample::new("cc_s_diffrow_n4", Nfet, &[(420, 150); 4], &[true; 5])),
        Box::new(DiffRowSample::new("cc_s_diffrow_nstack2", Nfet, &[(420, 150); 2], &[true, false, true])),
        Box::new(DiffRowSample::new("cc_s_diffrow_njog", Nfet, &[(840, 150), (420, 150)], &[true, true, true])),
        Box::new(DiffRowSample::new("cc_s_diffrow_n3w2", Nfet, &[(2000, 150); 3], &[true; 4])),
        Box::new(DiffRowSample::new("cc_s_diffrow_p3w2", Pfet, &[(2000, 150); 3], &[true; 4])),
        // TapStrap samples
        Box::new(TapStrapSample::new("cc_s_tapstrap_pmin", TapKind::Ptap, crate::prim::tap_strap::MIN_LENGTH_NM)),
        Box::new(TapStrapSample::new("cc_s_tapstrap_p5", TapKind::Ptap, 5000)),
        Box::new(TapStrapSample::new("cc_s_tapstrap_nmin", TapKind::Ntap, crate::prim::tap_strap::MIN_LENGTH_NM)),
        Box::new(TapStrapSample::new("cc_s_tapstrap_n5", TapKind::Ntap, 5000)),
        // DummyEdge samples
        Box::new(DummyEdgeSample::new("cc_s_dummyedge_n2", Nfet, 2, 420, 150)),
        Box::new(DummyEdgeSample::new("cc_s_dummyedge_p4w1", Pfet, 4, 1000, 150)),
        // GuardRing samples
        Box::new(GuardRingSample::new("cc_s_guardring_pmin", RingKind::Ptap, crate::prim::guard_ring::MIN_WIDTH_NM, &[(420, 150)])),
        Box::new(GuardRingSample::new("cc_s_guardring_pn", RingKind::PtapNtap, 600, &[(1000, 150); 3])),
    ]
}

fn sense() -> Inverter {
    Inverter::sense("cc_sense", 420, 150, 2000, 150, &DeviceTable::committed().expect("the committed table reads")).expect("0.42 / 2 um is a valid sense inverter")
}

fn wl_driver() -> WlDriver {
    WlDriver::designed("cc_wl_driver").expect("the designed driver fits cc_bit8t's frame")
}

fn write_driver() -> WriteDriver {
    WriteDriver::designed("cc_write_driver").expect("the designed driver fits cc_bit8t's pitch")
}

fn column(name: &str, rows: usize) -> Column {
    let table = DeviceTable::committed().expect("the committed table reads");
    Column::new(name, rows, Bit8t::designed("cc_bit8t"), sense(), &table).expect("the keeper rule holds for the column")
}

fn sram(name: &str, rows: usize, cols: usize) -> Sram {
    let table = DeviceTable::committed().expect("the committed table reads");
    let foot = ColumnFoot::new(&format!("{name}_foot"), rows, write_driver(), foot::SENSE, &table).expect("the designed foot fits the column pitch");
    Sram::new(name, rows, cols, Bit8t::designed("cc_bit8t"), wl_driver(), foot).expect("the block's size is valid")
}

pub fn by_name(name: &str) -> Option<Box<dyn Component>> {
    all().into_iter().find(|c| c.name() == name)
}
