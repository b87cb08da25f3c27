block_bias_tree: cascoded bias mirror from a supply ramp
.include spice/bias_tree.spice
.param lp=0

vsup vdd 0 pwl(0 0 1u {vdd})
vmeter vdd vdd_bias 0

* 50 uA reference whose compliance ends at vdd, so the pin cannot rise above the rail during the ramp
bref vdd iref i = 50u * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))

elp lp 0 vdd 0 {lp}
xbias iref vbn vdd lp vdd_bias 0 bias_tree

* four units on vbn, drains at the splitting tail level
vtail tail 0 0.25
xunit1 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xunit2 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xunit3 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xunit4 tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* rest of the core's gate load on vbn
cload vbn 0 1.1p

.control
save all
+ @m.xbias.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xbias.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xm4.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xbias.xm5.msky130_fd_pr__pfet_01v8[vds] @m.xbias.xm5.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xbias.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xbias.xm6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xunit1.msky130_fd_pr__nfet_01v8[vds] @m.xunit1.msky130_fd_pr__nfet_01v8[vdsat]
tran 5n 6u
let unit = -i(vtail) / 4 * 1e6
let idd = i(vmeter) * 1e6
meas tran unit_ua find unit at=6u
meas tran vbn_v find v(vbn) at=6u
meas tran vds_ref_v find v(xbias.nx) at=6u
meas tran idd_bias_ua find idd at=6u
let unit_error = abs(unit / unit_ua - 1)
meas tran settle_time when unit_error=0.01 cross=last > /dev/null
let settle_us = settle_time * 1e6
echo "settle_us = $&settle_us"

* saturation margins at the end of the run
let last = length(time) - 1
let bias_margin_mv = 1e6
foreach device xm1 xm2 xm3 xm6
  let margin = 1e3 * (abs(@m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vds][last]) - abs(@m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vdsat][last]))
  if margin < bias_margin_mv
    let bias_margin_mv = margin
    set bias_worst = $device
  end
end
foreach device xm4 xm5
  let margin = 1e3 * (abs(@m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vds][last]) - abs(@m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vdsat][last]))
  if margin < bias_margin_mv
    let bias_margin_mv = margin
    set bias_worst = $device
  end
end
let unit_margin_mv = 1e3 * (abs(@m.xunit1.msky130_fd_pr__nfet_01v8[vds][last]) - abs(@m.xunit1.msky130_fd_pr__nfet_01v8[vdsat][last]))
echo "bias_margin_mv = $&bias_margin_mv"
echo "bias worst device: $bias_worst"
echo "unit_margin_mv = $&unit_margin_mv"
.endc

.end
