.param vcm=0.95 code=8 en=1 lp=0 side=110 vbias=0.3

* supply and vcm ramp with en low, then en rises with iref
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref vcmref 0 pwl(0 0 {ramp} {vcm})
vsig sig vcmref dc 0 sin(0 5m 433meg)
vmixbias mixbias 0 {vbias}
ven enable 0 pwl(0 0 {edge} 0 {edge + 100p} {en * vdd})
ren enable en 1k

* the radio's reference current, drawn from vdd and switched with en
* its compliance ends at vdd, so the pin never rises above the rail during the ramp
biref vdd iref i = 50u * min(max(v(enable) / {vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))

* the mixer's rf port behind its coupling capacitors, as the mixer sees the wake
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xport sig in outp outn vcm vcmref mixp mixn mixbias vdd 0 coupled_port side={side}

* en comes from the edge above, so the pin driver's own en output is left open
xpins trim3 trim2 trim1 trim0 en_held lp vdd 0 pin_drive code={code} lp={lp}
