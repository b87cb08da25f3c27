adagio-balun datasheet
======================

adagio-balun is an electronically trimmed active balun for the receive chain of a 433 MHz
ISM-band radio on SKY130. It converts the low-noise amplifier's single-ended output into
differential drive for a voltage-mode double-balanced passive mixer, with 6 dB of differential
gain from one supply of 1.62 to 1.98 V over -40 to 85 C. The core (balun_core) is built from
transistors, resistors and capacitors of the sky130A PDK and drawn in Magic. It measures
10991 um2. Besides its normal mode it has a power-saving mode at about half the supply current and
an off mode that draws leakage only (Modes).

The balun is an OTA power-splitting balun. Two identical five-transistor OTAs (ota_split) are
driven in antiphase from the one input, and each output is loaded by a diode-connected OTA
(ota_load), so each side's gain is the splitting OTA's transconductance over the load OTA's
conductance in parallel with the mixer's port. Gain balance is set by a 4-bit current-steering
trim DAC (trim_dac) on the tail of ota_load_p. A second trim_dac, tied to code 8, sits on the tail
of ota_load_n so that both load tails have the same devices.

Block diagram
-------------

::

                 vcm_split                 vcm_load
                  |                          |
      in ---+--[+ ota_split_p -]     [+ ota_load_p -]--+
            |         |                      |   tail  |
            |         +---------- outp ------+---------+---- outp
            |                                    |
            |                             trim_dac (trim3..trim0)
            |
            +--[- ota_split_n +]--vcm_split
                      |
                      +---------- outn ------+---------+---- outn
                                             |   tail  |
                                     [+ ota_load_n -]--+
                                      |          |
                                   vcm_load   trim_dac (code 8)

      vcm --RC--> vcm_split (10 pF MOS decap)     vcm --RC--> vcm_load (1.7 pF MOS decap)
      iref --> bias_tree --> vbn (3 pF MIM decap) --> every tail unit and DAC segment
      en --> bias_tree (off switch on vbn)        lp --> bias_tree (second half of the reference)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - pin
     - direction
     - description
   * - in
     - input
     - RF input from the LNA, DC-coupled, biased at vcm by the LNA
   * - outp, outn
     - output
     - differential output to the mixer's RF port, which must be AC-coupled (see Mixer interface)
   * - vcm
     - input
     - common-mode reference, 0.95 V (0.92 to 0.98 V) at every corner, DC only, source impedance
       up to 10 kohm
   * - iref
     - input
     - 50 uA reference current into the pin (the pin sits at about 0.76 V in normal mode), turned
       off by the radio while en is low
   * - en
     - input
     - enable from the radio's sequencer, static CMOS, active high; low turns the core off
       (Modes), and must stay low until the trim register has been reset
   * - lp
     - input
     - power saving from the trim register, static CMOS, active high, 0 after reset
   * - trim3..trim0
     - input
     - static CMOS trim code from the trim register, 8 after reset
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - condition
     - value
   * - supply vdd
     - 1.62 to 1.98 V, one supply
   * - temperature
     - -40 to 85 C
   * - input
     - 433 MHz from a 200 ohm source whose DC is within 2 mV of vcm
   * - vcm
     - 0.95 V nominal, 0.92 to 0.98 V, driven from at most 10 kohm
   * - iref
     - 50 uA into the pin
   * - load
     - the mixer's RF port: 4 kohm of res_high_po across outp and outn, an nfet_01v8 switch pair
       (W/L 8/0.15 um) and 100 fF of cap_mim_m3_1 on each side
   * - trim
     - static levels on trim3..trim0, code 8 at reset
   * - modes
     - static levels on en and lp; iref off while en is low

The IP is characterised at four corners:

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 18 14 26

   * - corner
     - process
     - supply (V)
     - temperature (C)
     - res and cap
     - sets
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - typical figures
   * - slow_cold
     - ss
     - 1.62
     - -40
     - high
     - headroom, gain maximum, trim yield
   * - slow_hot
     - ss
     - 1.62
     - 85
     - high
     - bandwidth, noise
   * - fast_hot
     - ff
     - 1.98
     - 85
     - low
     - gain minimum

Electrical characteristics
--------------------------

The typical figure is the one at tt, and min and max are taken over the four corners, with the
corner that sets each in parentheses. The trim is at code 8 and mismatch is off unless a row says
otherwise. The last column names the testbench and the netlist. Every figure comes from the
extracted corner run (see Runs), except the input common mode (interface run) and the area.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 9 19 20

   * - parameter
     - min
     - typ
     - max
     - unit
     - specification
     - testbench, netlist
   * - differential gain at 433 MHz
     - 6.01 (fast_hot)
     - 6.04
     - 6.45 (slow_cold)
     - dB
     - 4.5 to 8, and 5.5 to 6.5 at tt
     - tran433, extracted
   * - differential gain at 10 MHz
     - 5.67 (fast_hot)
     - 5.86
     - 6.40 (slow_cold)
     - dB
     -
     - ac, extracted
   * - -3 dB bandwidth, from the 10 MHz gain
     - 1618 (slow_hot)
     - 1986
     - 1986 (tt)
     - MHz
     - at least 800
     - ac, extracted
   * - gain peaking above the 10 MHz gain
     - 0.07 (slow_cold)
     - 0.35
     - 0.72 (fast_hot)
     - dB
     -
     - ac, extracted
   * - phase error from 180 deg at 433 MHz
     - 0.75 (fast_hot)
     - 1.07
     - 1.56 (slow_hot)
     - deg
     - at most 4
     - tran433, extracted
   * - amplitude imbalance at 433 MHz, outp over outn
     - -0.19 (slow_cold)
     - -0.03
     - +0.03 (fast_hot)
     - dB
     -
     - tran433, extracted
   * - imbalance at the best trim code
     - 0.0002 (slow_cold)
     - 0.027
     - 0.067 (slow_hot)
     - dB
     - at most 0.2
     - trim, extracted
   * - phase error at the best trim code
     - 0.75 (fast_hot)
     - 1.07
     - 1.82 (slow_cold)
     - deg
     - at most 4
     - trim, extracted
   * - input-referred noise density at 433 MHz, 200 ohm source excluded, 10 kohm on vcm included
     - 3.34 (slow_cold)
     - 4.17
     - 5.01 (slow_hot)
     - nV/rtHz
     - at most 12
     - noise, extracted
   * - input 1 dB compression point, peak
     - 323 (slow_cold)
     - 344
     - 344 (tt)
     - mV
     - at least 60
     - p1db, extracted
   * - supply current into vdd, iref excluded
     - 2.213 (slow_hot)
     - 2.253
     - 2.264 (fast_hot)
     - mA
     - at most 2.9 at tt
     - idd, extracted
   * - supply current at codes 0 and 15
     -
     - 2.262 and 2.246
     -
     - mA
     -
     - idd, extracted
   * - output common mode
     - 0.916 (slow_cold)
     - 0.940
     - 0.967 (fast_hot)
     - V
     -
     - ac, extracted
   * - input common mode
     - 0.950
     - 0.950
     - 0.950
     - V
     -
     - interface, extracted
   * - distance from vcm to the nearer edge of the vcm window
     - 129 (slow_hot)
     - 167
     - 195 (fast_hot)
     - mV
     - at least 50 at slow_cold
     - headroom, schematic, dc point matched to the extraction within 0.22 mV
   * - load OTA phase margin
     - 75.7 (slow_cold)
     - 76.2
     - 78.1 (fast_hot)
     - deg
     - at least 60
     - stability, schematic half-circuits with the extracted wiring capacitance
   * - share of 100 mismatch samples within the reach of codes 0 and 15
     - 1.00
     - 1.00
     - 1.00
     -
     - at least 0.95 at slow_cold
     - yield, extracted
   * - sigma of the untrimmed imbalance, 100 mismatch samples
     - 0.153 (slow_hot)
     - 0.175
     - 0.236 (slow_cold)
     - dB
     -
     - yield, extracted
   * - gain change from an ideal vcm source to 10 kohm
     - 0.00001 (slow_cold)
     - 0.00002
     - 0.00002 (fast_hot)
     - dB
     - at most 0.1
     - vcm, extracted
   * - phase change from an ideal vcm source to 10 kohm
     - 0.0054 (slow_hot)
     - 0.0070
     - 0.0082 (fast_hot)
     - deg
     - at most 0.5
     - vcm, extracted
   * - area
     -
     - 10991
     -
     - um2
     -
     - balun_core.area_um2 from signoff run signoff/balun_core.toml, drawn layout

The vcm window (headroom testbench, swept on the schematic with the extracted core's dc point
checked) lies between 0.783 and 1.422 V at tt and narrows to 0.814 to 1.137 V at slow_cold. Every
row holds for vcm from 0.92 to 0.98 V, which ``make crossings`` shows with vcm at both ends at
slow_cold and at the cold skewed crossings (sf and fs at 1.62 V and -40 C). The narrowest case is
sf_cold_1v62 with vcm at 0.98 V, whose window ends at 1.038 V, 57.6 mV above vcm (doc/corners.rst).
The LNA's DC level must follow vcm within 2 mV, because an offset between the input and vcm moves
the phase error (Mixer interface).
The 1000-sample run at slow_cold on the extracted core finds a sigma of 0.212 dB for the untrimmed
imbalance and every sample within the trim's reach.

Trim
----

The trimmed trim_dac adds binary-weighted segments of 1/8, 2/8, 4/8 and 8/8 of a 75 uA tail unit
to the tail of ota_load_p. A lower code takes current from that tail, lowers its load OTA's
conductance and raises outp against outn. At tt the tail carries 311 uA at code 0, 388 uA at
code 8 and 455 uA at code 15 (idd testbench, load tail currents read from the schematic). Current
that is steered off goes to vdd, so the supply current hardly depends on the code. It changes by
0.7 % from code 0 to code 15. Code 8 is the reset code and the untrimmed state.

The table gives the imbalance at 433 MHz (outp over outn) at every code, from the trim testbench of
the extracted corner run, without mismatch. The best code is 8 at tt, slow_hot and fast_hot and
7 at slow_cold. One code moves the imbalance by 0.15 to 0.24 dB.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18

   * - code
     - tt (dB)
     - slow_cold (dB)
     - slow_hot (dB)
     - fast_hot (dB)
   * - 0
     - +1.539
     - +1.443
     - +1.477
     - +1.738
   * - 1
     - +1.323
     - +1.218
     - +1.266
     - +1.499
   * - 2
     - +1.117
     - +1.002
     - +1.063
     - +1.271
   * - 3
     - +0.913
     - +0.788
     - +0.863
     - +1.048
   * - 4
     - +0.712
     - +0.579
     - +0.664
     - +0.830
   * - 5
     - +0.522
     - +0.381
     - +0.477
     - +0.623
   * - 6
     - +0.337
     - +0.188
     - +0.294
     - +0.422
   * - 7
     - +0.156
     - -0.000
     - +0.115
     - +0.227
   * - 8
     - -0.027
     - -0.190
     - -0.067
     - +0.031
   * - 9
     - -0.197
     - -0.366
     - -0.236
     - -0.152
   * - 10
     - -0.360
     - -0.534
     - -0.397
     - -0.328
   * - 11
     - -0.522
     - -0.703
     - -0.558
     - -0.501
   * - 12
     - -0.683
     - -0.869
     - -0.718
     - -0.671
   * - 13
     - -0.836
     - -1.027
     - -0.870
     - -0.835
   * - 14
     - -0.984
     - -1.179
     - -1.017
     - -0.993
   * - 15
     - -1.131
     - -1.331
     - -1.163
     - -1.149

Modes
-----

The core has three modes, set by two pins. en comes from the radio's sequencer and lp from the trim
register, and both are static CMOS levels on vdd.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 66

   * - mode
     - en
     - lp
     - what changes
   * - normal
     - 1
     - 0
     - every tail unit carries 75 uA, 2.253 mA at tt
   * - power saving
     - 1
     - 1
     - every tail unit and DAC segment carries about half its current, 1.171 mA at tt
   * - off
     - 0
     - x
     - no tail current; vdd draws leakage only, at most 0.10 uA

Power saving switches a second, equal half of the bias reference (xm1b with its own cascode xm2b)
in parallel with the first. For the same 50 uA of iref, vbn falls until each half carries 25 uA,
and every device on vbn follows, so the load-to-split tail ratio stays 1/1.6 and the trim keeps
its span in proportion. The half is switched at its gate: an nfet passes vbn to it while lp is
high, and a second nfet holds it at vss while lp is low, so no switch carries the reference
current. The two halves are drawn as one ten-finger device with the fingers in the order
ABBAABBAAB.

Off is entered by taking en low. An inverter on en drives one nfet_01v8 switch (2/0.15 um) that
holds vbn, and iref with it, at vss, so every tail unit, DAC segment and the bias copy stop at a
defined gate voltage. The radio must turn its iref source off with en. If iref stays on, its
50 uA flows into the switch, the pin sits at 19 to 29 mV, and the supply that feeds iref carries
50.0 uA (off testbench, CI run). The vcm filters' decaps stay charged from the vcm pin, which the
radio keeps driven, and the outputs float on the mixer's resistor and coupling capacitors.

After reset the trim register gives lp 0 and trim 4'b1000, so the core comes up in normal mode at
code 8. Before reset, trim and lp are unknown, so en must stay low until reset has been asserted
(Trim register). One trim code does not serve both modes, because the trim step and the
systematic imbalance differ between them: the radio stores one code for each mode and writes it
with lp. Without mismatch the best code is 8 in power saving at all four corners, and 8 in normal
mode except at slow_cold, where it is 7.

Power-saving characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The typical figure is the one at tt, and min and max are taken over the four corners. Each figure
is the normal testbench run with lp high, on the extracted core, from the CI run (or the extracted
corner run where a row is judged at one corner in CI), without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 9 19 20

   * - parameter
     - min
     - typ
     - max
     - unit
     - own row
     - testbench, netlist
   * - differential gain at 433 MHz, code 8
     - 6.19 (slow_hot)
     - 6.22
     - 6.57 (slow_cold)
     - dB
     - 4.5 to 8
     - tran433, extracted
   * - -3 dB bandwidth, from the 10 MHz gain
     - 1010 (slow_hot)
     - 1241
     - 1241 (tt)
     - MHz
     - at least 800
     - ac, extracted
   * - phase error from 180 deg at 433 MHz, code 8
     - 1.03 (fast_hot)
     - 1.64
     - 2.35 (slow_hot)
     - deg
     - at most 4
     - tran433, extracted
   * - imbalance at the best trim code
     - 0.045 (tt)
     - 0.045
     - 0.102 (fast_hot)
     - dB
     - at most 0.2
     - trim, extracted
   * - phase error at the best trim code
     - 1.03 (fast_hot)
     - 1.64
     - 2.35 (slow_hot)
     - deg
     - at most 4
     - trim, extracted
   * - input-referred noise at 433 MHz
     - 4.05 (slow_cold)
     - 5.02
     - 6.03 (slow_hot)
     - nV/rtHz
     - at most 12
     - noise, extracted
   * - supply current, code 8, no signal
     - 1.152 (slow_hot)
     - 1.171
     - 1.175 (fast_hot)
     - mA
     - at most 1.3 at tt
     - idd, extracted
   * - distance from vcm to the nearer edge of the vcm window
     - 202 (slow_cold)
     - 245
     - 283 (fast_hot)
     - mV
     - at least 50 at slow_cold
     - headroom, schematic swept, extracted dc point checked
   * - load OTA phase margin
     - 78.3 (slow_cold)
     - 79.3
     - 82.6 (fast_hot)
     - deg
     - at least 60
     - stability, schematic half-circuits with extracted wiring

Against normal mode, power saving raises the gain by 0.12 to 0.37 dB, because the splitting OTAs'
systematic output current shifts with the bias, lowers the bandwidth to about 60 % and raises the
phase error by about half, because the tail nodes' poles fall with the current. At the cold skewed
crossings the phase error at the best code reaches 3.63 deg (make crossings, doc/corners.rst), and
Design failures (Power-saving phase error at the best code near its limit) gives the cause.

Off current, wake and mode change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The off testbench (bench/off.sp) draws iref from vdd through its own source, gated by en, so the
supply current counts it. It takes the mean vdd current from 1 to 5 us after en falls, the core
having been on since a 1 us supply ramp, and over 150 to 200 us after a supply ramp with en low.
The wake testbench (bench/wake.sp) ramps the supply with en low, holds it off for 1.4 us, then
raises en and iref together with a 5 mV tone at 433 MHz on the input. The load is the mixer's RF
port AC-coupled through two 110 x 110 um MIM capacitors, as in the interface testbench. Gain and
phase error are fitted in three-period windows that slide by one period, and the wake time runs
from en's edge to the end of the last window whose gain lies more than 0.1 dB, or whose phase
error lies more than 1 deg, from the settled values. The excursion is the largest differential
voltage at the mixer's side of the coupling capacitors during the wake. The mode testbench
(bench/mode.sp) toggles lp while the core is on and gives the longer of the two settling times to
0.1 dB of the new mode's gain.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - limit (own row)
   * - off current, after the core has been on (uA)
     - 0.022
     - 0.018
     - 0.027
     - 0.101
     - at most 1
   * - off current, from power-up (uA)
     - 0.0012
     - 0.0006
     - 0.0029
     - 0.077
     -
   * - iref supply current with iref left on while off (uA)
     - 50.0
     - 50.0
     - 50.0
     - 50.1
     -
   * - wake time (us)
     - 0.136
     - 0.192
     - 0.159
     - 0.106
     - at most 1
   * - largest differential excursion at the mixer during the wake (mV)
     - 18.5
     - 22.3
     - 18.2
     - 18.5
     -
   * - settled differential amplitude at the mixer (mV)
     - 9.88
     - 10.36
     - 9.90
     - 9.83
     -
   * - mode change time, normal to power saving (us)
     - 0.009
     - 0.007
     - 0.007
     - 0.012
     -
   * - mode change time, power saving to normal (us)
     - 0.014
     - 0.014
     - 0.018
     - 0.016
     - at most 1 (the longer)

The off figures come from the CI run. The wake and mode change figures come from ``make modes``,
which runs both testbenches at the four corners. CI runs them at tt and slow_cold, where they give
the same figures. During the wake the phase settles last at every corner. The excursion includes
the tone and is at most 2.2 times the settled amplitude, while the outputs' common mode rises from
its off level (0.43 V at slow_cold to 0.58 V at fast_hot) to its operating level.

Mixer interface
---------------

The outputs sit at vcm plus the load OTAs' offset, 0.916 V at slow_cold. An nfet_01v8 mixer switch
whose gate is at vdd cannot conduct at that level at 1.62 V, so the mixer's RF port must be
AC-coupled and the mixer must bias its own side of the coupling capacitors low enough for its
switches. The input is DC-coupled at vcm, and an offset between the LNA's DC and vcm appears at the
outputs as a differential offset twice as large. The coupling capacitors keep that offset away from
the mixer.

The offset also unbalances the two load OTAs' operating points and moves the phase error, by about
0.25 deg a millivolt in normal mode and 0.5 deg a millivolt in power saving at the cold corners.
The LNA's DC level must therefore follow vcm within 2 mV, for example by taking its output bias from
the same reference. ``make offsets`` runs the tran433, trim and headroom testbenches with the input
2 mV below and above vcm at both ends of the vcm range, at slow_cold and at the cold skewed
crossings, in both modes, and every row holds. The closest is the phase error at the best code in
power saving, 3.99 deg at sf_cold_1v62 with vcm at 0.98 V and the input 2 mV below it, against
4 deg (doc/corners.rst, Input offset at the ends of the vcm range).

The interface testbench (bench/interface.sp, run by ``make interface``) drives two copies of the
extracted core from the same source. One drives the port of the row testbenches directly, with its
switches off. The other drives the mixer's port through two cap_mim_m3_1 coupling capacitors. On
that side the port has the same 4 kohm res_high_po and 100 fF MIM capacitors, its switches hold one
LO phase (one switch of each pair with its gate at vdd, the other with its gate at vss), and the IF
nodes are biased at 0.3 V through about 200 kohm of res_high_po each. The testbench compares the
two differential gains at 433 MHz by .ac and searches for the smallest coupling capacitor that
keeps the AC-coupled gain within 0.1 dB of the DC-coupled one. The search doubles the capacitance
from a 10 um square upwards and then bisects ten times.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - input common mode (V)
     - 0.950
     - 0.950
     - 0.950
     - 0.950
   * - output common mode (V)
     - 0.940
     - 0.916
     - 0.931
     - 0.967
   * - output common mode less vcm (mV)
     - -9.7
     - -33.9
     - -18.6
     - +16.6
   * - mixer's side of the coupling capacitors (V)
     - 0.300
     - 0.300
     - 0.300
     - 0.300
   * - on-resistance of one mixer switch (ohm)
     - 102
     - 121
     - 173
     - 103
   * - gain, DC-coupled port, switches off (dB)
     - 6.040
     - 6.452
     - 6.071
     - 6.006
   * - gain, AC-coupled through 110 x 110 um, switches on (dB)
     - 5.968
     - 6.375
     - 5.982
     - 5.939
   * - coupling capacitance of 110 x 110 um (pF)
     - 24.3
     - 27.1
     - 27.1
     - 21.6
   * - gain loss through 110 x 110 um (dB)
     - 0.072
     - 0.077
     - 0.090
     - 0.067
   * - smallest coupling capacitance for 0.1 dB (pF)
     - 14.3
     - 17.6
     - 21.5
     - 11.6
   * - its side (um)
     - 84.4
     - 88.5
     - 98.0
     - 80.5
   * - gain loss with 1000 x 1000 um coupling capacitors (dB)
     - 0.033
     - 0.037
     - 0.050
     - 0.030

All figures are from the interface run on the extracted core, repeated on the core with the mode
devices. The slow_hot corner needs the most
capacitance, because its switches have the highest on-resistance and take 0.05 dB of the 0.1 dB
even with very large coupling capacitors. A coupling capacitor of 110 x 110 um (cap_mim_m3_1)
keeps the gain within 0.1 dB at every corner, and its own row (coupling_loss in
bench/interface.toml) holds it there. The two capacitors take 24200 um2, more than twice the area of
the core, and belong to the mixer.

Plots
-----

doc/plots.py (``make plots``) runs ``signoff sim signoff/balun.toml ac trim --corner
tt,slow_cold,slow_hot,fast_hot -j 2 --out build/plots`` on the extracted core (the plots run) and
draws the pictures below from its run folders. The ac testbench writes its response with wrdata,
and the trim testbench prints the imbalance at every code. The layout picture is drawn from
build/layout/balun_core.gds with KLayout's Python module and the PDK's layer colours. The response
and trim plots were drawn before the mode devices were added. In normal mode those devices move
the trim table by at most 0.003 dB and the bandwidth by 1 MHz (extracted corner runs before and
after), so the plots were not drawn again. The layout picture shows the core with them.

.. figure:: plots/response.png
   :alt: differential gain and phase error against frequency at the four corners

   Differential gain and phase error from 180 deg against frequency at code 8, extracted core,
   plots run. The dotted line marks 433 MHz.

.. figure:: plots/trim.png
   :alt: imbalance against trim code at the four corners

   Imbalance at 433 MHz against trim code, extracted core, plots run, without mismatch.

.. figure:: plots/layout.png
   :alt: the drawn core

   The drawn core, build/layout/balun_core.gds from ``make layout``.

Layout
------

layout/balun_core.tcl draws the core in Magic from the PDK's device generators. From the bottom
up, the core holds the tail group (the splitting tails' units interleaved, the load tails, both
trim DACs and the bias tree's copy device in one common-centroid group, then the steering switches,
the bias reference and the mode switches in one row, with the inverters and the bias mirror below),
the four lvt pairs in ABBA units, the four pfet mirrors in one n-well, and the vcm filters' MOS
decaps with the vbn MIM over them. The bias reference and its power-saving half are one ten-finger
device with the fingers in the order ABBAABBAAB, and their cascodes share a second one in the same
order. outp runs on the left half and outn on the right as mirror images. vdd and vss rise on
metal 3 at both sides, and a p-tap ring surrounds the core. The ports are labelled on metal in the
top cell: in, trim3..trim0, en, lp, iref, vdd and vss at the bottom edge, outp and outn at the left
and right edges, and vcm at the top. The core passes DRC (the PDK's KLayout deck and Magic's
rules) and LVS in signoff/balun_core.toml.

Real-number model
-----------------

model/balun_model.sv is a real-number SystemVerilog model of the core for the radio's top-level
simulations in Icarus. It carries the gain, the imbalance against the trim code, one output pole
and soft (tanh) compression. Its parameters come from block testbenches of the transistors at the
corner under test, each OTA at its operating point in the core, and its differential gain at
433 MHz is compared with the transistors' (the model_agreement row, at most 0.3 dB). Records too
long for CI, an input IP3 sweep and a trim search, run on the model.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - port
     - type
     - meaning
   * - in
     - input real
     - input voltage about vcm (V)
   * - trim
     - input logic [3:0]
     - trim code
   * - outp, outn
     - output real
     - output voltages about the output common mode (V)

Each side's output is the splitting OTA's transconductance Gm1 times the soft-limited input
(vlim tanh(v/vlim)), over the sum of the load OTA's admittance Y3, the splitting OTA's output
admittance Yo and the mixer's half port. The real parts set the conductance. The imaginary parts,
the mixer's capacitance and the extracted wiring of the output set one pole, which is stepped
exactly at 1/64 of a 433 MHz period. The trimmed side's Y3 follows its tail current for the code,
each load OTA's current is limited to its tail current, and both sides are pulled toward their
mean by the mixer's resistor and the load OTAs' shared reference. Every figure is a module
parameter. The defaults are the tt figures, and the model testbench (bench/model.py) writes the
parameters of any corner from block testbenches of the schematic blocks: a half circuit of each
output at its operating point in the core (.ac at 433 MHz), the trim DAC's current at each code,
and a DC sweep of ota_split for vlim.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - differential gain at 433 MHz, model (dB)
     - 6.064
     - 6.545
     - 6.112
     - 5.962
   * - differential gain at 433 MHz, extracted (dB)
     - 6.041
     - 6.454
     - 6.072
     - 6.007
   * - model less extracted, magnitude (dB), at most 0.3
     - 0.023
     - 0.091
     - 0.040
     - 0.045
   * - imbalance at code 8, model (dB)
     - -0.030
     - -0.185
     - -0.068
     - +0.024
   * - output pole, outp and outn, model (MHz)
     - 3323, 3329
     - 2755, 2760
     - 2389, 2393
     - 4130, 4139

The figures come from the model run (model testbench, extracted core), which was made before the
mode devices were drawn. On the core with them, the CI run gives a model agreement of 0.022 dB at tt
and at most 0.090 dB (slow_cold), and the model has no lp or en input yet. At tt the model's imbalance
lies within 0.061 dB of the extracted trim table above at every code, and within 0.053, 0.040 and
0.103 dB (code 15) at slow_cold, slow_hot and fast_hot.

Two records too long for CI run on the model. ``make iip3`` drives two tones at 432 and 434 MHz at
tt, code 8, and fits the third-order products from 1 to 16 mV per tone (slopes of 1.001 and
2.985). The input IP3 is 447 mV per tone (-7.0 dBV), a model figure whose large-signal curve is
approximate: the model's gain expands by 0.57 dB at 150 mV against 1.06 dB for the extracted core
at 200 mV (p1db testbench at tt). ``make trim-search`` runs a search sequence that starts at
code 8 and steps toward the sign change of the imbalance, at each corner's parameters, with no
offset and five offsets drawn with seed 1 and a sigma of 0.5 dB on outp's Gm1. All 24 searches
end at the code that a full sweep of the 16 codes finds best, in two to six readings, and the
worst imbalance left is 0.081 dB (slow_hot).

Trim register
-------------

rtl/trim_reg.sv holds the trim code and the power-saving bit that the radio's register bus writes,
and drives the core's trim3..trim0 and lp pins. It is synthesised for the sky130_fd_sc_hd library
and placed and routed by the stock OpenROAD flow at the slow and fast corners. A self-checking
testbench around the model and a reset test in Icarus come with it.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - meaning
   * - clk
     - input
     - register bus clock, 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - wr_en
     - input
     - write strobe, sampled on the rising edge of clk
   * - wr_data[4:0]
     - input
     - lp in bit 4, trim code in bits 3:0
   * - trim[3:0]
     - output
     - to trim3..trim0 of the core, 4'b1000 after reset
   * - lp
     - output
     - to lp of the core, 0 after reset (normal mode)

The register is one 5-bit bank of flip-flops with an asynchronous active-low reset. A write sets lp
and the trim code together on the rising edge of clk while wr_en is high. The reset state in the
table is the state read after rst_n is asserted, as the reset test checks it in a four-state
simulator by driving rst_n from 1 to 0. Before reset, trim and lp are unknown. The flip-flops power
up at random, and a two-state simulator reads 4'b0000 until the first clock edge when rst_n is low
from time zero, because it sees no falling edge on rst_n. en must therefore stay low until reset
has been asserted.

flow/trim_reg.sh runs the register through the stock flow for sky130hd (flow/config.mk,
flow/trim_reg.sdc) with an 80 x 80 um die. The core is set to 60 x 60 um so that it spans two of
the stock power grid's met4 straps, which are 27 um apart. The floorplan snaps it to 21 rows of
130 sites, a core of 59.8 x 57.1 um (10.12, 10.88 to 69.92, 68.00 um in the flow's floorplan log).
The SDC sets a 50 MHz clock, 6 ns of input delay on the bus and of output delay on trim and lp,
and a derate of 0.95 and 1.05. It names the period clk_period, which the stock flow passes to
synthesis (its clock_period.txt reads 20.0). The slow corner is ss at 1.60 V and -40 C, the fast
corner ff at 1.95 V and -40 C. Synthesis maps the register to five flip-flops with an asynchronous
reset or set and five 2-input multiplexers.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - result
     - specification
   * - failed checks of the testbench around the model
     - 0
     - 0
   * - unknown output bits after reset
     - 0
     - 0
   * - violations after detailed routing
     - 0
     - 0
   * - worst setup slack (slow corner)
     - 11.309 ns
     - at least 0
   * - worst hold slack (fast corner)
     - 0.103 ns
     - at least 0

The testbench (tb/trim_reg_tb.sv) drives reset and writes through the register into the model at
fixed tt parameters. Each write raises wr_en with its data a quarter period after a rising edge
and holds both over the falling edge, and the register is checked just after that falling edge
(unchanged) and just after the next rising edge (written). The testbench writes codes 0 to 15,
each with lp low and then high. It checks trim, lp and the model's imbalance at 433 MHz after
reset, after each write, after a reset between clock edges from code 15 with lp high, and after
data held on the bus for three clock periods with wr_en low. The imbalance is compared with a table
typed from the extracted trim run at tt, within half a trim step. The model has no lp input, so lp
is checked at the register's output only. The reset test (tb/trim_reg_reset_tb.sv) counts bits of
trim and lp that are not a driven 0 or 1 during and after reset. The figures come from the logic
run and the flow run. Both testbenches also build and run in Verilator 5.046 (``verilator --binary
--timing -Wall``), with no warning and the same results as in Icarus.

Changes from the published circuit
----------------------------------

The circuit follows the OTA power-splitting balun of *Active BALUN Based on OTA Device* (master's
thesis, Mae Fah Luang University, 2012), section 3.1 'Power Split BALUN', in which two OTAs split
the input in antiphase and two OTAs load the outputs. It differs in four ways.

The published circuit runs from split rails, +-3.3 V for its 0.35 um SiGe BiCMOS version and
+-0.5 V for its 90 nm CMOS version (Table 4.3 in chapter 4). A radio on SKY130 has one supply, so
adagio-balun runs from vdd alone and takes a common-mode node, vcm, for the spare inputs and the
load references. vcm reaches them through two RC filters,
because the spare gates would otherwise return part of the input swing to the vcm pin.

The input pairs are nfet_01v8_lvt. At 1.62 V, slow and -40 C the window for vcm is bounded below
by the pair's gate-source voltage plus the tail's saturation voltage and above by the mirror's
diode, and with standard-threshold pairs it closes. With lvt pairs it is 0.814 to 1.137 V.

The published design makes the load OTAs' transconductance twice the splitting OTAs' for unity
gain into an open output (section 3.1), and biases the load OTAs at 2.2 to 4 times the splitting
OTAs' current (section 4.4). Here the load tails carry 1/1.6 of the
splitting tails' current (five 75 uA units against eight at code 8), with a wider load pair, so
that the splitting transconductance over the load OTA's conductance plus the mixer's 2 kohm per
side holds 6 dB of differential gain against the mixer's resistive port.

The published balance is tuned by the load OTAs' analog bias currents. adagio-balun adds a 4-bit
current-steering trim on one load tail, set from static pins, because mismatch sets the untrimmed
balance. Without the trim, the 1000-sample run at slow_cold gives a sigma of 0.212 dB and a range
of -0.915 to +0.632 dB for the imbalance at code 8, against the specification's 0.2 dB after trim.
With it, every sample lies within the reach of codes 0 and 15.

Runs
----

Every figure on this page names one of these runs. All of them simulate the netlist that signoff
extracts from build/layout/balun_core.gds (capacitance only) unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - run
     - command
   * - extracted corner run
     - ``signoff sim signoff/balun.toml tran433 ac trim noise idd formula vcm headroom stability
       p1db yield off --corner tt,slow_cold,slow_hot,fast_hot`` (the run that the README's results
       table names), which runs the power-saving rows at the same corners
   * - CI run
     - ``bash .ci/run`` on a fresh clone, which runs ``signoff run`` on both configurations and
       judges each row at its own corners
   * - modes run
     - ``make modes``, which runs ``signoff sim signoff/balun.toml wake mode --corner
       tt,slow_cold,slow_hot,fast_hot -j 8 --out build/modes``
   * - crossings and offsets runs
     - ``make crossings`` and ``make offsets``, recorded in the corners page
   * - interface run
     - ``make interface``, which runs ``signoff sim bench/interface.toml interface --corner
       tt,slow_cold,slow_hot,fast_hot -j 2 --out build/interface``
   * - plots run
     - ``make plots``, which runs doc/plots.py
   * - model run
     - ``signoff sim signoff/balun.toml model --corner tt,slow_cold,slow_hot,fast_hot``, each corner
       run alone, and ``make iip3`` and ``make trim-search`` on the model
   * - logic run
     - ``signoff sim signoff/balun.toml logic``
   * - flow run
     - ``signoff sim signoff/balun.toml flow`` (``make flow`` runs the same script)
   * - 1000-sample run
     - ``make mc``, recorded in the corners page (Mismatch at slow_cold)
   * - area
     - ``signoff run signoff/balun_core.toml``
