* crustchar device bench: $model w=$w_um l=$l_um, corner $corner, $temp_c C, vdd $vdd_v V
* Measures at one operating point, on two copies of the device, source and body at the rail
* ($body_node):
*   Idsat: |Vgs| = |Vds| = vdd
*   Ioff:  Vgs = 0, |Vds| = vdd
*   Idhalf: |Vgs| = vdd/2, |Vds| = vdd (with Idsat, the square-law threshold of the sizing model)
* Drain and source are each held through a voltage source, whose branch current is that
* terminal's current. Idsat is the drain current. Ioff is the source current (the channel)
* plus the model's GIDL: the drain current of the off device would add its drain junction,
* which at the kit's default ad = pd = 0 is the model's fixed 1e-14 A plus gmin, not a
* per-width figure. Figures go to bench.raw (ascii).

.lib $models_file $corner
* mismatch off: the corner section sets mc_mm_switch=0 too; this top-level line wins over it
.param mc_mm_switch=0
.temp $temp_c
* small gmin and abstol, so the simulator's own conductance stays far below the off current
.option gmin=$gmin abstol=$abstol
* count-based limit on the operating point: at most $itl1 Newton iterations
.option itl1=$itl1

* sources
vdd_rail vdd 0 $vdd_v
vgate_idsat g_idsat 0 $vgate_on_v
vdrain_idsat d_idsat 0 $vdrain_v
vdrain_ioff d_ioff 0 $vdrain_v
vgate_half g_half 0 $vgate_half_v
vdrain_half d_half 0 $vdrain_v
* 0 V sources in series with the sources, current positive into a pfet's or out of an nfet's
vsource_idsat $vsource_idsat_nodes 0
vsource_ioff $vsource_ioff_nodes 0

* devices under test (w, l in um: the kit's models scale by 1e-6)
XM_idsat d_idsat g_idsat s_idsat $body_node $model w=$w_um l=$l_um
* gate tied to the source: Vgs = 0
XM_ioff d_ioff s_ioff s_ioff $body_node $model w=$w_um l=$l_um
* gate at half the supply, source at the rail
XM_half d_half g_half $body_node $body_node $model w=$w_um l=$l_um

.control
op
* drain current, positive for a conducting device: -i() into an nfet drain, +i() out of a pfet's
let idsat_drain_a = $drain_sign * i(vdrain_idsat)
let ioff_drain_a = $drain_sign * i(vdrain_ioff)
let idsat_source_a = i(vsource_idsat)
let ioff_source_a = i(vsource_ioff)
let idhalf_drain_a = $drain_sign * i(vdrain_half)
* gate-induced drain leakage of the off device, drain to body, from the operating point
let ioff_gidl_a = @m.xm_ioff.m$model[igidl]
* the model's threshold at the Idsat bias, for the hand calculation in char/tests
let vth_idsat_v = @m.xm_idsat.m$model[vth]
settype notype idsat_drain_a ioff_drain_a idsat_source_a ioff_source_a ioff_gidl_a idhalf_drain_a
set filetype=ascii
write bench.raw idsat_drain_a idsat_source_a ioff_source_a ioff_gidl_a ioff_drain_a vth_idsat_v idhalf_drain_a
print idsat_drain_a idsat_source_a ioff_source_a ioff_gidl_a ioff_drain_a vth_idsat_v idhalf_drain_a
.endc
.end
