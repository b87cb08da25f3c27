balun supply current with en low, after the core has been on and from a supply ramp
.include bench/fixture.sp
.param vcm=0.95 code=8 en=0 lp=0 stray=0 on=1 on_until=3u

* the operating point is reached from the ramps alone, never from .op
vdd vdd 0 pwl(0 0 1u {vdd})
vref vcmref 0 pwl(0 0 1u {vcm})
vif ifnode 0 {vcm}
vsig sig vcmref dc 0

* en follows vdd up the ramp while the core is on, and falls with a 1 ns edge at on_until
vstate state 0 pwl(0 {on} {on_until} {on} {on_until + 1n} 0)
ben enable 0 v = v(vdd) * v(state)
ren enable en 1k

* the radio's reference current, drawn from vdd and turned off with en, or left on with stray
* its compliance ends at vdd, so the pin never rises above the rail during the ramp
biref vdd iref i = 50u * max(v(state), {stray}) * (1 - exp(-max(v(vdd) - v(iref), 0) / 0.05))

xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture

* en comes from the edge above, so the pin driver's own en output is left open
xpins trim3 trim2 trim1 trim0 en_held lp vdd 0 pin_drive code={code} lp={lp}

.control
* off after the core has been on, as the radio duty-cycles it: counted from 1 us to 5 us after en
* falls, so vbn must be held at once rather than left to decay through the tails
save i(vdd) v(xdut.vbn) v(outp) v(outn) v(xdut.vcm_load)
tran 5n 8u uic
meas tran after_on avg i(vdd) from=4u to=8u > /dev/null
meas tran vbn_after_on avg v(xdut.vbn) from=4u to=8u > /dev/null
let held_p = abs(v(outp) - v(xdut.vcm_load))
let held_n = abs(v(outn) - v(xdut.vcm_load))
meas tran after_on_p max held_p from=4u to=8u > /dev/null
meas tran after_on_n max held_n from=4u to=8u > /dev/null
let after_on_ua = -after_on * 1e6
let after_on_vbn_mv = vbn_after_on * 1e3
echo "after_on_idd_ua = $&after_on_ua"
echo "after_on_vbn_mv = $&after_on_vbn_mv"

* off from power-up: the outputs and the tail nodes drift up on leakage for hundreds of
* microseconds, and the current falls as they charge, so the last window's mean bounds the
* settled leakage from above
alterparam on = 0
reset
save i(vdd) v(xdut.vbn) v(outp) v(outn) v(xdut.vcm_load)
tran 20n 200u uic
meas tran early avg i(vdd) from=100u to=150u > /dev/null
meas tran late avg i(vdd) from=150u to=200u > /dev/null
meas tran vbn_late avg v(xdut.vbn) from=150u to=200u > /dev/null

* the outputs against the load reference while off, from 1 us after the ramps
let held_p = abs(v(outp) - v(xdut.vcm_load))
let held_n = abs(v(outn) - v(xdut.vcm_load))
meas tran power_up_p max held_p from=2u to=200u > /dev/null
meas tran power_up_n max held_n from=2u to=200u > /dev/null
let power_up_ua = -late * 1e6
let power_up_change_pct = (early - late) / late * 100
let vbn_mv = vbn_late * 1e3

let off_idd_ua = tran1.after_on_ua
if power_up_ua > off_idd_ua
  let off_idd_ua = power_up_ua
end
echo "off_idd_ua = $&off_idd_ua"
echo "power_up_idd_ua = $&power_up_ua"
echo "power_up_change_pct = $&power_up_change_pct"
echo "vbn_mv = $&vbn_mv"

let off_output_mv = tran1.after_on_p
if tran1.after_on_n > off_output_mv
  let off_output_mv = tran1.after_on_n
end
if power_up_p > off_output_mv
  let off_output_mv = power_up_p
end
if power_up_n > off_output_mv
  let off_output_mv = power_up_n
end
let off_output_mv = off_output_mv * 1e3
echo "off_output_mv = $&off_output_mv"

* iref left on with en low flows into the off switch
alterparam stray = 1
reset
save i(vdd) v(xdut.vbn)
tran 20n 40u uic
meas tran stray_supply avg i(vdd) from=20u to=40u > /dev/null
meas tran vbn_stray avg v(xdut.vbn) from=20u to=40u > /dev/null
let stray_idd_ua = -stray_supply * 1e6
let stray_vbn_mv = vbn_stray * 1e3
echo "stray_idd_ua = $&stray_idd_ua"
echo "stray_vbn_mv = $&stray_vbn_mv"
.endc
.end
