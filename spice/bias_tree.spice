.subckt bias_tree iref vbn en lp vdd vss

* reference and cascode
* two thirds of a unit in five fingers, trimmed for 75 uA a unit at tt
xm1 nx vbn vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.5 nf=5 ad=1.81 as=1.81 pd=14.22 ps=14.22
* same footprint as the reference, vds 0.5 V
xm2 vbn vcas nx vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.5 nf=5 ad=1.81 as=1.81 pd=14.22 ps=14.22

* power-saving half of the reference, equal to the first, so iref splits in two and vbn falls
* until every unit carries half its current; its own cascode keeps each half at the same vds
xm1b nxb gate_b vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.5 nf=5 ad=1.81 as=1.81 pd=14.22 ps=14.22
xm2b vbn vcas nxb vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.5 nf=5 ad=1.81 as=1.81 pd=14.22 ps=14.22
* the half is switched at its gate, which draws no current, so the switch drop never reaches vbn
* vbn is under 0.75 V, which an nfet with lp at vdd passes at every corner
xlp_on gate_b lp vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp_off gate_b lp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp_invn lp_b lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp_invp lp_b lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* off: vbn, and iref with it, held at vss so every tail stops at a defined gate voltage
* 2 um keeps a stray 50 uA of iref under 40 mV at slow_cold
xoff vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_invn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_invp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* iref and vbn are one net, strapped on metal 1 between the two pins
rstrap iref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=5

* cascode gate bias
* copy of the reference, about 52 uA at its larger vds
xm3 ncopy vbn vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.5 nf=5 ad=1.81 as=1.81 pd=14.22 ps=14.22
* 1:1 mirror, vsd 0.65 V left at 1.62 V
xm4 ncopy ncopy vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm5 vcas ncopy vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* narrow diode, puts the reference at the tails' vds (0.27 V at tt, 0.22 V cold, 0.31 V hot)
xm6 vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=1 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

.ends
