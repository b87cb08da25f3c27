.subckt bias_tree iref vbn vdd vss

* reference and cascode
* two thirds of a unit in five fingers, trimmed for 75 uA a unit at tt
xm1 nx vbn vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.5 nf=5 ad=1.81 as=1.81 pd=14.22 ps=14.22
* same footprint as the reference, vds 0.5 V
xm2 vbn vcas nx vss sky130_fd_pr__nfet_01v8 w=10.4 l=0.5 nf=5 ad=1.81 as=1.81 pd=14.22 ps=14.22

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
