.subckt ota_split inp inm out vbn vdd vss

* input pair, gm/id 13 at slow_cold, wide for gm against the tail node admittance
* drawn as four two-finger units a side, each with its drain in the middle
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.35 nf=8 ad=7.25 as=14.5 pd=52.32 ps=104.64
xm2 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.35 nf=8 ad=7.25 as=14.5 pd=52.32 ps=104.64

* mirror load, l 0.2 for a mirror pole near 2.5 GHz, wl 14 um2 for ratio match
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.2 nf=8 ad=10.15 as=20.3 pd=72.32 ps=144.64
xm4 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.2 nf=8 ad=10.15 as=20.3 pd=72.32 ps=144.64

* tail, eight units of 75 uA, short and narrow to keep the tail node capacitance low
xt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xt3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xt4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xt5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xt6 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xt7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xt8 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

.ends ota_split
