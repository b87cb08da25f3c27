Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Findings R1 to
R10 came from that review and were fixed in the plan before the first circuit was drawn. V1 came
from a second reading of the plan and the specification, and S1 to S10 from a review of the built
schematic and of the plan for the drawn core, the model, the logic and the flow. T1 to T5 and the
findings listed after the table came from a review of the drawn core and of the plan for the modes,
bands and views. Each finding is kept here with the test or run that covers it. Figures are from
ngspice on the extracted core, in the extracted corner run that the README names, except where an
entry says schematic or names its own run.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - At slow_cold the pfet_01v8 threshold of 0.97 to 1.15 V left a vcm window of 0 to 0.19 V
       above the first plan's vcm, and the splitting tails were in triode.
     - serious
     - Every overdrive is budgeted at slow_cold, and vcm is 0.95 V at every corner. The design now
       uses pfet mirrors of 70/0.2, whose lower threshold leaves the mirror diode at 0.48 V at
       slow_cold.
     - cm_headroom at slow_cold, where the row is judged: 136 mV, window 0.81 to 1.14 V, swept on
       the schematic with its fingers written singly, whose dc point the extracted core's matches
       within 0.02 mV. At the other corners the margin is 129 mV (slow_hot) to 196 mV (fast_hot).
       In the crossings run (make crossings, doc/corners.rst) every device stays saturated at all
       twelve crossings, the narrowest vcm margin being 88 mV at sf_cold_1v62. With vcm at the
       ends of its range (0.92 and 0.98 V) the narrowest is 57.6 mV, at sf_cold_1v62 with vcm at
       0.98 V.
   * - R2
     - A window judged by a 1 dB gain drop hid a tail in triode, because gm1 and gm3 fall
       together.
     - serious
     - The window is where every signal-path device keeps VDS above VDSAT, from a DC sweep of the
       schematic with device probes. The steering switches, which work in triode by design, are
       left out and the segments behind them are judged.
     - headroom bench. The low edge is set by the splitting tail units at every corner.
   * - R3
     - A trim segment switched at its gate needed an inverter to pass vbn, which lies below the
       pfet threshold, so the gate charged by leakage.
     - serious
     - Current steering. Every segment gate stays at vbn and an nfet pair steers its drain to the
       tail or to vdd.
     - idd bench from a supply ramp: 2.249 mA at tt on the extracted core (2.258 and 2.242 mA at
       codes 0 and 15), and on the schematic a trimmed tail of 388 uA at code 8, 311 uA at code 0
       and 455 uA at code 15. The trim bench reaches +1.54 and -1.11 dB at codes 0 and 15 at tt.
   * - R4
     - The mismatch budget left out the pfet mirror ratio. At the first mirror size the sigma of
       the untrimmed imbalance was 0.36 dB and a 100-sample yield could read below 95 %.
     - serious
     - Mirrors sized for match and the trim made wide enough. The mirrors are 70/0.2 (14 um2), less
       area than planned, to keep the mirror pole near 2.5 GHz for the phase error (D1 below).
     - trim_yield and trim_bracket at slow_cold: 1.00 of 100 samples each. The untrimmed
       imbalance has a sigma of 0.207 dB at slow_cold (extracted corner run) against a trim
       reach of +1.44 and -1.31 dB on the extracted core. In the 1000-sample run on the extracted
       core (make mc, doc/corners.rst) every sample is trimmable and the sigma is 0.208 dB.
   * - R5
     - One length could not serve both the output conductance and the bandwidth, so gain_typical
       or bandwidth failed.
     - serious
     - Lengths of 0.35 um (pairs), 0.2 um (mirrors) and 0.5 um (tails), and the gain centred by the
       load pair's width (80/0.35 against 50/0.35 for the splitting pair).
     - gain_typical 5.85 dB at tt, gain 5.80 to 6.27 dB, bandwidth at least 1556 MHz at
       slow_hot (extracted corner run).
   * - R6
     - The load OTA's inverting input and output are one net in the flat extracted core, so a
       stability bench on the extracted core has nowhere to break the loop.
     - serious
     - Stability is a command bench on the schematic with Tian's probe, three loops in six .ac runs
       a corner, its nodes carrying the extracted core's wiring (S9).
     - load_stability: at least 75.0 deg at slow_cold, with the trimmed side at code 15 the worst
       loop.
   * - R7
     - The systematic imbalance at code 8 could put the best code on the trim's narrow side.
     - moderate
     - The first trim run found outn above outp at code 8 (0.04 dB at tt, 0.20 dB at slow_cold),
       the opposite of the plan's sign, so the trimmed DAC moved to ota_load_p, where a lower code
       corrects it on the trim's wide side.
     - imbalance_trimmed at most 0.062 dB, best code 7 or 8 at every corner (extracted corner
       run).
   * - R8
     - Codes 0 and 15 run inside a sample keep that sample's mismatch, so the yield read 1.00
       whatever the mismatch.
     - moderate
     - The yield bench runs code 8 with the sample's mismatch and codes 0 and 15 in a second deck
       whose header turns mismatch off, all in .ac at 433 MHz.
     - yield bench. The nominal code 0 and 15 figures are constant over the samples. At
       slow_cold the second deck's .ac imbalance at codes 0 and 15 is +1.440 and -1.307 dB, against
       +1.442 and -1.308 dB from the trim bench's transients.
   * - R9
     - Benched alone, ota_load carried 300 uA instead of its 375 uA in the core, and the formula
       was 0.86 dB off.
     - moderate
     - The formula's OTA benches put ota_load on a trim_dac at code 8 and feed both OTAs from a
       bias_tree with the core's vbn decap.
     - gain_formula 0.197 dB at tt, read from the in pin (U1 below). It is 0.294, 0.057 and
       0.343 dB at slow_cold, slow_hot and fast_hot, corners that the row does not judge (D2
       below).
   * - R10
     - No CPU budget for CI.
     - moderate
     - CPU table in the plan.
     - The whole CI run took the wall time recorded in the README, with the layout, its DRC, LVS
       and extraction, every bench on the extracted core, the model bench at four corners and the
       register's flow (1262 s on 8 cores, with the mode rows and eight faults).
   * - V1
     - vcm acts as a second signal input. The splitting tails move by half the input, the spare
       gates feed that back to vcm through their capacitance, and the load OTAs copy vcm to both
       outputs in phase, which adds a phase error that the trim cannot remove. An ideal bench vcm
       hides it.
     - serious
     - The fixture drives vcm from 10 kohm, the largest source impedance allowed, with a
       ground-referred signal, and its noise is in the noise bench. In the core, vcm reaches the
       load references through their own RC filter and the spare gates through two in series,
       the second into about 15 pF of MOS decap (V1 of the fourth round). With the filters
       removed and 10 kohm behind vcm, the gain at tt falls from 5.87 to 2.83 dB, the phase error
       rises from 0.58 to 19.4 deg and the imbalance reaches 6.9 dB (tran433 on the schematic).
       The same copy moves by 3.09 dB and 19.9 deg between an ideal vcm and 10 kohm (vcm bench).
       The figures without the filters come from ``make vcm-filters``, which runs the two benches
       on a patched copy of the schematic, and those with them from the same benches on the
       schematic.
     - vcm_phase and vcm_gain (own rows): the output phase moves by at most 0.057 deg and the gain
       by 0.00006 dB between an ideal vcm and 10 kohm, both at fast_hot. noise includes the 10 kohm
       source.
   * - S1
     - At slow_cold the outputs sit at 0.915 V, so an 8/0.15 nfet_01v8 mixer switch with its gate
       at 1.62 V has 445 kohm of on-resistance. A mixer that takes the outputs DC-coupled cannot
       switch at the low supply, and an offset between the LNA's DC and vcm appears doubled at the
       output.
     - serious
     - The mixer's RF port is AC-coupled and biases its own switches. The datasheet gives both
       common-mode levels at each corner and the coupling capacitance that keeps the gain within
       0.1 dB, shown by an interface bench with the switches on at slow_cold.
     - ``make interface`` (bench/interface.sp on the extracted core, switches on): at slow_cold
       the gain at 433 MHz is 6.270 dB into the row testbenches' port and 6.190 dB through two
       110 x 110 um MIM coupling capacitors. The smallest coupling capacitance that keeps the gain
       within 0.1 dB is 18.2 pF at slow_cold and 23.0 pF at slow_hot. The datasheet gives these
       and both common-mode levels at each corner. The fixture's switches take their sources from
       an IF node of the bench, not from the vcm pin.
   * - S2
     - At slow_cold each splitting OTA's mirror diode sits at 0.478 V and its output at 0.915 V.
       The pair's output-side device carries 1.149 times the diode side's current and the 70/0.2
       mirror copies 0.883 of it, so each splitting OTA sinks 76.1 uA from its output, which the
       load OTA supplies. At fast_hot the diode sits at 1.119 V, above the output, and each
       splitting OTA sources 26.8 uA. OTA benches that hold the output at vcm miss the core's
       10 MHz gain by 0.54 dB at slow_cold.
     - serious
     - D2 below is corrected. The current follows the distance from the mirror diode (vdd less the
       pfet's VSG) to the output, which the load OTA holds near vcm, and that distance runs from
       -0.44 V to +0.16 V over the corners. Three resizings of ota_split were tried, and none cut
       the current by more than 6 % at slow_cold (Design failures, Systematic output current of
       the splitting OTA), so the sizes stay. The model's block benches must take each OTA's
       operating point from the core.
     - The formula bench prints the sink current of both splitting OTAs, the pair and mirror
       ratios and the diode voltage at every corner. gain_formula is 0.197 dB at tt, where it is
       judged, and 0.294, 0.057 and 0.343 dB at slow_cold, slow_hot and fast_hot. The model's
       half-circuit bench holds both OTAs on one output node and prints the same current (74.5 uA
       sunk at slow_cold, 27.2 uA sourced at fast_hot), and model_agreement is 0.093 dB at
       slow_cold (model run).
   * - S3
     - A tran433 waveform cut on a row boundary at 19.9 ns instead of 30 ns was read with exit 0
       and the same figures, because four whole periods remained after the fit start.
     - serious
     - Every bench passes the stop time of its transient to the measurement code (``--stop``),
       which refuses a record whose last sample lies more than half a median time step short of
       it or past it. ngspice puts its last point on the stop time, so one lost row is caught.
     - pytest: a 30 ns record cut after its last whole row before 19.9 ns fails in the tran,
       gain, trim and p1db commands, and a record with a start-up transient ahead of the fit
       window reads back the settled pair.
   * - S4
     - A one-pole model built from 10 MHz conductances misses the transistors' 433 MHz gain by about
       0.37 dB at fast_hot, because the load OTA's mirror pole lowers its admittance between 10 and
       433 MHz.
     - serious
     - The model's block benches measure Gm1 and the load admittance as complex values by .ac at
       433 MHz at the core's operating point, and the model steps its output pole exactly. A first
       model bench with ideal load references, and only the load pair's transadmittance following
       the trim, put the imbalance at code 0 0.29 dB below the extracted trim run (tt). The two
       half circuits now share the load OTAs' filtered reference as in the core (it takes 0.24 mS
       of common-mode admittance from each side at tt), and the whole load admittance follows the
       tail current.
     - model_agreement is 0.021, 0.093, 0.049 and 0.050 dB at tt, slow_cold, slow_hot and
       fast_hot (model run). The model's imbalance follows the extracted trim run within 0.084 dB
       at every code at tt.
   * - S5
     - Once the core is drawn, every bench simulates the netlist extracted from the GDS, so a fault
       that patches spice/balun_core.spice alone moves no figure and the faults check fails.
     - serious
     - A circuit fault on the core patches the layout script and the schematic alike and rebuilds
       the GDS (``build = "make layout"``). The model's own circuit fault halves ota_load's pair in
       its schematic only, which the model's block benches read and the extracted core does not.
     - faults check: the input on ota_split_n's non-inverting pin, planted in both views, gives a
       phase error of 180 deg on the extracted core. The layout fault (ota_split_p's drains
       exchanged in the script) fails LVS in signoff/balun_core.toml. The half-width load pair
       gives model_agreement 1.36 dB at tt (model bench on a patched copy).
   * - S6
     - A trim register that resets to 4'b0000 passes a bench that checks codes only after writes.
     - serious
     - The logic bench (tb/trim_reg_tb.sv) drives trim_reg into the real-number model and checks
       the code and the model's imbalance right after reset, after each write of codes 0 to 15,
       after a reset from code 15 between clock edges, and after data on the bus with wr_en low.
       The expected codes and imbalances come from a table in the bench (the extracted trim run
       at tt, within half a trim step), and an unknown bit fails.
     - logic_bench: 0 failures, the model within 0.060 dB of the table at every code
       (logic bench). The planted reset to 4'b0000 gives 6 failures, the code and the imbalance
       at each of the three checks after a reset (logic bench on a patched copy).
   * - S7
     - The stock sky130hd power grid puts its met4 straps 27 um apart, so the trim register at the
       stock utilisation gets a core too small for the grid and the flow stops.
     - serious
     - flow/config.mk sets an 80 x 80 um die and a core area of 60 x 60 um, which the flow's
       floorplan rounds to 21 rows of 130 sites, 59.8 x 57.1 um.
     - logic_routed, logic_setup, logic_hold: the stock flow routes trim_reg with 0 violations,
       and its worst slack is 11.309 ns for setup (slow) and 0.103 ns for hold (fast), with a 5 %
       derate (flow bench, CI run).
   * - S8
     - The kit's MIM generator clamps a plate to 30 um, so the 38 x 38 um vbn decap would be drawn
       30 x 30 and fail LVS.
     - moderate
     - The layout script passes wmax and lmax of 40 um.
     - lvs in signoff/balun_core.toml and signoff/balun.toml: the drawn MIM matches 38 x 38 um.
   * - S9
     - The stability bench found its loops by parsing the hierarchy of $SIGNOFF_NETLIST, which the
       flat extracted netlist does not have.
     - moderate
     - bench/stability.sp writes the core's top level out with a Tian probe at each load OTA's
       inverting input, built from the blocks of spice/. The script adds the extracted wiring
       capacitance of the outputs, the mirror nodes and the tails, read from $SIGNOFF_NETLIST by
       measure/wiring.py, as capacitors to ground on the same nodes.
     - load_stability on the drawn core: at least 75.0 deg, at slow_cold (extracted corner run).
   * - S10
     - The phase_error row judges code 8 alone, while the trim leaves each part at its best code.
       At slow_hot code 0 gives 3.66 deg against 1.27 deg at code 8 (trim bench).
     - moderate
     - An own row, phase_error_trimmed, holds the phase error at the best code of each corner's
       trim search to 4 deg at every corner. The trim bench also prints the phase error at codes 0
       and 15.
     - phase_error_trimmed: at most 0.56 deg, at fast_hot with best code 8. Code 0 gives up to
       3.01 deg (slow_cold) and code 15 up to 2.19 deg (slow_hot). In power saving code 0 gives
       up to 5.12 deg (slow_cold), over the 4 deg that binds the best code only.
   * - T1
     - Normal mode at 868 and 915 MHz: the phase error grows faster than the frequency (about
       3.7 to 3.9 deg at code 8 at 915 MHz at the slow corners) and the trim adds to it, so the
       best-code phase at 915 MHz would read about 4.3 deg at slow_cold against 4 deg.
     - serious
     - The band rows carry their own phase limit of 6 deg at 868 and 915 MHz and 4 deg at 315 MHz.
       The neutralising capacitors (D4) cut the phase error at the tail node, which also sets the
       power-saving phase error (Design failures, Power-saving phase error at the best code near
       its limit).
     - band_phase_error_trimmed: at most 1.31 deg at 868 MHz and 1.33 deg at 915 MHz, both at
       fast_hot (band run).
   * - T2
     - CI: band transients, the model at four bands and two modes, trim in power saving and wake
       benches of several microseconds at a 10 ps step would bring a whole run to 20 to 36
       minutes.
     - serious
     - The wake and mode-change benches run at a 36 ps maximum step, with 1.4 us off before the
       wake, in CI at tt and slow_cold only, and at the four corners as make modes. Band figures
       come from one .ac sweep a code (V3 of the fourth round).
     - The CI run (bash .ci/run on a fresh clone) took 1262 s of wall time on 8 cores with every
       power-saving row, the off, wake and mode-change rows and eight faults. Run alone at tt on the
       extracted core (``signoff sim signoff/balun.toml mode --corner tt``, and the same for trim),
       the mode bench took 557 s and the trim bench 310 s. The model part is
       for the next stage.
   * - T3
     - Off with iref left on: the off switch shorts the reference, so 50 uA flows from the radio's
       supply, 50 times the off limit, and a bench whose iref returns to ground never shows it.
     - serious
     - The radio must turn iref off with en. The off and wake benches draw iref from vdd, gated by
       en, so off_current counts it. The datasheet states the current that flows if iref stays on.
     - off_current: at most 0.13 uA (fast_hot, extracted corner run). With iref left on the off
       bench reads 50.0 to 50.1 uA and the pin sits at 19 to 29 mV. The missing off switch is a
       planted fault that off_current catches (3.6 to 5.7 uA, CI run).
   * - T4
     - trim_reg with rst_n low from time zero in a two-state simulator sees no negedge, so trim
       reads 4'b0000 and lp 0 until the first clock edge; a datasheet entry read that way would
       contradict the register table.
     - serious
     - The datasheet gives the reset state as read after rst_n is asserted, says that trim and lp
       are unknown before reset, and requires en to stay low until reset has been asserted. The
       reset test drives rst_n from 1 to 0 in Icarus.
     - logic_reset: 0 unknown bits of trim and lp (CI run); datasheet, Trim register.
   * - T5
     - The xschem view's testbench netlists the schematic, while tran433's signed-off gain comes
       from the extracted core (6.04 against 6.02 dB at tt), so a 0.01 dB comparison with the
       signed-off figure cannot pass.
     - serious
     - The view's testbench is compared with tran433 on the schematic at tt.
     - Next stage: the xschem view is not built yet.

Findings on the landed project
------------------------------

The same review ran the landed project outside CI and found the following. The logic bench passed a
register that captures on the falling clock edge. It now checks the code just after both edges,
and that register is a planted fault that logic_bench catches with 32 failures (Design failures,
Logic bench blind to the capturing edge). The flow's synthesis ran without a clock period, because
the SDC set it through a variable that the stock flow's search did not read. flow/trim_reg.sdc now
names it clk_period, and the flow's clock_period.txt reads 20.0 (Design failures, Synthesis
without its clock period). tb/trim_reg_tb.sv did not compile in Verilator because of a format code.
Both testbenches now build with ``verilator --binary --timing -Wall`` without warnings and give
the same results as Icarus, and tests/test_logic_bench.py lints them with Verilator in CI. The
datasheet's 60 x 60 um flow core is now given as the flow's report gives it, 59.8 x 57.1 um. The
model's step depends on its own 1 ps timescale, and the model has no phase difference between its
outputs and is about 58 ps short on delay. These two are for the next stage, which adds the model
across modes and bands.

Two more faults came out of the stage's own runs. ``make sim`` failed on a fresh clone because it
did not draw the layout first. It now depends on ``make layout``, and every command of the README's
Use section was run in order on a fresh clone. The phase error depends strongly on the LNA's DC
offset from vcm, so the datasheet then required the LNA's DC to follow vcm within 2 mV (Design
failures, Phase error sensitive to the LNA's DC offset). The input is now coupled on chip and the
requirement is gone (Fourth round, below).

Fourth round
------------

After the modes landed, the review ran cases outside CI on the extracted core and read the plan for
the input coupling, the off states and the phase work against the built netlists. U1 to U4 concern
the plan, V1 to V5 the landed core (the V ids of this round are its own). V2 and V3 concern the
phase across bands, modes and mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - U1
     - With C_c and R_b between the pin and the gates, the formula's and the model's benches still
       drove the gates directly, so gain_formula and model_agreement would compare unlike things.
     - serious
     - The formula bench reads the 10 MHz gain from the in pin, with vcm through 10 kohm and from
       an ideal source, and judges the larger error. It fits from 700 ns and prints the readings
       at in_g and across v(in_g) - v(vcm_split) beside the pin's. The model takes the coupling
       factor v(in_g)/v(in) at 433 MHz from an .ac of the core at its corner and applies it to its
       input.
     - gain_formula: 0.197 dB at tt, the pin reading 5.653 and 5.654 dB (10 kohm and ideal vcm)
       against the formula's 5.849 dB, in_g 5.958 and 5.943 dB and the reading across 5.949 dB
       (extracted corner run). It is 0.158 dB on the schematic, and the same within 0.002 dB for
       vcm sources of 0.3, 1 and 3 kohm (Design failures, Formula gain read across the coupling).
       model_agreement: 0.021 to 0.093 dB at the four corners (model run), with coupling factors
       of -0.17 to -0.21 dB and +0.09 to +0.14 deg. tests/test_model.py checks that the factor
       moves the model's gain and phase by its own magnitude and angle.
   * - U2
     - The LNA's turn-on step settles through R_b into vcm_split with a slow pole of about 0.5 us,
       so a balun woken with the LNA reads its own settling, and the vcm pin dips.
     - serious
     - R_b returns to vcm_in, which feeds vcm_split through a filter of the same time constant,
       so in_g and vcm_split settle together (V1 below). The datasheet gives the power-up sequence
       (vdd, vcm, register reset, LNA bias, then en with iref) and the vcm pin's dip. Own row
       lna_settle_time, from its own testbench with en low and no tone.
     - lna_settle_time: 1.30 us at tt and 1.88 us at slow_cold (1.30 to 2.11 us at the four
       corners) against 3 us, with in_g ending within 0.047 mV of vcm_split. The vcm pin dips 78
       to 131 mV from 10 kohm (extracted corner run). Datasheet, Power-up sequence.
   * - U3
     - With the coupling, the wake bench raised en before in_g and the mixer's coupling capacitors
       had settled, and the settle measure accepted a record that still drifted.
     - serious
     - The wake bench starts from the operating point with en low. The wake and mode benches print
       v(in_g) - v(vcm_split) at the edge and at the end and fail above 0.4 mV. The settle measure
       refuses a record whose settled windows still drift.
     - wake_time: 0.132 us at tt and 0.141 us at slow_cold, in_g within 0.056 mV of vcm_split at
       every corner (modes run). tests/test_measure_settle.py: a 500 ns settling cut 1.4 us after
       the edge fails as still drifting.
   * - U4
     - CI: the stage's benches could take the whole run past 20 minutes.
     - serious
     - lna_settle_time runs without a tone from an operating point (about 5 s a corner); the lna_dc
       rows run at slow_cold alone; the wake bench runs 1.45 us instead of 2.9 us; off_output_level
       runs at two corners.
     - The CI run's wall time is recorded in the README.
   * - V1
     - The phase error moved 0.25 deg a millivolt of the LNA's DC offset (0.5 in power saving), and
       the datasheet asked for 2 mV, which no LNA holds.
     - serious
     - The input is coupled on chip. C_c (two stacked 45 x 57.5 um MIMs, about 10.4 pF) runs from
       in to in_g, and R_b (res_high_po 0.35/18, about 19 kohm) from in_g to vcm_in. vcm_in is
       filtered from the vcm pin by res_high_po 0.69/20 (about 10 kohm) into two MOS decaps (about
       3.3 pF), and feeds vcm_split, the spare gates, through res_high_po 0.35/14.5 (about
       15 kohm) into nine MOS decaps (about 15 pF), which matches the time constant of R_b into
       C_c, so in_g and vcm_split move together when the LNA steps its DC or the gates take their
       charge at wake, and vcm_split carries none of R_b's signal current. The 2 mV requirement is
       gone.
     - lna_dc_low_phase_error and lna_dc_high_phase_error: 0.023 deg at slow_cold with the
       source's DC at 0.45 and 1.60 V, the same as at vcm, and lna_dc_gain 6.27 dB (extracted
       corner run).
       ``make offsets``: every row holds at both offsets at the cold crossings in both modes. The
       planted fault with C_c bypassed reads 125.1 deg (lna_dc_high_phase_error at slow_cold,
       extracted, CI run).
   * - V2
     - Power saving with mismatch: the best-code phase error exceeded 4 deg in 3.8 % of samples at
       slow_cold.
     - serious
     - Own rows lp_phase_yield and phase_yield from the phase-yield testbench (100 fixed-seed
       samples at slow_cold, .ac at 433 MHz at the 16 codes a sample). The systematic part was cut
       at its cause rather than by a phase trim: two neutralising MIM capacitors (2.6 x 2.6 um,
       about 15 fF) from in_g to outp and outn inject a common-mode current opposite to the one
       that the splitting pairs' tail nodes pass (Design failures, Systematic phase error, which
       also gives the runs of the phase trim's element that was weighed and not taken).
     - lp_phase_yield 1.00 (100 of 100 samples within 4 deg, mean +0.17 deg, sigma 0.79 deg,
       worst +1.86 deg) and phase_yield 1.00 (worst -0.95 deg), phase-yield run, extracted.
   * - V3
     - Power saving at 868 and 915 MHz fell below 4.5 dB at slow_hot.
     - serious
     - Power saving is stated as a 315 and 433 MHz mode. The band testbench sweeps 300 MHz to
       1 GHz at the 16 codes in both modes; own rows judge 315, 868 and 915 MHz in normal mode
       and 315 MHz in power saving.
     - band_gain, band_imbalance_trimmed and band_phase_error_trimmed at 315, 868 and 915 MHz,
       lp_band_gain_315 and lp_band_phase_error_trimmed_315, met at the four locked corners (band
       run, extracted): normal-mode gain 5.54 to 6.26 dB, best-code phase error at most 1.33 deg
       at 915 MHz. Power saving's 868 and 915 MHz gain at slow_hot, 3.71 and 3.32 dB at code 8, is
       given for information (datasheet, Bands).
   * - V4
     - Off, the outputs floated on leakage and stepped by about 0.5 V at wake, which the mixer's
       coupling carried to its side for microseconds.
     - serious
     - Two pfet_01v8_lvt hold switches (1/0.35) tie outp and outn to vcm_load while en is low. The
       wake bench prints the mixer side's common-mode step, and own row off_output_level holds the
       off level.
     - off_output_level: 0.36 to 0.50 mV at the four corners (extracted corner run). Without the
       switches it reads 466 mV at slow_cold and 481 mV at fast_hot, the planted fault that the row
       catches (CI run). The step that lasts to the end of the wake is 7.1 mV at tt and 26.7 mV at
       slow_cold. wake_cm_step is unmet at 301.3 and 307.3 mV at tt and slow_cold (modes run), from
       a 5 ns dip as the pfet mirrors wake, and stays on signoff/pending after three attempts
       (Design failures, Common-mode dip at wake).
   * - V5
     - A vcm reference that arrives with en gave a wake of 1.07 us and outputs at the rails.
     - moderate
     - The power-up sequence puts vcm before en, and the datasheet gives the figure.
     - Late-vcm run at slow_cold: wake 2.22 us, outputs from 0.39 V, mixer common mode 399 mV off
       its start (datasheet, Power-up sequence).

The fourth round's minor findings are covered as follows.

- When the radio finds its trim code: the datasheet (Finding the trim code) says that it is found
  with the balun on, at the band, mode and temperature of use, and found again after power-up and
  after a large fall in temperature. The trim-drift run (``make trim-drift``, 100 mismatch samples
  at tt, extracted) kept the code found at 27 C. At -40 C 4 samples in power saving and none in
  normal mode leave more than 0.2 dB (worst -0.282 and -0.184 dB), at 85 C one in power saving
  does (+0.214 dB), and a code found at its own temperature leaves at most 0.132 dB.
- The vcm top at sf, 1.62 V, -40 C: ``make crossings`` runs every bench with vcm at 0.98 V at that
  crossing, where the narrowest headroom is 57.6 mV (crossings run, extracted, doc/corners.rst).
- The largest code step: over the 100 mismatch samples of the phase_yield rows at slow_cold
  (phase-yield run, extracted), the largest step between adjacent codes is 0.310 dB in power
  saving and 0.278 dB in normal mode, so the trim leaves at most 0.155 dB. The imbalance at the
  best code is at most 0.141 and 0.103 dB in those samples.
- The off current at fast_hot: own row off_current reads 0.130 uA at fast_hot against 1 uA
  (extracted corner run).
- The supply rejection: the ac bench prints it at every corner with no row, 35.52 to 36.55 dB in
  normal mode and 34.38 to 35.32 dB in power saving at 433 MHz (extracted corner run). The
  datasheet gives the figures.

Findings after the fourth round
-------------------------------

One finding came after the fourth round. The fault, the networks tried and the fix are described in
Design failures, Formula gain read across the coupling.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - W1
     - Reading in_g, the formula bench hid that the in pin's gain missed by 0.95 dB at tt.
     - moderate
     - R_b returns to vcm_in, matched to vcm_split's filter. The bench reads the pin.
     - gain_formula 0.197 dB at tt (extracted corner run).

Changes made while designing
----------------------------

Four changes went beyond the plan and have not had an independent review.

D1. With the planned sizes the phase error was 4.3 deg at tt and 6.5 deg at slow_hot. The tail
node admittance of each splitting OTA makes its driven device carry more signal current than the
coupled one, and because the driven device is on the mirror side in one OTA and on the output side
in the other, the mirror's lag weighs differently on the two outputs. The fix is smaller tail units
(16/0.5), a wider splitting pair (50/0.35), faster mirrors (70/0.2) and a 3 pF MIM decap on vbn.
The phase error is at most 0.56 deg on the extracted core (phase_error row, fast_hot). The
extracted core's tails carry 76 to 86 fF of wiring, its outputs 69 fF and its mirror nodes 37 to
40 fF (stability bench). At tt the phase error is 0.58 deg on the schematic and 0.37 deg on the
extracted core (tran433), so the wiring lowers it there, as a reviewer's run that added capacitance
to the tails and outputs alone had found.

D2. At slow_cold each splitting OTA's mirror diode sits at 0.481 V and its output at 0.916 V,
0.44 V apart. The pair's output-side device, at the larger VDS, carries 1.144 times the current of
the diode side, and the 70/0.2 mirror copies 0.884 of the diode current to the output. Each
splitting OTA therefore sinks 74.5 uA from its output node, and the load OTA supplies it, which
unbalances the load pair and lowers its conductance in the core. The sign reverses where the
diode sits above the output: at fast_hot (diode 1.122 V, output 0.967 V) each splitting OTA
sources 27.2 uA. At tt it sinks 21.7 uA and at slow_hot 34.4 uA. The gain stays within its rows
at every corner, but the formula's OTA benches hold each output at vcm and do not see the current,
and gain_formula is judged at tt alone. These figures come from the formula bench at each corner,
and the output voltages from the ac bench.

D3. The schematic's lvt pairs and pfet mirrors now have the eight fingers that the layout draws
(two-finger units with the drain in the middle), because the kit's models give another current
for another finger width and the extracted core's dc point otherwise left the schematic's (Design
failures, DC point of the extracted core away from the schematic's).

D4. Two neutralising MIM capacitors, 2.6 x 2.6 um (about 15 fF), run from in_g to outp and outn.
The splitting pairs' tail nodes pass part of the one-sided drive as a common-mode current in
quadrature, of one sign at both outputs, and the current trim corrects the phase it leaves only as a
side effect of the amplitude. The capacitors inject the opposite current and leave the differential
gain alone, less 0.04 to 0.06 dB. They are drawn as a mirrored pair beside the splitting OTAs and
follow the kit's capacitance corner (15.1 fF at tt, 18.1 fF at slow_cold, 12.6 fF at fast_hot), so
they overshoot a little at fast_hot, where the error they cancel is smallest (Design failures,
Systematic phase error, which gives the values tried and the phase trim's element that was weighed
and not taken).

Output common mode
------------------

The outputs sit at vcm plus the load OTAs' offset, which the splitting OTAs' systematic current
(D2) shifts. They lie below vcm at three corners and above it at fast_hot. The figures are the
ac bench's operating point at each corner on the extracted core, with vcm at 0.95 V.

.. list-table::
   :header-rows: 1

   * - corner
     - output common mode
     - distance from vcm
   * - tt
     - 0.940 V
     - -9.7 mV
   * - slow_cold
     - 0.916 V
     - -33.9 mV
   * - slow_hot
     - 0.931 V
     - -18.6 mV
   * - fast_hot
     - 0.967 V
     - +16.6 mV

Minor findings
--------------

The second review's minor list is closed as follows. The fit start is tested with a start-up
transient ahead of the fit window (S3). The output common mode follows the corner run (above).
The vcm-filter figures come from ``make vcm-filters`` (V1). The fixture's switches take their
sources from an IF node of the bench. bench/block_trim_dac.sp and bench/block_bias_tree.sp are run
by ``make crossings`` and ``make blocks`` (doc/corners.rst). The supply current does change with
the code, from 2.258 mA at code 0 to 2.242 mA at code 15 at tt (0.7 %, idd bench), because a
dumped segment runs at a higher VDS than a steered one. One trim step moves the imbalance by about
0.18 dB at tt (+1.54 to -1.11 dB over 15 steps, trim bench). Every dummy sits on its own diffusion,
and the strap between iref and vbn carries the metal-resistor marker, so LVS keeps the two nets
apart. The two configurations run one after the other in CI, and the README gives the wall time.
