block_trim_dac: 4-bit trim current DAC on the bias tree, all codes
.include spice/bias_tree.spice
.include spice/trim_dac.spice
.param lp=0

vsup vdd 0 {vdd}
iref vdd iref 50u
elp lp 0 vdd 0 {lp}
xbias iref vbn vdd lp vdd 0 bias_tree

* out is held at 0.2 V from the DAC's own supply, so that supply also carries the out current, as the OTA does in the core
vdac vdd vdd_dac 0
vout vdd_dac out {vdd - 0.2}
xdac trim3 trim2 trim1 trim0 vbn out vdd_dac 0 trim_dac

* code sweep
* the bits are decoded from the swept voltage, rounded first so that a code never lands a hair below an integer
vcode code 0 0
bbit0 drive0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
bbit1 drive1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbit2 drive2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbit3 drive3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
rbit0 drive0 trim0 1k
rbit1 drive1 trim1 1k
rbit2 drive2 trim2 1k
rbit3 drive3 trim3 1k

.control
save all
+ @m.xdac.xseg0_1.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xseg0_1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdac.xseg1_1.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xseg1_1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdac.xseg2_1.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xseg2_1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdac.xseg3_1.msky130_fd_pr__nfet_01v8[vds] @m.xdac.xseg3_1.msky130_fd_pr__nfet_01v8[vdsat]
dc vcode 0 15 1
let iout = i(vout) * 1e6
let idd = i(vdac) * 1e6

* per code
let k = 0
while k < 16
  let value = iout[k]
  echo "iout_ua_code$&k = $&value"
  let k = k + 1
end

* endpoint lsb
let lsb = (iout[15] - iout[0]) / 15
let step = iout[1,15] - iout[0,14]
let dnl_max_lsb = vecmax(abs(step / lsb - 1))
let min_step_lsb = vecmin(step / lsb)
let gain_error_pct = ((iout[15] - iout[0]) / (15 / 8 * 75) - 1) * 100
let supply_spread_pct = (vecmax(idd) - vecmin(idd)) / mean(idd) * 100
echo "lsb_ua = $&lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "min_step_lsb = $&min_step_lsb"
echo "gain_error_pct = $&gain_error_pct"
echo "supply_spread_pct = $&supply_spread_pct"

* every segment group steered into out at code 15, one device of each
let segment_margin_mv = 1e6
foreach group 0 1 2 3
  let margin = 1e3 * (abs(@m.xdac.xseg{$group}_1.msky130_fd_pr__nfet_01v8[vds][15]) - abs(@m.xdac.xseg{$group}_1.msky130_fd_pr__nfet_01v8[vdsat][15]))
  if margin < segment_margin_mv
    let segment_margin_mv = margin
  end
end
let switch_drop_mv = 1e3 * (v(out)[15] - v(xdac.segment3)[15])
echo "segment_margin_mv = $&segment_margin_mv"
echo "switch_drop_mv = $&switch_drop_mv"
.endc

.end
