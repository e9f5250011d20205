Crossings
=========

The sign-off corners pair slow transistors with cold, low supply and slow passives, and fast ones with hot, high supply and fast passives. The specification's ranges allow other crossings, so each block's shortest bench was also run at the six below, outside CI, with ``make crossings``. It adds these corners to a copy of ``signoff/rivertune.toml`` and runs the osc bench (vco_core, buffer and out_match), the vce bench (every npn13G2 and the thin-oxide gates) and the refstart bench (bias) at each. The figures come from the macro with the drawn core extracted (capacitance only) and the bias, buffer and output match as schematics, at commit cf4d35e (osc, refstart and vce, the vce bench at fast_hot_low again at commit 95f2225) and dfb9c9c (tune).

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply, temperature
     - passives
   * - slow_cold_high
     - ss
     - 1.32 V, -20 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V, 85 C
     - bcs
   * - sf
     - sf
     - 1.2 V, 27 C
     - typical
   * - fs
     - fs
     - 1.2 V, 27 C
     - typical
   * - ss_bcs
     - ss
     - 1.08 V, -20 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V, 85 C
     - wcs

Results
-------

The osc bench runs the power-up codes (bank 2, Vtune 0.35 V, bias 4), and the vce bench bias code 7 with the en step, in five runs that include Vtune 0.9 V with bank 0 and bank 7, and checks that the core oscillates by the end of each.

.. list-table::
   :header-rows: 1

   * - crossing
     - low band (GHz)
     - high band (GHz)
     - worst outp (dBm)
     - vtune ripple (mV)
     - vce_max_v (V)
     - gate_max_v (V)
     - refstart (%)
   * - slow_cold_high
     - 26.54
     - 38.84
     - -3.42
     - 0.17
     - 1.28
     - 1.37
     - 100
   * - fast_hot_low
     - 26.58
     - 39.25
     - -2.58
     - 0.36
     - 1.14
     - 1.23
     - 100
   * - sf
     - 26.72
     - 39.49
     - -2.92
     - 0.29
     - 1.19
     - 1.25
     - 100
   * - fs
     - 26.40
     - 38.42
     - -2.68
     - 0.30
     - 1.23
     - 1.26
     - 100
   * - ss_bcs
     - 27.46
     - 41.19
     - -2.56
     - 0.22
     - 1.23
     - 1.14
     - 100
   * - ff_wcs
     - 25.66
     - 36.92
     - -3.38
     - 0.27
     - 1.36
     - 1.37
     - 100

Every crossing meets the vce, gate_max_v, osc_pout, refstart and vtune_ripple rows. The largest stresses come at ff_wcs: 1.36 V on an npn13G2 and 1.37 V across thin oxide (a varactor's gate at Vtune 0.9 V), against 1.5 and 1.65 V. The vtune ripple is a fraction of a millivolt, because the varactors' gates reach vtune only through their resistors. The power-up codes are not trimmed, so their frequency follows the process and the passives. The osc_high_tt row holds them in band at typical only, and at these crossings the high band's power-up frequency runs from 36.92 GHz (ff_wcs) to 41.19 GHz (ss_bcs).

Coverage at the supply and temperature ends
-------------------------------------------

``make coverage`` runs the lowband bench (the low band's production trim on the die's own process, then every bank code at both Vtune ends at the trimmed code) on the typical, slow and fast dies, each with its own passives, at 1.08 and 1.32 V and at -20 and 85 C, outside CI (commit cf4d35e, ``signoff sim signoff/rivertune.toml lowband --corner C --at vdd=V --at temp=T``). The slow die is slow_cold's process and passives and the fast die fast_hot's, moved to each supply and temperature.

.. list-table::
   :header-rows: 1

   * - die
     - supply, temperature
     - low band's bottom (GHz)
     - low band's top (GHz)
     - smallest overlap (%)
     - trimmed bias code
   * - tt
     - 1.08 V, -20 C
     - 23.596
     - 28.264
     - 4.12
     - 2
   * - tt
     - 1.08 V, 85 C
     - 23.534
     - 27.891
     - 3.32
     - 2
   * - tt
     - 1.32 V, -20 C
     - 23.582
     - 28.199
     - 4.09
     - 2
   * - tt
     - 1.32 V, 85 C
     - 23.477
     - 27.788
     - 3.25
     - 2
   * - ss, wcs
     - 1.08 V, -20 C
     - 23.081
     - 28.025
     - 3.79
     - 3
   * - ss, wcs
     - 1.08 V, 85 C
     - 23.004
     - 27.721
     - 3.35
     - 3
   * - ss, wcs
     - 1.32 V, -20 C
     - 23.125
     - 28.045
     - 3.79
     - 3
   * - ss, wcs
     - 1.32 V, 85 C
     - 23.002
     - 27.644
     - 3.24
     - 3
   * - ff, bcs
     - 1.08 V, -20 C
     - 24.116
     - 28.375
     - 4.24
     - 1
   * - ff, bcs
     - 1.08 V, 85 C
     - 24.052
     - 27.928
     - 3.05
     - 1
   * - ff, bcs
     - 1.32 V, -20 C
     - 23.963
     - 28.167
     - 4.21
     - 1
   * - ff, bcs
     - 1.32 V, 85 C
     - 23.922
     - 27.787
     - 3.09
     - 1

The low band covers 24.25 to 27.5 GHz with at least 3.05% overlap at every one. The bottom edge is closest on the fast die at 1.08 V and -20 C (24.116 GHz, 0.55% to spare), and the top edge on the slow die at 1.32 V and 85 C (27.644 GHz, 0.52%). A cold die runs higher at the bottom code because the varactor's threshold rises, and a hot one lower at the top code, where Vtune 0.2 V sits at the foot of the varactor's C-V step. The supply still moves a fast die's bottom code by about 0.6% through the tail current and the swing. The CI row low_bottom_fast_low holds the fast die at 1.08 V, cold and hot.

Tune bench at four crossings
----------------------------

``make crossings`` also runs the tune bench at four crossings: the two passive ones, where the passives move the bands the most, and fast_hot_low and slow_cold_high, at the other ends of the supply from fast_hot and slow_cold. Each runs the production trim on its own process and passives first (``signoff sim build/crossings/crossings.toml tune --corner C``, commit dfb9c9c).

.. list-table::
   :header-rows: 1

   * - crossing
     - trimmed codes low / high
     - low band (GHz)
     - low overlap (%)
     - high band (GHz)
     - high overlap (%)
     - edge power low / high (dBm)
     - pair Vce (V)
   * - fast_hot_low
     - 1 / 1
     - 24.05 to 27.93
     - 3.05
     - 33.29 to 42.58
     - 4.76
     - -4.94 / -4.50
     - 0.51
   * - slow_cold_high
     - 3 / 7
     - 23.13 to 28.05
     - 3.79
     - 31.61 to 42.38
     - 5.51
     - -4.28 / -2.53
     - 0.44
   * - ss_bcs
     - 1 / 2
     - 24.20 to 28.47
     - 4.14
     - 33.26 to 44.24
     - 6.92
     - -6.49 / -4.44
     - 0.67
   * - ff_wcs
     - 2 / 4
     - 22.82 to 27.27
     - 2.62
     - 31.30 to 40.73
     - 3.58
     - -4.62 / -2.90
     - 0.45

Every tune row holds at fast_hot_low, slow_cold_high and ss_bcs. At ff_wcs the overlaps hold and the high band covers its edges, but the low band's top reaches only 27.27 GHz. The passives move the low band's centre by several percent between ff_wcs and ss_bcs, whose bottom keeps only 0.2% to 24.25 GHz, so no centring holds both edges. ff_wcs stands in ``signoff/pending``. The low band's edge power at ss_bcs, -6.49 dBm, is the lowest of the four, because the bcs passives give the PTAT tail more current at the trim, so that die trims to code 1, and at -20 C and 1.08 V its tail falls back.
