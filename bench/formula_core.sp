.param vcm=0.95 code=8 en=1 lp=0

vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref dc 0 sin(0 5m 10meg)
iref 0 iref 50u
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture
xpins trim3 trim2 trim1 trim0 en lp vdd 0 pin_drive code={code} en={en} lp={lp}

.control
save v(in) v(xdut.in_g) v(outp) v(outn)
tran 0.5n 700n
set wr_singlescale
set wr_vecnames
wrdata formula.txt v(in) v(xdut.in_g) v(outp) v(outn)
.endc
