.param vcm=0.95 offset=0 code=8 en=1 lp=0 vac_p=0 iac_p=0 vac_n=0 iac_n=0

* the core's top level with each load OTA's inverting input on a Tian probe
.subckt balun_loop in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd vss
xsplit_p in_g vcm_split outp vbn vdd vss ota_split
xsplit_n vcm_split in_g outn vbn vdd vss ota_split
xcc1 in_g in sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcc2 in in_g sky130_fd_pr__cap_mim_m3_2 w=45 l=45
xr_bias in_g vcm_split vss sky130_fd_pr__res_high_po w=0.69 l=20
xload_p vcm_load break_p outp vbn tail_p vdd vss ota_load
xload_n vcm_load break_n outn vbn tail_n vdd vss ota_load
vloop_p outp break_p dc 0 ac {vac_p}
iloop_p vss outp dc 0 ac {iac_p}
vloop_n outn break_n dc 0 ac {vac_n}
iloop_n vss outn dc 0 ac {iac_n}
xcn_p in_g outp sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcn_n in_g outn sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xdac_p trim3 trim2 trim1 trim0 vbn tail_p vdd vss trim_dac
xdac_n vdd vss vss vss vbn tail_n vdd vss trim_dac
xhold_p outp en vcm_load vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n outn en vcm_load vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias iref vbn en lp vdd vss bias_tree
xr_split vcm vcm_split vss sky130_fd_pr__res_high_po w=0.69 l=20
xcs1 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs2 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs3 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs4 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs5 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs6 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xr_load vcm vcm_load vss sky130_fd_pr__res_high_po w=0.69 l=20
xcl1 vss vcm_load vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xc_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
.ends balun_loop

vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref dc {offset}
iref 0 iref 50u
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_loop
xfix sig in outp outn vcm vcmref ifnode 0 fixture
xpins trim3 trim2 trim1 trim0 en lp vdd 0 pin_drive code={code} en={en} lp={lp}

* the trimmed load at both ends of the trim, then the other load at the reset code
.control
set wr_singlescale
set wr_vecnames
alterparam code=0
alterparam vac_p=1
reset
save v(outp) i(v.xdut.vloop_p)
ac dec 200 1meg 20g
wrdata stability_p_code0_voltage.txt v(outp) i(v.xdut.vloop_p)
alterparam vac_p=0
alterparam iac_p=1
reset
save v(outp) i(v.xdut.vloop_p)
ac dec 200 1meg 20g
wrdata stability_p_code0_current.txt v(outp) i(v.xdut.vloop_p)
alterparam code=15
reset
save v(outp) i(v.xdut.vloop_p)
ac dec 200 1meg 20g
wrdata stability_p_code15_current.txt v(outp) i(v.xdut.vloop_p)
alterparam iac_p=0
alterparam vac_p=1
reset
save v(outp) i(v.xdut.vloop_p)
ac dec 200 1meg 20g
wrdata stability_p_code15_voltage.txt v(outp) i(v.xdut.vloop_p)
alterparam vac_p=0
alterparam code=8
alterparam vac_n=1
reset
save v(outn) i(v.xdut.vloop_n)
ac dec 200 1meg 20g
wrdata stability_n_code8_voltage.txt v(outn) i(v.xdut.vloop_n)
alterparam vac_n=0
alterparam iac_n=1
reset
save v(outn) i(v.xdut.vloop_n)
ac dec 200 1meg 20g
wrdata stability_n_code8_current.txt v(outn) i(v.xdut.vloop_n)
.endc
