adagio-balun datasheet
======================

adagio-balun is an electronically trimmed active balun for the receive chain of a 433 MHz
ISM-band radio on SKY130. It converts the low-noise amplifier's single-ended output into
differential drive for a voltage-mode double-balanced passive mixer, with 6 dB of differential
gain from one supply of 1.62 to 1.98 V over -40 to 85 C. The core (balun_core) is built from
transistors, resistors and capacitors of the sky130A PDK and drawn in Magic. It measures
12905 um2. Besides its normal mode it has a power-saving mode at about half the supply current and
an off mode that draws leakage only (Modes).

The balun is an OTA power-splitting balun. Two identical five-transistor OTAs (ota_split) are
driven in antiphase from the one input, and each output is loaded by a diode-connected OTA
(ota_load), so each side's gain is the splitting OTA's transconductance over the load OTA's
conductance in parallel with the mixer's port. The input is coupled on chip, so the LNA's DC
level may lie anywhere from 0 to vdd. Gain balance is set by a 4-bit current-steering
trim DAC (trim_dac) on the tail of ota_load_p. A second trim_dac, tied to code 8, sits on the tail
of ota_load_n so that both load tails have the same devices.

Block diagram
-------------

::

                           vcm_split                 vcm_load
                            |                          |
      in --||-- in_g ---+--[+ ota_split_p -]     [+ ota_load_p -]--+
           C_c   |      |         |                      |   tail  |
                R_b     |         +---------- outp ------+---------+---- outp
                 |      |                                    |
              vcm_in    |                             trim_dac (trim3..trim0)
                        |
                        +--[- ota_split_n +]--vcm_split
                                  |
                                  +---------- outn ------+---------+---- outn
                                                         |   tail  |
                                                 [+ ota_load_n -]--+
                                                  |          |
                                               vcm_load   trim_dac (code 8)

      vcm --RC--> vcm_in (3.3 pF MOS decap) --RC--> vcm_split (15 pF MOS decap)
      vcm --RC--> vcm_load (1.7 pF MOS decap)
      iref --> bias_tree --> vbn (3 pF MIM decap) --> every tail unit and DAC segment
      en --> bias_tree (off switch on vbn)        lp --> bias_tree (second half of the reference)
      en low --> hold switches (pfet_01v8_lvt 1/0.35) tie outp and outn to vcm_load
      in_g --C_n (15 fF MIM)--> outp,   in_g --C_n (15 fF MIM)--> outn

C_c is two 45 x 57.5 um MIM capacitors stacked on one footprint (cap_mim_m3_1 and cap_mim_m3_2,
about 10.4 pF). R_b is about 19 kohm of res_high_po (w 0.35, l 18 um) from in_g to vcm_in, a node
that about 10 kohm of res_high_po (w 0.69, l 20 um) filters from the vcm pin and two MOS decaps
(nfet_01v8, 100/2 um each, about 3.3 pF together) hold. vcm_in feeds vcm_split, the spare gates of
the splitting OTAs, through about 15 kohm of res_high_po (w 0.35, l 14.5 um) into nine MOS decaps
(about 15 pF).
That time constant matches R_b's into C_c, so in_g and vcm_split move together when the LNA steps
its DC or the gates take their charge at wake. vcm_split carries none of R_b's signal current and
stays still at 10 MHz. The signal gates and the spare gates share one DC level whatever the
LNA's, and the coupling costs 0.17 to 0.21 dB of gain at 433 MHz between the pin and in_g
(model testbench, model run, extracted). vcm_load has its own filter, 10 kohm into one 1.7 pF
MOS decap.

Two neutralising capacitors C_n (cap_mim_m3_1, 2.6 x 2.6 um, about 15 fF each) run from in_g to
outp and outn. Each splitting pair is driven at one gate, and its tail node passes part of that
drive to both outputs as a common-mode current in quadrature, which leaves a phase error of one
sign that the current trim corrects only as a side effect of the amplitude. C_n injects the
opposite current and leaves the differential gain alone, less 0.04 to 0.06 dB. The phase error at
the best code at 433 MHz is at most 0.56 deg at the four corners (trim testbench, extracted corner
run; Design failures, Systematic phase error).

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
     - RF input from the LNA, AC-coupled on chip, any DC level from 0 to vdd; the LNA's bias must be
       up before en rises (Power-up sequence)
   * - outp, outn
     - output
     - differential output to the mixer's RF port, which must be AC-coupled (see Mixer interface);
       held at vcm_load while en is low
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
       (Modes), and must stay low until the trim register has been reset and the input has settled
       (Power-up sequence)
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
     - 433 MHz from a 200 ohm source at any DC level from 0 to vdd
   * - vcm
     - 0.95 V nominal, 0.92 to 0.98 V, driven from at most 10 kohm, up before en rises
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
     - 5.80 (fast_hot)
     - 5.85
     - 6.27 (slow_cold)
     - dB
     - 4.5 to 8, and 5.5 to 6.5 at tt
     - tran433, extracted
   * - differential gain at 100 MHz
     - 5.49 (fast_hot)
     - 5.69
     - 6.24 (slow_cold)
     - dB
     - 
     - ac, extracted
   * - differential gain at 10 MHz
     - 5.42 (fast_hot)
     - 5.65
     - 6.22 (slow_cold)
     - dB
     - 
     - ac, extracted
   * - -3 dB bandwidth, from the 10 MHz gain
     - 1556 (slow_hot)
     - 1922
     - 1922 (tt)
     - MHz
     - at least 800
     - ac, extracted
   * - upper -3 dB frequency, from the 100 MHz gain
     - 1552 (slow_hot)
     - 1913
     - 1913 (tt)
     - MHz
     - at least 800 (own row)
     - ac, extracted
   * - input high-pass corner, -3 dB below the 100 MHz gain
     - 0.61 (slow_hot)
     - 0.75
     - 0.89 (fast_hot)
     - MHz
     - 
     - ac, extracted
   * - gain peaking above the 100 MHz gain
     - 0.04 (slow_cold)
     - 0.29
     - 0.64 (fast_hot)
     - dB
     - 
     - ac, extracted
   * - phase error from 180 deg at 433 MHz
     - 0.02 (slow_cold)
     - 0.37
     - 0.56 (fast_hot)
     - deg
     - at most 4
     - tran433, extracted
   * - amplitude imbalance at 433 MHz, outp over outn
     - -0.18 (slow_cold)
     - -0.01
     - +0.05 (fast_hot)
     - dB
     - 
     - tran433, extracted
   * - imbalance at the best trim code
     - 0.011 (tt)
     - 0.011
     - 0.062 (slow_hot)
     - dB
     - at most 0.2
     - trim, extracted
   * - phase error at the best trim code
     - 0.29 (slow_cold, code 7)
     - 0.37
     - 0.56 (fast_hot)
     - deg
     - at most 4
     - trim, extracted
   * - input-referred noise density at 433 MHz, 200 ohm source excluded, 10 kohm on vcm included
     - 3.53 (slow_cold)
     - 4.40
     - 5.29 (slow_hot)
     - nV/rtHz
     - at most 12
     - noise, extracted
   * - input 1 dB compression point, peak
     - 320 (slow_cold)
     - 344
     - 344 (tt)
     - mV
     - at least 60
     - p1db, extracted
   * - supply current into vdd, iref excluded
     - 2.206 (slow_hot)
     - 2.249
     - 2.262 (fast_hot)
     - mA
     - at most 2.9 at tt
     - idd, extracted
   * - supply current at codes 0 and 15
     - 
     - 2.258 and 2.242
     - 
     - mA
     - 
     - idd, extracted
   * - supply rejection at 433 MHz, differential gain from in over that from vdd
     - 35.5 (slow_cold)
     - 36.5
     - 36.6 (fast_hot)
     - dB
     - 
     - ac, extracted
   * - output common mode
     - 0.916 (slow_cold)
     - 0.940
     - 0.967 (fast_hot)
     - V
     - 
     - ac, extracted
   * - DC level of the source at the in pin
     - 0
     - 
     - vdd
     - V
     - own rows at 0.45 and 1.60 V, slow_cold
     - tran433, extracted
   * - distance from vcm to the nearer edge of the vcm window
     - 129 (slow_hot)
     - 167
     - 196 (fast_hot)
     - mV
     - at least 50 at slow_cold
     - headroom, schematic, dc point matched to the extraction within 0.02 mV
   * - load OTA phase margin
     - 75.0 (slow_cold)
     - 75.6
     - 77.6 (fast_hot)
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
     - 0.145 (slow_hot)
     - 0.171
     - 0.207 (slow_cold)
     - dB
     - 
     - yield, extracted
   * - gain change from an ideal vcm source to 10 kohm
     - 0.000001 (slow_cold)
     - 0.000003
     - 0.000059 (fast_hot)
     - dB
     - at most 0.1
     - vcm, extracted
   * - phase change from an ideal vcm source to 10 kohm
     - 0.041 (slow_cold)
     - 0.050
     - 0.057 (fast_hot)
     - deg
     - at most 0.5
     - vcm, extracted
   * - area
     - 
     - 12905
     - 
     - um2
     - 
     - balun_core.area_um2 from signoff run signoff/balun_core.toml, drawn layout

The vcm window (headroom testbench, swept on the schematic with the extracted core's dc point
checked) lies between 0.783 and 1.422 V at tt and narrows to 0.814 to 1.136 V at slow_cold. Every
row holds for vcm from 0.92 to 0.98 V, which ``make crossings`` shows with vcm at both ends at
slow_cold and at the cold skewed crossings (sf and fs at 1.62 V and -40 C). The narrowest case is
sf_cold_1v62 with vcm at 0.98 V, whose window ends at 1.038 V, 57.6 mV above vcm (Corners and
crossings, Figures).
The 1000-sample run at slow_cold (extracted) found a sigma of 0.208 dB for the untrimmed imbalance
and every sample within the trim's reach. The 100-sample yield testbench gives 0.207 dB there
(above).

The input's high-pass corner, set by C_c and R_b, lies at 0.61 to 0.89 MHz, so the gain at 10 MHz
lies 0.02 to 0.07 dB below the gain at 100 MHz. The specification's bandwidth, referred to the
10 MHz gain, and the upper -3 dB frequency from the 100 MHz gain, which an own row holds to
800 MHz, lie within 15 MHz of each other.

The formula testbench reads the 10 MHz gain from the in pin by transient, fitted from 700 ns, with
vcm driven through 10 kohm and from an ideal source. The larger of the two errors against the
specification's formula from the OTA testbenches is judged (gain_formula, at most 0.3 dB at tt).
At tt the pin reads 5.653 dB through 10 kohm and 5.654 dB from the ideal source against the
formula's 5.849 dB, an error of 0.197 dB (extracted corner run). in_g reads 5.958 dB, and across
v(in_g) - v(vcm_split), the OTAs' own differential input, the gain is 5.949 dB, 0.100 dB above the
formula. At the other corners, where no row judges it, the error is 0.057 dB (slow_hot) to
0.343 dB (fast_hot).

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
7 at slow_cold. One code moves the imbalance by 0.14 to 0.24 dB.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18

   * - code
     - tt (dB)
     - slow_cold (dB)
     - slow_hot (dB)
     - fast_hot (dB)
   * - 0
     - +1.542
     - +1.442
     - +1.464
     - +1.744
   * - 1
     - +1.329
     - +1.219
     - +1.256
     - +1.507
   * - 2
     - +1.124
     - +1.005
     - +1.056
     - +1.280
   * - 3
     - +0.921
     - +0.794
     - +0.858
     - +1.058
   * - 4
     - +0.722
     - +0.586
     - +0.662
     - +0.842
   * - 5
     - +0.533
     - +0.390
     - +0.476
     - +0.635
   * - 6
     - +0.350
     - +0.199
     - +0.296
     - +0.436
   * - 7
     - +0.170
     - +0.013
     - +0.119
     - +0.241
   * - 8
     - -0.011
     - -0.176
     - -0.062
     - +0.047
   * - 9
     - -0.180
     - -0.350
     - -0.228
     - -0.135
   * - 10
     - -0.342
     - -0.518
     - -0.388
     - -0.310
   * - 11
     - -0.504
     - -0.685
     - -0.548
     - -0.483
   * - 12
     - -0.663
     - -0.849
     - -0.706
     - -0.651
   * - 13
     - -0.816
     - -1.006
     - -0.856
     - -0.814
   * - 14
     - -0.963
     - -1.158
     - -1.002
     - -0.971
   * - 15
     - -1.109
     - -1.308
     - -1.147
     - -1.126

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
     - every tail unit carries 75 uA, 2.249 mA at tt
   * - power saving
     - 1
     - 1
     - every tail unit and DAC segment carries about half its current, 1.169 mA at tt
   * - off
     - 0
     - x
     - no tail current; vdd draws leakage only, at most 0.13 uA; outp and outn held at vcm_load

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
50.0 to 50.1 uA (off testbench, extracted corner run). The vcm filters' decaps stay charged from the
vcm pin, which the radio keeps driven. Two pfet_01v8_lvt switches (1/0.35 um, gates on en, wells on
vdd) hold outp and outn at vcm_load, within 0.50 mV of it at every corner (off testbench, extracted
corner run), so that they do not drift on leakage while off. An lvt pfet with its gate low still
conducts about 2 uA at 0.95 V at slow_cold, where an nfet with its gate at vdd does not. While en is
high the switches are off and add about 1 fF to each output.

After reset the trim register gives lp 0 and trim 4'b1000, so the core comes up in normal mode at
code 8. Before reset, trim and lp are unknown, so en must stay low until reset has been asserted
(Trim register). One trim code does not serve both modes, because the trim step and the
systematic imbalance differ between them: the radio stores one code for each mode and writes it
with lp. Without mismatch the best code in power saving is 8 at every corner, and in normal mode
except at slow_cold, where it is 7.

Power-saving characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The typical figure is the one at tt, and min and max are taken over the four corners. Each figure
is the normal testbench run with lp high, on the extracted core, from the extracted corner run,
without mismatch.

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
     - 5.96 (slow_hot)
     - 6.01
     - 6.36 (slow_cold)
     - dB
     - 4.5 to 8
     - tran433, extracted
   * - upper -3 dB frequency, from the 100 MHz gain
     - 967 (slow_hot)
     - 1194
     - 1194 (tt)
     - MHz
     - at least 800
     - ac, extracted
   * - phase error from 180 deg at 433 MHz, code 8
     - 0.31 (slow_cold)
     - 0.82
     - 1.25 (fast_hot)
     - deg
     - at most 4
     - tran433, extracted
   * - imbalance at the best trim code
     - 0.036 (slow_hot)
     - 0.042
     - 0.100 (fast_hot)
     - dB
     - at most 0.2
     - trim, extracted
   * - phase error at the best trim code
     - 0.31 (slow_cold)
     - 0.82
     - 1.25 (fast_hot)
     - deg
     - at most 4
     - trim, extracted
   * - input-referred noise at 433 MHz
     - 4.28 (slow_cold)
     - 5.31
     - 6.36 (slow_hot)
     - nV/rtHz
     - at most 12
     - noise, extracted
   * - supply current, code 8, no signal
     - 1.150 (slow_hot)
     - 1.169
     - 1.174 (fast_hot)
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
     - 78.1 (slow_cold)
     - 79.1
     - 82.4 (fast_hot)
     - deg
     - at least 60
     - stability, schematic half-circuits with extracted wiring

Against normal mode, power saving raises the gain by 0.07 to 0.35 dB, because the splitting OTAs'
systematic output current shifts with the bias, lowers the bandwidth to about 62 % and leaves a
larger phase error, 0.31 to 1.25 deg at code 8 against 0.02 to 0.56 deg, because the tail nodes'
poles fall with the current (Design failures, Power-saving phase error at the best code near its
limit). Over the crossings run (extracted) the phase error at the best code in power saving is
largest at slow_hot_1v98, 2.39 deg at code 9, and reaches 1.38 deg at the cold skewed crossing
sf_cold_1v62 with vcm at 0.98 V (Corners and crossings, Figures).

Off current, wake and mode change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The off testbench (bench/off.sp) draws iref from vdd through its own source, gated by en, so the
supply current counts it. It takes the mean vdd current from 1 to 5 us after en falls, the core
having been on since a 1 us supply ramp, and over 150 to 200 us after a supply ramp with en low, and
it reads the outputs' largest distance from vcm_load over the same spans. The wake testbench
(bench/wake.sp) starts from the operating point with en low, where the input coupling, the vcm
filters and the mixer's coupling capacitors have settled, and raises en and iref together 50 ns
later with a 5 mV tone at 433 MHz on the input. The load is the mixer's RF port AC-coupled through
two 110 x 110 um MIM capacitors, as in the interface testbench. Gain and phase error are fitted in
three-period windows that slide by one period, and the wake time runs from en's edge to the end of
the last window whose gain lies more than 0.1 dB, or whose phase error lies more than 1 deg, from the
settled values. A record whose settled windows still drift is refused. The excursion is the
largest differential voltage at the mixer's side of the coupling capacitors during the wake, and
the common-mode step the largest departure of that side's common mode from its value at en's edge.
The mode testbench (bench/mode.sp) toggles lp while the core is on and gives the longer of the two
settling times to 0.1 dB of the new mode's gain. Both testbenches fail if in_g lies more than
0.4 mV from vcm_split at the edge or at the end of the record.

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
     - 0.038
     - 0.028
     - 0.043
     - 0.130
     - at most 1
   * - off current, from power-up (uA)
     - 0.0015
     - 0.0006
     - 0.0035
     - 0.079
     -
   * - iref supply current with iref left on while off (uA)
     - 50.0
     - 50.0
     - 50.0
     - 50.1
     -
   * - outputs' largest distance from vcm_load while off (mV)
     - 0.36
     - 0.43
     - 0.43
     - 0.50
     - at most 50 (slow_cold, fast_hot)
   * - wake time (us)
     - 0.132
     - 0.141
     - 0.136
     - 0.118
     - at most 1
   * - largest differential excursion at the mixer during the wake (mV)
     - 15.8
     - 11.9
     - 10.7
     - 12.4
     -
   * - settled differential amplitude at the mixer (mV)
     - 9.31
     - 9.76
     - 9.33
     - 9.27
     -
   * - largest common-mode departure at the mixer during the wake (mV)
     - 301.3
     - 307.3
     - 297.8
     - 273.7
     - at most 50 (tt, slow_cold), unmet
   * - common-mode departure at the mixer at the end of the wake (mV)
     - -7.1
     - -26.7
     - -14.8
     - +12.1
     -
   * - mode change time, normal to power saving (us)
     - 0.009
     - 0.016
     - 0.009
     - 0.012
     -
   * - mode change time, power saving to normal (us)
     - 0.018
     - 0.018
     - 0.021
     - 0.039
     - at most 1 (the longer)

The off figures come from the extracted corner run. The wake and mode change figures come from
``make modes`` (the modes run), which runs both testbenches at the four corners; CI runs them at tt
and slow_cold, where they give the same figures. The mode change times are the longer of the gain's
and the phase's settling in each direction, and the row judges the gain's, 0.016 to 0.018 us. During
the wake the phase settles last at every corner. In both testbenches in_g lies within 0.06 mV of
vcm_split at the edge and at the end of the record, at every corner.

The common-mode departure at the mixer misses its own row, which stays on the pending list. When
vbn crosses the tails' threshold, about 45 ns after en, the outputs and the mixer's side dip
together by 0.27 to 0.31 V for about 5 ns, because each OTA's pfet mirror gate floats near vdd while
off and the outputs share its charge as it falls to its operating level (Design failures,
Common-mode dip at wake). What remains at the end of the 1.4 us record is the on-state offset of
the outputs from vcm_load. The dip is over about 60 ns after en, within the wake time, so a radio
that waits for the wake time before it uses the mixer's output does not see it.

Power-up sequence
~~~~~~~~~~~~~~~~~

The input coupling blocks the LNA's DC, but it must settle before the balun is woken. When the LNA
turns on, its DC step reaches in_g through C_c, and the charge leaves through R_b into vcm_in, which
sits behind its filter and the vcm source. vcm_in passes the disturbance on to vcm_split through the
matched filter, so in_g and vcm_split fall and recover together. The radio brings the core up in
this order:

1. vdd.
2. vcm, driven from at most 10 kohm.
3. Reset of the trim register (Trim register), with en low.
4. The LNA's bias.
5. After the input has settled (below), en together with iref.

The input settling testbench (bench/lna_settle.sp) holds en low with no tone and vcm driven from
10 kohm, starts from the operating point with the source's DC at vdd, and lets it fall to vcm with a
20 ns edge, the largest step an LC-loaded LNA can make at its turn-on. The settling time runs from
the edge until in_g lies, and stays, within 1 mV of vcm_split. While the charge of C_c leaves, it
pulls vcm_in, vcm_split and the vcm pin down.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
     - limit (own row)
   * - input settling time after the LNA's turn-on (us)
     - 1.30
     - 1.88
     - 2.09
     - 2.11
     - at most 3 (tt, slow_cold)
   * - dip of the vcm pin, 10 kohm source (mV)
     - 105
     - 80
     - 78
     - 131
     -
   * - lowest level of vcm_split (V)
     - 0.803
     - 0.829
     - 0.829
     - 0.779
     -

The figures come from the extracted corner run. The radio therefore waits at least 3 us from the
LNA's bias to en. Its vcm source sees a dip of up to 131 mV, which recovers within the same time,
and any other circuit on the same vcm node sees it too.

If vcm instead arrives together with en, the core wakes from vcm filters still charging: at
slow_cold the outputs start at 0.39 V, the wake time is 2.22 us against 1 us, and the mixer's
common mode departs by 399 mV and still lies 286 mV from its start at the end of the record
(``signoff sim signoff/balun.toml wake --corner slow_cold --at late=1``, the late-vcm run, extracted).
vcm must therefore be up before en.

Bands
-----

The core is wideband, so it serves the sub-GHz ISM bands beside 433 MHz. In normal mode every
band from 315 to 915 MHz meets the 433 MHz limits of gain and imbalance, and at the four corners
the phase error at the band's best code stays under 1.4 deg. At 868 and 915 MHz it exceeds 1.4 deg
at 1.98 V and 85 C, with slow and with typical transistors, within the own 6 deg row: 1.78 and
1.78 deg at ss, 1.98 V, 85 C with high passives, and 1.54 and 1.55 deg at tt, 1.98 V, 85 C (the
hot-supply band runs, extracted). The best code is the one with the smallest imbalance at the
band's frequency, so a radio that changes band finds its code again (Finding the trim code). The
figures come from the band testbench (an .ac sweep from 300 MHz to 1 GHz at each of the 16 codes,
both modes) in the band run, extracted, without mismatch. At 433 MHz the rows of Electrical
characteristics judge the transients, and the .ac figures here agree with them within 0.01 dB and
0.01 deg at tt.

.. rubric:: Normal mode

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 16 8 16

   * - parameter
     - min
     - typ
     - max
     - unit
     - own row
   * - gain at 315 MHz, code 8
     - 5.66 (fast_hot)
     - 5.78
     - 6.26 (slow_cold)
     - dB
     - 4.5 to 8
   * - imbalance at 315 MHz, best code
     - 0.009 (slow_cold)
     - 0.018
     - 0.072 (slow_hot)
     - dB
     - at most 0.2
   * - phase error at 315 MHz, best code
     - 0.19 (slow_cold)
     - 0.29
     - 0.42 (fast_hot)
     - deg
     - at most 4
   * - phase error at 315 MHz, code 8
     - 0.03 (slow_cold)
     - 0.29
     - 0.42 (fast_hot)
     - deg
     -
   * - gain at 433 MHz, code 8
     - 5.80 (fast_hot)
     - 5.85
     - 6.27 (slow_cold)
     - dB
     -
   * - imbalance at 433 MHz, best code
     - 0.010 (tt)
     - 0.010
     - 0.060 (slow_hot)
     - dB
     -
   * - phase error at 433 MHz, best code
     - 0.28 (slow_cold)
     - 0.38
     - 0.56 (fast_hot)
     - deg
     -
   * - phase error at 433 MHz, code 8
     - 0.03 (slow_cold)
     - 0.38
     - 0.56 (fast_hot)
     - deg
     -
   * - gain at 868 MHz, code 8
     - 5.64 (slow_hot)
     - 5.96
     - 6.14 (slow_cold)
     - dB
     - 4.5 to 8
   * - imbalance at 868 MHz, best code
     - 0.008 (slow_hot)
     - 0.033
     - 0.068 (fast_hot)
     - dB
     - at most 0.2
   * - phase error at 868 MHz, best code
     - 0.30 (slow_hot)
     - 0.45
     - 1.31 (fast_hot)
     - deg
     - at most 6
   * - phase error at 868 MHz, code 8
     - 0.17 (slow_cold)
     - 0.45
     - 0.79 (fast_hot)
     - deg
     -
   * - gain at 915 MHz, code 8
     - 5.54 (slow_hot)
     - 5.93
     - 6.11 (fast_hot)
     - dB
     - 4.5 to 8
   * - imbalance at 915 MHz, best code
     - 0.004 (slow_hot)
     - 0.038
     - 0.057 (fast_hot)
     - dB
     - at most 0.2
   * - phase error at 915 MHz, best code
     - 0.24 (slow_hot)
     - 0.42
     - 1.33 (fast_hot)
     - deg
     - at most 6
   * - phase error at 915 MHz, code 8
     - 0.22 (slow_cold)
     - 0.42
     - 0.77 (fast_hot)
     - deg
     -

The best code is 8 at tt and slow_hot in every band, 7 at slow_cold, and 9 at 868 and 915 MHz at
fast_hot. The gain rises slightly toward 868 MHz at tt and fast_hot, where the load OTA's mirror
pole lifts it, and falls to 5.54 dB at 915 MHz at slow_hot.

.. rubric:: Power saving

Power saving is a 315 and 433 MHz mode. Its bandwidth is 967 MHz at slow_hot (ac testbench, from
the 100 MHz gain, extracted corner run), so at 868 and 915 MHz its gain falls to 3.71 and 3.32 dB
there, under the 4.5 dB that the 433 MHz gain must meet. Those two bands are given for information
only, and no row judges them.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 16 8 16

   * - parameter
     - min
     - typ
     - max
     - unit
     - own row
   * - gain at 315 MHz, code 8
     - 5.93 (tt)
     - 5.93
     - 6.42 (slow_cold)
     - dB
     - 4.5 to 8
   * - imbalance at 315 MHz, best code
     - 0.007 (slow_hot)
     - 0.023
     - 0.095 (slow_cold)
     - dB
     - at most 0.2
   * - phase error at 315 MHz, best code
     - 0.29 (slow_cold)
     - 0.67
     - 0.97 (fast_hot)
     - deg
     - at most 4
   * - phase error at 315 MHz, code 8
     - 0.29 (slow_cold)
     - 0.67
     - 0.97 (fast_hot)
     - deg
     -
   * - gain at 433 MHz, code 8
     - 5.96 (slow_hot)
     - 6.01
     - 6.36 (slow_cold)
     - dB
     -
   * - imbalance at 433 MHz, best code
     - 0.041 (slow_hot)
     - 0.046
     - 0.095 (fast_hot)
     - dB
     -
   * - phase error at 433 MHz, best code
     - 0.33 (slow_cold)
     - 0.83
     - 1.71 (fast_hot)
     - deg
     -
   * - phase error at 433 MHz, code 8
     - 0.33 (slow_cold)
     - 0.83
     - 1.23 (fast_hot)
     - deg
     -
   * - gain at 868 MHz, code 8
     - 3.71 (slow_hot)
     - 4.93
     - 5.20 (slow_cold)
     - dB
     -
   * - imbalance at 868 MHz, best code
     - 0.007 (slow_hot)
     - 0.008
     - 0.033 (fast_hot)
     - dB
     -
   * - phase error at 868 MHz, best code
     - 0.64 (slow_hot)
     - 1.12
     - 2.41 (fast_hot)
     - deg
     -
   * - phase error at 868 MHz, code 8
     - 0.04 (slow_hot)
     - 0.40
     - 0.88 (fast_hot)
     - deg
     -
   * - gain at 915 MHz, code 8
     - 3.32 (slow_hot)
     - 4.66
     - 4.96 (slow_cold)
     - dB
     -
   * - imbalance at 915 MHz, best code
     - 0.002 (slow_hot)
     - 0.015
     - 0.016 (fast_hot)
     - dB
     -
   * - phase error at 915 MHz, best code
     - 0.38 (slow_hot)
     - 0.97
     - 2.25 (fast_hot)
     - deg
     -
   * - phase error at 915 MHz, code 8
     - 0.26 (tt)
     - 0.26
     - 0.74 (fast_hot)
     - deg
     -

Phase error with mismatch
-------------------------

With mismatch the phase error at each part's best code spreads about its systematic value. Over
100 fixed-seed mismatch samples at slow_cold (1.62 V, -40 C), extracted, in the phase-yield run,
every sample lies within 4 deg in both modes. The spread comes from the splitting pairs' offsets
and is about twice as wide in power saving.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - 100 samples at slow_cold, 433 MHz
     - within 4 deg
     - mean (deg)
     - sigma (deg)
     - worst (deg)
   * - power saving, best code 4 to 11
     - 100
     - +0.17
     - 0.79
     - +1.86
   * - normal mode, best code 5 to 10
     - 100
     - -0.21
     - 0.35
     - -0.95

The signed phase error at the best code is distributed as follows (samples a 0.25 deg bin).

Power saving::

     -1.75 ..   -1.50     1  ###
     -1.50 ..   -1.25     2  #####
     -1.25 ..   -1.00     5  #############
     -1.00 ..   -0.75     4  ##########
     -0.75 ..   -0.50     8  ####################
     -0.50 ..   -0.25    14  ###################################
     -0.25 ..   +0.00     7  ##################
     +0.00 ..   +0.25    16  ########################################
     +0.25 ..   +0.50    11  ############################
     +0.50 ..   +0.75     6  ###############
     +0.75 ..   +1.00    11  ############################
     +1.00 ..   +1.25     6  ###############
     +1.25 ..   +1.50     2  #####
     +1.50 ..   +1.75     5  #############
     +1.75 ..   +2.00     2  #####

Normal mode::

     -1.00 ..   -0.75     6  ##########
     -0.75 ..   -0.50    14  ######################
     -0.50 ..   -0.25    25  #######################################
     -0.25 ..   +0.00    26  ########################################
     +0.00 ..   +0.25    18  ############################
     +0.25 ..   +0.50    10  ################
     +0.50 ..   +0.75     1  ##

Own rows lp_phase_yield and phase_yield (share within 4 deg, at least 0.99) judge the same 100
samples in CI.

Finding the trim code
---------------------

The trim corrects the part's own mismatch, which moves with temperature, so the radio finds the
code with the balun on, at the band and mode in use and at the temperature of operation. One search
sets each of the 16 codes in turn and keeps the one that gives the smallest imbalance, measured at
the mixer's output. It must be repeated when the band, the mode or the supply changes, and after a
large change of temperature.

The trim-drift run gives the cost of keeping a code over temperature. Over 100 mismatch samples at
tt, 1.8 V, extracted, each sample's code was found at 27 C and kept at -40 and 85 C. The run holds
the supply at 1.8 V. A code kept while the supply falls to 1.62 V leaves more than 0.2 dB in some
samples.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - code found at 27 C
     - power saving, -40 C
     - power saving, 85 C
     - normal mode, -40 C
     - normal mode, 85 C
   * - samples over 0.2 dB
     - 4
     - 1
     - 0
     - 0
   * - imbalance, mean and sigma (dB)
     - -0.047, 0.088
     - +0.042, 0.068
     - -0.032, 0.067
     - +0.032, 0.063
   * - worst imbalance (dB)
     - -0.282
     - +0.214
     - -0.184
     - +0.167
   * - worst phase error (deg)
     - +2.25
     - +2.68
     - +0.89
     - +1.11
   * - samples whose best code differs
     - 38
     - 29
     - 20
     - 25

In normal mode a code found at 27 C holds 0.2 dB at -40 and at 85 C in every sample. In power
saving it leaves more in 4 of 100 samples at -40 C and in 1 at 85 C. The best code never moves by
more than one step over the range. The radio therefore finds the code after power-up and finds it
again when the die temperature has moved far from that of the last search, above all in power
saving. The run covers the two ends of the range only, not the steps between. Found at its own
temperature the code leaves at most 0.132 dB in every sample, mode and temperature.

Mixer interface
---------------

The outputs sit at vcm plus the load OTAs' offset, 0.916 V at slow_cold. An nfet_01v8 mixer switch
whose gate is at vdd cannot conduct at that level at 1.62 V, so the mixer's RF port must be
AC-coupled and the mixer must bias its own side of the coupling capacitors low enough for its
switches.

The input is AC-coupled, so the LNA's DC level does not reach the splitting OTAs. ``make offsets``
runs the tran433, trim and headroom testbenches with the source's DC 0.5 V below and 0.65 V above
vcm at both ends of the vcm range, at slow_cold and at the cold skewed crossings, in both modes, and
every row holds with the same figures at both offsets (offsets run, extracted). The closest to its
limit is the vcm margin, 57.6 mV at sf_cold_1v62 with vcm at 0.98 V, against 50 mV. The phase
error at the best code is at most 1.38 deg there, in power saving (Corners and crossings, Input
offset at the ends of the vcm range).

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
     - 172
     - 103
   * - gain, DC-coupled port, switches off (dB)
     - 5.850
     - 6.270
     - 5.886
     - 5.802
   * - gain, AC-coupled through 110 x 110 um, switches on (dB)
     - 5.777
     - 6.190
     - 5.793
     - 5.734
   * - coupling capacitance of 110 x 110 um (pF)
     - 24.3
     - 27.1
     - 27.1
     - 21.6
   * - gain loss through 110 x 110 um (dB)
     - 0.074
     - 0.080
     - 0.093
     - 0.069
   * - smallest coupling capacitance for 0.1 dB (pF)
     - 14.7
     - 18.2
     - 23.0
     - 11.9
   * - its side (um)
     - 85.7
     - 90.1
     - 101.2
     - 81.6
   * - gain loss with 1000 x 1000 um coupling capacitors (dB)
     - 0.034
     - 0.039
     - 0.053
     - 0.031

All figures are from the interface run on the extracted core. The slow_hot corner needs the most
capacitance, because its switches have the highest on-resistance and take 0.05 dB of the 0.1 dB
even with very large coupling capacitors. A coupling capacitor of 110 x 110 um (cap_mim_m3_1)
keeps the gain within 0.1 dB at every corner, and its own row (coupling_loss in
bench/interface.toml) holds it there. The two capacitors take 24200 um2, nearly twice the area of
the core, and belong to the mixer.

Plots
-----

doc/plots.py (``make plots``) runs ``signoff sim signoff/balun.toml ac trim --corner
tt,slow_cold,slow_hot,fast_hot -j 2 --out build/plots`` on the extracted core (the plots run) and
draws the pictures below from its run folders. The ac testbench writes its response with wrdata,
and the trim testbench prints the imbalance at every code. The layout picture is drawn from
build/layout/balun_core.gds with KLayout's Python module and the PDK's layer colours. The pictures
were drawn on the present core. The stacked coupling capacitor is the large rectangle at the top
left of the layout picture, and the vbn MIM the square beside it.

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
the four lvt pairs in ABBA units with the two hold switches beside them, the four pfet mirrors in
one n-well, R_b and vcm_split's filter resistor in two rows, and the vcm filters' MOS decaps in four
rows of three (nine on vcm_split, two on vcm_in and one on vcm_load). The input coupling capacitor
lies over the left two columns of decaps and the vbn MIM over the right column. The coupling
capacitor is two 45 x 57.5 um MIMs stacked on one footprint (metal 3 and metal 5 plates on in, a
shared metal 4 plate on in_g). Met2 shields on vss cover the decaps under it between their contact
tracks, to keep the in pin's plate from coupling into vcm_split. vcm_in's filter resistor
stands at the left edge of the decaps and vcm_load's at the right. The bias reference and its
power-saving half are one ten-finger device with the fingers in the order ABBAABBAAB, and their
cascodes share a second one in the same order. outp runs on the left half and outn on the right as
mirror images. vdd and vss rise on metal 3 at both sides, and a p-tap ring surrounds the core. The
ports are labelled on metal in the top cell: in, trim3..trim0, en, lp, iref, vdd and vss at the
bottom edge, outp and outn at the left and right edges, and vcm at the top. The inner nets in_g,
vcm_in, vcm_split and vcm_load are labelled, so testbenches can probe them in the extracted netlist.
The core measures 97.42 x 132.47 um. It passes DRC (the PDK's KLayout deck and Magic's rules) and
LVS in signoff/balun_core.toml.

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

The input first passes the coupling network, a complex factor from the pin to in_g at 433 MHz
(coupling_re + j coupling_im), applied to the tone through its value one step earlier. Each side's
output is the splitting OTA's transconductance Gm1 times the soft-limited gate voltage
(vlim tanh(v/vlim)), over the sum of the load OTA's admittance Y3, the splitting OTA's output
admittance Yo and the mixer's half port. The real parts set the conductance. The imaginary parts,
the mixer's capacitance and the extracted wiring of the output set one pole, which is stepped
exactly at 1/64 of a 433 MHz period. The trimmed side's Y3 follows its tail current for the code,
each load OTA's current is limited to its tail current, and both sides are pulled toward their
mean by the mixer's resistor and the load OTAs' shared reference. Every figure is a module
parameter. The defaults are the tt figures, and the model testbench (bench/model.py) writes the
parameters of any corner from block testbenches of the schematic blocks: a half circuit of each
output at its operating point in the core (.ac at 433 MHz), the trim DAC's current at each code,
a DC sweep of ota_split for vlim, and an .ac of the core under sign-off at 433 MHz for the coupling
factor v(in_g)/v(in).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - differential gain at 433 MHz, model (dB)
     - 5.873
     - 6.365
     - 5.937
     - 5.754
   * - differential gain at 433 MHz, extracted (dB)
     - 5.852
     - 6.272
     - 5.887
     - 5.804
   * - model less extracted, magnitude (dB), at most 0.3
     - 0.021
     - 0.093
     - 0.049
     - 0.050
   * - imbalance at code 8, model (dB)
     - -0.030
     - -0.185
     - -0.068
     - +0.024
   * - coupling factor v(in_g)/v(in), extracted (dB, deg)
     - -0.189, +0.11
     - -0.178, +0.10
     - -0.172, +0.09
     - -0.206, +0.14
   * - output pole, outp and outn, model (MHz)
     - 3278, 3281
     - 2726, 2728
     - 2362, 2364
     - 4059, 4063

The figures come from the model testbench in the model run, on the extracted core. The model has no
lp or en input yet. The iip3 and trim-search runs below take their parameters from the model bench
on the same core.

Two records too long for CI run on the model. ``make iip3`` drives two tones at 432 and 434 MHz at
tt, code 8, and fits the third-order products from 1 to 16 mV per tone (slopes of 1.001 and
2.984). The input IP3 is 457 mV per tone (-6.8 dBV), a model figure whose large-signal curve is
approximate: the model compresses through a tanh with a limit of 148 mV, and it does not follow
the extracted core's gain expansion before compression (p1db testbench). ``make trim-search`` runs a search sequence that starts at
code 8 and steps toward the sign change of the imbalance, at each corner's parameters, with no
offset and five offsets drawn with seed 1 and a sigma of 0.5 dB on outp's Gm1. All 24 searches
end at the code that a full sweep of the 16 codes finds best, in two to six readings, and the
worst imbalance left is 0.080 dB (slow_hot).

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
the input in antiphase and two OTAs load the outputs. It differs in five ways.

The published circuit runs from split rails, +-3.3 V for its 0.35 um SiGe BiCMOS version and
+-0.5 V for its 90 nm CMOS version (Table 4.3 in chapter 4). A radio on SKY130 has one supply, so
adagio-balun runs from vdd alone and takes a common-mode node, vcm, for the spare inputs and the
load references. vcm reaches them through RC filters (Block diagram), because the spare gates and
the input's bias resistor would otherwise return part of the input swing to the vcm pin.

The input pairs are nfet_01v8_lvt. At 1.62 V, slow and -40 C the window for vcm is bounded below
by the pair's gate-source voltage plus the tail's saturation voltage and above by the mirror's
diode, and with standard-threshold pairs it closes. With lvt pairs it is 0.814 to 1.136 V.

The published design makes the load OTAs' transconductance twice the splitting OTAs' for unity
gain into an open output (section 3.1), and biases the load OTAs at 2.2 to 4 times the splitting
OTAs' current (section 4.4). Here the load tails carry 1/1.6 of the
splitting tails' current (five 75 uA units against eight at code 8), with a wider load pair, so
that the splitting transconductance over the load OTA's conductance plus the mixer's 2 kohm per
side holds 6 dB of differential gain against the mixer's resistive port.

The published balance is tuned by the load OTAs' analog bias currents. adagio-balun adds a 4-bit
current-steering trim on one load tail, set from static pins, because mismatch sets the untrimmed
balance. Without the trim, the 1000-sample run at slow_cold gives a sigma of 0.208 dB and a range
of -0.802 to +0.516 dB for the imbalance at code 8, against the specification's 0.2 dB after trim.
With it, every sample lies within the reach of codes 0 and 15.

The published circuit is balanced by its bias currents alone (item 5.1.4 of the thesis's conclusions). In
adagio-balun each splitting pair is driven at one gate, and its tail node passes part of the drive
to both outputs as a common-mode current in quadrature, which left a phase error of one sign that
the current trim corrects only through the amplitude. Two neutralising MIM capacitors of about
15 fF from the signal gates to outp and outn inject the opposite current (Block diagram; Design
failures, Systematic phase error).

Runs
----

Every figure on this page names one of these runs. All of them simulate the netlist that signoff
extracts from build/layout/balun_core.gds (capacitance only) unless a row says otherwise. Every run
in the table was made on 2026-12-25 on the present circuit, layout and testbench sources: the core
with the input coupling biased from vcm_in, the hold switches and the neutralising capacitors.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - run
     - command
   * - extracted corner run
     - ``signoff sim signoff/balun.toml tran433 ac trim noise idd formula vcm headroom stability
       p1db yield off lna_settle --corner tt,slow_cold,slow_hot,fast_hot -j 8`` (the run that the
       README's results table names), which runs the power-saving and lna_dc rows at the same
       corners
   * - CI run
     - ``bash .ci/run`` on a fresh clone, which runs ``signoff run`` on both configurations and
       judges each row at its own corners
   * - modes run
     - ``make modes``, which runs ``signoff sim signoff/balun.toml wake mode --corner
       tt,slow_cold,slow_hot,fast_hot -j 8 --out build/modes`` (make ends with an error, because
       wake_cm_step misses)
   * - late-vcm run
     - ``signoff sim signoff/balun.toml wake --corner slow_cold --at late=1``
   * - crossings and offsets runs
     - ``make crossings`` and ``make offsets``, recorded in the corners page
   * - interface run
     - ``make interface``, which runs ``signoff sim bench/interface.toml interface --corner
       tt,slow_cold,slow_hot,fast_hot -j 2 --out build/interface``
   * - plots run
     - ``make plots``, which runs doc/plots.py
   * - model run
     - ``signoff sim signoff/balun.toml model --corner tt,slow_cold,slow_hot,fast_hot -j 3 --out
       build/model``, and ``make iip3`` and ``make trim-search`` on the model
   * - logic run
     - ``signoff sim signoff/balun.toml logic``
   * - flow run
     - ``signoff sim signoff/balun.toml flow`` (``make flow`` runs the same script)
   * - 1000-sample run
     - ``make mc``, recorded in the corners page (Mismatch at slow_cold)
   * - band run
     - ``signoff sim signoff/balun.toml band --corner tt,slow_cold,slow_hot,fast_hot -j 3``, the
       band rows' bench, which the CI run also runs
   * - hot-supply band runs
     - ``signoff sim bench/crossings.toml band --corner slow_hot_1v98`` (ss, 1.98 V, 85 C, high
       passives) and ``signoff sim signoff/balun.toml band --corner tt --at vdd=1.98 --at temp=85``
   * - phase-yield run
     - ``make phase-yield``, which runs ``signoff sim signoff/balun.toml phase_yield --corner
       slow_cold -j 8 --out build/phase-yield`` (the lp_phase_yield and phase_yield rows' 100
       samples) and writes their distribution to build/phase-yield.txt
   * - trim-drift run
     - ``make trim-drift``, which runs ``signoff sim signoff/balun.toml trim_drift --corner tt
       --samples 100 -j 8 --out build/trim-drift`` and writes its summary to build/trim-drift.txt
   * - area
     - ``signoff run signoff/balun_core.toml``
