.param vcm=0.95

vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref dc 0 ac 1
iref 0 iref 50u
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture

* trim and mode pins on plain sources, so that alter steps them without a reset
vtrim3 trim3 0 dc {vdd}
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
ven en 0 dc {vdd}
vlp lp 0 dc 0

* 315 and 915 MHz lie on the wide sweep's 5 MHz grid, and 433 and 868 MHz are the ends of a
* three-point sweep. A two-point lin sweep loses its last point in ngspice-45.
.control
set wr_singlescale
set wr_vecnames
save v(in) v(outp) v(outn)
let high = @vdd[dc]
let saving = 0
while saving < 2
  let level = saving * high
  alter vlp dc = $&level
  let code = 0
  while code < 16
    let level = floor(code / 8) * high
    alter vtrim3 dc = $&level
    let level = (floor(code / 4) - 2 * floor(code / 8)) * high
    alter vtrim2 dc = $&level
    let level = (floor(code / 2) - 2 * floor(code / 4)) * high
    alter vtrim1 dc = $&level
    let level = (code - 2 * floor(code / 2)) * high
    alter vtrim0 dc = $&level
    if code < 10
      set stem = band_lp{$&saving}_0{$&code}
    else
      set stem = band_lp{$&saving}_{$&code}
    end

    ac lin 141 300meg 1g
    wrdata {$stem}_sweep.txt v(in) v(outp) v(outn)
    destroy
    ac lin 3 433meg 868meg
    wrdata {$stem}_points.txt v(in) v(outp) v(outn)
    destroy

    let code = code + 1
  end
  let saving = saving + 1
end
.endc
