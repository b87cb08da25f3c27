balun supply current after a supply ramp, trim at codes 8, 0 and 15
.include bench/fixture.sp
.param vcm=0.95 code=8

vdd vdd 0 pwl(0 0 1u {vdd})
vref vcmref 0 pwl(0 0 1u {vcm})
vsig sig vcmref dc 0
iref 0 iref pwl(0 0 1u 50u)
xdut in outp outn vcm iref trim3 trim2 trim1 trim0 vdd 0 balun_core
xfix sig in outp outn vcm vcmref 0 fixture
xtrim trim3 trim2 trim1 trim0 vdd 0 trim_drive code={code}

.control
save i(vdd) @m.xdut.xload_p.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xload_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xload_n.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xload_n.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xsplit_p.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xsplit_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id]

* the operating point is reached from the ramp alone, never from .op
tran 2n 4u uic
meas tran supply avg i(vdd) from=3u to=3.99u > /dev/null
let idd_ma = -supply * 1e3
let tail_p = @m.xdut.xload_p.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xload_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_n = @m.xdut.xload_n.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xload_n.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let split = @m.xdut.xsplit_p.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xsplit_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran tail_p_end avg tail_p from=3u to=3.99u > /dev/null
meas tran tail_n_end avg tail_n from=3u to=3.99u > /dev/null
meas tran split_end avg split from=3u to=3.99u > /dev/null
let load_tail_p_ua = tail_p_end * 1e6
let load_tail_n_ua = tail_n_end * 1e6
let split_tail_ua = split_end * 1e6
echo "idd_ma = $&idd_ma"
echo "load_tail_p_ua = $&load_tail_p_ua"
echo "load_tail_n_ua = $&load_tail_n_ua"
echo "split_tail_ua = $&split_tail_ua"

* the same ramp at both ends of the trim, which sits on ota_load_p
alterparam code=0
reset
save i(vdd) @m.xdut.xload_p.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xload_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 4u uic
meas tran supply avg i(vdd) from=3u to=3.99u > /dev/null
let idd_code0_ma = -supply * 1e3
let tail_p = @m.xdut.xload_p.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xload_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran tail_p_end avg tail_p from=3u to=3.99u > /dev/null
let load_tail_p_code0_ua = tail_p_end * 1e6
echo "idd_code0_ma = $&idd_code0_ma"
echo "load_tail_p_code0_ua = $&load_tail_p_code0_ua"

alterparam code=15
reset
save i(vdd) @m.xdut.xload_p.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xload_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
tran 2n 4u uic
meas tran supply avg i(vdd) from=3u to=3.99u > /dev/null
let idd_code15_ma = -supply * 1e3
let tail_p = @m.xdut.xload_p.xm1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xload_p.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran tail_p_end avg tail_p from=3u to=3.99u > /dev/null
let load_tail_p_code15_ua = tail_p_end * 1e6
echo "idd_code15_ma = $&idd_code15_ma"
echo "load_tail_p_code15_ua = $&load_tail_p_code15_ua"
.endc
.end
