Crossings
=========

The sign-off corners pair slow transistors with cold, low supply and slow passives, and fast ones with hot, high supply and fast passives. The specification's ranges allow other crossings, so each block's shortest bench was also run at the six below, outside CI, with ``make crossings``. It adds these corners to a copy of ``signoff/rivertune.toml`` and runs the osc bench (vco_core, buffer and out_match), the vce bench (every npn13G2 and the thin-oxide gates) and the refstart bench (bias) at each. The figures come from the schematic with the drawn core's wire loads.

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

The osc bench runs the power-up codes (bank 3, Vtune 0.55 V, bias 4), and the vce bench bias code 7 with the en step.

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
     - 25.38
     - 34.25
     - -2.76
     - 1.15
     - 1.35
     - 100
   * - fast_hot_low
     - 26.21
     - 36.32
     - -2.71
     - 0.81
     - 1.08
     - 100
   * - sf
     - 25.92
     - 35.61
     - -2.75
     - 0.88
     - 1.20
     - 100
   * - fs
     - 25.69
     - 34.87
     - -2.52
     - 1.14
     - 1.23
     - 100
   * - ss_bcs
     - 26.96
     - 37.67
     - -2.31
     - 0.87
     - 1.08
     - 100
   * - ff_wcs
     - 24.89
     - 33.55
     - -3.33
     - 1.09
     - 1.35
     - 100

Every crossing meets the vce, osc_pout, refstart and vtune_ripple rows. The high band's frequency at the power-up codes misses 37 GHz at every crossing but ss_bcs, as it does at typical. That miss is recorded in ``doc/failures.rst`` and stands in ``signoff/pending`` as osc_high_tt. The passives move the power-up frequency by -3.6% (ff_wcs) and +4.5% (ss_bcs) against typical, more than the sign-off corners do, so the tune bench was run at those two as well (below).

The tune bench at the two passive crossings (``signoff sim build/crossings/crossings.toml tune --corner C``, after ``make crossings`` wrote that configuration):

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
     - 23.95 to 30.21
     - 3.41
     - 31.20 to 46.78
     - 5.34
     - -3.18 / -1.87
     - 0.37
   * - ff_wcs
     - 22.15 to 28.28
     - 0.09
     - 28.58 to 40.94
     - 0.05
     - -4.42 / -2.69
     - 0.45

At ff_wcs the overlap rows fail in both bands. Each low-band code tunes over only about 4.2% there (code 3 from 24.69 to 25.56 GHz), while the bank's larger MIM capacitors (wcs) widen its steps, so adjacent codes barely meet. The high band's code 6 also nearly stops at Vtune 0.2 V (-28.6 dBm). The varactor's gates sit at vcc, so at 1.32 V and 85 C less of its C-V step falls inside 0.2 to 0.9 V. The mend is more varactor range against the bank step (a wider varactor with a finer bank), which moves the band edges again. It is not done yet, and the case stands in ``signoff/pending`` as crossing_ff_wcs. At ss_bcs the low band's bottom of 23.95 GHz keeps only 1.2% below 24.25 GHz.

Route loads on the extracted core
---------------------------------

With the drawn core extracted and the first-cut trim's codes at fast_hot (low band, bank 0, Vtune 0.9 V, bias code 0), the low band's top code read 27.83 GHz with the route loads of ``cells/rivertune.spice`` and 28.17 GHz without them, in short runs of the tune runner's deck on the extracted netlist of the tune bench at that corner. The route to the coil and the buffers is worth 1.2% at the band's top, and it stays in ``cells/rivertune.spice`` when the core is extracted.
