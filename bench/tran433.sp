balun 433 MHz transient, trim at code 8
.include bench/fixture.sp
.param vcm=0.95 offset=0 code=8 en=1 lp=0

vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref dc {offset} sin({offset} 5m 433meg)
iref 0 iref 50u
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture
xpins trim3 trim2 trim1 trim0 en lp vdd 0 pin_drive code={code} en={en} lp={lp}

.control
save v(in) v(outp) v(outn)
tran 10p 30n
set wr_singlescale
set wr_vecnames
wrdata tran433.txt v(in) v(outp) v(outn)
.endc
.end
