Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Findings R1 to
R10 came from that review and were fixed in the plan before the first circuit was drawn. V1 came
from a second reading of the plan and the specification. Each finding is kept here with the test
or run that covers it. Figures are from ngspice on the schematic, in the CI run and the corner run
that the README names. No row has run on an extracted netlist yet.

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
     - cm_headroom at slow_cold: 138 mV, window 0.81 to 1.13 V (CI run). At fast_hot the margin
       is 197 mV (corner run). In the crossings run (make crossings, doc/corners.rst) every device
       stays saturated at all twelve crossings, the narrowest margin being 87 mV at sf_cold_1v62.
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
     - idd bench from a supply ramp: 2.254 mA at tt, trimmed tail 388 uA at code 8, 311 uA at code
       0 and 455 uA at code 15 (CI run). The trim bench reaches +1.53 and -1.14 dB at codes 0 and
       15 at tt.
   * - R4
     - The mismatch budget left out the pfet mirror ratio. At the first mirror size the sigma of
       the untrimmed imbalance was 0.36 dB and a 100-sample yield could read below 95 %.
     - serious
     - Mirrors sized for match and the trim made wide enough. The mirrors are 70/0.2 (14 um2), less
       area than planned, to keep the mirror pole near 2.5 GHz for the phase error (D1 below).
     - trim_yield and trim_bracket at slow_cold: 1.00 of 100 samples each. The untrimmed
       imbalance has a sigma of 0.21 dB at slow_cold against a trim reach of +1.40 and -1.32 dB
       (corner run). In the 1000-sample run (make mc, doc/corners.rst) every sample is trimmable
       and the sigma is 0.205 dB.
   * - R5
     - One length could not serve both the output conductance and the bandwidth, so gain_typical
       or bandwidth failed.
     - serious
     - Lengths of 0.35 um (pairs), 0.2 um (mirrors) and 0.5 um (tails), and the gain centred by the
       load pair's width (80/0.35 against 50/0.35 for the splitting pair).
     - gain_typical 6.04 dB at tt, gain 5.91 to 6.55 dB, bandwidth at least 1857 MHz at slow_hot
       (CI run).
   * - R6
     - The load OTA's inverting input and output are one net in the flat extracted core, so a
       stability bench on the extracted core has nowhere to break the loop.
     - serious
     - Stability is a command bench on the schematic with Tian's probe, three loops in six .ac runs
       a corner. The extracted output capacitance is added once the core is drawn.
     - load_stability: at least 74.3 deg at slow_cold (CI run), with the trimmed side at code 15
       the worst loop. The extracted capacitance is pending with the layout.
   * - R7
     - The systematic imbalance at code 8 could put the best code on the trim's narrow side.
     - moderate
     - The first trim run found outn above outp at code 8 (0.04 dB at tt, 0.20 dB at slow_cold),
       the opposite of the plan's sign, so the trimmed DAC moved to ota_load_p, where a lower code
       corrects it on the trim's wide side.
     - imbalance_trimmed at most 0.081 dB, best code 7 or 8 at every corner (CI run).
   * - R8
     - Codes 0 and 15 run inside a sample keep that sample's mismatch, so the yield read 1.00
       whatever the mismatch.
     - moderate
     - The yield bench runs code 8 with the sample's mismatch and codes 0 and 15 in a second deck
       whose header turns mismatch off, all in .ac at 433 MHz.
     - yield bench. The nominal code 0 and 15 figures are constant over the samples. The .ac
       imbalance at code 8 (-0.203 dB at slow_cold) agrees with the transient's (-0.203 dB).
   * - R9
     - Benched alone, ota_load carried 300 uA instead of its 375 uA in the core, and the formula
       was 0.86 dB off.
     - moderate
     - The formula's OTA benches put ota_load on a trim_dac at code 8 and feed both OTAs from a
       bias_tree with the core's vbn decap.
     - gain_formula 0.017 dB at tt (CI run). It is 0.54 dB at slow_cold, a corner that the row
       does not judge, because of D2 below.
   * - R10
     - No CPU budget for CI.
     - moderate
     - CPU table in the plan.
     - The whole CI run took the wall time recorded in the README. The layout, model and flow are
       not in it yet.
   * - V1
     - vcm acts as a second signal input. The splitting tails move by half the input, the spare
       gates feed that back to vcm through their capacitance, and the load OTAs copy vcm to both
       outputs in phase, which adds a phase error that the trim cannot remove. An ideal bench vcm
       hides it.
     - serious
     - The fixture drives vcm from 10 kohm, the largest source impedance allowed, with a
       ground-referred signal, and its noise is in the noise bench. In the core, vcm reaches the
       spare gates and the load references through separate RC filters, and the spare-gate node
       carries 10 pF of MOS decap. Without the filters, at 10 kohm, the gain fell by 2.7 dB and the
       phase error rose to 3.4 deg at tt.
     - vcm_phase and vcm_gain (own rows): the output phase moves by at most 0.0074 deg and the gain
       by 0.00007 dB between an ideal vcm and 10 kohm (CI run). noise includes the 10 kohm source.

Changes made while designing
----------------------------

Two changes went beyond the plan and have not had an independent review.

D1. With the planned sizes the phase error was 4.3 deg at tt and 6.5 deg at slow_hot. The tail
node admittance of each splitting OTA makes its driven device carry more signal current than the
coupled one, and because the driven device is on the mirror side in one OTA and on the output side
in the other, the mirror's lag weighs differently on the two outputs. The fix is smaller tail units
(16/0.5), a wider splitting pair (50/0.35), faster mirrors (70/0.2) and a 3 pF MIM decap on vbn.
The phase error is now at most 1.27 deg (phase_error row, slow_hot).

D2. Each splitting OTA's pair drains sit about 0.4 V apart (mirror diode against output), so the
OTA sources a systematic current of up to about 45 uA at slow_cold into the output node. The load
OTA sinks it, which unbalances the load pair and lowers its conductance in the core. The gain
stays within its rows at every corner, but the formula's OTA benches, which hold each output at
vcm, do not see it, so the formula agrees only at tt.
