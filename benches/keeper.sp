* keeper: hold and read margins of the RBL keeper on cc_col16; values in keeper.txt

* RBL droop in V, settle time in s
.param droop=0.1
.param settle=1
.csparam vdd_v={vdd}
.csparam settle_s={settle}

* the stop time lies 18 ns past a 1 s settle, which the control section's $& rounds away
.tran 10p {settle+18n} 0 {settle/200}

* supplies, precharge off
vvdd vdd 0 {vdd}
vvss vss 0 0
vpre_b pre_b 0 {vdd}

* write word lines
vwwl_rest wwl_rest 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 4n 0 4.05n {vdd} 6n {vdd}
+ 6.05n 0)
vwwl15 wwl15 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 7n 0 7.05n {vdd} 9n {vdd} 9.05n 0)

* write data named by the values for rows 0 to 14 and row 15; both bitlines high when idle
vwbl_10 wbl_10 0 pwl(0 {vdd} 6.5n {vdd} 6.55n 0 9.5n 0 9.55n {vdd})
vwblb_10 wblb_10 0 pwl(0 0 3.5n 0 3.55n 0 6.5n 0 6.55n {vdd})
vwbl_00 wbl_00 0 pwl(0 {vdd} 3.5n {vdd} 3.55n 0 9.5n 0 9.55n {vdd})
vwblb_00 wblb_00 0 pwl(0 0 3.5n 0 3.55n {vdd})
vwbl_01 wbl_01 0 pwl(0 {vdd} 3.5n {vdd} 3.55n 0 6.5n 0 6.55n {vdd})
vwblb_01 wblb_01 0 pwl(0 0 3.5n 0 3.55n {vdd} 6.5n {vdd} 6.55n 0 9.5n 0 9.55n {vdd})

* read word lines: row 15 selected through the settle, then every row read back
vrwl0 rwl0 0 pwl(0 0 {settle+2n} 0 {settle+2.05n} {vdd} {settle+2.5n} {vdd} {settle+2.55n} 0)
vrwl1 rwl1 0 pwl(0 0 {settle+3n} 0 {settle+3.05n} {vdd} {settle+3.5n} {vdd} {settle+3.55n} 0)
vrwl2 rwl2 0 pwl(0 0 {settle+4n} 0 {settle+4.05n} {vdd} {settle+4.5n} {vdd} {settle+4.55n} 0)
vrwl3 rwl3 0 pwl(0 0 {settle+5n} 0 {settle+5.05n} {vdd} {settle+5.5n} {vdd} {settle+5.55n} 0)
vrwl4 rwl4 0 pwl(0 0 {settle+6n} 0 {settle+6.05n} {vdd} {settle+6.5n} {vdd} {settle+6.55n} 0)
vrwl5 rwl5 0 pwl(0 0 {settle+7n} 0 {settle+7.05n} {vdd} {settle+7.5n} {vdd} {settle+7.55n} 0)
vrwl6 rwl6 0 pwl(0 0 {settle+8n} 0 {settle+8.05n} {vdd} {settle+8.5n} {vdd} {settle+8.55n} 0)
vrwl7 rwl7 0 pwl(0 0 {settle+9n} 0 {settle+9.05n} {vdd} {settle+9.5n} {vdd} {settle+9.55n} 0)
vrwl8 rwl8 0 pwl(0 0 {settle+10n} 0 {settle+10.05n} {vdd} {settle+10.5n} {vdd} {settle+10.55n} 0)
vrwl9 rwl9 0 pwl(0 0 {settle+11n} 0 {settle+11.05n} {vdd} {settle+11.5n} {vdd} {settle+11.55n} 0)
vrwl10 rwl10 0 pwl(0 0 {settle+12n} 0 {settle+12.05n} {vdd} {settle+12.5n} {vdd} {settle+12.55n} 0)
vrwl11 rwl11 0 pwl(0 0 {settle+13n} 0 {settle+13.05n} {vdd} {settle+13.5n} {vdd} {settle+13.55n} 0)
vrwl12 rwl12 0 pwl(0 0 {settle+14n} 0 {settle+14.05n} {vdd} {settle+14.5n} {vdd} {settle+14.55n} 0)
vrwl13 rwl13 0 pwl(0 0 {settle+15n} 0 {settle+15.05n} {vdd} {settle+15.5n} {vdd} {settle+15.55n} 0)
vrwl14 rwl14 0 pwl(0 0 {settle+16n} 0 {settle+16.05n} {vdd} {settle+16.5n} {vdd} {settle+16.55n} 0)
vrwl15 rwl15 0 pwl(0 0 10n 0 10.05n {vdd} {settle+1n} {vdd} {settle+1.05n} 0 {settle+17n} 0
+ {settle+17.05n} {vdd} {settle+17.5n} {vdd} {settle+17.55n} 0)

* RBL levels; the read columns move to the measured threshold before the transient
vrbl_leak1 rbl_leak1 0 {vdd}
vrbl_leak0 rbl_leak0 0 {vdd}
vrbl_keep_on rbl_keep_on 0 {vdd-droop}
vrbl_keep_off rbl_keep_off 0 {vdd-droop}
vrbl_read1 rbl_read1 0 {vdd/2}
vrbl_read0 rbl_read0 0 {vdd/2}
vrbl_read_off rbl_read_off 0 {vdd/2}
vrbl_sense rbl_sense 0 {vdd}

* DOUT held low and high
vdout_low dout_low 0 0
vdout_high dout_high 0 {vdd}

xleak1 wwl_rest rwl0 wwl_rest rwl1 wwl_rest rwl2 wwl_rest rwl3 wwl_rest rwl4 wwl_rest rwl5
+ wwl_rest rwl6 wwl_rest rwl7 wwl_rest rwl8 wwl_rest rwl9 wwl_rest rwl10 wwl_rest rwl11
+ wwl_rest rwl12 wwl_rest rwl13 wwl_rest rwl14 wwl15 rwl15 wbl_10 wblb_10 rbl_leak1 pre_b
+ dout_leak1 vdd vss cc_col16

xleak0 wwl_rest rwl0 wwl_rest rwl1 wwl_rest rwl2 wwl_rest rwl3 wwl_rest rwl4 wwl_rest rwl5
+ wwl_rest rwl6 wwl_rest rwl7 wwl_rest rwl8 wwl_rest rwl9 wwl_rest rwl10 wwl_rest rwl11
+ wwl_rest rwl12 wwl_rest rwl13 wwl_rest rwl14 wwl15 rwl15 wbl_00 wblb_00 rbl_leak0 pre_b
+ dout_leak0 vdd vss cc_col16

xkeep_on wwl_rest rwl0 wwl_rest rwl1 wwl_rest rwl2 wwl_rest rwl3 wwl_rest rwl4 wwl_rest rwl5
+ wwl_rest rwl6 wwl_rest rwl7 wwl_rest rwl8 wwl_rest rwl9 wwl_rest rwl10 wwl_rest rwl11
+ wwl_rest rwl12 wwl_rest rwl13 wwl_rest rwl14 wwl15 rwl15 wbl_10 wblb_10 rbl_keep_on pre_b
+ dout_low vdd vss cc_col16

xkeep_off wwl_rest rwl0 wwl_rest rwl1 wwl_rest rwl2 wwl_rest rwl3 wwl_rest rwl4 wwl_rest rwl5
+ wwl_rest rwl6 wwl_rest rwl7 wwl_rest rwl8 wwl_rest rwl9 wwl_rest rwl10 wwl_rest rwl11
+ wwl_rest rwl12 wwl_rest rwl13 wwl_rest rwl14 wwl15 rwl15 wbl_10 wblb_10 rbl_keep_off pre_b
+ dout_high vdd vss cc_col16

xread1 wwl_rest rwl0 wwl_rest rwl1 wwl_rest rwl2 wwl_rest rwl3 wwl_rest rwl4 wwl_rest rwl5
+ wwl_rest rwl6 wwl_rest rwl7 wwl_rest rwl8 wwl_rest rwl9 wwl_rest rwl10 wwl_rest rwl11
+ wwl_rest rwl12 wwl_rest rwl13 wwl_rest rwl14 wwl15 rwl15 wbl_01 wblb_01 rbl_read1 pre_b
+ dout_low vdd vss cc_col16

xread0 wwl_rest rwl0 wwl_rest rwl1 wwl_rest rwl2 wwl_rest rwl3 wwl_rest rwl4 wwl_rest rwl5
+ wwl_rest rwl6 wwl_rest rwl7 wwl_rest rwl8 wwl_rest rwl9 wwl_rest rwl10 wwl_rest rwl11
+ wwl_rest rwl12 wwl_rest rwl13 wwl_rest rwl14 wwl15 rwl15 wbl_00 wblb_00 rbl_read0 pre_b
+ dout_low vdd vss cc_col16

xread_off wwl_rest rwl0 wwl_rest rwl1 wwl_rest rwl2 wwl_rest rwl3 wwl_rest rwl4 wwl_rest rwl5
+ wwl_rest rwl6 wwl_rest rwl7 wwl_rest rwl8 wwl_rest rwl9 wwl_rest rwl10 wwl_rest rwl11
+ wwl_rest rwl12 wwl_rest rwl13 wwl_rest rwl14 wwl15 rwl15 wbl_00 wblb_00 rbl_read_off pre_b
+ dout_high vdd vss cc_col16

xsense wwl_rest rwl0 wwl_rest rwl1 wwl_rest rwl2 wwl_rest rwl3 wwl_rest rwl4 wwl_rest rwl5
+ wwl_rest rwl6 wwl_rest rwl7 wwl_rest rwl8 wwl_rest rwl9 wwl_rest rwl10 wwl_rest rwl11
+ wwl_rest rwl12 wwl_rest rwl13 wwl_rest rwl14 wwl15 rwl15 wbl_10 wblb_10 rbl_sense pre_b
+ dout_sense vdd vss cc_col16

.control
option klu
set numdgt=15
* the transient keeps these alone, so that its length costs no memory
save v(rbl_sense) v(dout_sense) v(dout_leak1) v(dout_leak0) i(vrbl_leak1) i(vrbl_leak0)
+ i(vrbl_keep_on) i(vrbl_keep_off) i(vrbl_read1) i(vrbl_read0) i(vrbl_read_off)

* sense threshold, where DOUT equals RBL: 100 mV steps, then 10 mV and 1 mV steps across
* the crossing, since each point solves all eight columns
dc vrbl_sense 0 $&vdd_v 100m
let sense_dout_at_0_v = v(dout_sense)[0]
let sense_dout_at_vdd_v = v(dout_sense)[length(v(dout_sense)) - 1]
print sense_dout_at_0_v sense_dout_at_vdd_v > keeper.txt
foreach step 10m 1m
  let difference = v(dout_sense) - v(rbl_sense)
  let later = difference le 0
  let index = floor(length(difference) - mean(later) * length(difference) + 0.5)
  let below_v = v(rbl_sense)[index - 1]
  let above_v = v(rbl_sense)[index]
  dc vrbl_sense $&below_v $&above_v $step
end
let difference = v(dout_sense) - v(rbl_sense)
let later = difference le 0
let index = floor(length(difference) - mean(later) * length(difference) + 0.5)
let before = index - 1
let step_v = v(rbl_sense)[index] - v(rbl_sense)[before]
let fall = difference[before] - difference[index]
let threshold_v = v(rbl_sense)[before] + difference[before] / fall * step_v

* The option command overrides signoff's header. The leakage at ss is under 0.1 pA, of which
* gmin = 1e-15 would carry about 0.03 pA; at 1e-17 it carries under 1 fA. An abstol under
* 1e-15 stalls the first steps, where rounding in the capacitors' companion currents exceeds
* it. gear, since the settle takes steps far longer than the cells' time constants, where the
* trapezoidal rule rings.
option gmin=1e-17 abstol=1e-15 reltol=1e-5 method=gear
let reltol = $reltol
let abstol_a = $abstol
let gmin_s = $gmin
print reltol abstol_a gmin_s threshold_v >> keeper.txt

* read columns at the threshold
alter vrbl_read1 dc = $&threshold_v
alter vrbl_read0 dc = $&threshold_v
alter vrbl_read_off dc = $&threshold_v
run

* sample times
let mid_s = settle_s / 2
let end_s = settle_s
let base_s = settle_s + 1.9n
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let row{$row}_s = settle_s + 2.45n + $row * 1n
end
let tran_end_s = time[length(time) - 1]
let rbl_leak_v = @vrbl_leak1[dc]
let rbl_keep_v = @vrbl_keep_on[dc]
let rbl_read_v = @vrbl_read1[dc]
let last_s = row15_s
print tran_end_s mid_s end_s last_s rbl_leak_v rbl_keep_v rbl_read_v >> keeper.txt

* RBL currents delivered by each column's source, interpolated at each sample
foreach column leak1 leak0 keep_on keep_off read1 read0 read_off
  let current = -i(vrbl_{$column})
  foreach point mid end base row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
    let later = time ge {$point}_s
    let index = floor(length(time) - mean(later) * length(time) + 0.5)
    let before = index - 1
    let slope = (current[index] - current[before]) / (time[index] - time[before])
    let {$column}_{$point}_a = current[before] + ({$point}_s - time[before]) * slope
    print {$column}_{$point}_a >> keeper.txt
  end
end

* DOUT of the leak columns at the end of the settle
foreach column leak1 leak0
  let later = time ge end_s
  let index = floor(length(time) - mean(later) * length(time) + 0.5)
  let {$column}_dout_v = v(dout_{$column})[index]
  print {$column}_dout_v >> keeper.txt
end
.endc
.end
