mod common;

use crustcell::bitcell::{size_cell, DeviceTable, SizingInputs};
use crustcell::geom::um_text;

#[test]
fn write_trip_model_agrees_with_a_dc_sweep_at_the_write_corner() {
    let table = DeviceTable::committed().unwrap();
    let report = size_cell(&table, &SizingInputs::design()).unwrap();
    let sizes = &report.sizes;
    let pdk = common::pdk_root();
    let deck = format!(
        "* write trip of the 6T core: WBL swept down with WWL and WBLB high, corner {corner}\n\
         .lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner}\n\
         .temp 27\n\
         vdd vdd 0 1.8\n\
         vwwl wwl 0 1.8\n\
         vwblb wblb 0 1.8\n\
         vwbl wbl 0 1.8\n\
         XPG1 wbl wwl q 0 sky130_fd_pr__nfet_01v8 w={pg} l={l}\n\
         XPD1 q qb 0 0 sky130_fd_pr__nfet_01v8 w={pd} l={l}\n\
         XPU1 q qb vdd vdd sky130_fd_pr__pfet_01v8 w={pu} l={l}\n\
         XPG2 wblb wwl qb 0 sky130_fd_pr__nfet_01v8 w={pg} l={l}\n\
         XPD2 qb q 0 0 sky130_fd_pr__nfet_01v8 w={pd} l={l}\n\
         XPU2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w={pu} l={l}\n\
         * the sweep's first point starts from Q = 1; the test checks that it held\n\
         .nodeset v(q)=1.8 v(qb)=0\n\
         .control\n\
         set num_threads=1\n\
         dc vwbl 1.8 0 -5m\n\
         let d = v(q) - v(qb)\n\
         let d0 = d[0]\n\
         echo first_d_v = $&d0\n\
         meas dc trip_v when d=0 cross=1\n\
         echo trip_mv = $&trip_v\n\
         .endc\n\
         .end\n",
        corner = report.write_corner,
        pg = um_text(sizes.pg_w_nm),
        pd = um_text(sizes.pd_w_nm),
        pu = um_text(sizes.pu_w_nm),
        l = um_text(sizes.l_nm),
    );
    let text = common::run_ngspice("write-trip", &deck);
    let figure = |name: &str| common::figure(&text, name);
    let first_d_v = figure("first_d_v");
    assert!(first_d_v > 0.9, "the sweep did not start holding Q = 1 (Q - QB = {first_d_v} V)");
    let sim_mv = figure("trip_mv") * 1000.0;
    assert!(sim_mv > 0.0 && sim_mv < 1800.0, "the crossing lies outside the sweep: {sim_mv} mV");
    let ratio = report.write_trip_model_mv / sim_mv;
    println!(
        "write trip at {}: model {:.1} mV, ngspice {sim_mv:.1} mV, ratio {ratio:.3}",
        report.write_corner, report.write_trip_model_mv
    );
    // within a factor of 1.5 either way
    assert!((1.0 / 1.5..=1.5).contains(&ratio), "model {} mV against ngspice {sim_mv} mV", report.write_trip_model_mv);
}
