balun input-referred noise at 433 MHz, trim at code 8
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
noise v(outp,outn) vsig lin 1 433meg 433meg
setplot noise1
let vn_in_nv = inoise_spectrum * 1e9
let vn_out_nv = onoise_spectrum * 1e9
echo "vn_in_nv = $&vn_in_nv"
echo "vn_out_nv = $&vn_out_nv"
.endc
.end
