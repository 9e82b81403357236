mod common;

use crustcell::bitcell::sizing::read_current_model_ua;
use crustcell::bitcell::{size_cell, DeviceTable, SizingInputs};
use crustcell::geom::um_text;

#[test]
fn read_current_model_agrees_with_ngspice_at_the_read_corner_and_at_ss() {
    let table = DeviceTable::committed().unwrap();
    let report = size_cell(&table, &SizingInputs::design()).unwrap();
    // the read bitline fall limit holds at ss
    let mut corners = vec![report.read_corner.as_str()];
    if report.read_corner != "ss" {
        corners.push("ss");
    }
    for name in corners {
        check_corner(&table, &report, name);
    }
}

fn check_corner(table: &DeviceTable, report: &crustcell::bitcell::SizingReport, name: &str) {
    let corner = table.corners.iter().find(|c| c.corner == name).unwrap();
    let sizes = &report.sizes;
    let model_ua = read_current_model_ua(corner, sizes.rd_w_nm);
    assert_eq!(sizes.rd_w_nm, sizes.ra_w_nm, "the model takes a stack of equal widths");

    let pdk = common::pdk_root();
    let deck = format!(
        "* read stack current: RA over RD, gates and RBL at VDD, corner {corner}\n\
         .lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {corner}\n\
         .temp 27\n\
         vrwl rwl 0 1.8\n\
         vq q 0 1.8\n\
         vrbl rbl 0 1.8\n\
         XRA rbl rwl m 0 sky130_fd_pr__nfet_01v8 w={w_ra} l={l}\n\
         XRD m q 0 0 sky130_fd_pr__nfet_01v8 w={w_rd} l={l}\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         let read_ua = -i(vrbl) * 1e6\n\
         echo read_ua = $&read_ua\n\
         .endc\n\
         .end\n",
        corner = name,
        w_ra = um_text(sizes.ra_w_nm),
        w_rd = um_text(sizes.rd_w_nm),
        l = um_text(sizes.l_nm),
    );
    let sim_ua = common::figure(&common::run_ngspice(&format!("read-current-{name}"), &deck), "read_ua");
    let ratio = model_ua / sim_ua;
    println!("read current at {name}: model {model_ua:.2} uA, ngspice {sim_ua:.2} uA, ratio {ratio:.3}");
    assert!(sim_ua > 0.0);
    // a factor of 1.5 either way still catches a factor of 2 or a swapped device
    assert!((1.0 / 1.5..=1.5).contains(&ratio), "model {model_ua} uA against ngspice {sim_ua} uA");
}
