balun input 1 dB compression at 433 MHz, trim at code 8
.include bench/fixture.sp
.param vcm=0.95 code=8 en=1 lp=0 amplitude=10m

vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref dc 0 sin(0 {amplitude} 433meg)
iref 0 iref 50u
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture
xpins trim3 trim2 trim1 trim0 en lp vdd 0 pin_drive code={code} en={en} lp={lp}

.control
set wr_singlescale
set wr_vecnames
foreach millivolts 010 020 040 060 080 100 150 200 250 300 400 500
  alterparam amplitude = {$millivolts}m
  reset
  save v(in) v(outp) v(outn)
  tran 10p 30n
  set wave = p1db_{$millivolts}.txt
  wrdata $wave v(in) v(outp) v(outn)
end
.endc
.end
