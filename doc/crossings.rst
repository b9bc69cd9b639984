Crossings
=========

The specification's ranges (1.08 to 1.32 V, -20 to 95 C, every MOS corner, best- and
worst-case passives) allow more combinations than the four sign-off corners. ``make
crossings`` runs each block's shortest bench and the DAC's linearity, settling and loop
benches once at eleven of them, outside CI, four at a time, and writes every printed figure to
build/crossings/summary.txt. The crossings are defined in tb/models.sh:

.. list-table::
   :header-rows: 1

   * - Name
     - MOS
     - Passives
     - Supply
     - Temperature
   * - ss_cold_hv
     - ss
     - wcs
     - 1.32 V
     - -20 C
   * - ff_hot_lv
     - ff
     - bcs
     - 1.08 V
     - 95 C
   * - ff_cold
     - ff
     - bcs
     - 1.32 V
     - -20 C
   * - ss_hot_bcs, ss_cold_bcs
     - ss
     - bcs
     - 1.08 V
     - 95 C, -20 C
   * - ff_hot_wcs, ff_cold_wcs
     - ff
     - wcs
     - 1.32 V
     - 95 C, -20 C
   * - sf_cold, sf_hot, fs_cold, fs_hot
     - sf, fs
     - typical
     - 1.08 V cold, 1.32 V hot
     - -20 C, 95 C

Every figure below is from the schematic (the ladder's schematic, since the crossings use
tb/run_deck.sh and not the extracted netlist). The OTA gain is the regulated cascode block
bench's, VG and the bias supply are from the bias block bench, and settling and VG recovery
are the worst of the three steps. The limits are the specification's: DNL 0.8 LSB, INL
1.0 LSB, smallest step at least 0, settling 200 ns, overdrive at least 0.2 V, mirror error
at most 0.5 %.

Circuit in this tree
--------------------

Run with ``make crossings`` on the tree as committed (folded-cascode regulated cascode with
its start-up device and cascode compensation, 10 kohm bridge). The DAC benches run here
with the ladder's schematic, and the OTA gain column is the block bench's gain at the gate
voltage of code 0:

.. list-table::
   :header-rows: 1

   * - Crossing
     - OTA gain (dB)
     - VG (V)
     - Bias supply (uA)
     - DNL (LSB)
     - INL (LSB)
     - Smallest step (LSB)
     - Overdrive (V)
     - Mirror error (%)
     - Settling (ns)
     - VG recovery (ns)
   * - ss_cold_hv
     - 78.1
     - 0.738
     - 80
     - 0.026
     - 0.040
     - 0.974
     - 0.246
     - 0.049
     - 119
     - 136
   * - ff_hot_lv
     - 64.7
     - 0.845
     - 103
     - 0.151
     - 0.166
     - 0.893
     - 0.511
     - 0.092
     - 180
     - 135
   * - ff_cold
     - 72.9
     - 0.704
     - 104
     - 0.041
     - 0.054
     - 0.973
     - 0.285
     - 0.014
     - 112
     - 93
   * - ss_hot_bcs
     - 63.9
     - 0.947
     - 96
     - 0.176
     - 0.268
     - 0.900
     - 0.541
     - 0.046
     - 186
     - 158
   * - ss_cold_bcs
     - 69.1
     - 0.795
     - 94
     - 0.096
     - 0.151
     - 0.926
     - 0.308
     - 0.040
     - 159
     - 130
   * - ff_hot_wcs
     - 64.1
     - 0.750
     - 87
     - 0.102
     - 0.136
     - 0.941
     - 0.412
     - 0.019
     - 238
     - 155
   * - ff_cold_wcs
     - 76.4
     - 0.649
     - 85
     - 0.022
     - 0.034
     - 0.982
     - 0.231
     - 0.034
     - 152
     - 114
   * - sf_cold
     - 72.8
     - 0.741
     - 89
     - 0.074
     - 0.080
     - 0.926
     - 0.266
     - 0.043
     - 95
     - 120
   * - sf_hot
     - 66.4
     - 0.864
     - 91
     - 0.107
     - 0.138
     - 0.919
     - 0.474
     - 0.005
     - 217
     - 151
   * - fs_cold
     - 74.1
     - 0.696
     - 86
     - 0.043
     - 0.063
     - 0.975
     - 0.272
     - 0.053
     - 116
     - 129
   * - fs_hot
     - 69.0
     - 0.819
     - 92
     - 0.101
     - 0.090
     - 0.936
     - 0.466
     - 0.050
     - 216
     - 150

Every crossing meets DNL, INL, the smallest step, the overdrive and the mirror's ratio
error. Settling misses 200 ns at the three hot crossings with fast NMOS or worst-case
passives (ff_hot_wcs 238 ns, sf_hot 217 ns, fs_hot 216 ns), as it does at ss_hot, and is
listed on the pending list with the settling row. The OTA's gain is 64 to 78 dB, below the
plan's 80 dB (see the design failures), and VG recovers in 93 to 158 ns, against the
plan's 80 ns.

Loop margins
~~~~~~~~~~~~

The loop bench ran at the same eleven crossings on this circuit, with the loop inside each
regulated cascode opened at its compensation capacitor (``sh tb/run_crossings.sh`` with
tb/loop.spice alone, ladder schematic). Each figure is the worst over the bench's codes;
every bus loop crosses 0 dB once up to 1 GHz at every crossing, and the mirror, VG servo and
VG buffer loops keep at least 51.5, 82.3 and 82.3 degrees.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Output loop (deg)
     - Dump loop (deg)
     - Inside output OTA (deg)
     - Inside dump OTA (deg)
     - Output devices above saturation (mV)
     - Bus loops' gain after the first dip (dB)
   * - ss_cold_hv
     - 65.1
     - 58.9
     - 35.1
     - 37.7
     - 355
     - -7.2
   * - ff_hot_lv
     - 58.1
     - 49.5
     - 32.6
     - 36.6
     - 90
     - -9.1
   * - ff_cold
     - 55.2
     - 48.8
     - 37.5
     - 42.3
     - 262
     - -5.8
   * - ss_hot_bcs
     - 57.0
     - 45.7
     - 29.8
     - 32.3
     - 147
     - -12.5
   * - ss_cold_bcs
     - 51.8
     - 43.2
     - 31.5
     - 32.6
     - 174
     - -11.0
   * - ff_hot_wcs
     - 68.9
     - 62.0
     - 35.4
     - 40.7
     - 82
     - -6.8
   * - ff_cold_wcs
     - 62.1
     - 58.6
     - 36.9
     - 43.2
     - 258
     - -5.0
   * - sf_cold
     - 58.7
     - 51.8
     - 34.0
     - 36.2
     - 197
     - -8.7
   * - sf_hot
     - 64.0
     - 56.2
     - 33.1
     - 35.7
     - 151
     - -9.1
   * - fs_cold
     - 60.6
     - 53.4
     - 34.3
     - 37.5
     - 261
     - -8.2
   * - fs_hot
     - 64.7
     - 56.8
     - 33.9
     - 37.3
     - 104
     - -8.2

The dump loop misses 45 degrees at ss_cold_bcs (43.2 degrees, at its code 0), which the four
sign-off corners do not show (50.5 degrees at worst there); it is a crossing of slow NMOS,
best-case passives and 1.08 V at -20 C. The loop inside each OTA misses 45 degrees at every
crossing (29.8 to 43.2 degrees), as at the sign-off corners, where it stands on the pending
list. The output devices keep at least 82 mV above saturation.

First-cut regulated cascode
---------------------------

The same run on the first-cut regulated cascode (two-stage Miller OTA, rebuilt mirror and
VG, 1 kohm bridge), which was in the tree before this circuit:

.. list-table::
   :header-rows: 1

   * - Crossing
     - OTA gain (dB)
     - VG (V)
     - Bias supply (uA)
     - DNL (LSB)
     - INL (LSB)
     - Smallest step (LSB)
     - Overdrive (V)
     - Mirror error (%)
     - Settling (ns)
     - VG recovery (ns)
   * - ss_cold_hv
     - 75.2
     - 0.738
     - 80
     - 0.217
     - 0.202
     - 0.788
     - 0.246
     - 0.049
     - 417
     - 243
   * - ff_hot_lv
     - 45.6
     - 0.845
     - 103
     - 1.239
     - 1.634
     - 0.132
     - 0.507
     - 0.091
     - 497
     - 228
   * - ff_cold
     - 72.4
     - 0.704
     - 104
     - 0.330
     - 0.209
     - 0.743
     - 0.285
     - 0.015
     - 255
     - 151
   * - ss_hot_bcs
     - 54.0
     - 0.947
     - 96
     - 0.451
     - 0.631
     - 0.702
     - 0.541
     - 0.048
     - 796
     - 245
   * - ss_cold_bcs
     - 74.0
     - 0.795
     - 94
     - 0.093
     - 0.119
     - 0.907
     - 0.309
     - 0.040
     - 256
     - 158
   * - ff_hot_wcs
     - 46.1
     - 0.750
     - 87
     - 0.687
     - 0.806
     - 0.496
     - 0.409
     - 0.021
     - 446
     - 227
   * - ff_cold_wcs
     - 72.3
     - 0.649
     - 85
     - 0.506
     - 0.308
     - 0.691
     - 0.231
     - 0.035
     - 513
     - 251
   * - sf_cold
     - 69.0
     - 0.741
     - 89
     - 0.165
     - 0.195
     - 0.874
     - 0.266
     - 0.043
     - 296
     - 184
   * - sf_hot
     - 43.2
     - 0.864
     - 91
     - 1.495
     - 2.280
     - -0.015
     - 0.467
     - 0.010
     - 557
     - 242
   * - fs_cold
     - 75.7
     - 0.696
     - 86
     - 0.139
     - 0.119
     - 0.861
     - 0.273
     - 0.055
     - 309
     - 193
   * - fs_hot
     - 57.7
     - 0.819
     - 92
     - 0.198
     - 0.198
     - 0.853
     - 0.466
     - 0.050
     - 527
     - 216

The first-cut regulated cascode loses its gain where the NMOS is fast and hot (43 to 58 dB
at ff_hot_lv, ff_hot_wcs, ss_hot_bcs, sf_hot and fs_hot), and there the linearity rows
fail as they do at ff_hot: DNL 1.24 LSB and INL 1.63 LSB at ff_hot_lv, 1.50 and 2.28 LSB at
sf_hot, where the smallest step is -0.015 LSB, and INL 0.63 LSB at ss_hot_bcs. Settling
misses at every crossing (255 to 796 ns). The overdrive, the mirror's ratio error and VG
stay inside their limits everywhere. These misses have the same cause as the first cut's
misses of the dnl, inl, monotonic_nominal and settling rows at ff_hot.

Miller-compensated folded cascode
---------------------------------

The same run on the folded-cascode regulated cascode as first built (Miller compensation,
161/30 um sinks, no start-up device, 10 kohm bridge), which did not land because it delayed
start-up (see the design failures).
Its OTA gain column is the block bench's gain at the gate voltage of code 0:

.. list-table::
   :header-rows: 1

   * - Crossing
     - OTA gain (dB)
     - VG (V)
     - Bias supply (uA)
     - DNL (LSB)
     - INL (LSB)
     - Smallest step (LSB)
     - Overdrive (V)
     - Mirror error (%)
     - Settling (ns)
     - VG recovery (ns)
   * - ss_cold_hv
     - 90.0
     - 0.738
     - 80
     - 0.198
     - 0.156
     - 0.813
     - 0.246
     - 0.049
     - 206
     - 130
   * - ff_hot_lv
     - 82.2
     - 0.845
     - 103
     - 0.136
     - 0.100
     - 0.967
     - 0.512
     - 0.092
     - 199
     - 140
   * - ff_cold
     - 90.4
     - 0.704
     - 104
     - 0.357
     - 0.195
     - 0.643
     - 0.285
     - 0.014
     - 143
     - 98
   * - ss_hot_bcs
     - 81.6
     - 0.947
     - 96
     - 0.026
     - 0.028
     - 0.986
     - 0.543
     - 0.049
     - 167
     - 152
   * - ss_cold_bcs
     - 86.3
     - 0.795
     - 94
     - 0.085
     - 0.085
     - 0.915
     - 0.309
     - 0.040
     - 142
     - 131
   * - ff_hot_wcs
     - 80.2
     - 0.750
     - 87
     - 0.072
     - 0.070
     - 0.950
     - 0.413
     - 0.020
     - 281
     - 167
   * - ff_cold_wcs
     - 90.1
     - 0.649
     - 85
     - 0.411
     - 0.293
     - 0.589
     - 0.231
     - 0.034
     - 190
     - 113
   * - sf_cold
     - 87.5
     - 0.741
     - 89
     - 0.143
     - 0.129
     - 0.857
     - 0.266
     - 0.043
     - 172
     - 122
   * - sf_hot
     - 84.9
     - 0.864
     - 91
     - 0.036
     - 0.032
     - 0.964
     - 0.475
     - 0.004
     - 236
     - 149
   * - fs_cold
     - 87.4
     - 0.696
     - 86
     - 0.132
     - 0.103
     - 0.902
     - 0.273
     - 0.053
     - 183
     - 128
   * - fs_hot
     - 85.7
     - 0.819
     - 92
     - 0.076
     - 0.059
     - 0.950
     - 0.467
     - 0.052
     - 234
     - 144

With that OTA every crossing meets DNL, INL and the smallest step, and settling ranges
from 142 to 281 ns.
