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
set wr_singlescale
set wr_vecnames
let code = 0
while code < 16
  alterparam code = $&code
  reset
  save v(in) v(outp) v(outn)
  tran 10p 30n
  if code < 10
    set wave = trim_0{$&code}.txt
  else
    set wave = trim_{$&code}.txt
  end
  wrdata $wave v(in) v(outp) v(outn)
  let code = code + 1
end
.endc
