.param vcm=0.95
.csparam high={vdd}

vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref dc 0 ac 1
iref 0 iref 50u
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture

* trim and mode pins from plain sources, which alter changes without a reset
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
ven en 0 {vdd}
vlp lp 0 0

.control
save v(outp) v(outn)
foreach saving 1 0
  let level = $saving * high
  alter vlp dc = $&level
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let level = floor($code / 8) * high
    alter vtrim3 dc = $&level
    let level = (floor($code / 4) - 2 * floor($code / 8)) * high
    alter vtrim2 dc = $&level
    let level = (floor($code / 2) - 2 * floor($code / 4)) * high
    alter vtrim1 dc = $&level
    let level = ($code - 2 * floor($code / 2)) * high
    alter vtrim0 dc = $&level
    ac lin 1 433meg 433meg
    let imbalance = db(v(outp)) - db(v(outn))
    let phase = 180 / pi * ph(-v(outp) / v(outn))
    echo "imbalance_lp{$saving}_code{$code}_db = $&imbalance"
    echo "phase_lp{$saving}_code{$code}_deg = $&phase"
    destroy all
  end
end
.endc
