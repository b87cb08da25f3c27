Corners and crossings
=====================

balun_core is signed off at four corners of process, supply and temperature, which are locked
with the specification's limits. They put the slow process with the low supply and high passives,
and the fast process with the high supply and low passives. The crossings pair the ends of the
ranges the other way. Each block's shortest testbench is run once at every crossing, outside CI,
and every row that the specification sets at all corners is judged there too.

Every figure on this page comes from ngspice on the schematic. balun_core has no layout yet.

Locked corners
--------------

=========  =======  ==========  ===============  ===========  =======================================
corner     process  supply (V)  temperature (C)  res and cap  what it sets
=========  =======  ==========  ===============  ===========  =======================================
tt         tt       1.80        27               typical      typical gain, supply current
slow_cold  ss       1.62        -40              high         headroom, gain maximum, trim yield
slow_hot   ss       1.62        85               high         bandwidth, noise
fast_hot   ff       1.98        85               low          gain minimum
=========  =======  ==========  ===============  ===========  =======================================

Crossings
---------

The crossings are defined in bench/crossings.toml. The skewed processes keep typical passives.

================  =======  ==========  ===============  ===========  ==========================================
corner            process  supply (V)  temperature (C)  res and cap  reason
================  =======  ==========  ===============  ===========  ==========================================
slow_cold_1v98    ss       1.98        -40              high         slow and cold at the high supply, which the
                                                                     locked corners meet only at 1.62 V
fast_hot_1v62     ff       1.62        85               low          fast and hot at the low supply, expected to
                                                                     give the lowest gain and the lowest upper
                                                                     edge of the vcm window of the fast process
slow_hot_1v98     ss       1.98        85               high         the bandwidth and noise corner at the high
                                                                     supply
fast_cold_1v62    ff       1.62        -40              low          the most transconductance, so the fastest
                                                                     load loops, at the low supply
fast_cold_1v98    ff       1.98        -40              low          the same at the high supply
fast_hot_rc_high  ff       1.98        85               high         the mixer's res_high_po and the MIM loads
                                                                     at their largest against fast transistors
slow_cold_rc_low  ss       1.62        -40              low          the mixer's resistance, the vcm filters and
                                                                     the decaps at their smallest against slow
                                                                     transistors
slow_hot_rc_low   ss       1.62        85               low          the same where bandwidth and noise are set
sf_cold_1v62      sf       1.62        -40              typical      the vcm window is bounded by nfets below and
                                                                     by the pfet mirror above, so a skew moves
                                                                     its edges apart or together
fs_cold_1v62      fs       1.62        -40              typical      the opposite skew, same conditions
sf_hot_1v98       sf       1.98        85               typical      the skew at the other end of both ranges
fs_hot_1v98       fs       1.98        85               typical      the opposite skew, same conditions
================  =======  ==========  ===============  ===========  ==========================================

Testbenches and what working means
----------------------------------

bench/crossings.toml includes signoff/balun.toml, so it has the locked corners, the specification's
rows and the core's testbenches, and it adds the crossings, three block testbenches and the rows
below. These rows say what working means for a block that no row of the specification covers.
They belong to the project and are not limits of the specification.

===================  ==========================  ==================================================
row                  testbench                   working means
===================  ==========================  ==================================================
ota_split_saturated  bench/block_ota.sp          every device of ota_split has \|vds\| above
                                                 \|vdsat\|
ota_load_saturated   bench/block_ota.sp          the same for ota_load and the segments that its
                                                 trim_dac steers into the tail at code 8
dac_dnl              bench/block_trim_dac.sp     every step of the 16 codes lies within 0.5 LSB of
                                                 the end-point LSB, so the DAC is monotonic
dac_saturated        bench/block_trim_dac.sp     every segment is saturated at code 15
bias_startup         bench/block_bias_tree.sp    the unit current has settled within 1 % by 2 us,
                                                 1 us after the end of the supply ramp
bias_saturated       bench/block_bias_tree.sp    every device of bias_tree is saturated
core_saturated       bench/headroom.py           every signal-path device and steered segment of
                                                 the core is saturated at the bench's vcm
===================  ==========================  ==================================================

The OTA testbench puts both OTAs on a bias_tree with the core's 3 pF decap on vbn, ota_load on a
trim_dac at code 8, and holds every input and output at vcm (0.95 V) with sources, as the formula
testbench of the gain_formula row does. It prints the saturation margins from the operating point,
gm1 and gm3 from .ac at 10 MHz with the input driven, and both output conductances with the output
driven. The DAC testbench holds the output at 0.2 V, which lies below the load tail's level in the
core at every corner here (0.24 to 0.38 V), so its segment margins are pessimistic. Without
mismatch its DNL shows only systematic errors. The bias testbench ramps the supply from 0 to vdd in
1 us with a 50 uA reference whose compliance ends at the rail, and loads vbn with four tail units at
0.25 V and the rest of the core's gate capacitance.

The whole core runs tran433, ac, trim, noise, stability and headroom. The rows gain, bandwidth,
imbalance_trimmed, phase_error, noise and load_stability hold at every corner and are judged at
each crossing. gain_typical and cm_headroom are judged only at the corner that the specification
names, and the headroom figures elsewhere are shown against core_saturated. The rows for supply
current, the gain formula, compression, yield and the vcm source impedance were not run at the
crossings, and the model and logic rows are not built yet.

Running
-------

``make crossings`` runs the testbenches at the four locked corners and all twelve crossings on
three cores, then rewrites the tables of the next section with doc/corners.py. ``make blocks``
runs only the three block testbenches at the locked corners and prints their figures.

Once balun_core has its layout key in signoff/balun.toml, bench/crossings.toml inherits it, so the
core testbenches simulate the extracted netlist and the generated text names it. The block
testbenches keep including the schematics of spice/, because the blocks are drawn only inside the
core. The headroom testbench sweeps the schematic for its device probes and checks that the netlist
under sign-off has the same operating point.

Figures
-------

.. begin crossings figures

The tables of this section are generated by doc/corners.py from the output of ``make crossings``,
which ran ``signoff sim bench/crossings.toml ota dac bias ac tran433 trim noise stability headroom
-j 3 --out build/crossings`` on 2026-12-24 in 234 s of wall time. balun_core is simulated as its
schematic, and the block testbenches include the block schematics of spice/ with their estimated
wire loads.

.. table:: balun_core, signal rows

   ================  =========  =================  ===============  ======================  =========  ===============  =======================
   corner            gain (dB)  phase error (deg)  bandwidth (MHz)  trimmed imbalance (dB)  best code  noise (nV/rtHz)  load phase margin (deg)
   ================  =========  =================  ===============  ======================  =========  ===============  =======================
   tt                6.04       0.86               2297             0.036                   8          4.15             74.4
   slow_cold         6.55       1.22               2238             0.022                   7          3.32             74.3
   slow_hot          6.12       1.27               1857             0.081                   8          4.98             75.9
   fast_hot          5.91       0.65               2308             0.022                   8          4.85             75.9
   slow_cold_1v98    6.41       0.76               2448             0.019                   8          3.27             73.5
   fast_hot_1v62     5.68       1.02               2221             0.078                   8          4.90             76.0
   slow_hot_1v98     6.29       0.83               1936             0.036                   8          4.92             75.4
   fast_cold_1v62    6.23       0.97               2646             0.028                   7          3.26             74.6
   fast_cold_1v98    5.96       0.60               2943             0.024                   8          3.23             73.5
   fast_hot_rc_high  6.20       0.57               2130             0.027                   8          4.84             75.5
   slow_cold_rc_low  6.27       1.32               2437             0.033                   7          3.33             74.3
   slow_hot_rc_low   5.81       1.38               2017             0.086                   7          4.99             76.2
   sf_cold_1v62      6.35       1.18               2384             0.022                   6          3.33             74.5
   fs_cold_1v62      6.44       1.16               2412             0.058                   7          3.28             74.3
   sf_hot_1v98       6.01       0.67               2190             0.009                   8          4.89             74.4
   fs_hot_1v98       6.28       0.80               2025             0.050                   8          4.87             76.2
   ================  =========  =================  ===============  ======================  =========  ===============  =======================

.. table:: balun_core, operating point

   ================  ==================  ===================  ===============  ======================  =====================  =====================  ======================
   corner            vcm window low (V)  vcm window high (V)  vcm margin (mV)  least vds - vdsat (mV)  code 8 imbalance (dB)  code 0 imbalance (dB)  code 15 imbalance (dB)
   ================  ==================  ===================  ===============  ======================  =====================  =====================  ======================
   tt                0.781               1.419                169              138                     -0.04                  1.53                   -1.14
   slow_cold         0.812               1.133                138              111                     -0.20                  1.40                   -1.32
   slow_hot          0.817               1.272                133              108                     -0.08                  1.44                   -1.16
   fast_hot          0.753               1.700                197              163                     0.02                   1.76                   -1.17
   slow_cold_1v98    0.808               1.535                142              115                     -0.02                  1.50                   -1.10
   fast_hot_1v62     0.756               1.302                194              159                     -0.08                  1.54                   -1.21
   slow_hot_1v98     0.814               1.671                136              111                     0.04                   1.63                   -1.09
   fast_cold_1v62    0.754               1.167                196              160                     -0.17                  1.59                   -1.38
   fast_cold_1v98    0.750               1.567                200              164                     -0.02                  1.60                   -1.16
   fast_hot_rc_high  0.753               1.700                197              163                     0.03                   1.75                   -1.16
   slow_cold_rc_low  0.812               1.133                138              111                     -0.22                  1.40                   -1.34
   slow_hot_rc_low   0.817               1.272                133              108                     -0.09                  1.45                   -1.18
   sf_cold_1v62      0.746               1.037                87               79                      -0.43                  1.42                   -1.67
   fs_cold_1v62      0.820               1.256                130              105                     -0.12                  1.42                   -1.20
   sf_hot_1v98       0.746               1.577                204              169                     0.01                   1.73                   -1.18
   fs_hot_1v98       0.821               1.788                129              105                     0.05                   1.67                   -1.08
   ================  ==================  ===================  ===============  ======================  =====================  =====================  ======================

.. table:: ota_split and ota_load

   ================  ================================  ===============================  ========  ========  =============  ============  =========================  ======================
   corner            ota_split least vds - vdsat (mV)  ota_load least vds - vdsat (mV)  gm1 (mS)  gm3 (mS)  go split (mS)  go load (mS)  10 MHz gain, formula (dB)  10 MHz gain, core (dB)
   ================  ================================  ===============================  ========  ========  =============  ============  =========================  ======================
   tt                138                               184                              4.12      3.42      0.156          0.116         5.87                       5.88
   slow_cold         111                               153                              4.46      3.73      0.149          0.111         5.96                       6.49
   slow_hot          108                               160                              3.55      2.95      0.135          0.098         5.69                       5.96
   fast_hot          163                               212                              3.91      3.21      0.180          0.135         5.76                       5.63
   slow_cold_1v98    115                               157                              4.78      3.92      0.149          0.114         6.20                       6.27
   fast_hot_1v62     159                               207                              3.66      3.04      0.176          0.129         5.60                       5.53
   slow_hot_1v98     111                               165                              3.74      3.07      0.131          0.098         5.89                       6.02
   fast_cold_1v62    161                               198                              4.57      3.81      0.196          0.146         5.88                       6.19
   fast_cold_1v98    164                               202                              4.96      4.08      0.209          0.160         6.03                       5.83
   fast_hot_rc_high  163                               212                              3.91      3.21      0.180          0.135         5.76                       5.92
   slow_cold_rc_low  111                               153                              4.46      3.73      0.149          0.111         5.96                       6.20
   slow_hot_rc_low   108                               160                              3.55      2.95      0.135          0.098         5.69                       5.63
   sf_cold_1v62      84                                99                               4.33      3.76      0.164          0.123         5.61                       6.33
   fs_cold_1v62      105                               148                              4.59      3.77      0.166          0.123         6.08                       6.36
   sf_hot_1v98       169                               216                              3.81      3.15      0.150          0.113         5.77                       5.77
   fs_hot_1v98       105                               160                              3.83      3.12      0.147          0.109         5.93                       5.95
   ================  ================================  ===============================  ========  ========  =============  ============  =========================  ======================

.. table:: trim_dac

   ================  ========  ============  ===================  =========  ========================  ================
   corner            LSB (uA)  code 15 (uA)  smallest step (LSB)  DNL (LSB)  segment vds - vdsat (mV)  switch drop (mV)
   ================  ========  ============  ===================  =========  ========================  ================
   tt                9.26      138.9         1.0000               9.8e-08    65                        2.8
   slow_cold         9.15      137.3         1.0000               2.5e-05    91                        2.9
   slow_hot          8.83      132.4         1.0000               5.2e-05    40                        4.1
   fast_hot          9.36      140.4         1.0000               2.0e-05    44                        2.6
   slow_cold_1v98    9.10      136.5         1.0000               1.1e-05    92                        2.1
   fast_hot_1v62     9.39      140.9         1.0000               3.7e-05    43                        3.4
   slow_hot_1v98     8.80      132.0         1.0000               2.6e-05    41                        3.1
   fast_cold_1v62    9.88      148.3         1.0000               1.8e-05    92                        2.5
   fast_cold_1v98    9.83      147.5         1.0000               8.4e-06    93                        1.9
   fast_hot_rc_high  9.36      140.4         1.0000               2.0e-05    44                        2.6
   slow_cold_rc_low  9.15      137.3         1.0000               2.5e-05    91                        2.9
   slow_hot_rc_low   8.83      132.4         1.0000               5.2e-05    40                        4.1
   sf_cold_1v62      10.13     152.0         1.0000               3.7e-05    88                        2.7
   fs_cold_1v62      8.91      133.7         1.0000               4.0e-05    94                        2.7
   sf_hot_1v98       9.52      142.8         1.0000               4.3e-05    39                        2.9
   fs_hot_1v98       8.63      129.5         1.0000               4.1e-05    46                        2.8
   ================  ========  ============  ===================  =========  ========================  ================

.. table:: bias_tree

   ================  =========  =======  =================  ============  ======================  =====================
   corner            unit (uA)  vbn (V)  reference vds (V)  settled (us)  least vds - vdsat (mV)  unit vds - vdsat (mV)
   ================  =========  =======  =================  ============  ======================  =====================
   tt                76.1       0.764    0.270              0.80          138                     118
   slow_cold         77.7       0.814    0.218              0.92          110                     142
   slow_hot          75.1       0.760    0.310              0.86          152                     92
   fast_hot          74.9       0.722    0.310              0.72          158                     98
   slow_cold_1v98    77.3       0.813    0.232              0.78          125                     142
   fast_hot_1v62     75.3       0.722    0.296              0.84          143                     98
   slow_hot_1v98     74.8       0.759    0.326              0.73          169                     92
   fast_cold_1v62    77.8       0.778    0.206              0.90          102                     146
   fast_cold_1v98    77.4       0.778    0.219              0.77          115                     146
   fast_hot_rc_high  74.9       0.722    0.310              0.72          158                     98
   slow_cold_rc_low  77.7       0.814    0.218              0.92          110                     142
   slow_hot_rc_low   75.1       0.760    0.310              0.86          152                     92
   sf_cold_1v62      77.6       0.766    0.207              0.93          101                     144
   fs_cold_1v62      78.0       0.826    0.216              0.89          111                     144
   sf_hot_1v98       74.6       0.710    0.314              0.74          159                     95
   fs_hot_1v98       75.1       0.770    0.323              0.72          168                     95
   ================  =========  =======  =================  ============  ======================  =====================

.. table:: rows judged by signoff sim over the same runs

   ===================  ====================  =======================================================================================
   row                  verdict               worst figure, limit, corner and spread
   ===================  ====================  =======================================================================================
   gain_typical         met on the schematic  6.04057 dB (at least 5.5, at most 6.5) at tt
   gain                 met on the schematic  5.678213 dB (at least 4.5, at most 8) at fast_hot_1v62; 16 values from 5.6782 to 6.5485
   bandwidth            met on the schematic  1856.66 MHz (at least 800) at slow_hot; 16 values from 1856.7 to 2943.1
   imbalance_trimmed    met on the schematic  0.086065 dB (at most 0.2) at slow_hot_rc_low; 16 values from 0.009107 to 0.086065
   phase_error          met on the schematic  1.378061 deg (at most 4) at slow_hot_rc_low; 16 values from 0.57276 to 1.3781
   noise                met on the schematic  4.9935 nV/rtHz (at most 12) at slow_hot_rc_low; 16 values from 3.2278 to 4.9935
   cm_headroom          met on the schematic  138.2555 mV (at least 50) at slow_cold
   load_stability       met on the schematic  73.484 deg (at least 60) at fast_cold_1v98; 16 values from 73.484 to 76.224
   ota_split_saturated  met                   84.2425 mV (at least 0) at sf_cold_1v62; 16 values from 84.243 to 168.56
   ota_load_saturated   met                   99.4739 mV (at least 0) at sf_cold_1v62; 16 values from 99.474 to 216.25
   dac_dnl              met                   5.20416e-05 LSB (at most 0.5) at slow_hot; 16 values from 9.799e-08 to 5.2042e-05
   dac_saturated        met                   39.1319 mV (at least 0) at sf_hot_1v98; 16 values from 39.132 to 94.292
   bias_startup         met                   0.930613 us (at most 2) at sf_cold_1v62; 16 values from 0.71933 to 0.93061
   bias_saturated       met                   100.939 mV (at least 0) at sf_cold_1v62; 16 values from 100.94 to 168.62
   core_saturated       met on the schematic  78.91953 mV (at least 0) at sf_cold_1v62; 16 values from 78.92 to 168.61
   ===================  ====================  =======================================================================================

.. end crossings figures

Findings
--------

No block stopped working and no row was missed at any corner of the run above, so nothing in
spice/ was changed and no crossing is listed in signoff/pending. The cases below came closest or
differ most from the locked corners. Their figures are from the same ``make crossings`` run on the
schematic.

The narrowest vcm window is at sf_cold_1v62, 0.746 to 1.037 V, with 87 mV between vcm and its
upper edge against 138 mV at slow_cold. At every corner the upper edge is set by the load OTA's
input device (xload_n.xm1), whose drain sits on the mirror diode. At sf_cold_1v62 the load mirror
diode sits at 0.455 V and the load tail at 0.298 V, against 0.490 and 0.249 V at slow_cold, so
that device has the least VDS. The margin still exceeds the 50 mV that the specification asks at
slow_cold.

The systematic imbalance at code 8 is largest at sf_cold_1v62 (-0.43 dB against -0.20 dB at
slow_cold), so its best code is 6. Codes 0 and 15 reach +1.42 and -1.67 dB there, so the untrimmed
imbalance lies 1.24 dB from the nearer end. With a mismatch sigma like the 0.205 dB that ``make
mc`` found at slow_cold, that is about 6 sigma. The yield testbench was not run at this corner.

The 10 MHz gain of the whole core and the formula from the OTA testbench differ by up to 0.72 dB
(sf_cold_1v62) and 0.54 dB (slow_cold). The OTA testbench holds each output at vcm. In the core the
splitting OTA's mirror diode sits at 0.48 V at slow_cold and 0.45 V at sf_cold_1v62 while its
output sits near vcm, so its systematic output current moves the load pair's operating point (D2
in the design review). The gain_formula row is set at tt, where the two agree within 0.02 dB.
The real-number model must therefore take its parameters from the core's own operating point at
each corner.

The DAC segment margin is smallest at sf_hot_1v98 (39 mV) with the output at 0.2 V. In the core the
load tail sits at 0.38 V at that corner.

The smallest load phase margin, 73.5 deg, is at slow_cold_1v98 and fast_cold_1v98, and the lowest
gain, 5.68 dB, at fast_hot_1v62.

Mismatch at slow_cold
---------------------

The trim_yield row counts the mismatch samples at slow_cold whose untrimmed imbalance at 433 MHz
lies between the imbalances that codes 0 and 15 give at that corner without mismatch. CI runs it
with 100 fixed-seed samples. ``make mc`` runs the same yield testbench with 1000 samples once,
outside CI, and rewrites the table below with doc/corners.py. The trim_bracket row counts the
samples whose own codes 0 and 15 give imbalances of opposite sign.

.. begin mc figures

This table is generated by doc/corners.py from the output of ``make mc``, which ran ``signoff sim
signoff/balun.toml yield --corner slow_cold --samples 1000 -j 4 --out build/mc`` on 2026-12-24 in
1652 s of wall time, on the netlist extracted from its layout (parasitics "c") of balun_core with
signoff's fixed seeds.

.. table:: 1000-sample yield run at slow_cold

   ==========================================================  =======================
   figure                                                      value
   ==========================================================  =======================
   samples                                                     1000
   share trimmable (trim_yield, at least 0.95)                 1.000
   share whose own codes 0 and 15 bracket zero (trim_bracket)  1.000
   untrimmed imbalance at code 8, mean                         -0.186 dB
   untrimmed imbalance at code 8, sigma                        0.218 dB
   untrimmed imbalance at code 8, least and greatest           -1.005 dB and +0.542 dB
   code 0 imbalance without mismatch                           +1.440 dB
   code 15 imbalance without mismatch                          -1.330 dB
   distance from the mean to the nearer end, in sigma          5.24
   sample's own code 0 imbalance, mean and sigma               +1.446 dB, 0.235 dB
   sample's own code 15 imbalance, mean and sigma              -1.325 dB, 0.209 dB
   samples not trimmable                                       none
   samples whose own codes do not bracket zero                 none
   ==========================================================  =======================

.. end mc figures

Every sample of this run is trimmable, and every sample's own codes 0 and 15 bracket zero. The
sigma of the untrimmed imbalance is 0.218 dB and the trim reaches -1.33 and +1.44 dB at slow_cold,
so the nearer end lies 5.2 sigma from the mean. These figures are from the ``make mc`` run above,
on the extracted core, where every finger that Magic extracts takes its own mismatch draw.
