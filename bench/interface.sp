balun into an ac-coupled mixer rf port with its switches on, trim at code 8
.include bench/fixture.sp
.param vcm=0.95 code=8 en=1 lp=0 side=110 vbias=0.3

vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref dc 0 ac 1
vmixbias mixbias 0 {vbias}
iref1 0 iref1 50u
iref2 0 iref2 50u
xpins trim3 trim2 trim1 trim0 en lp vdd 0 pin_drive code={code} en={en} lp={lp}

* reference: the row benches' port, dc-coupled, switches off
xdc in1 outp1 outn1 vcm1 iref1 en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in1 outp1 outn1 vcm1 vcmref ifnode 0 fixture

* the same port behind coupling capacitors
xac in2 outp2 outn2 vcm2 iref2 en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xport sig in2 outp2 outn2 vcm2 vcmref mixp mixn mixbias vdd 0 coupled_port side={side}

* one coupling capacitor alone, to read its value at this corner
vprobe probe 0 dc 0 ac 1
xccprobe probe 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

.control
* search state, made before the first analysis so that every plot sees it
compose sides values 10 14.14 20 28.28 40 56.57 80 113.1 160 226.3 320
let side = 0
let loss = 0
let passing = 0
let failing = 0
let index = 0
let step = 0

save v(in1) v(outp1) v(outn1) v(in2) v(mixp) v(mixn) vprobe#branch @m.xport.xswp1.msky130_fd_pr__nfet_01v8[gds]
op
let in_cm_v = v(in1)
let out_cm_v = (v(outp1) + v(outn1)) / 2
let out_cm_shift_mv = (out_cm_v - in_cm_v) * 1000
let mixer_cm_v = (v(mixp) + v(mixn)) / 2
let switch_on_ohm = 1 / @m.xport.xswp1.msky130_fd_pr__nfet_01v8[gds]
echo "in_cm_v = $&in_cm_v"
echo "out_cm_v = $&out_cm_v"
echo "out_cm_shift_mv = $&out_cm_shift_mv"
echo "mixer_cm_v = $&mixer_cm_v"
echo "switch_on_ohm = $&switch_on_ohm"

* gain at the deck's own coupling size
ac lin 1 433meg 433meg
let gain_dc_db = db((v(outp1) - v(outn1)) / v(in1))
let gain_ac_db = db((v(mixp) - v(mixn)) / v(in2))
let coupling_loss_db = abs(gain_dc_db - gain_ac_db)
let coupling_pf = imag(i(vprobe)) / (2 * pi * 433e6) * -1e12
echo "gain_dc_db = $&gain_dc_db"
echo "gain_ac_db = $&gain_ac_db"
echo "coupling_loss_db = $&coupling_loss_db"
echo "coupling_pf = $&coupling_pf"

* sides doubling the capacitance each step; the loss falls as the capacitor grows
while index < length(sides)
  let side = sides[index]
  alterparam side = $&side
  reset
  save v(in1) v(outp1) v(outn1) v(in2) v(mixp) v(mixn)
  ac lin 1 433meg 433meg
  let loss = abs(db((v(outp1) - v(outn1)) / v(in1)) - db((v(mixp) - v(mixn)) / v(in2)))
  if loss > 0.1
    let failing = side
    let passing = 0
  else
    if passing = 0
      let passing = side
    end
  end
  let index = index + 1
end

* bisection between the last failing and the next passing side
if failing = 0
  echo "interface: the smallest coupling capacitor already keeps the gain within 0.1 dB"
  quit 1
end
if passing = 0
  echo "interface: no coupling capacitor of the sweep keeps the gain within 0.1 dB"
  quit 1
end
while step < 10
  let side = sqrt(failing * passing)
  alterparam side = $&side
  reset
  save v(in1) v(outp1) v(outn1) v(in2) v(mixp) v(mixn)
  ac lin 1 433meg 433meg
  let loss = abs(db((v(outp1) - v(outn1)) / v(in1)) - db((v(mixp) - v(mixn)) / v(in2)))
  if loss > 0.1
    let failing = side
  else
    let passing = side
  end
  let step = step + 1
end

* the passing end, and a capacitor large enough to leave the switches' own loss
alterparam side = $&passing
reset
save v(in1) v(outp1) v(outn1) v(in2) v(mixp) v(mixn) vprobe#branch
ac lin 1 433meg 433meg
let coupling_min_loss_db = abs(db((v(outp1) - v(outn1)) / v(in1)) - db((v(mixp) - v(mixn)) / v(in2)))
let coupling_min_pf = imag(i(vprobe)) / (2 * pi * 433e6) * -1e12
let coupling_min_side_um = passing
echo "coupling_min_side_um = $&coupling_min_side_um"
echo "coupling_min_pf = $&coupling_min_pf"
echo "coupling_min_loss_db = $&coupling_min_loss_db"

alterparam side = 1000
reset
save v(in1) v(outp1) v(outn1) v(in2) v(mixp) v(mixn)
ac lin 1 433meg 433meg
let port_loss_db = abs(db((v(outp1) - v(outn1)) / v(in1)) - db((v(mixp) - v(mixn)) / v(in2)))
echo "port_loss_db = $&port_loss_db"
.endc
.end
