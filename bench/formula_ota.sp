.param vcm=0.95 lp=0 drive_in=1 drive_out=0

vdd vdd 0 {vdd}
iref 0 iref 50u
elp lp 0 vdd 0 {lp}
xbias iref vbn vdd lp vdd 0 bias_tree
xc_vbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* inputs and outputs at vcm, the driven input and the output by ac sources
vcm cm 0 {vcm}
vsplit_in split_in cm dc 0 ac {drive_in}
vsplit_out split_out 0 dc {vcm} ac {drive_out}
xsplit split_in cm split_out vbn vdd 0 ota_split

vload_in load_in cm dc 0 ac {drive_in}
vload_out load_out 0 dc {vcm} ac {drive_out}
xload cm load_in load_out vbn load_tail vdd 0 ota_load
xdac vdd 0 0 0 vbn load_tail vdd 0 trim_dac

.control
save i(vsplit_out) i(vload_out)
ac lin 1 10meg 10meg
let gm1 = mag(i(vsplit_out))
let gm3 = mag(i(vload_out))
echo "gm1 = $&gm1"
echo "gm3 = $&gm3"

alterparam drive_in = 0
alterparam drive_out = 1
reset
save i(vsplit_out) i(vload_out)
ac lin 1 10meg 10meg
let go_split = mag(i(vsplit_out))
let go_load = mag(i(vload_out))
echo "go_split = $&go_split"
echo "go_load = $&go_load"
.endc
