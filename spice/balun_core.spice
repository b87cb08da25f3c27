.include ota_split.spice
.include ota_load.spice
.include trim_dac.spice
.include bias_tree.spice

.subckt balun_core in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd vss

* splitting pair, driven in antiphase
xsplit_p in vcm_split outp vbn vdd vss ota_split
xsplit_n vcm_split in outn vbn vdd vss ota_split

* diode-connected loads
xload_p vcm_load outp outp vbn tail_p vdd vss ota_load
xload_n vcm_load outn outn vbn tail_n vdd vss ota_load

* balance trim on outp, the outn side held at code 8
* outn comes out above outp at code 8, so the trim sits where a lower code corrects it
xdac_p trim3 trim2 trim1 trim0 vbn tail_p vdd vss trim_dac
xdac_n vdd vss vss vss vbn tail_n vdd vss trim_dac

* modes: en low turns every tail off, lp high halves them
xbias iref vbn en lp vdd vss bias_tree

* vcm filters
* the spare gates return part of the input through their gate capacitance, so
* each group of gates gets its own rc and the spare gates a large mos decap
xr_split vcm vcm_split vss sky130_fd_pr__res_high_po w=0.69 l=20
xcs1 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs2 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs3 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs4 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs5 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xcs6 vss vcm_split vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xr_load vcm vcm_load vss sky130_fd_pr__res_high_po w=0.69 l=20
xcl1 vss vcm_load vss vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* bias decap, to keep the tails' drain-gate coupling from moving vbn
xc_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38

.ends balun_core
