block_ota: splitting and load otas at the core's bias, inputs and outputs at vcm
.include spice/bias_tree.spice
.include spice/ota_split.spice
.include spice/ota_load.spice
.include spice/trim_dac.spice
.param vcm=0.95 lp=0 drive_in=1 drive_out=0

vdd vdd 0 {vdd}
iref 0 iref 50u
elp lp 0 vdd 0 {lp}
xbias iref vbn vdd lp vdd 0 bias_tree
xc_vbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* each ota as in the core, the load on its trim dac at code 8
vcm cm 0 {vcm}
vsplit_in split_in cm dc 0 ac {drive_in}
vsplit_out split_out 0 dc {vcm} ac {drive_out}
xsplit split_in cm split_out vbn vdd 0 ota_split

vload_in load_in cm dc 0 ac {drive_in}
vload_out load_out 0 dc {vcm} ac {drive_out}
xload cm load_in load_out vbn load_tail vdd 0 ota_load
xdac vdd 0 0 0 vbn load_tail vdd 0 trim_dac

.control
op

* saturation margins, |vds| - |vdsat| of every device
let split_margin_mv = 1e6
foreach device xm1 xm2
  let margin = 1e3 * (abs(@m.xsplit.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xsplit.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  if margin < split_margin_mv
    let split_margin_mv = margin
    set split_worst = $device
  end
end
foreach device xm3 xm4
  let margin = 1e3 * (abs(@m.xsplit.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsplit.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < split_margin_mv
    let split_margin_mv = margin
    set split_worst = $device
  end
end
foreach device xt1 xt2 xt3 xt4 xt5 xt6 xt7 xt8
  let margin = 1e3 * (abs(@m.xsplit.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xsplit.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < split_margin_mv
    let split_margin_mv = margin
    set split_worst = $device
  end
end

let load_margin_mv = 1e6
foreach device xm1 xm2
  let margin = 1e3 * (abs(@m.xload.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xload.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
  if margin < load_margin_mv
    let load_margin_mv = margin
    set load_worst = $device
  end
end
foreach device xm3 xm4
  let margin = 1e3 * (abs(@m.xload.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xload.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
  if margin < load_margin_mv
    let load_margin_mv = margin
    set load_worst = $device
  end
end
foreach device xt1 xt2 xt3 xt4
  let margin = 1e3 * (abs(@m.xload.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xload.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < load_margin_mv
    let load_margin_mv = margin
    set load_worst = $device
  end
end

* the segments that code 8 steers into the load tail
foreach device xseg3_1 xseg3_2 xseg3_3 xseg3_4 xseg3_5 xseg3_6 xseg3_7 xseg3_8
  let margin = 1e3 * (abs(@m.xdac.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdac.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
  if margin < load_margin_mv
    let load_margin_mv = margin
    set load_worst = xdac.$device
  end
end

let split_tail_ua = 1e6 * (@m.xsplit.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xsplit.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let load_tail_ua = 1e6 * (@m.xload.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xload.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let split_gm_id = @m.xsplit.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xsplit.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let load_gm_id = @m.xload.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xload.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let split_tail_v = v(xsplit.tail)
let load_tail_v = v(load_tail)
let split_mirror_v = v(xsplit.mirror)
let load_mirror_v = v(xload.mirror)
let vbn_v = v(vbn)
echo "split_margin_mv = $&split_margin_mv"
echo "load_margin_mv = $&load_margin_mv"
echo "split worst device: $split_worst"
echo "load worst device: $load_worst"
echo "split_tail_ua = $&split_tail_ua"
echo "load_tail_ua = $&load_tail_ua"
echo "split_gm_id = $&split_gm_id"
echo "load_gm_id = $&load_gm_id"
echo "split_tail_v = $&split_tail_v"
echo "load_tail_v = $&load_tail_v"
echo "split_mirror_v = $&split_mirror_v"
echo "load_mirror_v = $&load_mirror_v"
echo "vbn_v = $&vbn_v"

* transconductances, then output conductances
save i(vsplit_out) i(vload_out)
ac lin 1 10meg 10meg
let gm1 = mag(i(vsplit_out))
let gm3 = mag(i(vload_out))

alterparam drive_in = 0
alterparam drive_out = 1
reset
save i(vsplit_out) i(vload_out)
ac lin 1 10meg 10meg
let go_split = mag(i(vsplit_out))
let go_load = mag(i(vload_out))

* the mixer port loads each side with 2 kohm
let formula_gain_db = db(2 * ac1.gm1 / (ac1.gm3 + 0.5m + go_split + go_load))
let gm1_ms = ac1.gm1 * 1e3
let gm3_ms = ac1.gm3 * 1e3
let go_split_ms = go_split * 1e3
let go_load_ms = go_load * 1e3
echo "gm1_ms = $&gm1_ms"
echo "gm3_ms = $&gm3_ms"
echo "go_split_ms = $&go_split_ms"
echo "go_load_ms = $&go_load_ms"
echo "formula_gain_db = $&formula_gain_db"
.endc

.end
