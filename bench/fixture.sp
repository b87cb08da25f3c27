* source, vcm reference and mixer ports around balun_core

.subckt fixture sig in outp outn vcm vcmref ifnode vss rvcm=10k

* lna output, its own noise left out of the noise figure
rsource sig in 200 noisy=0

* radio's vcm reference, the largest source impedance allowed at the vcm pin
rvcm vcmref vcm {rvcm}

* mixer rf port, switch sources on the if side
xrmix outp outn vss sky130_fd_pr__res_high_po w=1.41 l=17
xswp1 outp vss ifnode vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswp2 outp vss ifnode vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswn1 outn vss ifnode vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswn2 outn vss ifnode vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmixp outp vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcmixn outn vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.ends fixture

* the same source and reference, and the mixer's rf port ac-coupled with its switches on
.subckt coupled_port sig in outp outn vcm vcmref mixp mixn mixbias vdd vss side=110
rsource sig in 200 noisy=0
rvcm vcmref vcm 10k

* coupling capacitors
xccp outp mixp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xccn outn mixn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* mixer rf port with one lo phase held: each side's first switch on, its second off
xrmix mixp mixn vss sky130_fd_pr__res_high_po w=1.41 l=17
xswp1 mixp vdd ifp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswp2 mixp vss ifn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswn1 mixn vdd ifn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswn2 mixn vss ifp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmixp mixp vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcmixn mixn vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* the mixer sets its own dc low, through bias resistors of about 200 kohm that load the port little
xrbiasp ifp mixbias vss sky130_fd_pr__res_high_po w=0.35 l=200
xrbiasn ifn mixbias vss sky130_fd_pr__res_high_po w=0.35 l=200
.ends coupled_port

* trim and mode pins from the register and the radio's sequencer, static levels
.subckt pin_drive trim3 trim2 trim1 trim0 en lp vdd vss code=8 en=1 lp=0
etrim3 bit3 vss vdd vss {floor(code/8)}
etrim2 bit2 vss vdd vss {floor(code/4)-2*floor(code/8)}
etrim1 bit1 vss vdd vss {floor(code/2)-2*floor(code/4)}
etrim0 bit0 vss vdd vss {code-2*floor(code/2)}
een enable vss vdd vss {en}
elp saving vss vdd vss {lp}
rtrim3 bit3 trim3 1k
rtrim2 bit2 trim2 1k
rtrim1 bit1 trim1 1k
rtrim0 bit0 trim0 1k
ren enable en 1k
rlp saving lp 1k
.ends pin_drive
