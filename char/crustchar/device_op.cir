* crustchar device bench: $model w=$w_um l=$l_um, corner $corner, $temp_c C, vdd $vdd_v V

.lib $models_file $corner
* mismatch off after .lib
.param mc_mm_switch=0
.temp $temp_c
* gmin and abstol below ioff
.option gmin=$gmin abstol=$abstol
.option itl1=$itl1

* sources
vdd_rail vdd 0 $vdd_v
vgate_idsat g_idsat 0 $vgate_on_v
vdrain_idsat d_idsat 0 $vdrain_v
vdrain_ioff d_ioff 0 $vdrain_v
vgate_half g_half 0 $vgate_half_v
vdrain_half d_half 0 $vdrain_v
* source currents, positive into a pfet or out of an nfet
vsource_idsat $vsource_idsat_nodes 0
vsource_ioff $vsource_ioff_nodes 0

* devices under test, w and l in um (the kit sets scale=1e-6)
XM_idsat d_idsat g_idsat s_idsat $body_node $model w=$w_um l=$l_um
* off device
XM_ioff d_ioff s_ioff s_ioff $body_node $model w=$w_um l=$l_um
* half gate drive
XM_half d_half g_half $body_node $body_node $model w=$w_um l=$l_um

.control
op
* drain currents, positive when conducting
let idsat_drain_a = $drain_sign * i(vdrain_idsat)
let ioff_drain_a = $drain_sign * i(vdrain_ioff)
let idsat_source_a = i(vsource_idsat)
let ioff_source_a = i(vsource_ioff)
let idhalf_drain_a = $drain_sign * i(vdrain_half)
* gidl of the off device
let ioff_gidl_a = @m.xm_ioff.m$model[igidl]
* threshold at the idsat bias
let vth_idsat_v = @m.xm_idsat.m$model[vth]
settype notype idsat_drain_a ioff_drain_a idsat_source_a ioff_source_a ioff_gidl_a idhalf_drain_a
set filetype=ascii
write bench.raw idsat_drain_a idsat_source_a ioff_source_a ioff_gidl_a ioff_drain_a vth_idsat_v idhalf_drain_a
print idsat_drain_a idsat_source_a ioff_source_a ioff_gidl_a ioff_drain_a vth_idsat_v idhalf_drain_a
.endc
.end
