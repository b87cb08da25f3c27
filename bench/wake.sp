.param vcm=0.95 code=8 en=1 lp=0 side=110 vbias=0.3 late=0

* supply and vcm up with en low at the operating point, then en rises with iref
* with late=1 the vcm reference starts at 0 V and rises with en instead, over the supply's ramp
vdd vdd 0 {vdd}
vref vcmref 0 pwl(0 {(1 - late) * vcm} {edge} {(1 - late) * vcm} {edge + ramp} {vcm})
ven enable 0 pwl(0 0 {edge} 0 {edge + 100p} {en * vdd})
ren enable en 1k

* the lna's output, up at the nominal vcm before en
vsig sig 0 dc {vcm} sin({vcm} 5m 433meg)
vmixbias mixbias 0 {vbias}

* the radio's reference current, drawn from vdd and switched with en
* its compliance ends at vdd, so the pin never rises above the rail
biref vdd iref i = 50u * min(max(v(enable) / {vdd}, 0), 1) * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))

* the mixer's rf port behind its coupling capacitors, as the mixer sees the wake
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xport sig in outp outn vcm vcmref mixp mixn mixbias vdd 0 coupled_port side={side}

* en comes from the edge above, so the pin driver's own en output is left open
xpins trim3 trim2 trim1 trim0 en_held lp vdd 0 pin_drive code={code} lp={lp}
