# adagio-balun

adagio-balun is an electronically trimmed active balun for the receive chain of a 433 MHz ISM-band
radio on SKY130. It turns the low-noise amplifier's single-ended output into differential drive for
a voltage-mode double-balanced passive mixer, with 6 dB of differential gain, from one supply of
1.62 to 1.98 V over -40 to 85 C. It is an OTA power-splitting balun. Two identical five-transistor
OTAs are driven in antiphase from the one input and each output is loaded by a diode-connected OTA,
so each side's gain is gm1 over the load conductance. Gain balance is set by a 4-bit
current-steering trim on one load OTA's tail rather than by a transformer.

```
              vcm_split                 vcm_load
               |                          |
   in ---+--[+ ota_split_p -]     [+ ota_load_p -]--+        outp, outn to the mixer's RF port
         |         |                      |         |        (4 kohm res_high_po, off switch pair
         |         +---------- outp ------+---------+         and 100 fF MIM on each side)
         |
         +--[- ota_split_n +]--vcm_split
                   |
                   +---------- outn ------+---------+
                                          |         |
                                  [+ ota_load_n -]--+
                                   |
                                  vcm_load

   vcm --rc--> vcm_split (10 pF MOS decap), vcm --rc--> vcm_load (1.7 pF MOS decap)
   iref --> bias_tree --vbn (3 pF MIM decap)--> every tail unit and DAC segment
   en --> bias_tree: off switch holds vbn at vss;   lp --> bias_tree: second half of the reference
   trim3..trim0 --> trim_dac --> tail of ota_load_p;   code 8 --> trim_dac --> tail of ota_load_n
```

## Results

The core is drawn (layout/balun_core.tcl) and every bench of signoff/balun.toml simulates the
netlist that signoff extracts from its GDS with Magic, capacitance only, except the parts named
below the table. The worst corner is taken over tt (1.80 V, 27 C), slow_cold (ss, 1.62 V, -40 C),
slow_hot (ss, 1.62 V, 85 C) and fast_hot (ff, 1.98 V, 85 C). Each figure is given for the extracted
core in normal mode, for the schematic at the same corner, and for the extracted core in power
saving (en and lp high), where the own lp_ row judges the same figure. Rows that the specification
judges at one corner were run at all four, and the range over the four corners follows in
parentheses.

| row | limit | extracted core | schematic | power saving, extracted (lp_ row) |
|---|---|---|---|---|
| gain_typical (tt) | 5.5 to 6.5 dB | 6.04 dB (6.01 to 6.45 dB) | 6.02 dB (5.91 to 6.51 dB) | 6.22 dB (6.19 to 6.57 dB) |
| gain | 4.5 to 8 dB | 6.01 dB fast_hot, 6.45 dB slow_cold | 5.91 dB fast_hot, 6.51 dB slow_cold | 6.19 dB slow_hot, 6.57 dB slow_cold |
| bandwidth | at least 800 MHz | 1618 MHz, slow_hot | 1964 MHz, slow_hot | 1010 MHz, slow_hot |
| imbalance_trimmed | at most 0.2 dB | 0.067 dB, slow_hot | 0.081 dB, slow_hot | 0.102 dB, fast_hot |
| phase_error | at most 4 deg | 1.56 deg, slow_hot | 1.23 deg, slow_hot | 2.35 deg, slow_hot |
| noise | at most 12 nV/rtHz | 5.01 nV/rtHz, slow_hot | 5.00 nV/rtHz, slow_hot | 6.03 nV/rtHz, slow_hot |
| trim_yield (slow_cold) | at least 0.95 | 1.00 of 100 samples (1.00 at every corner) | 1.00 of 100 samples (1.00 at every corner) | |
| supply_current (tt) | at most 2.9 mA (1.3 mA in power saving) | 2.253 mA (2.213 to 2.264 mA) | 2.253 mA (2.211 to 2.266 mA) | 1.171 mA (1.152 to 1.175 mA) |
| cm_headroom (slow_cold) | at least 50 mV | 136 mV (129 mV at slow_hot) | not run (below) | 202 mV (202 to 283 mV) |
| load_stability | at least 60 deg | 75.7 deg, slow_cold | not run (below) | 78.3 deg, slow_cold |
| gain_formula (tt) | at most 0.3 dB | 0.011 dB (0.48 dB at slow_cold) | 0.015 dB (0.52 dB at slow_cold) | |
| input_p1db (stretch) | at least 60 mV | 323 mV, slow_cold | 356 mV, slow_cold | |
| phase_error_trimmed (own) | at most 4 deg | 1.82 deg, slow_cold (best code 7) | 1.41 deg, slow_cold (best code 7) | 2.35 deg, slow_hot (best code 8) |
| trim_bracket (own, slow_cold) | at least 0.95 | 1.00 of 100 samples | 1.00 of 100 samples | |
| vcm_phase (own) | at most 0.5 deg | 0.0083 deg, fast_hot | 0.0082 deg, fast_hot | |
| vcm_gain (own) | at most 0.1 dB | 0.00002 dB, fast_hot | 0.00001 dB, fast_hot | |
| off_current (own) | at most 1 uA | 0.101 uA, fast_hot (0.018 to 0.101 uA) | | |
| wake_time (own, tt and slow_cold) | at most 1 us | 0.192 us, slow_cold (0.106 to 0.192 us at the four corners) | | |
| mode_change_time (own, tt and slow_cold) | at most 1 us | 0.014 us, tt and slow_cold (0.014 to 0.018 us at the four corners) | | |
| gain, drawn core alone (balun_core.toml) | 4.5 to 8 dB | 6.01 dB, fast_hot | | |
| model_agreement | at most 0.3 dB | 0.090 dB, slow_cold (0.022 dB at tt) | | |
| logic_bench (tt) | 0 failures | 0 | | |
| logic_reset (tt) | 0 unknown bits | 0 | | |
| logic_routed (tt) | 0 violations | 0 | | |
| logic_setup (tt) | at least 0 ns | 11.309 ns, slow corner of the flow | | |
| logic_hold (tt) | at least 0 ns | 0.103 ns, fast corner of the flow | | |

The extracted figures in both modes come from the extracted corner run, `signoff sim
signoff/balun.toml tran433 ac trim noise idd formula vcm headroom stability p1db yield off --corner
tt,slow_cold,slow_hot,fast_hot`, which also runs every lp_ row at those corners. It was made on
2026-12-24 from the sources of the CI run, which judges each row at its own corners on the
extracted core and gave the same figures. The wake and mode-change figures at the four corners
come from `make modes` (the modes run). The model and logic figures come from the CI run. The
schematic figures come from the same corner command with `--schematic` (the schematic corner run),
made before the mode devices were added to bias_tree. With them, tran433 on the schematic at tt
still gives 6.02 dB and 0.84 deg in normal mode (6.22 dB and 1.24 deg in power saving).

A few figures are taken from the schematic on the extracted side too. The headroom bench sweeps the
schematic, whose device probes extraction renames, with each device's fingers written as separate
instances as Magic extracts them, and checks that the extracted core's dc point agrees within 1 mV
(it agrees within 0.02 mV). Under `--schematic` that check compares the single-finger sweep with
the schematic's multi-finger devices, which the kit models differently (12.7 mV apart at 1.3 V at
slow_cold), so the bench stops and has no schematic figure. The stability bench breaks the load
loops in a testbench built from the block schematics and adds the extracted core's wiring
capacitance to their nodes, so it has no schematic form. The idd bench takes the load tail currents
from the schematic and the supply current from the extracted core. The 10 MHz gain formula holds at
tt, where the specification judges it, but not at slow_cold. There the splitting OTAs sink 74.5 uA
each from their outputs (the formula bench prints this current at every corner, and D2 in
doc/design_review.rst has the cause), which shifts the load pair's operating point in the core,
while the formula's OTA benches hold each output at vcm.

Power saving halves every tail unit by switching in a second, equal half of the bias reference.
Its gain is 0.12 to 0.37 dB higher than in normal mode, its bandwidth about 60 % of it and its phase
error about half as large again, because the tail nodes' poles fall with the current. Off holds
vbn at vss through one switch, and the radio turns iref off with en. doc/datasheet.rst (Modes) has
the figures of each mode.

Every row holds for vcm from 0.92 to 0.98 V: `make crossings` runs the benches with vcm at both
ends at slow_cold and at the cold skewed crossings, where the narrowest headroom is 57.6 mV (sf at
1.62 V, -40 C, vcm 0.98 V). The input is DC-coupled, and its DC must follow vcm within 2 mV,
because an offset moves the phase error by about 0.25 deg a millivolt in normal mode and 0.5 deg a
millivolt in power saving (`make offsets`, doc/corners.rst and doc/failures.rst).

Extraction adds 66.5 fF of wiring to outp and 66.2 fF to outn, 76 to 86 fF to the tail nodes and
36 to 40 fF to the mirror nodes (stability bench), which is more than the plan's budget and costs
bandwidth and phase error against the schematic (doc/failures.rst). The drawn core measures
10991 um2 (balun_core.area_um2 in signoff), against the plan's target of 0.02 mm2. It passes
DRC (the kit's KLayout deck and Magic's full rules) and LVS in signoff/balun_core.toml.

The model_agreement row compares the real-number model (model/balun_model.sv in Icarus) with the
extracted core's transient at 433 MHz, code 8, in normal mode, in the model bench, whose block
benches read the schematic blocks and whose transient simulates the extracted core. The model has
no en or lp input yet. The logic rows come from `signoff sim signoff/balun.toml logic` (Icarus, the
register into the model at fixed tt parameters) and `signoff sim signoff/balun.toml flow` (the
stock OpenROAD flow for sky130hd, slack at its slow and fast corners with a 5 % derate, about 75 s
of wall time). They stand at tt alone, because no analog corner bears on them. doc/datasheet.rst
gives the model's own figures and the register's.

The whole CI run (`bash .ci/run` on a fresh clone with an empty HOME, CI=true and nothing beside
the clone) took 901 s of wall time on 8 cores and ended SIGNOFF PASS for both configurations, with
signoff/pending empty. The six planted faults of signoff/balun.toml were caught: the phase error
reads 180 deg, model_agreement 1.10 to 1.48 dB, the logic bench 7 failures for the reset to
4'b0000 and 32 for the register that captures on the falling edge, off_current 3.7 to 5.0 uA
without the off switch, and lp_supply_current 2.253 mA with the reference's power-saving half
unconnected. The layout fault of signoff/balun_core.toml fails LVS. The lock was not compared in
that run, since nothing lay beside the clone.

## Layout

layout/balun_core.tcl draws the core in Magic from the kit's device generators, in rows of unit
devices at fixed pitches joined by straps on metal 1 to metal 4. From the bottom up, the core holds:

- the tail group: the two splitting tails' sixteen units interleaved in two rows (ABAB and BABA),
  the two load tails' eight units and both trim DACs' eighths in one group round the bias tree's
  copy device, then a row with the steering switches, the bias reference with its cascodes and
  the mode switches, and below it the inverters and the bias mirror;
- the four lvt pairs in one p-tap ring, each as ABBA ABBA two-finger units with a dummy at each
  end, the two splitting pairs side by side about the core's axis;
- the four pfet mirrors in the same order in one n-well;
- the vcm filters' MOS decaps with the vbn MIM over them and a filter resistor at each side.

The bias reference (xm1, A) and its power-saving half (xm1b, B) are one ten-finger device whose
fingers run ABBAABBAAB: xm1 takes its gate from the vbn strap above and xm1b from gate_b below. The
cascodes xm2 and xm2b share a second ten-finger device beside it, with the sources alternating
between nx and nxb in the same order. The off switch and the two lp switches sit at the left end
of that row, under the met3 wires from the en and lp inverters, which are placed between the bias
mirror and the p DAC's inverters.

outp runs on the left half and outn on the right as mirror images, and in rises on the axis from
the bottom edge. Metal 3 rails carry vdd and vss up both sides, and a p-tap ring surrounds the
core. The ports are labelled on metal in the top cell: in, trim3..trim0, en, lp, iref, vdd and vss
at the bottom edge, outp and outn at the left and right edges, and vcm at the top.

## Use

    make sim     # draws the core, then runs every bench at typical on the extracted core, figures printed
    make layout  # draws the core with Magic into build/layout/balun_core.gds
    make test    # the measurement tests, the layout, then signoff run on every configuration in signoff/
    make flow    # trim_reg through the stock OpenROAD flow into build/flow, its slack and violations printed

On a fresh clone with an empty HOME, `make sim`, `make layout` and `make flow` ran in that order
with exit code 0 in 482 s, 5 s and 74 s of wall time. `make test` is what CI runs, and its run is
described under Results.

Three longer runs stay outside CI and write their figures into doc/corners.rst. `make mc` runs the
yield bench with 1000 mismatch samples at slow_cold. `make crossings` runs the block benches and
the whole core's benches, in both modes, at the locked corners, at twelve crossings of process,
supply, temperature and passives, and with vcm at both ends of its range (0.92 and 0.98 V) at
slow_cold and at the cold skewed crossings, from bench/crossings.toml. `make offsets` runs the
tran433, trim and headroom benches at those vcm ends with the input 2 mV below and above vcm. `make blocks` runs only the block benches at
the locked corners and prints their figures. `make vcm-filters` runs the vcm and tran433 benches at
typical on a copy of the schematic without its vcm filters. Its rows miss there, so make ends with
an error after the figures are printed.

Five more targets make the datasheet's records. `make modes` runs the wake and mode-change benches
at the four corners and writes build/modes.txt. `make interface` runs the interface bench
(bench/interface.toml) at the four corners, the mixer's RF port AC-coupled with its switches on.
`make plots` runs the ac and trim benches at the four corners and draws doc/plots/ with
doc/plots.py and doc/layout_picture.py. `make iip3` (a two-tone sweep) and `make trim-search` (a
search from code 8 at each corner, with fixed-seed offsets) run on the model with parameters from
the model bench, and write build/iip3.txt and build/trim-search.txt.

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice 45,
Magic with the kit's magicrc under $PDK_ROOT, Icarus Verilog 13 (iverilog and vvp), Verilator 5 (the
tests lint the register's testbenches with it), Yosys, OpenROAD and OpenROAD-flow-scripts under
$FLOW_HOME, Python 3 with numpy, and pytest. `make plots` also needs matplotlib for Python 3 and
KLayout's Python module under $PYTHON_EXE. Only SIGNOFF PASS, the last line of a `signoff run`, is
signed off.

## Pins and operating conditions

| pin | direction | description |
|---|---|---|
| in | input | RF input from the LNA, 200 ohm source, its DC within 2 mV of vcm |
| outp, outn | output | differential output to the mixer's RF port, common mode 34 mV below vcm (slow_cold) to 17 mV above it (fast_hot), from the ac bench of the extracted corner run |
| vcm | input | common-mode reference, 0.95 V at every corner (every row holds from 0.92 to 0.98 V), DC only |
| iref | input | 50 uA reference current into the pin (the pin sits at about 0.76 V), turned off by the radio while en is low |
| en | input | enable from the radio's sequencer, static CMOS on vdd, high for on; low holds vbn at vss |
| lp | input | power saving from the trim register, static CMOS on vdd, high for about half the current |
| trim3..trim0 | input | static CMOS trim code, 8 at reset; a lower code raises outp |
| vdd, vss | supply | 1.62 to 1.98 V |

The vcm pin draws only gate leakage. It may be driven from a source impedance of up to 10 kohm,
whose own noise (13 nV/rtHz) is part of the noise figure above. The core filters vcm with two RC
sections, one for the splitting OTAs' spare gates and one for the load OTAs' references, because
the spare gates return part of the input swing through their gate capacitance. With the filters
removed and 10 kohm behind vcm, the gain at tt falls from 6.02 to 2.97 dB and the phase
error rises from 0.84 to 11.2 degrees (`make vcm-filters` against the schematic corner run). The filters'
decaps (1400 um2 of MOS gate) and the 38 x 38 um MIM on vbn, drawn over them, take the top 40 um of
the drawn core.

## Files

| folder | contents |
|---|---|
| spice/ | ota_split, ota_load, trim_dac, bias_tree (with the off switch, the power-saving half of the reference and their inverters) and balun_core, one hand-written subcircuit a file |
| layout/ | balun_core.tcl, the Magic script that draws the core with the kit's device generators (`make layout`) |
| bench/ | ngspice decks, one a row; fixture.sp holds the source, the vcm reference, the mixer load, the AC-coupled mixer port and the pin driver for the trim code, en and lp; off.sp, wake.py and mode.py are the mode benches; the command benches are Python scripts around bench/deck.py; block_*.sp are the block benches, crossings.toml and interface.toml the configurations of the crossings run and the interface bench, and logic.py and flow.py run the register's testbenches and its flow |
| measure/ | sine fit, gain, imbalance, phase, trim search, compression, loop gain, headroom window, wiring capacitance and settling in sliding windows, with tests in tests/ |
| signoff/ | balun.limits.toml and balun_core.limits.toml (locked copies), balun.toml (every row, benches on the extracted core), balun_core.toml (DRC, LVS and the gain row on the drawn core alone), pending |
| model/ | balun_model.sv, the real-number model; its Icarus testbenches (sine_tb.sv, two_tone_tb.sv), icarus.py, and the make iip3 and make trim-search scripts |
| rtl/, tb/ | trim_reg.sv; its testbench around the model (trim_reg_tb.sv, tone_meter.sv) and its reset test (trim_reg_reset_tb.sv) |
| flow/ | trim_reg.sh, config.mk and trim_reg.sdc for the stock OpenROAD flow on sky130hd |
| doc/ | datasheet (datasheet.rst, plots/ drawn by plots.py and layout_picture.py), design review table, design failures, and corners and crossings with corners.py, which writes that page's tables |
| tests/ | pytest suite, cases/ (inputs written here), faults/ (deliberate test-bug patches), variants/ (patches for make targets) |

## Test cases that fail

Two cases of the loop-gain tests fail and stay in as expected failures (`xfail`, strict). Each has
a corrected case beside it that passes.

| case | reason |
|---|---|
| tests/test_measure_loop.py::test_single_pole_reads_90_degrees | its expected margin subtracts the angle atan(1/sqrt(A0^2 - 1)) from 90 degrees, where a single pole leaves 90 degrees plus that angle |
| tests/test_measure_loop.py::test_first_fall_through_one_is_taken | its resonance is too weak to lift the loop gain through 1 a second time, so the case has no second crossing |
