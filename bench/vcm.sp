balun sensitivity to the vcm source impedance at 433 MHz, trim at code 8
.include bench/fixture.sp
.param vcm=0.95 code=8 en=1 lp=0 rvcm=10k

vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref dc 0 ac 1
iref 0 iref 50u
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture rvcm={rvcm}
xpins trim3 trim2 trim1 trim0 en lp vdd 0 pin_drive code={code} en={en} lp={lp}

.control
save v(in) v(outp) v(outn)
ac lin 1 433meg 433meg
let soft_ratio = v(outp) / v(outn)
let soft_gain = db((v(outp) - v(outn)) / v(in))

* the same circuit from an ideal vcm
alterparam rvcm = 1m
reset
save v(in) v(outp) v(outn)
ac lin 1 433meg 433meg
let stiff_ratio = v(outp) / v(outn)
let stiff_gain = db((v(outp) - v(outn)) / v(in))

let phase_shift_deg = abs(180 / pi * cph(ac1.soft_ratio / stiff_ratio))
let gain_shift_db = abs(ac1.soft_gain - stiff_gain)
echo "phase_shift_deg = $&phase_shift_deg"
echo "gain_shift_db = $&gain_shift_db"
.endc
.end
