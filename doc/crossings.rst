Crossings
=========

The sign-off corners pair slow transistors with cold, low supply and slow passives, and fast ones with hot, high supply and fast passives. The specification's ranges allow other crossings, so each block's shortest bench was also run at the six below, outside CI, with ``make crossings``. It adds these corners to a copy of ``signoff/rivertune.toml`` and runs the osc bench (vco_core, buffer and out_match), the vce bench (every npn13G2 and the thin-oxide gates) and the refstart bench (bias) at each. The figures come from the macro with the drawn core extracted (capacitance only) and the bias, buffer and output match as schematics, at commit 23d8633.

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

The osc bench runs the power-up codes (bank 3, Vtune 0.55 V, bias 4), and the vce bench bias code 7 with the en step. The vce columns come from the 8 ns vce bench at commit 8c7ee57, which checks that the core oscillates by its end; the 3 ns bench of the first run ended before the core started at some crossings.

.. list-table::
   :header-rows: 1

   * - crossing
     - low band (GHz)
     - high band (GHz)
     - worst outp (dBm)
     - vce_max_v (V)
     - gate_max_v (V)
     - refstart (%)
   * - slow_cold_high
     - 25.35
     - 36.24
     - -2.80
     - 1.23
     - 1.36
     - 100
   * - fast_hot_low
     - 26.20
     - 38.52
     - -2.74
     - 1.09
     - 1.12
     - 100
   * - sf
     - 25.92
     - 37.76
     - -2.77
     - 1.17
     - 1.24
     - 100
   * - fs
     - 25.66
     - 36.88
     - -2.54
     - 1.16
     - 1.25
     - 100
   * - ss_bcs
     - 26.97
     - 40.02
     - -2.32
     - 1.15
     - 1.13
     - 100
   * - ff_wcs
     - 24.90
     - 35.51
     - -3.38
     - 1.20
     - 1.35
     - 100

Every crossing meets the vce, osc_pout, refstart and vtune_ripple rows. The power-up codes are not trimmed, so their frequency follows the process and the passives. The osc_high_tt row holds them in band at typical only, and at these crossings the high band's power-up frequency runs from 35.51 GHz (ff_wcs) to 40.02 GHz (ss_bcs). The passives move it by -4.8% and +7.3% against typical (37.30 GHz), more than the sign-off corners do, so the tune bench was run at those two crossings as well (below).

The tune bench at the two passive crossings (``signoff sim build/crossings/crossings.toml tune --corner C``, after ``make crossings`` wrote that configuration), at the same commit:

.. list-table::
   :header-rows: 1

   * - crossing
     - low band (GHz)
     - low overlap (%)
     - high band (GHz)
     - high overlap (%)
     - edge power low / high (dBm)
     - pair Vce (V)
   * - ss_bcs
     - 24.59 to 29.31
     - 4.96
     - 34.31 to 46.89
     - 8.33
     - -2.93 / -2.32
     - 0.42
   * - ff_wcs
     - 22.96 to 27.28
     - 1.27
     - 31.39 to 40.95
     - 1.71
     - -4.47 / -3.33
     - 0.44

Both overlaps now hold at ff_wcs, where the schematic core had 0.09% and 0.05%, because the varactors are wider and the bank's units smaller. The low band's edges don't hold at these crossings: its top reaches only 27.28 GHz at ff_wcs, and its bottom only 24.59 GHz at ss_bcs. The passives move the low band's centre by about 7% between the two, more than its span of about 1.19 can hold, and ``doc/failures.rst`` gives the analysis and the attempts. Both cases stand in ``signoff/pending``. The high band covers 37 to 40 GHz at both crossings.

Route loads on the extracted core
---------------------------------

With the drawn core extracted and the trim's codes at fast_hot (low band, bank 0, Vtune 0.9 V, bias code 0), the low band's top code read 27.80 GHz with the route loads of ``cells/rivertune.spice`` and 28.12 GHz without them, in short runs of the tune runner's deck on the extracted netlist at commit 23d8633. The route to the coil and the buffers is worth 1.1% at the band's top, and it stays in ``cells/rivertune.spice`` with the core extracted.
