Crossings
=========

The specification's ranges (1.08 to 1.32 V, -20 to 95 C, every MOS corner, best- and
worst-case passives) allow more combinations than the four sign-off corners. ``make
crossings`` runs each block's shortest bench and the DAC's linearity and settling benches
once at eleven of them, outside CI, four at a time, and writes every printed figure to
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

Run with ``make crossings`` on the tree as committed (first-cut regulated cascode, rebuilt
mirror and VG, 1 kohm bridge):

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
stay inside their limits everywhere. These misses have the same cause as the pending dnl,
inl, monotonic_nominal and settling rows, and the rebuilt regulated cascode (below) is the
fix that did not land yet.

Rebuilt regulated cascode
-------------------------

The same run on the rebuilt regulated cascode (folded cascode with a class-AB output stage,
10 kohm bridge), which did not land because it delayed start-up (see the design failures).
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

With the rebuilt OTA every crossing meets DNL, INL and the smallest step, and settling
ranges from 142 to 281 ns.
