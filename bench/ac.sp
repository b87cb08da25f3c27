balun differential bandwidth, trim at code 8
.include bench/fixture.sp
.param vcm=0.95 offset=0 code=8 en=1 lp=0

vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref dc {offset} ac 1
iref 0 iref 50u
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture
xpins trim3 trim2 trim1 trim0 en lp vdd 0 pin_drive code={code} en={en} lp={lp}

.control
save v(in) v(outp) v(outn) v(vcmref)
op
let out_cm_v = (v(outp) + v(outn)) / 2
let out_cm_shift_mv = (out_cm_v - v(vcmref)) * 1000
echo "out_cm_v = $&out_cm_v"
echo "out_cm_shift_mv = $&out_cm_shift_mv"

ac dec 40 1meg 10g
let gain = db((v(outp) - v(outn)) / v(in))
meas ac low find gain at=10meg > /dev/null
let edge = low - 3
meas ac corner when gain=edge fall=last > /dev/null
meas ac top max gain > /dev/null
let bw_mhz = corner / 1e6
let gain10_db = low
let peaking_db = top - low
echo "bw_mhz = $&bw_mhz"
echo "gain10_db = $&gain10_db"
echo "peaking_db = $&peaking_db"

* response for the datasheet's plots, phase error signed from 180 degrees
let phase_error_deg = 180 / pi * ph(-v(outp) / v(outn))
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt gain phase_error_deg
.endc
.end
