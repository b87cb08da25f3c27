block_half: each output's half circuit at its operating point in the core, admittances at 433 MHz
.include spice/bias_tree.spice
.include spice/ota_split.spice
.include spice/ota_load.spice
.include spice/trim_dac.spice
.include bench/fixture.sp
.param vcm=0.95 code=8 lp=0 drive_in=0 drive_p=0 drive_n=0

vdd vdd 0 {vdd}
iref 0 iref 50u
xbias iref vbn en lp vdd 0 bias_tree
xc_vbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38
vcm cm 0 {vcm}
vif ifnode 0 {vcm}
vin in cm dc 0 ac {drive_in}
xpins trim3 trim2 trim1 trim0 en lp vdd 0 pin_drive code={code} en=1 lp={lp}

* the load otas' shared reference, filtered as in the core behind the largest vcm source impedance
rvcm cm vcm_pin 10k
xr_load vcm_pin vcm_load 0 sky130_fd_pr__res_high_po w=0.69 l=20
xcl1 0 vcm_load 0 0 sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* Every probe is a 0 V source, and each ac source has no dc part, so the three ac runs share one
* operating point, the one that the splitting ota's output current sets in the core.

* outp: input on the splitting ota's non-inverting pin, trimmed load tail
xsplit_p in cm split_p vbn vdd 0 ota_split
vsplit_p outp split_p 0
xload_p vcm_load load_p load_p vbn tail_p vdd 0 ota_load
vload_p outp load_p 0
xdac_p trim3 trim2 trim1 trim0 vbn tail_p vdd 0 trim_dac
iinj_p 0 outp dc 0 ac {drive_p}

* outn: input on the inverting pin, load tail at code 8
xsplit_n cm in split_n vbn vdd 0 ota_split
vsplit_n outn split_n 0
xload_n vcm_load load_n load_n vbn tail_n vdd 0 ota_load
vload_n outn load_n 0
xdac_n vdd 0 0 0 vbn tail_n vdd 0 trim_dac
iinj_n 0 outn dc 0 ac {drive_n}

* half the mixer port on each side, the port's resistor twice in parallel
* the 1 F capacitor grounds the resistor's far end at 433 MHz and is open at dc, so that end sits at
* the output's own level and no dc current flows, as across the full port in the core
vmix_p outp mix_p 0
xrmix_p1 mix_p far_p 0 sky130_fd_pr__res_high_po w=1.41 l=17
xrmix_p2 mix_p far_p 0 sky130_fd_pr__res_high_po w=1.41 l=17
cfar_p far_p 0 1
xswp1 mix_p 0 ifnode 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswp2 mix_p 0 ifnode 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmix_p mix_p 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
vmix_n outn mix_n 0
xrmix_n1 mix_n far_n 0 sky130_fd_pr__res_high_po w=1.41 l=17
xrmix_n2 mix_n far_n 0 sky130_fd_pr__res_high_po w=1.41 l=17
cfar_n far_n 0 1
xswn1 mix_n 0 ifnode 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswn2 mix_n 0 ifnode 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmix_n mix_n 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* soft limit: one splitting ota alone, output held at vcm
vlimit limit_in cm dc 0
vlimit_out limit_out 0 {vcm}
xlimit limit_in cm limit_out vbn vdd 0 ota_split

.control
save v(outp) v(outn) i(vsplit_p) i(vsplit_n) i(vload_p) i(vload_n) i(vmix_p) i(vmix_n) @m.xload_p.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xload_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xload_n.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xload_n.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsplit_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xsplit_p.xm4.msky130_fd_pr__pfet_01v8[id] @m.xsplit_n.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xsplit_n.xm4.msky130_fd_pr__pfet_01v8[id]
op
let out_p_v = v(outp)
let out_n_v = v(outn)
let tail_p_ua = 1e6 * (@m.xload_p.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xload_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let tail_n_ua = 1e6 * (@m.xload_n.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xload_n.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let split_p_sink_ua = 1e6 * (@m.xsplit_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xsplit_p.xm4.msky130_fd_pr__pfet_01v8[id])
let split_n_sink_ua = 1e6 * (@m.xsplit_n.xm2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xsplit_n.xm4.msky130_fd_pr__pfet_01v8[id])
echo "out_p_v = $&out_p_v"
echo "out_n_v = $&out_n_v"
echo "tail_p_ua = $&tail_p_ua"
echo "tail_n_ua = $&tail_n_ua"
echo "split_p_sink_ua = $&split_p_sink_ua"
echo "split_n_sink_ua = $&split_n_sink_ua"

* input, then currents into the outputs in antiphase and in phase
alterparam drive_in = 1
reset
ac lin 1 433meg 433meg
alterparam drive_in = 0
alterparam drive_p = 1
alterparam drive_n = -1
reset
ac lin 1 433meg 433meg
alterparam drive_n = 1
reset
ac lin 1 433meg 433meg

* The outputs in antiphase leave the shared reference still, so the second run gives each side's
* admittance. In phase, the reference moves and takes share from each side's.
foreach side p n
  let total = (ac2.i(vsplit_{$side}) + ac2.i(vload_{$side}) + ac2.i(vmix_{$side})) / ac2.v(out{$side})
  let common = (ac3.i(vsplit_{$side}) + ac3.i(vload_{$side}) + ac3.i(vmix_{$side})) / ac3.v(out{$side})
  let share = total - common
  let y3 = ac2.i(vload_{$side}) / ac2.v(out{$side})
  let yo = ac2.i(vsplit_{$side}) / ac2.v(out{$side})
  let mix = ac2.i(vmix_{$side}) / ac2.v(out{$side})
  let gm1 = total * ac1.v(out{$side}) - share / 2 * (ac1.v(outp) + ac1.v(outn))
  let injected = abs(abs(total * ac2.v(out{$side})) - 1)
  let value = real(gm1)
  echo "gm1_{$side}_re = $&value"
  let value = imag(gm1)
  echo "gm1_{$side}_im = $&value"
  let value = real(y3)
  echo "y3_{$side}_re = $&value"
  let value = imag(y3)
  echo "y3_{$side}_im = $&value"
  let value = real(yo)
  echo "yo_{$side}_re = $&value"
  let value = imag(yo)
  echo "yo_{$side}_im = $&value"
  let value = real(mix)
  echo "mix_{$side}_re = $&value"
  let value = imag(mix)
  echo "mix_{$side}_im = $&value"
  let value = real(share)
  echo "share_{$side}_re = $&value"
  let value = imag(share)
  echo "share_{$side}_im = $&value"
  echo "injection_error_{$side} = $&injected"
end

* dc sweep of the lone splitting ota for its full-scale current and small-signal gm
dc vlimit -0.4 0.4 0.005
let iout = i(vlimit_out)
let full_scale = (vecmax(iout) - vecmin(iout)) / 2
let middle = length(iout) / 2 - 0.5
let slope = abs(iout[middle + 1] - iout[middle - 1]) / 0.01
let vlim = full_scale / slope
let full_scale_ua = full_scale * 1e6
let slope_ms = slope * 1e3
echo "limit_full_scale_ua = $&full_scale_ua"
echo "limit_gm_ms = $&slope_ms"
echo "vlim = $&vlim"
.endc

.end
