Design failures
===============

Each entry is a failure met while the circuit was built, reviewed or drawn, with its cause and
the fix that is in the design now, or the reason there is none. The figures of each failure are
from single-bench design runs (signoff sim at one corner), and the figures after each fix from the
runs that the README names. Each entry says whether its figures come from the schematic or the
extracted core.

Phase error over the limit with the planned device table
--------------------------------------------------------

With the sizes of the plan (lvt pair 30/0.5, pfet mirror 100/0.3, tail units 32/1) the phase
error at 433 MHz was 4.3 degrees at tt and 6.5 degrees at slow_hot, against 4 degrees.

Cause: in each splitting OTA the tail node admittance (the units' drain capacitance and output
conductance, and the tail gates' coupling into vbn) takes part of the input current, so the driven
device of the pair carries about 25 % more signal current than the coupled one. In ota_split_p the
driven device sits on the mirror side and in ota_split_n on the output side, so the mirror's lag
weighs differently on the two outputs and a common-mode term in quadrature appears at both. With
an ideal tail current source the error fell to 0.2 degrees, which confirmed the cause.

Fix: tail units of 16/0.5 (half the drain capacitance at the same vdsat), a wider and shorter
splitting pair (50/0.35) for more gm against the tail admittance, pfet mirrors of 70/0.2 for a
mirror pole near 2.5 GHz, and a 3 pF MIM decap on vbn. The error is now at most 1.27 degrees
(slow_hot).

Gain lost to the spare inputs
-----------------------------

The first vcm filter (about 18 kohm and 1 pF) left the splitting OTAs' spare gates on a soft node.
Their gate capacitance returns part of the tail swing to that node, which then carried about 6 % of
the input in phase and cut the gain by 0.5 dB at 10 MHz and 433 MHz alike.

Cause: a capacitive divider between the spare gates and the filter capacitor, which no filter
corner can remove.

Fix: 10 pF of MOS decap (six nfet_01v8 of 100/2) on the spare-gate node, which brings the divider
below 1 %. The gain against the 10 MHz formula now agrees within 0.02 dB at tt.

Gain too high after the resizing
--------------------------------

After the pair and mirror were resized the gain was 7.3 dB at tt against the typical row's 5.5 to
6.5 dB.

Cause: the wider splitting pair raised gm1 to 4.1 mS while the load pair kept its width.

Fix: the load pair was widened to 80/0.35, which raises gm3 to 3.4 mS and puts the gain at 6.04 dB
at tt.

Tail units left without their bias
----------------------------------

The first bias tree was sized for a unit of 32/1. When the OTA tails moved to 16/0.5 each unit
carried 41 uA instead of 75 uA, because the reference no longer matched the units.

Cause: the reference of a mirror must share the units' length and finger width.

Fix: the reference, its cascode and the copy are now 10.4/0.5 in five fingers, and the trim DAC's
eighths are 2/0.5, so every device on vbn has the units' length. A unit carries 76 uA at tt and
74 to 79 uA at the other corners.

No compression within the first p1db sweep
------------------------------------------

The first p1db sweep stopped at 250 mV and the gain had not fallen 1 dB, so the bench gave no
figure.

Cause: the load OTAs leave their square-law region before the splitting OTAs, so the gain first
expands (by 1.3 dB at 200 mV at tt) and falls only above about 300 mV.

Fix: the sweep now reaches 500 mV. The 1 dB compression point is 345 to 369 mV over the corners.

Systematic output current of the splitting OTA
----------------------------------------------

Each splitting OTA sinks 76.1 uA from its output at slow_cold and sources 26.8 uA at fast_hot
(D2 in the design review). Three resizings of ota_split were tried against it, each keeping the
pair of two devices, the mirror of two devices and the eight tail units. Each was a local edit of
spice/ota_split.spice, run with the formula bench at slow_cold and fast_hot and with tran433 at the
four corners, one bench and one corner a run. None of them is committed.

.. list-table::
   :header-rows: 1

   * - ota_split
     - sink current, slow_cold / fast_hot (uA)
     - gain, tt / slow_cold / slow_hot / fast_hot (dB)
     - phase error, tt / slow_cold / slow_hot / fast_hot (deg)
   * - as built: pair 50/0.35, mirror 70/0.2 in 4 fingers
     - 76.1 / -26.8
     - 6.04 / 6.55 / 6.12 / 5.91
     - 0.87 / 1.23 / 1.27 / 0.65
   * - 1: mirror 105/0.3 in 4 fingers
     - 78.8 / -8.5
     - 5.93 / 6.39 / 5.92 / 5.68
     - 1.34 / 1.78 / 1.91 / 1.19
   * - 2: pair 71.4/0.5 in 2 fingers
     - 72.1 / -25.6
     - 6.01 / 6.57 / 6.13 / 5.87
     - 0.91 / 1.36 / 1.33 / 0.69
   * - 3: mirror 140/0.2 in 8 fingers
     - 71.6 / -41.5
     - 5.95 / 6.45 / 6.00 / 5.95
     - 1.05 / 1.36 / 1.52 / 0.84

Cause: the current follows the distance from the mirror diode to the output. The diode sits at vdd
less the pfet's VSG, which puts it at 0.478 V at slow_cold and 1.119 V at fast_hot, while the load
OTA holds the output near vcm. At slow_cold the diode-side pair device runs at a VDS of 0.26 V
(diode 0.478 V, tail 0.219 V in the headroom bench), close to the knee of its output
characteristic. Of the 76.1 uA, 43 uA come from the pair (ratio 1.149) and 33 uA from the mirror
(ratio 0.883). The longer mirror of attempt 1 copies more exactly (0.906) but its higher VSG drops
the diode to 0.422 V, which costs more in the pair than it saves. The longer pair of attempt 2
lowers the current by 4 uA, all of it in the pair, since its mirror ratio stays at 0.883. The
wider mirror of attempt 3 raises the diode to 0.527 V at slow_cold and to 1.183 V at fast_hot, so
it trades one corner against the other.

Outcome: no size is changed. No attempt cuts the current by more than 6 % at slow_cold, and two of
them raise it or the phase error elsewhere. Removing it would need the mirror diode to follow the
output across the corners, which the five-transistor OTA cannot do. The model's block benches
therefore take each OTA's operating point from the core.

DC point of the extracted core away from the schematic's
--------------------------------------------------------

The first run of the headroom bench on the extracted core (``signoff sim signoff/balun.toml
headroom`` at the four corners) stopped at its agreement check. Over its vcm sweep the outputs of
the extracted core lay up to 35.8 mV from the schematic's at tt and 61.8 mV at slow_cold, so the
margins read on the schematic did not stand for the drawn core.

Cause: the schematic still described each lvt pair device as two fingers of 25 um (load pair:
four of 20 um) and each pfet mirror device as four fingers of 17.5 um, while the layout draws
eight fingers of 6.25, 10 and 8.75 um. The kit's models give a different current for another
finger width, and Magic extracts every finger as a device of its own.

Fix: the schematic's pairs and mirrors now have the drawn eight fingers, with the junction areas
of the drawn units (drain in the middle of each two-finger unit). The outputs then agreed within
0.014 mV at tt, but the skewed crossings still failed the check (1.86 mV at sf_cold_1v62, make
crossings). The kit's model gives a device of nf fingers a slightly different current from nf
separate fingers. With every multi-finger device of a copy of the schematic written as single
fingers, the dc point equals the extracted core's, so the headroom bench now sweeps such a copy,
written from spice/ at each run. Its dc point agrees with the
extracted core's within 0.02 mV over the whole sweep at the four locked corners and the four
skewed crossings.

Wiring of the extracted core over the plan's budget
---------------------------------------------------

The plan allowed each output 60 fF of wiring and each tail node 30 fF. Magic's extraction of the
drawn core gives 66.5 fF on outp and 66.2 fF on outn, 82 to 84 fF on the load tails, 74 fF on the
splitting tails, and 37 to 40 fF on the mirror nodes, coupling capacitance counted in full (the
stability bench prints these figures at every corner).

Cause: most of it sits inside the generated devices, whose drain stripes of metal 1 run beside
their source stripes over the whole finger (27 fF from each output to vdd in the pfet mirrors,
and about 3 fF for each 8-finger tail unit), and the tail group's buses run the group's full
72 um width.

Outcome: no row is lost. Against the schematic, the bandwidth at slow_hot falls from 1964 to
1619 MHz and the phase error at code 8 rises from 1.23 to 1.57 deg (schematic and extracted corner
runs), while the plan's bandwidth target of 1.2 GHz and the limits hold. The two outputs differ by 0.24 fF, inside the
plan's 5 fF, and the two load tails by 1.5 fF. Nothing was changed.


Model gain high with a half-length mixer resistor
-------------------------------------------------

The model's half-circuit bench first loaded each output with one res_high_po of half the port
resistor's length. The model's gain came out 0.08 dB above the extracted core's at tt (model
bench, one corner).

Cause: the kit's res_high_po has a fixed head resistance at each end, so a resistor of half the
length gives 2.24 kohm instead of half of 4 kohm.

Fix: the bench places the port's own resistor (w=1.41, l=17) twice in parallel on each side. The
model now agrees within 0.023 dB at tt.

Trim reach of the model short of the transistors'
-------------------------------------------------

With ideal load references in the half-circuit bench, and only the load pair's
transadmittance following the trim, the model's imbalance at code 0 was 1.25 dB against 1.54 dB
for the extracted core at tt (model bench against the extracted corner run's trim bench).

Cause: both load OTAs take their reference from one filtered node (vcm_load behind a
res_high_po and 1.7 pF of MOS decap). In phase, the two outputs move that node, which removes
0.24 mS of common-mode admittance from each side at tt, so an imbalance is shared between the
outputs less than the ideal references let it be.

Fix: the bench shares the filtered reference between its two sides as in the core and reads the
shared part from a run with the outputs driven in phase. The model adds it as y_share, and the
whole admittance of the trimmed load OTA follows its tail current. At tt the model's imbalance
now lies within 0.061 dB of the extracted core's at every code.

Model compressing where the transistors expand
----------------------------------------------

The model's first soft limit was the tanh of the input alone (vlim 148 mV at tt), which can only
compress. The p1db bench at tt on the extracted core shows the gain rising by 1.06 dB at 200 mV
peak before it falls to 1 dB below its small-signal value near 350 mV.

Cause: at large swings the diode-connected load OTA runs out of tail current, so its
admittance falls and the gain rises before the splitting pair itself limits.

Fix: the model also limits each load OTA's current to its tail current. Its gain now rises by
0.57 dB at 150 mV and is 1 dB down near 333 mV. The expansion is about half the transistors', so
the model's large-signal curve is approximate and its input IP3 (make iip3) is a model figure
only.

Trim register timed at the faster of the slow libraries
-------------------------------------------------------

The first flow run repaired and timed trim_reg against sky130_fd_sc_hd's ss library at 100 C and
1.60 V. At 1.60 V the library at -40 C is the slower one (11.354 ns of setup slack against
11.645 ns, flow bench).

Fix: flow/config.mk gives the flow ss_n40C_1v60 as its slow corner and ff_n40C_1v95 as its fast
one.

Logic bench blind to the capturing edge
---------------------------------------

A trim_reg that captured on the falling edge of clk passed the logic bench with 0 failures and
the reset test with 0 unknown bits (logic bench in Icarus, with negedge clk in the register).

Cause: the bench changed wr_data and wr_en at the falling edge itself and checked the code only
after the next rising edge, so the falling-edge register caught the data within the strobe and
read back the same code at every check.

Fix: each write now raises wr_en and its data a quarter period after a rising edge and holds them
over the falling edge, and the bench checks the register just after both edges. The falling-edge
register is planted as tests/faults/trim_reg_falling_edge.patch and gives 32 failures.

Synthesis without its clock period
----------------------------------

The flow's synthesis logged that it read the clock period from the SDC but set none, and its
clock_period.txt held an empty line (flow run).

Cause: the stock flow finds the period with a text search of the SDC for ``set clk_period`` or for
the word after ``-period``. flow/trim_reg.sdc wrote ``set period 20.0`` and ``-period $period``, so the
search found the text $period, which the shell expanded to nothing when the flow wrote the file.

Fix: the SDC names the variable clk_period. clock_period.txt reads 20.0, and the synthesis log
prints "Setting clock period to 20.0".

Reference halves with no way out of the DAC row
-----------------------------------------------

The first drawing of the power-saving half put xm1b beside the bias reference in the middle of the
DAC row. LVS shorted nxb and gate_b to the segment nets seg2 and seg3 (signoff run
of signoff/balun_core.toml with --only drc,lvs).

Cause: every met2 slot of the DAC row but the nx slot carries a segment track across the whole
row, so a second drain net and a second gate net of the reference had no free track.

Fix: the reference and its half moved down to the switch row as one ten-finger device whose
fingers run ABBAABBAAB (A is xm1, B is xm1b), with the cascodes xm2 and xm2b as a second ten-finger
device beside it in the same order. The copy xm3, whose one drain net fits the free slot, took the
reference's old place in the DAC row. The tail group is 80 um wide instead of 72, inside the same
core outline, and the area stays 10991 um2.

Off current blind to a missing off switch
-----------------------------------------

The first off bench held en low from the start of the supply ramp. With the off switch left out of
the schematic and the layout it read the same 0.03 uA as the design at tt, so the planted fault
went uncaught.

Cause: iref never flowed, so vbn rose to only 35 mV on leakage with or without the switch. The
switch matters after the core has been on, when nothing else discharges the 3 pF MIM and the tail
gates on vbn: without it vbn still sits at 442 mV 1 to 5 us after en falls, and the tails draw
4.1 uA at tt (off bench on a patched copy).

Fix: the off bench now turns the core off after it has been on since the supply ramp and takes
the mean current from 1 to 5 us after en falls, as well as the mean from power-up with en low, and
off_current judges the larger. The design draws at most 0.13 uA (fast_hot, CI run), and the
planted fault reads 3.6 to 5.7 uA over the four corners.

Phase error sensitive to the LNA's DC offset
--------------------------------------------

With the input held away from vcm the phase error at code 8 moves by about 0.25 deg a millivolt in
normal mode and 0.5 deg a millivolt in power saving. At sf_cold_1v62 with vcm at 0.98 V it reads
2.87 deg for an input 5 mV below vcm (1.63 deg without offset) and 4.80 deg in power saving (2.41 deg
without offset), and
an offset of 30 mV gives 7.6 to 19 deg (single tran433 runs of bench/crossings.toml with --at
offset, extracted). The imbalance at code 8 moves by up to 0.1 dB a millivolt, which the trim
absorbs.

Cause: the input pin and the splitting pairs' spare gates then sit at different levels, so the two
splitting OTAs sink different DC currents from their outputs and the two load OTAs settle at
different operating points. The headroom bench shows it: with the input 30 mV below vcm at
sf_cold_1v62 the two load tails sit 21 mV apart (0.313 and 0.334 V), where they are equal without
offset. The load OTAs' admittances then differ in phase as well as in size.

Fix: the input is now coupled on chip. About 8 pF of stacked MIM (C_c) passes the signal from
in to a new node in_g, which carries both signal gates, and 10.6 kohm of res_high_po (R_b) ties
in_g to vcm_split, so the signal gates and the spare gates share one dc level whatever the LNA's.
With the source's dc 0.5 V below and 0.65 V above vcm at slow_cold, tran433 on the schematic gives
the same gain and phase error as with the source at vcm, and on the extracted core the lna_dc rows
read 1.57 deg and 6.23 dB at slow_cold with the source's DC at 0.45 and 1.60 V, again the same as at
vcm (extracted corner run). The datasheet's 2 mV requirement is gone. C_c and R_b were later
resized, and R_b now ties in_g to vcm_in, which also feeds vcm_split (Formula gain read across the
coupling).

Power-saving phase error at the best code near its limit
--------------------------------------------------------

At the locked corners the power-saving phase error was at most 2.35 deg (slow_hot, best code 8,
CI run). At the cold skewed crossings the best code falls to 6 or 7 and the phase error there
reaches 2.83 deg at sf_cold_1v62 and 3.63 deg at sf_cold_1v62 with vcm at 0.98 V (make
crossings), against 2.63 deg in normal mode at the same crossing. That leaves less than the
1 deg that mismatch can add at the best code.

Cause: the tail nodes keep their capacitance while their current, and with it the conductance of
the pairs' sources, halves in power saving, so the tail-node pole falls and the quadrature term
that the tail admittance gives (Phase error over the limit with the planned device table) grows.
The trim adds to it below code 8.

Not mended in this stage. Cutting the tail nodes' admittance is the next stage's design goal, and
lp_phase_error_trimmed holds the figure at the four locked corners in CI.

Mended later by the neutralising capacitors (Systematic phase error, below), which cancel that
quadrature current instead of the tail admittance. On the core with them the crossings run
(extracted) gives at most 2.38 deg in power saving at the best code (slow_hot_1v98, code 9) and
1.39 deg at sf_cold_1v62 with vcm at 0.98 V, and 1.29 deg in normal mode there.

Headroom bench refuses the schematic
------------------------------------

Run with ``--schematic``, the headroom bench stops at its own agreement check in both modes and at
every corner tried, so cm_headroom and lp_cm_headroom have no schematic figure (signoff sim of the
headroom bench at slow_cold, sf_cold_1v62 and fs_cold_1v62, on the landed project as well).

Cause: the bench sweeps the schematic with each device's fingers written as single devices, as
Magic extracts them, and requires the netlist under sign-off to give the same dc point within
1 mV. Under ``--schematic`` that netlist is the schematic itself, whose multi-finger devices the
kit's models treat differently, and the two part by 12.7 mV at the 1.3 V end of the sweep at
slow_cold (0.08 mV at the bench's vcm).

No fix in this stage. The extracted core agrees with the sweep within 0.02 mV, so the signed-off
rows stand. The headroom bench is to be rewritten with its device probes in a deck of its own.

Input coupled into vcm_load
---------------------------

The coupling capacitor was first drawn over the right half of the vcm filters' decaps, with the
vbn MIM moved to the left. On the extracted core at tt the imbalance at code 8 went from -0.040 dB
(schematic) to +0.091 dB and the phase error rose to 1.18 deg (tran433 at tt, extracted).

Cause: the capacitor's bottom plate, which is the in pin, lay over half of the vcm_load decap, its
metal 2 track and its filter resistor, and Magic extracted 9.1 fF from in to vcm_load. The load
OTAs pass vcm_load to both outputs as common mode, and about 0.5 % of the input then appeared as
imbalance and phase error.

Fix: the capacitor now lies over the vcm_split filter, which feeds both splitting OTAs alike, and
the vbn MIM moved to the right with its vss plate over the vcm_load filter. in to vcm_load fell
below 0.5 fF, and the imbalance at tt is -0.000 dB. In the same pass in_g's riser was moved off
vcm_load's and the left vss rail was cut short under the capacitor, which took in_g's capacitance
to vss from 21.7 to 17.0 fF and the phase error at tt from 1.145 to 1.136 deg.

Formula gain read across the coupling
-------------------------------------

With the input coupled, the formula bench still read its 10 MHz gain from the in pin, and
gain_formula gave 0.814 dB at tt against 0.3 dB (formula bench on the schematic at tt). The bench
was then moved to read the gain at in_g, and the circuit was left as it was. That hid the fault.
Read from the pin again, with vcm from an ideal source and through 10 kohm, the extracted core gave
0.949 and 0.875 dB at tt, and 0.45 and 0.36 dB at in_g. Across v(in_g) - v(vcm_split), the OTAs'
own differential input, it read 0.10 dB above the formula.

Cause: the coupling, not the OTAs. C_c (about 8 pF) and R_b (10.6 kohm to vcm_split) put 10 MHz on
the high-pass skirt, whose corner lay at 3.1 to 4.4 MHz. R_b's signal current also flowed into
vcm_split's 10 pF decap, so the spare gates followed in_g at 10 MHz. in_g's 0.2 pF of gates
against C_c cost another 0.2 dB at every frequency.

Tried, on the schematic at tt with the formula bench, and at tt and slow_cold with the lna_settle
and wake benches. A larger R_b alone lengthens the LNA's settling, so the first three trials put an
lvt pfet (gate on en) across R_b, on while the core is off:

.. list-table::
   :header-rows: 1

   * - trial
     - gain_formula at tt (dB)
     - what failed
   * - R_b 42 kohm, C_c as built, pfet 5/0.35
     - 0.300
     - gain_formula at its limit
   * - R_b 42 kohm, C_c 45 x 63 um, pfet 5/0.35
     - 0.178
     - lna_settle_time 2.79 us at slow_cold, through the pfet, which is weak near vcm there
   * - R_b 21 to 42 kohm, C_c 45 x 70 um, 20 pF on vcm_split, pfet 12/0.35
     - 0.118 to 0.166
     - in_g 0.38 to 0.91 mV from vcm_split at the end of the wake record, against the bench's
       0.4 mV: after the gates take their charge at wake, vcm_split recovers from the vcm pin over
       about 1 us and in_g lags it by R_b C_c times its slope

A linear model of the network, fitted to these runs, found no C_c, R_b and decap without the switch
that met both 0.25 dB and the 3 us settling row, because the same R_b C_c sets the 10 MHz loss and
in_g's lag behind vcm_split.

Fix: R_b returns to a new node, vcm_in, which 10 kohm of res_high_po filters from the vcm pin and
two MOS decaps (about 3.3 pF) hold, and vcm_in feeds vcm_split through its own resistor (about
15 kohm into 15 pF). That resistor's time constant into vcm_split matches R_b's into C_c, so in_g
and vcm_split follow any move of vcm_in alike, and the wake's gate charge and the LNA's step leave
no lag between them. vcm_split no longer carries R_b's current, so it stays still at 10 MHz. C_c grew
to 45 x 57.5 um a plate (about 10.4 pF) and R_b to about 19 kohm, which moves the high-pass corner
to about 0.75 MHz, and met2 shields on vss over the decaps under C_c cut the in pin's coupling into
vcm_split from 46 to 26 fF. A first cut of this network with C_c 45 x 70 um and unmatched
resistors read 0.107 dB but settled in 3.09 us at slow_cold. The formula bench now reads the pin
with vcm from both sources and fits its tone from 700 ns, after the lower corner has forgotten the
tone's start. gain_formula is 0.158 dB at tt on the schematic and 0.197 dB on the extracted core,
the same within 0.002 dB for vcm sources of 0.3, 1, 3 and 10 kohm and an ideal one.

Mode testbench past its time limit in CI
----------------------------------------

In the first CI run on the core with the mended coupling, the mode testbench's deck at tt did not
finish within the 10 minutes that every deck was given, so mode_change_time had no value at tt and
the run failed. At slow_cold the same deck took 602 s, the wake deck 418 s and the trim deck in
power saving 472 s.

Cause: the decap array grew from seven units to twelve, which Magic extracts as 120 devices against
70, and CI runs eight testbenches at once, which slows each. Run alone, the mode testbench at tt took
488 s on the core before the change and 557 s after it, and the trim testbench at tt 280 and 310 s.

Fix: the mode, wake and trim decks have 20 minutes (the late-vcm wake record 28), within signoff's
30 minutes a run. In a later CI run on the same circuit (1516 s of wall time) signoff started the
benches in the order of the rows that first name them, eight at a time, and the mode decks started
598 s into the rows and ended at 1110 s. The own rows of the mode, wake and off benches and of the
trim bench in power saving now come first among the own rows of signoff/balun.toml, so that those
transients start before the short benches.
The next CI run's rows took 905 s, and the whole run 1262 s.

Bandwidth referred to the coupling's skirt
------------------------------------------

The bandwidth row refers its -3 dB edge to the 10 MHz gain. With the input coupled, that gain
lies on the high-pass skirt (5.04 dB at tt against 5.68 dB at 100 MHz), and the edge moved out to
2612 MHz where the midband reference gives 2443 MHz (ac bench on the schematic at tt).

Cause: the input's high-pass corner lies near 4 MHz, so 10 MHz is no longer midband.

Fix: the ac bench also reads the edge and the high-pass corner from the 100 MHz gain (bw_mid_mhz,
highpass_mhz), and the own row bandwidth_midband holds that edge to 800 MHz at the four corners.
The locked bandwidth row keeps its 10 MHz reference, and lp_bandwidth now uses the midband figure.

Wake bench reading its own power-up
-----------------------------------

With the coupling and the hold switches on the schematic, the wake bench at slow_cold read a wake
time of 0.60 us from the phase, against 0.171 us without the coupling, and the outputs sat at
0.795 V when en rose.

Cause: the bench ramped the supply and raised en 1.4 us later. The mixer port's coupling
capacitors charge through the fixture's mixer bias with about 6 us, and the hold switches carried
that charging current, while in_g and vcm_split still settled with the coupling's slow pole. The
settle measure accepted the drifting record, because each late window had only to lie within half
a tolerance of the last 100 ns.

Fix: the wake bench starts from the DC operating point with en low, where the coupling, the vcm
filters and the mixer's coupling capacitors are settled, and raises en and iref 50 ns later. It
prints v(in_g) - v(vcm_split) at en's edge and at the end of the record and fails above 0.4 mV,
and the mode bench does the same. The settle measure now carries the trend of the settled windows
over the whole span from the edge and refuses a record whose trend exceeds half a tolerance (a
500 ns settling cut 1.4 us after the edge fails in tests/test_measure_settle.py). The wake time at
slow_cold is 0.139 us on the schematic.

Common-mode dip at wake
-----------------------

wake_cm_step read 312.8 mV at tt and 319.7 mV at slow_cold on the extracted core (wake bench),
against 50 mV, and on the present core 301.3 and 307.3 mV (modes run). The outputs and the
mixer's side of the coupling capacitors dip together by about 0.31 V for about 5 ns, some 45 ns
after en rises, and the common mode that lasts to the end of the wake is -7.1 mV at tt and
-26.7 mV at slow_cold.

Cause: while off, each OTA's pfet mirror gate floats to about 1.64 V, and in the on state it sits
at 0.81 V. When vbn crosses the tails' threshold, both devices of each pair draw current, the
diode-side one from the mirror gate and the output-side one from the output, while the pfets stay
off until the gate has fallen about 0.6 V. The output therefore shares the mirror gate's charge,
roughly in the ratio of their capacitances, however fast the tail current arrives. The gate
cannot be held near its on-state level while off without the pfet conducting, which the off
current does not allow.

Tried, on the schematic at tt unless named: the hold switches kept on for 150 ns past en, from
1/0.35 to 40/0.35, left 240 to 164 mV, limited by vcm_load's 1.7 pF decap, which supplies the
charge; iref ramped over 300 ns and over 1 us left 275 and 236 mV; an nfet_01v8_lvt clamp from
each splitting OTA's output to vcm_load with its gate on that OTA's mirror gate, w 2 and 8, l 0.15,
left 310.7 and 309.4 mV, because the mirror gate falls together with the output.

Outcome: not mended. The row stays on signoff/pending with its figure. The hold switches do hold
the off state (off_output_level, 0.43 mV at slow_cold, extracted corner run, against 466 mV
without them in the CI run's planted fault), so the step that lasts is the on-state offset alone.

Model bench refusing the schematic
----------------------------------

The model bench stopped under ``--schematic`` with no capacitor on outp and outn, because it reads
the output wiring from the extracted netlist, so the model could not be checked on the schematic
while the coupling was being drawn.

Fix: the bench takes zero wiring when the netlist's balun_core is the schematic's, line for line,
and still fails on any other netlist that carries no output capacitance.

First drawing of the coupling against the rules
-----------------------------------------------

The first layout with the coupling capacitor, R_b and the hold switches failed Magic's DRC in three
places: each hold switch's unused outer gate contact left a metal 1 pad under the minimum area,
bare via2 and via3 stacks left metal 3 pads under the minimum area, and separate metal 5 tabs on
the upper capacitor broke the metal 5 width and spacing rules.

Cause: the script's via helpers draw only the cut and its enclosures, and the generator's unused
contact carries no strap.

Fix: the unused gate pad is widened to the minimum area, the stacked vias go through a helper
(via23) that also draws the metal 3 landing, and the in riser and its strap to the upper
capacitor's contacts are drawn as two joined metal 5 rectangles.
The core passes DRC and LVS in signoff/balun_core.toml (CI run).

Systematic phase error
----------------------

The extracted core left a phase error at the best trim code of -1.86 deg at 433 MHz and -4.36 deg
at 915 MHz at slow_cold in normal mode, and -2.34 deg at 433 MHz in power saving. The error is
one-signed and grows about linearly with frequency.

Cause: each splitting pair is driven at one gate, and its tail node's capacitance passes part of
that drive as a common-mode current in quadrature, of the same sign at both outputs. The current
trim moves the trimmed load's mirror pole and corrects the phase only as a side effect of the
amplitude (0.30 deg a code in normal mode, 0.56 deg in power saving, at 433 MHz).

Tried, with ideal capacitors added to the extracted core of the CI run, .ac at the 16 codes,
nominal devices:

- Capacitance on outn alone, the element of a phase trim. 20 and 40 fF bring the slow_cold
  normal-mode figure at 433 MHz to -1.00 and -0.14 deg, but the unequal load moves the imbalance
  with frequency. At fast_hot in power saving, 915 MHz, the code-8 imbalance grows from +0.35 dB to
  +0.73 and +1.09 dB, and with 40 fF code 15 still leaves 0.46 dB. A switched capacitance would
  therefore need a code for each band and would not trim phase apart from amplitude. Not taken.
- Two equal capacitors from in_g to outp and outn, which inject the opposite common-mode current
  and leave the differential gain alone. At slow_cold, 10, 15, 20 and 25 fF gave -1.03, -0.62,
  -0.20 and +0.22 deg at 433 MHz. The error they cancel falls with the faster devices, so the same
  capacitor overshoots at fast_hot (+0.40 deg at 12 fF, +0.71 at 15 fF, +1.22 at 20 fF). 15 fF
  balances the corners: +0.27 (tt), -0.62 (slow_cold), -0.01 (slow_hot) and +0.71 deg (fast_hot)
  at 433 MHz, and -1.71 to +1.17 deg at 915 MHz, for 0.05 dB of gain at tt. Over 20 mismatch
  samples at slow_cold the power-saving best-code phase moved from a mean of -2.56 deg to -0.56
  deg, its spread (0.80 deg) unchanged.

Outcome: the two capacitors are drawn as a mirrored pair of 2.6 x 2.6 um MIMs, each top plate on
in_g and each bottom plate on its output's riser. The kit's MIM follows the capacitance corner
(15.1 fF at tt, 18.1 fF at slow_cold, 12.6 fF at fast_hot) and the wiring adds 0.9 fF a side. On
the extracted core (band bench, four corners) the best-code phase error at 433 MHz in normal mode
is 0.29 to 0.55 deg, and at 915 MHz at most 1.32 deg, for 0.04 to 0.06 dB of gain.

Two-point sweep losing its end
------------------------------

The band bench's first deck read 433 and 868 MHz from ``ac lin 2 433meg 868meg``, and ngspice
returned one data row, 433 MHz alone.

Fix: the deck sweeps three points (433, 650.5 and 868 MHz) and reads the two ends, and the lookup
fails on any band point missing from a grid instead of interpolating.

Phase yield in power saving
---------------------------

On the core before the neutralising capacitors, lp_phase_yield read 0.98 at slow_cold (98 of 100
samples within 4 deg, worst -4.26 deg, extracted), against 0.99.

Cause: the one-signed systematic phase error in power saving (mean -2.50 deg over the samples) and
the pairs' mismatch spread (sigma 0.73 deg) together reach past 4 deg.

Fix: the neutralising capacitors (Systematic phase error, above) move the mean to +0.05 deg with
the same spread; the row reads 1.00, worst -2.05 deg (``make phase-yield``, extracted).

Temperature set from a loop variable
------------------------------------

The trim-drift bench first stepped the temperature with ``option temp = $temp`` inside a ``foreach``
loop. ngspice changed the temperature but printed "bad type given for option temp", which the
bench's log check rightly takes for a failed run.

Fix: the bench writes one copy of the sweep for each temperature with the value spelled out. It
matched fresh runs at -40 and 85 C to six digits, with and without mismatch.
