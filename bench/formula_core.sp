.param vcm=0.95 code=8 en=1 lp=0 rvcm=10k

vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref dc 0 sin(0 5m 10meg)
iref 0 iref 50u
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture rvcm={rvcm}
xpins trim3 trim2 trim1 trim0 en lp vdd 0 pin_drive code={code} en={en} lp={lp}

.control
set wr_singlescale
set wr_vecnames

* vcm through the largest source impedance allowed
save v(in) v(xdut.in_g) v(xdut.vcm_split) v(outp) v(outn)
tran 0.5n 1200n
let drive = v(xdut.in_g) - v(xdut.vcm_split)
wrdata formula_10k.txt v(in) v(xdut.in_g) drive v(outp) v(outn)

* and from an ideal source
alterparam rvcm = 1m
reset
save v(in) v(xdut.in_g) v(xdut.vcm_split) v(outp) v(outn)
tran 0.5n 1200n
let drive = v(xdut.in_g) - v(xdut.vcm_split)
wrdata formula_stiff.txt v(in) v(xdut.in_g) drive v(outp) v(outn)
.endc
