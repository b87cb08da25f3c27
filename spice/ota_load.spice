.subckt ota_load inp inm out vbn tail vdd vss

* input pair, wider than the splitting pair so gm3 centres the gain at 6 dB
* drawn as four two-finger units a side, each with its drain in the middle
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=23.2 pd=82.32 ps=164.64
xm2 out inm tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=23.2 pd=82.32 ps=164.64

* mirror load, as in the splitting pair
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.2 nf=8 ad=10.15 as=20.3 pd=72.32 ps=144.64
xm4 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.2 nf=8 ad=10.15 as=20.3 pd=72.32 ps=144.64

* tail, four units, the trim dac adds the fifth
xt1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xt2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xt3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xt4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

.ends ota_load
