* the operating point is reached from the ramps alone, never from .op
.param vcm=0.95 code=8 en=1 lp=0

vdd vdd 0 pwl(0 0 1u {vdd})
vref vcmref 0 pwl(0 0 1u {vcm})
vif ifnode 0 {vcm}
vsig sig vcmref dc 0
iref 0 iref pwl(0 0 1u 50u)
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture
xpins trim3 trim2 trim1 trim0 en lp vdd 0 pin_drive code={code} en={en} lp={lp}

.control
foreach code 8 0 15
  alterparam code = $code
  reset
  save i(vdd) {probes}
  tran 2n 4u uic
  meas tran supply avg i(vdd) from=3u to=3.99u > /dev/null
  let idd_ma = -supply * 1e3
  echo "idd_code{$code}_ma = $&idd_ma"
{tails}end
.endc
