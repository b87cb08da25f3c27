Corners and crossings
=====================

balun_core is signed off at four corners of process, supply and temperature, which are locked
with the specification's limits. They put the slow process with the low supply and high passives,
and the fast process with the high supply and low passives. The crossings pair the ends of the
ranges the other way. Each block's shortest testbench is run once at every crossing, outside CI,
and every row that the specification sets at all corners is judged there too.

Every figure of balun_core on this page comes from ngspice on the netlist that signoff extracts from
the drawn core, and every block figure from the block's schematic, as the generated text says.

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
crossings. Nor were the model bench, which the crossings run does not include, and the logic
rows, on which no analog corner bears.

Running
-------

``make crossings`` runs the testbenches at the four locked corners, all twelve crossings, and with
vcm at both ends of its range (0.92 and 0.98 V) at slow_cold and at the two cold skewed crossings
(the corners whose names end in _vcm_low and _vcm_high in bench/crossings.toml), then rewrites the
tables of the next section with doc/corners.py. The core's rows run in both modes, because the
power-saving rows of signoff/balun.toml are the normal testbenches with lp high. The headroom
testbench runs in power saving at slow_cold only, where its row stands, so the power-saving table
has no headroom column. ``make blocks`` runs only the three block testbenches at the locked corners
and prints their figures.

balun_core has its layout key in signoff/balun.toml and bench/crossings.toml inherits it, so the
core testbenches simulate the extracted netlist and the generated text names it. The block
testbenches keep including the schematics of spice/, because the blocks are drawn only inside the
core. The headroom testbench sweeps the schematic, with its fingers written singly, for its device
probes and checks that the netlist under sign-off has the same operating point.

Figures
-------

.. begin crossings figures

The tables of this section are generated by doc/corners.py from the output of ``make crossings``,
which ran ``signoff sim bench/crossings.toml ota dac bias ac tran433 trim noise stability headroom
-j 8 --out build/crossings`` on 2026-12-25 in 3516 s of wall time. balun_core is simulated as its
netlist extracted from its layout (parasitics "c"), and the block testbenches include the block
schematics of spice/.

.. table:: balun_core, signal rows

   =====================  =========  =================  ===============  ======================  =========  ===============  =======================
   corner                 gain (dB)  phase error (deg)  bandwidth (MHz)  trimmed imbalance (dB)  best code  noise (nV/rtHz)  load phase margin (deg)
   =====================  =========  =================  ===============  ======================  =========  ===============  =======================
   tt                     5.85       0.37               1922             0.011                   8          4.40             75.6
   slow_cold              6.27       0.02               1885             0.013                   7          3.53             75.0
   slow_hot               5.89       0.43               1556             0.062                   8          5.29             76.9
   fast_hot               5.80       0.56               1919             0.047                   8          5.12             77.6
   slow_cold_1v98         6.17       0.52               2051             0.005                   8          3.48             74.2
   fast_hot_1v62          5.53       0.12               1857             0.053                   8          5.19             77.6
   slow_hot_1v98          6.10       0.90               1616             0.056                   8          5.22             76.6
   fast_cold_1v62         6.04       0.17               2222             0.054                   7          3.46             75.8
   fast_cold_1v98         5.81       0.26               2457             0.005                   8          3.42             74.9
   fast_hot_rc_high       6.12       1.13               1764             0.044                   8          5.09             76.7
   slow_cold_rc_low       5.97       0.51               2067             0.009                   7          3.56             75.4
   slow_hot_rc_low        5.56       0.24               1701             0.062                   8          5.32             77.6
   sf_cold_1v62           6.19       0.16               1995             0.022                   6          3.52             75.5
   fs_cold_1v62           6.13       0.16               2037             0.089                   8          3.49             75.3
   sf_hot_1v98            5.92       0.77               1816             0.029                   8          5.16             75.8
   fs_hot_1v98            6.07       0.64               1695             0.076                   8          5.17             77.7
   slow_cold_vcm_low      6.24       0.07               1889             0.025                   7          3.54             75.0
   slow_cold_vcm_high     6.30       0.05               1874             0.017                   7          3.52             75.1
   sf_cold_1v62_vcm_low   6.17       0.11               2032             0.079                   6          3.52             75.1
   sf_cold_1v62_vcm_high  6.20       0.26               1939             0.008                   5          3.54             76.2
   fs_cold_1v62_vcm_low   6.09       0.28               2033             0.092                   7          3.51             75.3
   fs_cold_1v62_vcm_high  6.17       0.10               2036             0.093                   8          3.48             75.3
   =====================  =========  =================  ===============  ======================  =========  ===============  =======================

.. table:: balun_core in power saving (lp high), signal rows

   =====================  =========  =================  ===============  ======================  =========  =========================  =======================
   corner                 gain (dB)  phase error (deg)  bandwidth (MHz)  trimmed imbalance (dB)  best code  trimmed phase error (deg)  load phase margin (deg)
   =====================  =========  =================  ===============  ======================  =========  =========================  =======================
   tt                     6.01       0.82               1202             0.042                   8          0.82                       79.1
   slow_cold              6.36       0.31               1174             0.084                   8          0.31                       78.1
   slow_hot               5.96       1.00               971              0.036                   8          1.00                       80.1
   fast_hot               6.15       1.25               1177             0.100                   8          1.25                       82.4
   slow_cold_1v98         6.38       1.13               1283             0.054                   8          1.13                       77.5
   fast_hot_1v62          5.52       0.39               1161             0.001                   8          0.39                       81.5
   slow_hot_1v98          6.38       1.81               997              0.040                   9          2.39                       80.4
   fast_cold_1v62         5.97       0.17               1385             0.094                   8          0.17                       79.8
   fast_cold_1v98         5.93       0.65               1541             0.030                   8          0.65                       78.8
   fast_hot_rc_high       6.59       2.17               1073             0.092                   8          2.17                       80.8
   slow_cold_rc_low       5.95       0.56               1303             0.087                   8          0.56                       79.0
   slow_hot_rc_low        5.53       0.10               1072             0.040                   8          0.10                       81.5
   sf_cold_1v62           6.26       0.01               1247             0.041                   7          0.59                       78.7
   fs_cold_1v62           6.18       0.01               1275             0.024                   8          0.01                       78.7
   sf_hot_1v98            6.20       1.52               1121             0.071                   8          1.52                       79.7
   fs_hot_1v98            6.42       1.48               1040             0.020                   9          2.05                       82.3
   slow_cold_vcm_low      6.33       0.31               1180             0.069                   8          0.31                       78.0
   slow_cold_vcm_high     6.39       0.28               1165             0.087                   7          0.36                       78.2
   sf_cold_1v62_vcm_low   6.22       0.10               1268             0.013                   7          0.49                       78.4
   sf_cold_1v62_vcm_high  6.29       0.13               1219             0.060                   6          1.38                       79.1
   fs_cold_1v62_vcm_low   6.14       0.01               1277             0.019                   8          0.01                       78.7
   fs_cold_1v62_vcm_high  6.21       0.00               1270             0.033                   8          0.00                       78.7
   =====================  =========  =================  ===============  ======================  =========  =========================  =======================

.. table:: balun_core, operating point

   =====================  ==================  ===================  ===============  ======================  =====================  =====================  ======================
   corner                 vcm window low (V)  vcm window high (V)  vcm margin (mV)  least vds - vdsat (mV)  code 8 imbalance (dB)  code 0 imbalance (dB)  code 15 imbalance (dB)
   =====================  ==================  ===================  ===============  ======================  =====================  =====================  ======================
   tt                     0.783               1.422                167              136                     -0.01                  1.54                   -1.11
   slow_cold              0.814               1.136                136              109                     -0.18                  1.44                   -1.31
   slow_hot               0.821               1.275                129              105                     -0.06                  1.46                   -1.15
   fast_hot               0.754               1.703                196              161                     0.05                   1.74                   -1.13
   slow_cold_1v98         0.811               1.538                139              113                     0.00                   1.57                   -1.10
   fast_hot_1v62          0.758               1.306                192              158                     -0.05                  1.50                   -1.15
   slow_hot_1v98          0.817               1.674                133              108                     0.06                   1.68                   -1.08
   fast_cold_1v62         0.755               1.171                195              160                     -0.14                  1.53                   -1.30
   fast_cold_1v98         0.751               1.571                199              163                     0.00                   1.57                   -1.10
   fast_hot_rc_high       0.754               1.703                196              161                     0.04                   1.72                   -1.12
   slow_cold_rc_low       0.814               1.136                136              109                     -0.18                  1.46                   -1.32
   slow_hot_rc_low        0.821               1.275                129              105                     -0.06                  1.49                   -1.16
   sf_cold_1v62           0.747               1.038                88               79                      -0.41                  1.29                   -1.57
   fs_cold_1v62           0.822               1.263                128              103                     -0.09                  1.51                   -1.22
   sf_hot_1v98            0.748               1.577                202              167                     0.03                   1.66                   -1.11
   fs_hot_1v98            0.824               1.794                126              103                     0.08                   1.77                   -1.10
   slow_cold_vcm_low      0.814               1.136                106              84                      -0.16                  1.44                   -1.29
   slow_cold_vcm_high     0.814               1.136                156              134                     -0.21                  1.43                   -1.35
   sf_cold_1v62_vcm_low   0.747               1.038                118              107                     -0.30                  1.36                   -1.46
   sf_cold_1v62_vcm_high  0.747               1.038                58               52                      -0.60                  1.12                   -1.77
   fs_cold_1v62_vcm_low   0.822               1.263                98               78                      -0.09                  1.49                   -1.21
   fs_cold_1v62_vcm_high  0.822               1.263                158              128                     -0.09                  1.53                   -1.23
   =====================  ==================  ===================  ===============  ======================  =====================  =====================  ======================

.. table:: ota_split and ota_load

   =====================  ================================  ===============================  ========  ========  =============  ============  =========================  ======================
   corner                 ota_split least vds - vdsat (mV)  ota_load least vds - vdsat (mV)  gm1 (mS)  gm3 (mS)  go split (mS)  go load (mS)  10 MHz gain, formula (dB)  10 MHz gain, core (dB)
   =====================  ================================  ===============================  ========  ========  =============  ============  =========================  ======================
   tt                     136                               184                              4.11      3.42      0.155          0.116         5.85                       5.65
   slow_cold              110                               153                              4.44      3.73      0.147          0.111         5.93                       6.22
   slow_hot               105                               160                              3.54      2.95      0.133          0.098         5.67                       5.73
   fast_hot               161                               212                              3.91      3.21      0.179          0.136         5.76                       5.42
   slow_cold_1v98         113                               157                              4.75      3.92      0.148          0.114         6.15                       6.00
   fast_hot_1v62          158                               207                              3.67      3.04      0.175          0.129         5.61                       5.32
   slow_hot_1v98          108                               164                              3.73      3.07      0.130          0.098         5.86                       5.78
   fast_cold_1v62         160                               198                              4.57      3.81      0.196          0.146         5.87                       5.95
   fast_cold_1v98         163                               202                              4.95      4.09      0.208          0.160         6.02                       5.60
   fast_hot_rc_high       161                               212                              3.91      3.21      0.179          0.136         5.76                       5.79
   slow_cold_rc_low       110                               153                              4.44      3.73      0.147          0.111         5.93                       5.84
   slow_hot_rc_low        105                               160                              3.54      2.95      0.133          0.098         5.67                       5.32
   sf_cold_1v62           87                                103                              4.34      3.76      0.163          0.123         5.61                       6.16
   fs_cold_1v62           103                               148                              4.58      3.77      0.165          0.123         6.05                       6.03
   sf_hot_1v98            166                               216                              3.80      3.15      0.149          0.113         5.77                       5.62
   fs_hot_1v98            103                               160                              3.82      3.12      0.145          0.109         5.91                       5.68
   slow_cold_vcm_low      85                                128                              4.44      3.73      0.146          0.110         5.94                       6.17
   slow_cold_vcm_high     135                               161                              4.43      3.73      0.148          0.111         5.90                       6.26
   sf_cold_1v62_vcm_low   113                               128                              4.40      3.78      0.163          0.124         5.71                       6.13
   sf_cold_1v62_vcm_high  62                                77                               4.22      3.73      0.162          0.122         5.44                       6.18
   fs_cold_1v62_vcm_low   78                                122                              4.56      3.77      0.164          0.123         6.04                       5.97
   fs_cold_1v62_vcm_high  129                               173                              4.59      3.78      0.167          0.123         6.05                       6.08
   =====================  ================================  ===============================  ========  ========  =============  ============  =========================  ======================

.. table:: trim_dac

   =====================  ========  ============  ===================  =========  ========================  ================
   corner                 LSB (uA)  code 15 (uA)  smallest step (LSB)  DNL (LSB)  segment vds - vdsat (mV)  switch drop (mV)
   =====================  ========  ============  ===================  =========  ========================  ================
   tt                     9.26      138.9         1.0000               9.8e-08    65                        2.8
   slow_cold              9.15      137.3         1.0000               2.5e-05    91                        2.9
   slow_hot               8.83      132.4         1.0000               5.2e-05    40                        4.1
   fast_hot               9.36      140.4         1.0000               2.0e-05    44                        2.6
   slow_cold_1v98         9.10      136.5         1.0000               1.1e-05    92                        2.1
   fast_hot_1v62          9.39      140.9         1.0000               3.7e-05    43                        3.4
   slow_hot_1v98          8.80      132.0         1.0000               2.6e-05    41                        3.1
   fast_cold_1v62         9.88      148.3         1.0000               1.8e-05    92                        2.5
   fast_cold_1v98         9.83      147.5         1.0000               8.5e-06    93                        1.9
   fast_hot_rc_high       9.36      140.4         1.0000               2.0e-05    44                        2.6
   slow_cold_rc_low       9.15      137.3         1.0000               2.5e-05    91                        2.9
   slow_hot_rc_low        8.83      132.4         1.0000               5.2e-05    40                        4.1
   sf_cold_1v62           10.13     152.0         1.0000               3.7e-05    88                        2.7
   fs_cold_1v62           8.91      133.7         1.0000               4.0e-05    94                        2.7
   sf_hot_1v98            9.52      142.8         1.0000               4.3e-05    39                        2.9
   fs_hot_1v98            8.63      129.5         1.0000               4.1e-05    46                        2.8
   slow_cold_vcm_low      9.15      137.3         1.0000               2.5e-05    91                        2.9
   slow_cold_vcm_high     9.15      137.3         1.0000               2.5e-05    91                        2.9
   sf_cold_1v62_vcm_low   10.13     152.0         1.0000               3.7e-05    88                        2.7
   sf_cold_1v62_vcm_high  10.13     152.0         1.0000               3.7e-05    88                        2.7
   fs_cold_1v62_vcm_low   8.91      133.7         1.0000               4.0e-05    94                        2.7
   fs_cold_1v62_vcm_high  8.91      133.7         1.0000               4.0e-05    94                        2.7
   =====================  ========  ============  ===================  =========  ========================  ================

.. table:: bias_tree

   =====================  =========  =======  =================  ============  ======================  =====================
   corner                 unit (uA)  vbn (V)  reference vds (V)  settled (us)  least vds - vdsat (mV)  unit vds - vdsat (mV)
   =====================  =========  =======  =================  ============  ======================  =====================
   tt                     76.1       0.764    0.270              0.80          138                     118
   slow_cold              77.7       0.814    0.218              0.92          110                     142
   slow_hot               75.1       0.760    0.310              0.86          152                     92
   fast_hot               74.9       0.722    0.310              0.72          158                     98
   slow_cold_1v98         77.3       0.813    0.232              0.78          125                     142
   fast_hot_1v62          75.2       0.722    0.296              0.84          143                     98
   slow_hot_1v98          74.8       0.759    0.326              0.73          169                     92
   fast_cold_1v62         77.8       0.778    0.206              0.90          102                     146
   fast_cold_1v98         77.4       0.778    0.219              0.77          115                     146
   fast_hot_rc_high       74.9       0.722    0.310              0.72          158                     98
   slow_cold_rc_low       77.7       0.814    0.218              0.92          110                     142
   slow_hot_rc_low        75.1       0.760    0.310              0.86          152                     92
   sf_cold_1v62           77.6       0.766    0.207              0.93          101                     144
   fs_cold_1v62           78.0       0.826    0.216              0.89          111                     144
   sf_hot_1v98            74.6       0.710    0.314              0.74          159                     95
   fs_hot_1v98            75.1       0.770    0.323              0.72          168                     95
   slow_cold_vcm_low      77.7       0.814    0.218              0.92          110                     142
   slow_cold_vcm_high     77.7       0.814    0.218              0.92          110                     142
   sf_cold_1v62_vcm_low   77.6       0.766    0.207              0.93          101                     144
   sf_cold_1v62_vcm_high  77.6       0.766    0.207              0.93          101                     144
   fs_cold_1v62_vcm_low   78.0       0.826    0.216              0.89          111                     144
   fs_cold_1v62_vcm_high  78.0       0.826    0.216              0.89          111                     144
   =====================  =========  =======  =================  ============  ======================  =====================

.. table:: rows judged by signoff sim over the same runs

   =======================  =======  ============================================================================================
   row                      verdict  worst figure, limit, corner and spread
   =======================  =======  ============================================================================================
   gain_typical             met      5.852108 dB (at least 5.5, at most 6.5) at tt
   gain                     met      5.527469 dB (at least 4.5, at most 8) at fast_hot_1v62; 22 values from 5.5275 to 6.3023
   bandwidth                met      1555.81 MHz (at least 800) at slow_hot; 22 values from 1555.8 to 2457.2
   imbalance_trimmed        met      0.092882 dB (at most 0.2) at fs_cold_1v62_vcm_high; 22 values from 0.004565 to 0.092882
   phase_error              met      1.134873 deg (at most 4) at fast_hot_rc_high; 22 values from 0.023127 to 1.1349
   noise                    met      5.32401 nV/rtHz (at most 12) at slow_hot_rc_low; 22 values from 3.4219 to 5.324
   cm_headroom              met      135.5435 mV (at least 50) at slow_cold
   load_stability           met      74.238 deg (at least 60) at slow_cold_1v98; 22 values from 74.238 to 77.747
   phase_error_trimmed      met      1.306013 deg (at most 4) at sf_cold_1v62_vcm_high; 22 values from 0.095744 to 1.306
   bandwidth_midband        met      1551.7 MHz (at least 800) at slow_hot; 22 values from 1551.7 to 2439.5
   lp_gain                  met      5.518582 dB (at least 4.5, at most 8) at fast_hot_1v62 lp=1; 22 values from 5.5186 to 6.5933
   lp_bandwidth             met      966.518 MHz (at least 800) at slow_hot lp=1; 22 values from 966.52 to 1527.4
   lp_imbalance_trimmed     met      0.099858 dB (at most 0.2) at fast_hot lp=1; 22 values from 0.000577 to 0.099858
   lp_phase_error           met      2.165645 deg (at most 4) at fast_hot_rc_high lp=1; 22 values from 0.001034 to 2.1656
   lp_phase_error_trimmed   met      2.388981 deg (at most 4) at slow_hot_1v98 lp=1; 22 values from 0.001034 to 2.389
   lp_noise                 met      6.41245 nV/rtHz (at most 12) at slow_hot_rc_low lp=1; 22 values from 4.1571 to 6.4124
   lp_cm_headroom           met      202.106 mV (at least 50) at slow_cold lp=1
   lp_load_stability        met      77.501 deg (at least 60) at slow_cold_1v98 lp=1; 22 values from 77.501 to 82.357
   lna_dc_low_phase_error   met      0.023127 deg (at most 4) at slow_cold offset=-0.5
   lna_dc_high_phase_error  met      0.023127 deg (at most 4) at slow_cold offset=0.65
   lna_dc_gain              met      6.271877 dB (at least 4.5, at most 8) at slow_cold offset=0.65
   ota_split_saturated      met      61.7399 mV (at least 0) at sf_cold_1v62_vcm_high; 22 values from 61.74 to 166.48
   ota_load_saturated       met      77.0719 mV (at least 0) at sf_cold_1v62_vcm_high; 22 values from 77.072 to 216.01
   dac_dnl                  met      5.20415e-05 LSB (at most 0.5) at slow_hot; 22 values from 9.799e-08 to 5.2041e-05
   dac_saturated            met      39.132 mV (at least 0) at sf_hot_1v98; 22 values from 39.132 to 94.292
   bias_startup             met      0.930334 us (at most 2) at sf_cold_1v62; 22 values from 0.71852 to 0.93033
   bias_saturated           met      100.939 mV (at least 0) at sf_cold_1v62; 22 values from 100.94 to 168.62
   core_saturated           met      52.1787 mV (at least 0) at sf_cold_1v62_vcm_high; 22 values from 52.179 to 166.81
   =======================  =======  ============================================================================================

.. end crossings figures

Findings
--------

No block stopped working and no row was missed at any corner of the run above, in either mode, so
nothing in spice/ was changed for the crossings and no crossing is listed in signoff/pending. The cases below came closest or
differ most from the locked corners. Their figures are from the same ``make crossings`` run, on the
extracted core.

The narrowest vcm window is at sf_cold_1v62, 0.747 to 1.038 V, with 88 mV between vcm and its
upper edge against 136 mV at slow_cold. The upper edge is set by a load OTA's input device (xm1 of
xload_n or xload_p), whose drain sits on the mirror diode. At sf_cold_1v62 the load mirror diode
sits at 0.456 V and the load tail at 0.299 V, against 0.492 and 0.248 V at slow_cold, so that
device has the least VDS. The margin still exceeds the 50 mV that the specification asks at
slow_cold.

The systematic imbalance at code 8 is largest at sf_cold_1v62 (-0.42 dB against -0.18 dB at
slow_cold), so its best code is 6. Codes 0 and 15 reach +1.29 and -1.57 dB there, so the untrimmed
imbalance lies 1.16 dB from the nearer end, about 5.6 sigma of the mismatch that ``make mc`` finds
at slow_cold. The yield testbench was not run at this corner. The phase error at that best code is
0.80 deg. With vcm at 0.98 V the best code there falls to 5 and its phase error rises to 1.31 deg,
the largest of the run in normal mode (phase_error_trimmed).

The ends of the vcm range keep every row. The narrowest headroom is 57.6 mV, at sf_cold_1v62 with
vcm at 0.98 V, whose window ends at 1.038 V. At the low end the margin is at least 98 mV
(fs_cold_1v62, 0.92 V).

In power saving the phase error at the best code is largest at slow_hot_1v98, 2.39 deg at best
code 9 against 1.81 deg at code 8, and at the cold skewed crossing with vcm at 0.98 V it is 1.38 deg
at best code 6; at the worst locked corner (fast_hot) it is 1.25 deg. Design failures (Power-saving
phase error at the best code near its limit) gives the cause. The lowest power-saving bandwidth,
967 MHz from the 100 MHz gain, is at slow_hot.

The core's 10 MHz gain in the table is the ac testbench's, read from the in pin, as the gain_formula
row reads it (0.197 dB at tt in the extracted corner run). It lies from 0.42 dB below the formula
from the OTA testbench (fast_cold_1v98) to 0.74 dB above it (sf_cold_1v62 with vcm at 0.98 V),
at corners where the row is not judged. The OTA testbench holds each output at vcm, while in the
core the splitting OTA's mirror diode sits at 0.48 V at slow_cold and 0.45 V at
sf_cold_1v62 with its output near vcm, so its systematic output current moves the load pair's
operating point (D2 in the design review). The real-number model therefore takes its parameters
from the core's own operating point at each corner.

The DAC segment margin is smallest at sf_hot_1v98 (39 mV) with the output at 0.2 V. In the core the
load tail sits at 0.38 V at that corner.

The smallest load phase margin, 74.2 deg, is at slow_cold_1v98, and the lowest gain, 5.53 dB, at
fast_hot_1v62. The largest phase error at code 8, 1.13 deg, is at fast_hot_rc_high.

Input offset at the ends of the vcm range
-----------------------------------------

The input is coupled on chip, so the LNA's DC level can lie anywhere from 0 to vdd. ``make offsets``
runs the tran433, trim and headroom testbenches with the source's DC 0.5 V below and 0.65 V above
vcm, at both ends of the vcm range (0.92 and 0.98 V) at slow_cold and at the cold skewed crossings,
in both modes, and rewrites the table below with doc/corners.py. Every row holds, and the two
offsets give the same figures at every point. The closest to its limit is the vcm margin, 57.6 mV
at sf_cold_1v62 with vcm at 0.98 V against 50 mV; the phase error at the best code is at most
1.38 deg (power saving, same point) against 4 deg.

.. begin offsets figures

The tables of this section are generated by doc/corners.py from the output of ``make offsets``,
which ran ``signoff sim bench/crossings.toml tran433 trim headroom --corner slow_cold_vcm_low,slow_c
old_vcm_high,sf_cold_1v62_vcm_low,sf_cold_1v62_vcm_high,fs_cold_1v62_vcm_low,fs_cold_1v62_vcm_high
--at offset=-0.5,0.65 -j 8 --out build/offsets`` on 2026-12-25 in 1593 s of wall time. balun_core is
simulated as its netlist extracted from its layout (parasitics "c").

.. table:: input held away from vcm by the offset

   =====================  ============  ===========  =========  =================  ==============  ======================  =========  =========================  ===============
   corner                 mode          offset (mV)  gain (dB)  phase error (deg)  imbalance (dB)  trimmed imbalance (dB)  best code  trimmed phase error (deg)  vcm margin (mV)
   =====================  ============  ===========  =========  =================  ==============  ======================  =========  =========================  ===============
   slow_cold_vcm_low      normal        -500         6.24       0.07               -0.16           0.025                   7          0.38                       106
   slow_cold_vcm_low      normal        +650         6.24       0.07               -0.16           0.025                   7          0.38                       106
   slow_cold_vcm_low      power saving  -500         6.33       0.31               -0.07           0.069                   8          0.31                       172
   slow_cold_vcm_low      power saving  +650         6.33       0.31               -0.07           0.069                   8          0.31                       172
   slow_cold_vcm_high     normal        -500         6.30       0.05               -0.21           0.017                   7          0.27                       156
   slow_cold_vcm_high     normal        +650         6.30       0.05               -0.21           0.017                   7          0.27                       156
   slow_cold_vcm_high     power saving  -500         6.39       0.28               -0.11           0.087                   7          0.36                       195
   slow_cold_vcm_high     power saving  +650         6.39       0.28               -0.11           0.087                   7          0.36                       195
   sf_cold_1v62_vcm_low   normal        -500         6.17       0.11               -0.30           0.079                   6          0.72                       118
   sf_cold_1v62_vcm_low   normal        +650         6.17       0.11               -0.30           0.079                   6          0.72                       118
   sf_cold_1v62_vcm_low   power saving  -500         6.22       0.10               -0.19           0.013                   7          0.49                       154
   sf_cold_1v62_vcm_low   power saving  +650         6.22       0.10               -0.19           0.013                   7          0.49                       154
   sf_cold_1v62_vcm_high  normal        -500         6.20       0.26               -0.60           0.008                   5          1.31                       58
   sf_cold_1v62_vcm_high  normal        +650         6.20       0.26               -0.60           0.008                   5          1.31                       58
   sf_cold_1v62_vcm_high  power saving  -500         6.29       0.13               -0.33           0.060                   6          1.38                       94
   sf_cold_1v62_vcm_high  power saving  +650         6.29       0.13               -0.33           0.060                   6          1.38                       94
   fs_cold_1v62_vcm_low   normal        -500         6.09       0.28               -0.09           0.092                   7          0.56                       98
   fs_cold_1v62_vcm_low   normal        +650         6.09       0.28               -0.09           0.092                   7          0.56                       98
   fs_cold_1v62_vcm_low   power saving  -500         6.14       0.01               -0.02           0.019                   8          0.01                       163
   fs_cold_1v62_vcm_low   power saving  +650         6.14       0.01               -0.02           0.019                   8          0.01                       163
   fs_cold_1v62_vcm_high  normal        -500         6.17       0.10               -0.09           0.093                   8          0.10                       158
   fs_cold_1v62_vcm_high  normal        +650         6.17       0.10               -0.09           0.093                   8          0.10                       158
   fs_cold_1v62_vcm_high  power saving  -500         6.21       0.00               -0.03           0.033                   8          0.00                       223
   fs_cold_1v62_vcm_high  power saving  +650         6.21       0.00               -0.03           0.033                   8          0.00                       223
   =====================  ============  ===========  =========  =================  ==============  ======================  =========  =========================  ===============

.. table:: rows judged by signoff sim over the same runs

   =======================  =======  =============================================================================================================
   row                      verdict  worst figure, limit, corner and spread
   =======================  =======  =============================================================================================================
   gain_typical             met      6.302275 dB (at least 5.5, at most 6.5) at slow_cold_vcm_high offset=-0.5; 12 values from 6.0889 to 6.3023
   gain                     met      6.088943 dB (at least 4.5, at most 8) at fs_cold_1v62_vcm_low offset=-0.5; 12 values from 6.0889 to 6.3023
   imbalance_trimmed        met      0.092882 dB (at most 0.2) at fs_cold_1v62_vcm_high offset=-0.5; 12 values from 0.008411 to 0.092882
   phase_error              met      0.284207 deg (at most 4) at fs_cold_1v62_vcm_low offset=-0.5; 12 values from 0.050354 to 0.28421
   cm_headroom              met      57.64613 mV (at least 50) at sf_cold_1v62_vcm_high offset=-0.5; 12 values from 57.646 to 158.01
   phase_error_trimmed      met      1.306013 deg (at most 4) at sf_cold_1v62_vcm_high offset=-0.5; 12 values from 0.095744 to 1.306
   lp_gain                  met      6.392828 dB (at least 4.5, at most 8) at slow_cold_vcm_high lp=1 offset=-0.5; 12 values from 6.1441 to 6.3928
   lp_imbalance_trimmed     met      0.086549 dB (at most 0.2) at slow_cold_vcm_high lp=1 offset=-0.5; 12 values from 0.012868 to 0.086549
   lp_phase_error           met      0.312741 deg (at most 4) at slow_cold_vcm_low lp=1 offset=-0.5; 12 values from 0.001034 to 0.31274
   lp_phase_error_trimmed   met      1.384307 deg (at most 4) at sf_cold_1v62_vcm_high lp=1 offset=-0.5; 12 values from 0.001034 to 1.3843
   lp_cm_headroom           met      94.46106 mV (at least 50) at sf_cold_1v62_vcm_high lp=1 offset=-0.5; 12 values from 94.461 to 223.38
   lna_dc_low_phase_error   met      0.284207 deg (at most 4) at fs_cold_1v62_vcm_low offset=-0.5; 12 values from 0.050354 to 0.28421
   lna_dc_high_phase_error  met      0.284207 deg (at most 4) at fs_cold_1v62_vcm_low offset=-0.5; 12 values from 0.050354 to 0.28421
   lna_dc_gain              met      6.088943 dB (at least 4.5, at most 8) at fs_cold_1v62_vcm_low offset=-0.5; 12 values from 6.0889 to 6.3023
   core_saturated           met      52.1787 mV (at least 0) at sf_cold_1v62_vcm_high offset=-0.5; 12 values from 52.179 to 134.13
   =======================  =======  =============================================================================================================

.. end offsets figures

Mismatch at slow_cold
---------------------

The trim_yield row counts the mismatch samples at slow_cold whose untrimmed imbalance at 433 MHz
lies between the imbalances that codes 0 and 15 give at that corner without mismatch. CI runs it
with 100 fixed-seed samples. ``make mc`` runs the same yield testbench with 1000 samples once,
outside CI, and rewrites the table below with doc/corners.py. The trim_bracket row counts the
samples whose own codes 0 and 15 give imbalances of opposite sign.

.. begin mc figures

This table is generated by doc/corners.py from the output of ``make mc``, which ran ``signoff sim
signoff/balun.toml yield --corner slow_cold --samples 1000 -j 8 --out build/mc`` on 2026-12-25 in
1530 s of wall time, on the netlist extracted from its layout (parasitics "c") of balun_core with
signoff's fixed seeds.

.. table:: 1000-sample yield run at slow_cold

   ==========================================================  =======================
   figure                                                      value
   ==========================================================  =======================
   samples                                                     1000
   share trimmable (trim_yield, at least 0.95)                 1.000
   share whose own codes 0 and 15 bracket zero (trim_bracket)  1.000
   untrimmed imbalance at code 8, mean                         -0.178 dB
   untrimmed imbalance at code 8, sigma                        0.208 dB
   untrimmed imbalance at code 8, least and greatest           -0.802 dB and +0.516 dB
   code 0 imbalance without mismatch                           +1.440 dB
   code 15 imbalance without mismatch                          -1.307 dB
   distance from the mean to the nearer end, in sigma          5.42
   sample's own code 0 imbalance, mean and sigma               +1.437 dB, 0.223 dB
   sample's own code 15 imbalance, mean and sigma              -1.311 dB, 0.200 dB
   samples not trimmable                                       none
   samples whose own codes do not bracket zero                 none
   ==========================================================  =======================

.. end mc figures

Every sample of this run is trimmable, and every sample's own codes 0 and 15 bracket zero. The
sigma of the untrimmed imbalance is 0.208 dB and the trim reaches -1.31 and +1.44 dB at slow_cold,
so the nearer end lies 5.4 sigma from the mean. These figures are from the ``make mc`` run above,
on the extracted core, where every finger that Magic extracts takes its own mismatch draw.
