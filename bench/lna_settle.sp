.param vcm=0.95 code=8 en=0 lp=0

* balun off while the lna turns on: its dc falls from vdd to vcm, no tone
vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref pwl(0 {vdd - vcm} {edge} {vdd - vcm} {edge + fall} 0)
iref 0 iref 0
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture
xpins trim3 trim2 trim1 trim0 en lp vdd 0 pin_drive code={code} en={en} lp={lp}
