.param vcm=0.95 code=8 en=1 lp=0

vdd vdd 0 {vdd}
vref vcmref 0 {vcm}
vif ifnode 0 {vcm}
vsig sig vcmref dc 0
iref 0 iref 50u
xdut in outp outn vcm iref en lp trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref ifnode 0 fixture
xpins trim3 trim2 trim1 trim0 en lp vdd 0 pin_drive code={code} en={en} lp={lp}

.control
op

* sink current of each splitting ota, its output-side pair device less the mirror's copy
let split_p_sink_ua = (@m.xdut.xsplit_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xsplit_p.xm4.msky130_fd_pr__pfet_01v8[id]) * 1e6
let split_n_sink_ua = (@m.xdut.xsplit_n.xm2.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xsplit_n.xm4.msky130_fd_pr__pfet_01v8[id]) * 1e6
let split_pair_ratio = @m.xdut.xsplit_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xdut.xsplit_p.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let split_mirror_ratio = @m.xdut.xsplit_p.xm4.msky130_fd_pr__pfet_01v8[id] / @m.xdut.xsplit_p.xm3.msky130_fd_pr__pfet_01v8[id]
let split_mirror_v = v(xdut.xsplit_p.mirror)
echo "split_p_sink_ua = $&split_p_sink_ua"
echo "split_n_sink_ua = $&split_n_sink_ua"
echo "split_pair_ratio = $&split_pair_ratio"
echo "split_mirror_ratio = $&split_mirror_ratio"
echo "split_mirror_v = $&split_mirror_v"
.endc
