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
   trim3..trim0 --> trim_dac --> tail of ota_load_p;   code 8 --> trim_dac --> tail of ota_load_n
```

## Results

Every figure below is from ngspice on the schematic with estimated wire loads. No layout exists
yet, so nothing here is from an extracted netlist. The worst corner is taken over tt (1.80 V,
27 C), slow_cold (ss, 1.62 V, -40 C), slow_hot (ss, 1.62 V, 85 C) and fast_hot (ff, 1.98 V, 85 C).
Rows judged at one corner by the specification were also run at all four corners in the corner
run, whose worst figure is given in the last column.

| row | limit | result (CI run) | where | all four corners (corner run) |
|---|---|---|---|---|
| gain_typical | 5.5 to 6.5 dB | 6.04 dB | tt | 5.91 to 6.55 dB |
| gain | 4.5 to 8 dB | 5.91 to 6.55 dB | fast_hot, slow_cold | same |
| bandwidth | at least 800 MHz | 1857 MHz | slow_hot | same |
| imbalance_trimmed | at most 0.2 dB | 0.081 dB | slow_hot | same |
| phase_error | at most 4 deg | 1.27 deg | slow_hot | same |
| noise | at most 12 nV/rtHz | 4.98 nV/rtHz | slow_hot | same |
| trim_yield | at least 0.95 | 1.00 (100 samples) | slow_cold | 1.00 at every corner |
| supply_current | at most 2.9 mA | 2.254 mA | tt | 2.21 to 2.27 mA |
| cm_headroom | at least 50 mV | 138 mV | slow_cold | 133 mV (slow_hot) |
| load_stability | at least 60 deg | 74.3 deg | slow_cold | same |
| gain_formula | at most 0.3 dB | 0.017 dB | tt | 0.54 dB (slow_cold) |
| input_p1db (stretch) | at least 60 mV | 345 mV | slow_cold | same |
| trim_bracket (own) | at least 0.95 | 1.00 (100 samples) | slow_cold | 1.00 at every corner |
| vcm_phase (own) | at most 0.5 deg | 0.0074 deg | fast_hot | same |
| vcm_gain (own) | at most 0.1 dB | 0.00007 dB | tt | same |
| model_agreement | at most 0.3 dB | not built | | |
| logic rows | | not built | | |

The CI run is `bash .ci/run` on a fresh clone (it runs `make test`), and the corner run is
`signoff sim signoff/balun.toml tran433 ac trim noise yield idd headroom stability formula p1db vcm
--corner tt,slow_cold,slow_hot,fast_hot`. Both were made on 2026-12-24 from the same sources. The
10 MHz gain formula holds at tt, where the specification judges it, but not at slow_cold. There the
splitting OTA's systematic output current (its pair drains sit 0.4 V apart) shifts the load pair's
operating point in the core, while the formula's OTA benches hold each output at vcm.

The whole CI run took 79 s of wall time on 8 cores (an earlier run of the same sources took 70 s), against the plan's estimate of 12 to
15 minutes for the finished design with its layout, model and flow.

## Use

    make sim     # every bench at typical on the whole circuit, figures printed
    make test    # the measurement tests, then signoff run on every configuration in signoff/

Two longer runs stay outside CI and write their figures into doc/corners.rst. `make mc` runs the
yield bench with 1000 mismatch samples at slow_cold. `make crossings` runs the block benches and
the whole core's benches at the locked corners and at twelve crossings of process, supply,
temperature and passives, from bench/crossings.toml. `make blocks` runs only the block benches at
the locked corners and prints their figures.

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice 45,
Python 3 with numpy, and pytest. Only SIGNOFF PASS, the last line of a `signoff run`, is signed off.
The current verdict is SIGNOFF OPEN, because the rows and parts listed in signoff/pending are not
built yet (the layout and its extraction, the real-number model, the trim register with its flow,
and their planted faults).

## Pins and operating conditions

| pin | direction | description |
|---|---|---|
| in | input | RF input from the LNA, DC at vcm, 200 ohm source |
| outp, outn | output | differential output to the mixer's RF port, common mode 10 to 40 mV below vcm |
| vcm | input | common-mode reference, 0.95 V at every corner, DC only |
| iref | input | 50 uA reference current into the pin (the pin sits at about 0.76 V) |
| trim3..trim0 | input | static CMOS trim code, 8 at reset; a lower code raises outp |
| vdd, vss | supply | 1.62 to 1.98 V |

The vcm pin draws only gate leakage. It may be driven from a source impedance of up to 10 kohm,
whose own noise (13 nV/rtHz) is part of the noise figure above. The core filters vcm with two RC
sections, one for the splitting OTAs' spare gates and one for the load OTAs' references, because
the spare gates return part of the input swing through their gate capacitance. With the filters
removed and 10 kohm behind vcm, the gain fell by 2.7 dB and the phase error rose to 3.4 degrees at
tt. The filters' decoupling (about 1400 um2 of MOS capacitance and a 1444 um2 MIM on vbn, which can
sit over the devices) must be reserved in the 0.02 mm2 area target.

## Files

| folder | contents |
|---|---|
| spice/ | ota_split, ota_load, trim_dac, bias_tree and balun_core, one hand-written subcircuit a file |
| bench/ | ngspice decks, one a row; fixture.sp holds the source, the vcm reference and the mixer load; the command benches are Python scripts around bench/deck.py; block_*.sp are the block benches and crossings.toml the configuration of the crossings run |
| measure/ | sine fit, gain, imbalance, phase, trim search, compression, loop gain and headroom window, with tests in tests/ |
| signoff/ | balun.limits.toml (locked copy), balun.toml, pending |
| doc/ | design review table, design failures, and corners and crossings with corners.py, which writes that page's tables |
| tests/ | pytest suite, cases/ (inputs written here), faults/ (deliberate test-bug patches) |

## Test cases that fail

Two cases of the loop-gain tests fail and stay in as expected failures (`xfail`, strict). Each has
a corrected case beside it that passes.

| case | reason |
|---|---|
| tests/test_measure_loop.py::test_single_pole_reads_90_degrees | its expected margin subtracts the angle atan(1/sqrt(A0^2 - 1)) from 90 degrees, where a single pole leaves 90 degrees plus that angle |
| tests/test_measure_loop.py::test_first_fall_through_one_is_taken | its resonance is too weak to lift the loop gain through 1 a second time, so the case has no second crossing |
