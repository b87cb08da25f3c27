.param vcm=0.95 code=8 en=1 lp=0

vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref dc 0 sin(0 5m 433meg)
iref 0 iref 50u

* lp leaves its own level at the first edge and returns at the second
vlp saving 0 pwl(0 {lp * vdd} {first} {lp * vdd} {first + 100p} {(1 - lp) * vdd}
+ {second} {(1 - lp) * vdd} {second + 100p} {lp * vdd})
rlp saving lp 1k

xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture

* lp comes from the edges above, so the pin driver's own lp output is left open
xpins trim3 trim2 trim1 trim0 en lp_held vdd 0 pin_drive code={code} en={en}
