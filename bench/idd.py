import deck

# the two load tails, read through the schematic's device names, which extraction renumbers
LOAD_PAIR = "@m.xdut.xload_{side}.xm{device}.msky130_fd_pr__nfet_01v8_lvt[id]"
PROBES = " ".join(LOAD_PAIR.format(side=side, device=device) for side in "pn" for device in (1, 2))
TAILS = "".join(
    f"  let tail = {LOAD_PAIR.format(side=side, device=1)} + {LOAD_PAIR.format(side=side, device=2)}\n"
    f"  meas tran tail_end avg tail from=3u to=3.99u > /dev/null\n"
    f"  let tail_ua = tail_end * 1e6\n"
    f'  echo "load_tail_{side}_code{{$code}}_ua = $&tail_ua"\n'
    for side in "pn"
)
CODES = (8, 0, 15)

try:
    body = deck.body("idd.sp")
    supply = deck.figures(deck.simulate("idd", body.replace("{probes}", "").replace("{tails}", "")),
                          [f"idd_code{code}_ma" for code in CODES])
    tails = deck.figures(deck.simulate("idd_schematic", body.replace("{probes}", PROBES).replace("{tails}", TAILS),
                                       netlist=deck.ROOT / "spice" / "balun_core.spice"),
                         [f"load_tail_{side}_code{code}_ua" for side in "pn" for code in CODES])
except deck.SimulationError as error:
    deck.fail(error)

print(f"idd_ma = {supply['idd_code8_ma']:.6f}")
for code in CODES[1:]:
    print(f"idd_code{code}_ma = {supply[f'idd_code{code}_ma']:.6f}")
for name, value in tails.items():
    print(f"schematic_{name} = {value:.6f}")
