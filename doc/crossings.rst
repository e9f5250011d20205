Crossings
=========

The sign-off corners pair slow transistors with cold, low supply and slow passives, and fast ones with hot, high supply and fast passives. The specification's ranges allow other crossings, so each block's shortest bench was also run at the six below, outside CI, with ``make crossings``. It adds these corners to a copy of ``signoff/rivertune.toml`` and runs the osc bench (vco_core, buffer and out_match), the vce bench (every npn13G2 and the thin-oxide gates) and the refstart bench (bias) at each. The figures come from the macro with the drawn core extracted (capacitance only) and the bias, buffer and output match as schematics, at commit f796536.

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

The osc bench runs the power-up codes (bank 3, Vtune 0.55 V, bias 4), and the vce bench bias code 7 with the en step, in five runs that include Vtune 0.2 V with bank 0 and bank 7, and checks that the core oscillates by the end of each.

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
     - 25.31
     - 36.06
     - -3.15
     - 3.0
     - 1.31
     - 1.58
     - 100
   * - fast_hot_low
     - 26.29
     - 38.49
     - -2.60
     - 5.3
     - 1.17
     - 1.31
     - 100
   * - sf
     - 25.91
     - 37.62
     - -2.80
     - 3.7
     - 1.24
     - 1.44
     - 100
   * - fs
     - 25.66
     - 36.75
     - -2.58
     - 4.4
     - 1.23
     - 1.45
     - 100
   * - ss_bcs
     - 27.01
     - 39.84
     - -2.49
     - 1.5
     - 1.20
     - 1.19
     - 100
   * - ff_wcs
     - 24.96
     - 35.51
     - -3.27
     - 5.1
     - 1.43
     - 1.58
     - 100

Every crossing meets the vce, gate_max_v, osc_pout, refstart and vtune_ripple rows. The largest stresses come at ff_wcs, where the tail follows absolute temperature on fast transistors and the wcs passives lower the tank's frequency: 1.43 V on an npn13G2 and 1.58 V across thin oxide, against 1.5 and 1.65 V. The power-up codes are not trimmed, so their frequency follows the process and the passives. The osc_high_tt row holds them in band at typical only, and at these crossings the high band's power-up frequency runs from 35.51 GHz (ff_wcs) to 39.84 GHz (ss_bcs).

``make crossings`` also runs the tune bench at four crossings: the two passive ones, where the passives move the bands the most, and fast_hot_low and slow_cold_high, where the supply pushing (about -3 GHz/V in the low band) moves them the other way from fast_hot and slow_cold. Each runs the production trim on its own process and passives first. The passive crossings were run at commit f796536 (``signoff sim build/crossings/crossings.toml tune --corner C``), and the supply crossings at commit 35ee568 with the same macro.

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
   * - ss_bcs
     - 1 / 2
     - 24.38 to 29.08
     - 4.75
     - 33.83 to 46.33
     - 8.08
     - -9.15 / -4.58
     - 0.64
   * - ff_wcs
     - 3 / 4
     - 23.10 to 27.42
     - 1.49
     - 31.77 to 40.81
     - 2.09
     - -3.70 / -2.60
     - 0.36
   * - fast_hot_low
     - 1 / 1
     - 24.245 to 28.93
     - 5.03
     - 33.77 to 45.55
     - 8.03
     - -6.11 / -4.77
     - 0.49
   * - slow_cold_high
     - 3 / 6
     - 23.39 to 28.35
     - 3.56
     - 32.12 to 42.82
     - 4.88
     - -4.08 / -2.40
     - 0.44

Every tune row holds at fast_hot_low and slow_cold_high. At fast_hot_low the low band's bottom code reaches 24.245 GHz at Vtune 0.2 V, only 5 MHz under its edge, because the low supply raises every code by about 0.7 GHz against fast_hot. Both overlaps hold at ff_wcs, and the high band covers 37 to 40 GHz at all four crossings. The low band's edges still don't hold: its top reaches only 27.42 GHz at ff_wcs (27.28 GHz before the tank was centred again for the larger coupling capacitors), and its bottom only 24.38 GHz at ss_bcs (24.59 GHz before). The passives move the low band's centre by about 7% between the two, more than its span of about 1.19 can hold, and ``doc/failures.rst`` gives the analysis and the attempts. Both cases stand in ``signoff/pending``. The low band's edge power at ss_bcs, -9.15 dBm, keeps less than 1 dB to the specification's -10 dBm: the bcs passives give the PTAT tail more current at the trim, so that die trims to code 1, and at -20 C and 1.08 V its tail falls back.

Route loads on the extracted core
---------------------------------

With the drawn core extracted and the trim's codes at fast_hot (low band, bank 0, Vtune 0.9 V, bias code 0), the low band's top code read 27.80 GHz with the route loads of ``cells/rivertune.spice`` and 28.12 GHz without them, in short runs of the tune runner's deck on the extracted netlist at commit 23d8633. The route to the coil and the buffers is worth 1.1% at the band's top, and it stays in ``cells/rivertune.spice`` with the core extracted.
