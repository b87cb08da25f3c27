.include ota_split.spice
.include ota_load.spice
.include trim_dac.spice
.include bias_tree.spice

.subckt balun_core in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd vss

* splitting pair, driven in antiphase from the coupled input
xsplit_p in_g vcm_split outp vbn vdd vss ota_split
xsplit_n vcm_split in_g outn vbn vdd vss ota_split

* input coupling, so the signal gates share the spare gates' dc whatever the lna's
* two plates stacked on one footprint, about 10.4 pF: in_g's 0.2 pF of gates then costs 0.17 dB
xcc1 in_g in sky130_fd_pr__cap_mim_m3_1 w=45 l=57.5
xcc2 in in_g sky130_fd_pr__cap_mim_m3_2 w=45 l=57.5
* about 19 kohm to vcm_in, whose other branch feeds the spare gates with the same time constant,
* so in_g and vcm_split move together when the lna steps or the gates take their charge at wake
xr_bias in_g vcm_in vss sky130_fd_pr__res_high_po w=0.35 l=18

* diode-connected loads
xload_p vcm_load outp outp vbn tail_p vdd vss ota_load
xload_n vcm_load outn outn vbn tail_n vdd vss ota_load

* neutralisation, about 15 fF each
* the splitting pairs' tails pass part of the single-ended drive to both outputs as a common-mode
* current in quadrature, and these return an equal and opposite one from in_g
xcn_p in_g outp sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xcn_n in_g outn sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* balance trim on outp, the outn side held at code 8
* outn comes out above outp at code 8, so the trim sits where a lower code corrects it
xdac_p trim3 trim2 trim1 trim0 vbn tail_p vdd vss trim_dac
xdac_n vdd vss vss vss vbn tail_n vdd vss trim_dac

* outputs held at the load reference while off, so the wake starts from the on-state level
* an lvt pfet with its gate low still conducts about 2 uA at 0.95 V at slow_cold, where an nfet does not
xhold_p outp en vcm_load vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_n outn en vcm_load vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* modes: en low turns every tail off, lp high halves them
xbias iref vbn en lp vdd vss bias_tree

* vcm filters
* the spare gates return part of the input through their gate capacitance, so
* each group of gates gets its own rc and the spare gates a large mos decap
* vcm_in, between the pin and both splitting inputs, keeps in_g's current off the vcm pin
xr_in vcm vcm_in vss sky130_fd_pr__res_high_po w=0.69 l=20
xci1 vss vcm_in vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xci2 vss vcm_in vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* about 15 kohm into 15 pF, the time constant of r_bias into the coupling capacitor
xr_split vcm_in vcm_split vss sky130_fd_pr__res_high_po w=0.35 l=14.5
xcs1 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs2 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs3 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs4 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs5 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs6 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs7 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs8 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs9 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xr_load vcm vcm_load vss sky130_fd_pr__res_high_po w=0.69 l=20
xcl1 vss vcm_load vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* bias decap, to keep the tails' drain-gate coupling from moving vbn
xc_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38

.ends balun_core
