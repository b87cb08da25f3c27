# adagio-balun

adagio-balun is an electronically trimmed active balun for the receive chain of a 433 MHz ISM-band
radio on SKY130. It turns the low-noise amplifier's single-ended output into differential drive for
a voltage-mode double-balanced passive mixer, with 6 dB of differential gain, from one supply of
1.62 to 1.98 V over -40 to 85 C. It is an OTA power-splitting balun. Two identical five-transistor
OTAs are driven in antiphase from the one input and each output is loaded by a diode-connected OTA,
so each side's gain is gm1 over the load conductance. Gain balance is set by a 4-bit
current-steering trim on one load OTA's tail rather than by a transformer. The input is coupled on
chip through about 10.4 pF of stacked MIM to in_g, the splitting OTAs' signal gates, which about
19 kohm of res_high_po biases from vcm_in, a filtered copy of vcm that feeds the spare gates too, so
the LNA's DC may lie anywhere from 0 to vdd.

```
                        vcm_split                 vcm_load
                         |                          |
   in --||-- in_g ---+--[+ ota_split_p -]     [+ ota_load_p -]--+        outp, outn to the mixer's RF port
        C_c   |      |         |                      |         |        (4 kohm res_high_po, off switch pair
             R_b     |         +---------- outp ------+---------+         and 100 fF MIM on each side)
              |      |
           vcm_in    +--[- ota_split_n +]--vcm_split
                               |
                               +---------- outn ------+---------+
                                                      |         |
                                              [+ ota_load_n -]--+
                                               |
                                              vcm_load

   vcm --rc--> vcm_in (3.3 pF MOS decap) --rc--> vcm_split (15 pF MOS decap), vcm --rc--> vcm_load (1.7 pF MOS decap)
   iref --> bias_tree --vbn (3 pF MIM decap)--> every tail unit and DAC segment
   en --> bias_tree: off switch holds vbn at vss;   lp --> bias_tree: second half of the reference
   en low --> hold switches tie outp and outn to vcm_load
   trim3..trim0 --> trim_dac --> tail of ota_load_p;   code 8 --> trim_dac --> tail of ota_load_n
```

## Results

The core is drawn (layout/balun_core.tcl) and every bench of signoff/balun.toml simulates the
netlist that signoff extracts from its GDS with Magic, capacitance only, except the parts named
below the table. The worst corner is taken over tt (1.80 V, 27 C), slow_cold (ss, 1.62 V, -40 C),
slow_hot (ss, 1.62 V, 85 C) and fast_hot (ff, 1.98 V, 85 C). Each figure is given for the extracted
core in normal mode and, where an own lp_ row judges the same figure, in power saving (en and lp
high). Rows that the specification judges at one corner were run at all four, and the range over
the four corners follows in parentheses.

| row | limit | extracted core | power saving, extracted (lp_ row) |
|---|---|---|---|
| gain_typical (tt) | 5.5 to 6.5 dB | 5.85 dB (5.80 to 6.27 dB) | 6.01 dB (5.96 to 6.36 dB) |
| gain | 4.5 to 8 dB | 5.80 dB fast_hot, 6.27 dB slow_cold | 5.96 dB slow_hot, 6.36 dB slow_cold |
| bandwidth (from the 10 MHz gain) | at least 800 MHz | 1556 MHz, slow_hot | |
| bandwidth_midband (own, from the 100 MHz gain) | at least 800 MHz | 1552 MHz, slow_hot | 967 MHz, slow_hot |
| imbalance_trimmed | at most 0.2 dB | 0.062 dB, slow_hot | 0.100 dB, fast_hot |
| phase_error | at most 4 deg | 0.56 deg, fast_hot | 1.25 deg, fast_hot |
| noise | at most 12 nV/rtHz | 5.29 nV/rtHz, slow_hot | 6.36 nV/rtHz, slow_hot |
| trim_yield (slow_cold) | at least 0.95 | 1.00 of 100 samples (1.00 at every corner) | |
| supply_current (tt) | at most 2.9 mA (1.3 mA in power saving) | 2.249 mA (2.206 to 2.262 mA) | 1.169 mA (1.150 to 1.174 mA) |
| cm_headroom (slow_cold) | at least 50 mV | 136 mV (129 mV at slow_hot) | 202 mV (202 to 283 mV) |
| load_stability | at least 60 deg | 75.0 deg, slow_cold | 78.1 deg, slow_cold |
| gain_formula (tt) | at most 0.3 dB | 0.197 dB (0.057 to 0.343 dB, fast_hot) | |
| input_p1db (stretch) | at least 60 mV | 320 mV, slow_cold | |
| phase_error_trimmed (own) | at most 4 deg | 0.56 deg, fast_hot (0.29 deg at slow_cold, best code 7) | 1.25 deg, fast_hot (best code 8) |
| trim_bracket (own, slow_cold) | at least 0.95 | 1.00 of 100 samples | |
| phase_yield (own, slow_cold) and lp_phase_yield | at least 0.99 | 1.00 of 100 samples, worst -0.96 deg | 1.00 of 100 samples, worst +1.86 deg |
| vcm_phase (own) | at most 0.5 deg | 0.057 deg, fast_hot | |
| vcm_gain (own) | at most 0.1 dB | 0.00006 dB, fast_hot | |
| lna_dc_low_phase_error (own, slow_cold) | at most 4 deg | 0.023 deg, source's DC at 0.45 V (the same at every corner as at 0.95 V) | |
| lna_dc_high_phase_error (own, slow_cold) | at most 4 deg | 0.023 deg, source's DC at 1.60 V (the same at every corner as at 0.95 V) | |
| lna_dc_gain (own, slow_cold) | 4.5 to 8 dB | 6.27 dB, source's DC at 1.60 V | |
| lna_settle_time (own, tt and slow_cold) | at most 3 us | 1.88 us, slow_cold (1.30 to 2.11 us at the four corners) | |
| off_current (own) | at most 1 uA | 0.130 uA, fast_hot (0.028 to 0.130 uA) | |
| off_output_level (own, slow_cold and fast_hot) | at most 50 mV | 0.50 mV, fast_hot (0.36 to 0.50 mV at the four corners) | |
| wake_time (own, tt and slow_cold) | at most 1 us | 0.141 us, slow_cold (0.118 to 0.141 us at the four corners) | |
| wake_cm_step (own, tt and slow_cold) | at most 50 mV | **307 mV, slow_cold, unmet** (274 to 307 mV at the four corners) | |
| mode_change_time (own, tt and slow_cold) | at most 1 us | 0.016 us, tt and slow_cold (0.016 to 0.018 us at the four corners) | |
| band_gain_315, _868, _915 (own) | 4.5 to 8 dB | 5.66, 5.64 and 5.54 dB, the lowest at fast_hot, slow_hot and slow_hot (highest 6.26 dB, 315 MHz, slow_cold) | lp_band_gain_315: 5.93 dB, tt (5.93 to 6.42 dB) |
| band_imbalance_trimmed_315, _868, _915 (own) | at most 0.2 dB | 0.072 dB slow_hot, 0.068 dB fast_hot, 0.057 dB fast_hot | lp_band_imbalance_trimmed_315: 0.095 dB, slow_cold |
| band_phase_error_trimmed_315 (own) | at most 4 deg | 0.42 deg, fast_hot | lp_band_phase_error_trimmed_315: 0.97 deg, fast_hot |
| band_phase_error_trimmed_868, _915 (own) | at most 6 deg | 1.31 and 1.33 deg, fast_hot | |
| gain, drawn core alone (balun_core.toml) | 4.5 to 8 dB | 5.80 dB, fast_hot | |
| model_agreement | at most 0.3 dB | 0.093 dB, slow_cold (0.021 dB at tt) | |
| logic_bench (tt) | 0 failures | 0 | |
| logic_reset (tt) | 0 unknown bits | 0 | |
| logic_routed (tt) | 0 violations | 0 | |
| logic_setup (tt) | at least 0 ns | 11.309 ns, slow corner of the flow | |
| logic_hold (tt) | at least 0 ns | 0.103 ns, fast corner of the flow | |

The figures of the extracted core in both modes come from the extracted corner run, `signoff sim
signoff/balun.toml tran433 ac trim noise idd formula vcm headroom stability p1db yield off
lna_settle --corner tt,slow_cold,slow_hot,fast_hot -j 8`, made on 2026-12-25 from the circuit and
layout sources of the CI run below, which runs the lp_ and lna_dc rows at the same corners. The
lna_dc rows are judged at slow_cold alone, and the run's tran433 at each corner with the source's
DC at 0.45 V and at 1.60 V gave the same gain and phase error as with the source at vcm to all
printed digits. The wake and mode-change figures at the four corners come from `make modes` (the
modes run), the band figures from the band run (`signoff sim signoff/balun.toml band --corner
tt,slow_cold,slow_hot,fast_hot`), the model figures from the model run (`signoff sim
signoff/balun.toml model` at the same corners), the phase-yield figures from `make phase-yield`
and the logic figures and the drawn core's gain from the CI run. The CI run judges the band rows
and the model at the four corners and the phase-yield rows at slow_cold, and gave the same figures.

The neutralising capacitors are two 2.6 x 2.6 um MIMs (about 15 fF) from in_g, the splitting
OTAs' signal gates, to outp and outn. Each splitting pair is driven at one gate, and its tail
node passes part of the drive to both outputs as a common-mode current in quadrature, which left
a phase error of one sign that the current trim corrects only through the amplitude. The
capacitors inject the opposite current, for 0.04 to 0.06 dB of gain. A phase trim, a switched
capacitance on one output, was weighed and not taken, because it moves the imbalance with
frequency (doc/failures.rst, Systematic phase error).

The input coupling is C_c, two MIMs of 45 x 57.5 um stacked on one footprint (about 10.4 pF), from
in to in_g, and R_b, about 19 kohm of res_high_po, from in_g to vcm_in. vcm_in is a filtered copy
of vcm (10 kohm from the pin into about 3.3 pF of MOS decap) that also feeds vcm_split, the spare
gates' node, through about 15 kohm into 15 pF. That resistor's time constant into vcm_split
matches R_b's into C_c, so in_g and vcm_split move together when the LNA steps its DC or the gates
take their charge at wake, and vcm_split carries none of R_b's signal current. The network from
the pin to in_g takes 0.17 to 0.21 dB of gain at 433 MHz (v(in_g)/v(in) in the model run, with a
phase lead of 0.09 to 0.14 deg), and it sets a high-pass corner of 0.61 to 0.89 MHz, read as the
-3 dB point below the 100 MHz gain (ac bench). The 10 MHz gain then lies within 0.08 dB of the
100 MHz gain, so the locked bandwidth row, which refers its edge to the 10 MHz gain, and the own
row bandwidth_midband, which refers it to the 100 MHz gain, read within 15 MHz of each other (4 MHz
at slow_hot, where both are lowest).

The formula bench reads the 10 MHz gain from the in pin, with vcm from an ideal source and through
10 kohm, and judges the larger error. At tt the pin reads 5.654 and 5.653 dB against the formula's
5.849 dB, which gives gain_formula 0.197 dB, and the reading moves by less than 0.002 dB for vcm
sources between. The bench prints two more readings beside it. At the signal gates, in_g, the gain
is 5.943 and 5.958 dB, and across v(in_g) - v(vcm_split), the OTAs' own differential input,
5.949 dB. The pin's reading lies below the formula by the network's loss, mostly in_g's 0.2 pF of
gates against C_c, and the OTAs' own reading 0.10 dB above it. The formula holds at slow_cold
(0.294 dB) and slow_hot (0.057 dB) too, which the specification does not judge, but not at
fast_hot (0.343 dB). There the splitting OTAs' systematic output current (74.5 uA sunk at
slow_cold, 27.2 uA sourced at fast_hot; the formula bench prints it at every corner, and D2 in
doc/design_review.rst has the cause) shifts the load pair's operating point in the core, while the
formula's OTA benches hold each output at vcm.

wake_cm_step is unmet and stands on signoff/pending. When the tails start, the outputs and the
mixer's side of its coupling capacitors dip together by about 0.3 V for about 5 ns, because each
OTA's pfet mirror gate floats near vdd while off and the outputs share its charge as it falls. Three
attempts are recorded in doc/failures.rst (Common-mode dip at wake). The common mode that lasts,
at the end of the wake, is 7.1 mV at tt and 26.7 mV at slow_cold, and the hold switches keep the
outputs within 0.50 mV of vcm_load while off.

A few figures are taken from the schematic on the extracted side too. The headroom bench sweeps the
schematic, whose device probes extraction renames, with each device's fingers written as separate
instances as Magic extracts them, and checks that the extracted core's dc point agrees within 1 mV
(it agrees within 0.02 mV). Under `--schematic` that check compares the single-finger sweep with
the schematic's multi-finger devices, which the kit models differently (12.7 mV apart at 1.3 V at
slow_cold), so the bench stops and has no schematic figure. The stability bench breaks the load
loops in a testbench built from the block schematics and adds the extracted core's wiring
capacitance to their nodes, so it has no schematic form. The idd bench takes the load tail currents
from the schematic and the supply current from the extracted core.

Power saving halves every tail unit by switching in a second, equal half of the bias reference.
Its gain is 0.07 to 0.35 dB higher than in normal mode, its bandwidth about 62 % of it and its
phase error larger, 0.31 to 1.25 deg at code 8 against 0.02 to 0.56 deg, because the tail nodes'
poles fall with the current. Off holds vbn at vss through one switch, and the radio turns iref
off with en. doc/datasheet.rst (Modes) has the figures of each mode.

Every row holds for vcm from 0.92 to 0.98 V: `make crossings` runs the benches with vcm at both
ends at slow_cold and at the cold skewed crossings, where the narrowest headroom is 57.6 mV (sf
at 1.62 V, -40 C, vcm 0.98 V). The input is AC-coupled, so the LNA's DC level does not enter the
signal path: `make offsets` reruns the tran433, trim and headroom benches at those vcm ends with the
source 0.5 V below and 0.65 V above vcm, in both modes (doc/corners.rst). The LNA's turn-on step
settles in at most 2.11 us, which sets the power-up sequence of the datasheet (Power-up sequence).

Extraction adds 69.1 fF of wiring to outp and 69.0 fF to outn, 76 to 86 fF to the tail nodes and
37 to 40 fF to the mirror nodes (stability bench, extracted corner run), which is more than the
plan's budget and costs bandwidth and phase error against the schematic (doc/failures.rst). The
drawn core measures 97.42 x 132.47 um, 12905 um2 (balun_core.area_um2 in signoff), against the
plan's target of 0.02 mm2. The input coupling lies over the vcm filters' decaps, whose array holds
twelve units in four rows (nine on vcm_split, two on vcm_in and one on vcm_load). It passes DRC
(the kit's KLayout deck and Magic's full rules) and LVS in signoff/balun_core.toml.

The model_agreement row compares the real-number model (model/balun_model.sv in Icarus) with the
extracted core's transient at 433 MHz, code 8, in normal mode, in the model bench, whose block
benches read the schematic blocks and whose transient simulates the extracted core. The model has
no en or lp input yet. The logic rows come from `signoff sim signoff/balun.toml logic` (Icarus, the
register into the model at fixed tt parameters) and `signoff sim signoff/balun.toml flow` (the
stock OpenROAD flow for sky130hd, slack at its slow and fast corners with a 5 % derate, about 75 s
of wall time). They stand at tt alone, because no analog corner bears on them. doc/datasheet.rst
gives the model's own figures and the register's.

The whole CI run (`bash .ci/run` on a fresh clone with an empty HOME, CI=true and the shared
documents beside the clone) took 1262 s of wall time on 8 cores on 2026-12-25, on the sources of
commit d837d3e, of which signoff/balun.toml's rows took 905 s and its planted faults 280 s. That is
62 s over the project's 20-minute aim for CI. Two earlier CI runs that day on the same circuit, with
the longest transients' own rows later in signoff/balun.toml, took 1127 s (commit 969d90b, rows
856 s, faults 207 s) and 1516 s (commit 8a01c70, rows 1110 s, faults 326 s), so the wall time of one
set of sources varies by a third on this machine. All three printed the same verdicts and fault
figures. signoff/balun_core.toml ended SIGNOFF PASS. signoff/balun.toml ended SIGNOFF OPEN, because
wake_cm_step (307.3 mV at slow_cold against 50 mV) misses and stands on signoff/pending, with the
53 other rows met. The eight planted faults of signoff/balun.toml were caught: the phase error
reads 180 deg with ota_split_n non-inverting, model_agreement 1.10 to 1.48 dB with the load pair
at half width, the logic bench 7 failures for the reset to 4'b0000 and 32 for the register that
captures on the falling edge, off_current 3.6 to 5.7 uA without the off switch, lp_supply_current
2.249 mA with the reference's power-saving half unconnected, lna_dc_high_phase_error 125.1 deg
with the coupling capacitor bypassed, and off_output_level 466 to 481 mV without the hold
switches. The layout fault of signoff/balun_core.toml fails LVS. Both configurations compared the
locked files with the shared documents, and the lock passed.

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
- the vcm filters' MOS decaps in four rows of three, with the input coupling capacitor over the
  left two columns and the vbn MIM over the vcm_load decap on the right, vcm_in's and vcm_load's
  filter resistors at the sides, and R_b and vcm_split's resistor in two rows between the mirrors
  and the decaps.

The input coupling capacitor is two MIMs of 45 x 57.5 um stacked on one footprint: cap_mim_m3_1
with its metal 3 plate on in and its metal 4 plate on in_g, and cap_mim_m3_2 above it from that
metal 4 plate to a metal 5 plate on in. It lies over the vcm_in and vcm_split decaps, which feed
both splitting OTAs alike, because over the vcm_load filter its plate coupled the input into both
outputs as common mode (doc/failures.rst, Input coupled into vcm_load). Metal 2 shields on vss
between the decaps' contact tracks keep the in plate off their gates. in rises on the axis on metal 3 and then
metal 5, and in_g comes back down on metal 4 to the signal gates' strap, where it is labelled. The
hold switches sit beside the pair ring, each in its own n-well ring on the vdd rail, with en brought
on metal 4 from a bus under the tail group.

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
with exit code 0 in 489 s, 5 s and 59 s of wall time. `make test` is what CI runs, and its run is
described under Results.

Three longer runs stay outside CI and write their figures into doc/corners.rst. `make mc` runs the
yield bench with 1000 mismatch samples at slow_cold. `make crossings` runs the block benches and
the whole core's benches, in both modes, at the locked corners, at twelve crossings of process,
supply, temperature and passives, and with vcm at both ends of its range (0.92 and 0.98 V) at
slow_cold and at the cold skewed crossings, from bench/crossings.toml. `make offsets` runs the
tran433, trim and headroom benches at those vcm ends with the source 0.5 V below and 0.65 V above
vcm, in both modes. `make blocks` runs only the block benches at the locked corners and prints their figures. `make vcm-filters` runs the vcm and tran433 benches at
typical on a copy of the schematic without its vcm filters. Its rows miss there, so make ends with
an error after the figures are printed.

Seven more targets make the datasheet's records. `make modes` runs the wake and mode-change benches
at the four corners and writes build/modes.txt. `make interface` runs the interface bench
(bench/interface.toml) at the four corners, the mixer's RF port AC-coupled with its switches on.
`make plots` runs the ac and trim benches at the four corners and draws doc/plots/ with
doc/plots.py and doc/layout_picture.py. `make iip3` (a two-tone sweep) and `make trim-search` (a
search from code 8 at each corner, with fixed-seed offsets) run on the model with parameters from
the model bench, and write build/iip3.txt and build/trim-search.txt. `make phase-yield` runs the
phase-yield bench's 100 fixed-seed mismatch samples at slow_cold and writes the distribution of
the best-code phase error in both modes to build/phase-yield.txt, and `make trim-drift` runs 100
samples at tt with the code found at 27 C kept at -40 and 85 C and writes build/trim-drift.txt. These
seven targets and `make mc`, `make crossings`, `make offsets` and `make vcm-filters` were run on
2026-12-25 on the same circuit and layout sources as the CI run, and doc/datasheet.rst (Runs) and
doc/corners.rst give their figures; `make blocks` was not run on that core.

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice 45,
Magic with the kit's magicrc under $PDK_ROOT, Icarus Verilog 13 (iverilog and vvp), Verilator 5 (the
tests lint the register's testbenches with it), Yosys, OpenROAD and OpenROAD-flow-scripts under
$FLOW_HOME, Python 3 with numpy, and pytest. `make plots` also needs matplotlib for Python 3 and
KLayout's Python module under $PYTHON_EXE. Only SIGNOFF PASS, the last line of a `signoff run`, is
signed off.

## Pins and operating conditions

| pin | direction | description |
|---|---|---|
| in | input | RF input from the LNA, 200 ohm source, AC-coupled on chip (about 10.4 pF to in_g, high-pass corner 0.61 to 0.89 MHz), any DC from 0 to vdd |
| outp, outn | output | differential output to the mixer's RF port, held at vcm_load while en is low, common mode 34 mV below vcm (slow_cold) to 17 mV above it (fast_hot), from the ac bench of the extracted corner run |
| vcm | input | common-mode reference, 0.95 V at every corner (every row holds from 0.92 to 0.98 V), DC only |
| iref | input | 50 uA reference current into the pin (the pin sits at about 0.76 V), turned off by the radio while en is low |
| en | input | enable from the radio's sequencer, static CMOS on vdd, high for on; low holds vbn at vss |
| lp | input | power saving from the trim register, static CMOS on vdd, high for about half the current |
| trim3..trim0 | input | static CMOS trim code, 8 at reset; a lower code raises outp |
| vdd, vss | supply | 1.62 to 1.98 V |

The vcm pin draws only gate leakage. It may be driven from a source impedance of up to 10 kohm,
whose own noise (13 nV/rtHz) is part of the noise figure above. The core filters vcm with separate
RC sections for the splitting OTAs' inputs (vcm_in, then vcm_split for the spare gates) and for the
load OTAs' references (vcm_load), because the spare gates return part of the input swing through
their gate capacitance. With the filters removed and 10 kohm behind vcm, the gain at tt falls from
5.87 to 2.83 dB and the phase error rises from 0.58 to 19.4 degrees (`make vcm-filters`,
against tran433 on the schematic at tt). The filters' decaps (2400 um2 of MOS gate), the 38 x 38 um
MIM on vbn and the input coupling capacitor, drawn over them, take the upper part of the drawn core.

## Files

| folder | contents |
|---|---|
| spice/ | ota_split, ota_load, trim_dac, bias_tree (with the off switch, the power-saving half of the reference and their inverters) and balun_core, one hand-written subcircuit a file |
| layout/ | balun_core.tcl, the Magic script that draws the core with the kit's device generators (`make layout`) |
| bench/ | ngspice decks, one a row; fixture.sp holds the source, the vcm reference, the mixer load, the AC-coupled mixer port and the pin driver for the trim code, en and lp; off.sp, wake.py and mode.py are the mode benches and lna_settle.py the input coupling's settling bench; band.py sweeps 300 MHz to 1 GHz at the 16 codes, phase_yield.py and trim_drift.py run the mismatch samples of the phase with mismatch and of the trim over temperature; the command benches are Python scripts around bench/deck.py; block_*.sp are the block benches, crossings.toml and interface.toml the configurations of the crossings run and the interface bench, and logic.py and flow.py run the register's testbenches and its flow |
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
