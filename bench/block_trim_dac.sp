block_trim_dac: 4-bit trim current DAC on the bias tree, all codes

vsup vdd 0 {vdd}
iref vdd iref 50u
xbias iref vbn vdd 0 bias_tree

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
let gain_error_pct = ((iout[15] - iout[0]) / (15 / 8 * 75) - 1) * 100
let supply_spread_pct = (vecmax(idd) - vecmin(idd)) / mean(idd) * 100
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "gain_error_pct = $&gain_error_pct"
echo "supply_spread_pct = $&supply_spread_pct"
.endc

.end
