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
save v(in) v(outp) v(outn) v(vcmref) v(vdd)
op
let out_cm_v = (v(outp) + v(outn)) / 2
let out_cm_shift_mv = (out_cm_v - v(vcmref)) * 1000
echo "out_cm_v = $&out_cm_v"
echo "out_cm_shift_mv = $&out_cm_shift_mv"

ac dec 40 100k 10g
let gain = db((v(outp) - v(outn)) / v(in))
meas ac low find gain at=10meg > /dev/null
let edge = low - 3
meas ac corner when gain=edge fall=last > /dev/null
let bw_mhz = corner / 1e6
let gain10_db = low
echo "bw_mhz = $&bw_mhz"
echo "gain10_db = $&gain10_db"

* the input coupling's high-pass reaches 10 MHz, so the band edges are also read from 100 MHz
meas ac mid find gain at=100meg > /dev/null
let edge_mid = mid - 3
meas ac upper when gain=edge_mid fall=last > /dev/null
meas ac lower when gain=edge_mid rise=1 > /dev/null
meas ac top max gain > /dev/null
let gain100_db = mid
let bw_mid_mhz = upper / 1e6
let highpass_mhz = lower / 1e6
let peaking_db = top - mid
echo "gain100_db = $&gain100_db"
echo "bw_mid_mhz = $&bw_mid_mhz"
echo "highpass_mhz = $&highpass_mhz"
echo "peaking_db = $&peaking_db"

* supply rejection at 433 MHz, the signal gain over the gain from a ripple on vdd
meas ac signal_db find gain at=433meg > /dev/null
alter vsig acmag = 0
alter vdd acmag = 1
ac lin 1 433meg 433meg
let supply_db = db((v(outp) - v(outn)) / v(vdd))
let psrr_db = ac1.signal_db - supply_db
echo "psrr_db = $&psrr_db"
setplot ac1

* response for the datasheet's plots, phase error signed from 180 degrees
let phase_error_deg = 180 / pi * ph(-v(outp) / v(outn))
set wr_singlescale
set wr_vecnames
wrdata ac_response.txt gain phase_error_deg
.endc
.end
