Production trim
===============

Each part is trimmed on the tester at 1.2 V and 27 C. The tester sets a band, a bias code, a bank code and a Vtune, and records the frequency and the output amplitude into 50 ohm. ``rivertune/trim.py`` reads these records and picks the bias code of each band. For any frequency in the band it then gives the bank code and the Vtune that reach it. The tune and startup benches run it on simulated records of the corner's process, so every row that holds after trim is judged at the codes that production would pick.

Bias code
---------

In each band we take the lowest bias code among the records that meets two conditions:

- the output power at its weakest bank code (smallest ``outp_v`` over all of that code's records) is at least -10 dBm, the specification's limit, plus the band's allowance for the drift from 1.2 V and 27 C to the worst of the operating range (4 dB in the low band and 6 dB in the high band, ``ALLOWANCE_DB``);
- the single-ended tank swing at its strongest bank code (largest ``swing_v``) is at most the band's limit, 0.27 V in the low band and 0.33 V in the high band (``SWING_LIMIT_V``).

The power is checked at the weakest bank because the limit holds at every bank, and which bank is weakest can change from one bias code to the next. The swing is checked at the strongest bank because that bank drives the pair hardest. The pair_vce row holds the pair's Vce at 0.3 V or more, and the tail follows absolute temperature, so the swing grows by about 13% from 27 C to 85 C. In the low band the pair reaches 0.3 V at about 0.31 V of swing at slow_hot, hence 0.27 V at the trim. The high band's pair keeps about 0.5 V at its largest swing, so its limit stays at 0.33 V, where the on device keeps 0.1 V of internal Vce. The lowest code that meets both is taken because it draws the least current.

Bank[2] splits the bank codes into two halves with different tails. While bank[2] is low, an extra reference device joins the tail mirror's reference, so the tail at banks 0 to 3 is about 0.75 to 0.85 of its value at banks 4 to 7. The tank impedance also falls by about 1.4 times from bank 0 to bank 7. Each half therefore has its own weakest bank for the output power and its own strongest bank for the tank swing. The weakest is likely bank 3 in the lower half and bank 7 in the upper half, and the strongest bank 0 and bank 4, but the trim never assumes this and reads them from the records. The two conditions are taken over every record of a code, which covers both halves. The choice also reports the weakest and strongest bank of each half (``BiasChoice.halves``, keyed by bank[2]), and the printout and the benches' trim line show them.

A tester cannot probe the tank, so its records have no ``swing_v`` column. The swing limit is then not checked, and the printout says so in place of the swing line. A simulation bench can probe the tank, and its records then carry the swing.

Every threshold is a keyword argument of ``bias_code`` and ``trim``, with the module's constants as defaults.

Allowance
---------

The output compresses once the tank swings more than about 0.1 V, so it sits near -3 dBm over most of the tail range and falls steeply only near the core's threshold. That threshold moves with temperature and supply far more than the output does above it. At 1.08 V and 85 C a slow die needs about 2.5 times the tail that just starts it at 1.2 V and 27 C, even with the tail following absolute temperature. So the allowance is set from sweeps of the tail, not from the output's slope.

We swept the tail from 16 to 128 fingers in short runs by hand of the whole macro (the tune bench's deck, extracted core, banks 0 and 7, Vtune 0.55 V, at commit 9a483f2 with its 0.3 um tail mirror and 59 and 40 pH coils) at 1.2 V and 27 C and at 1.08 V with 85 C and -20 C, on each process with its own passives. For each band and process the table gives the smallest tail that keeps both banks at -9.5 dBm or more at both worst conditions, and the weakest bank's output at 1.2 V and 27 C with that tail.

.. list-table::
   :header-rows: 1

   * - band
     - process
     - fingers needed
     - output at the trim there
   * - low
     - tt
     - 33
     - -5.7 dBm
   * - low
     - ss, wcs
     - 48
     - -6.6 dBm
   * - low
     - ff, bcs
     - 30
     - -5.2 dBm
   * - high
     - tt
     - 48
     - -4.0 dBm
   * - high
     - ss, wcs
     - 89
     - -4.4 dBm
   * - high
     - ff, bcs
     - 31
     - -4.0 dBm

The design has moved since (a 0.2 um tail mirror with its diode trimmed to the same currents, coils at 58.3 and 39.5 pH), and the tune bench's edge powers at all four corners in the CI run at commit a81e774 check the allowances on it. A floor at or above the largest output in each band's rows makes the trim pick enough tail on every process. That is -4 dBm in the high band. The floor can't go much higher, because the output tops out near -4 dBm on a slow die. In the low band the slow die, the one that drifts the most, needs -6.6 dBm, and a floor of -6 dBm keeps its trim at a code whose bank 0 stays inside the swing limit. Typical and fast dies would need -5.7 and -5.2 dBm in principle, but their codes step from no oscillation straight to -4.5 and -3.2 dBm (tune bench's trim lines), so the grid of codes covers them. A slow die's window in the high band was one code wide before the tail was cut at banks 0 to 3. In the CI run at commit a81e774 its code 6 gave -3.91 dBm at bank 7, 0.09 dB over the floor, and code 7 swung 0.335 V at bank 0, just over the limit. With the cut, bank 0 swings 0.262 V at code 6 and code 7 keeps the limit, so the window is codes 6 and 7 (tune bench at slow_hot in the CI run at commit 616d0d6). It can't grow further down on a slow die, because bank 7 runs the whole tail and its output sets code 6. The floor can't be raised to buy start-up margin either, since bank 7 gives only -3.56 dBm at code 7 on that die (``doc/failures.rst``).

Trim on the benches
-------------------

The benches trim on simulated runs at Vtune 0.55 V, and every run is 1.5 ns of the whole macro, so the search runs as few banks as it can. A bisection over the eight codes on the power condition alone runs banks 3 and 7, the likely weakest of each half, at every code that it tries. The code it lands on is then run at banks 0 and 4 too, and both conditions are applied to all four banks. If that code fails (bank 0 or 4 turns out short of power, or the strongest bank swings over the limit), the next higher code is run at all four banks, and so on up to code 7. A bank that was already run at a code is not run again. When no code meets both conditions, ``TrimError`` names the band and the figures of every code that was run.

The bisection treats "no code passes" as a ninth outcome instead of running code 7 first, so it tries three codes, or four when the answer is code 0 or 1. A trim whose landing code passes then takes eight runs per band, or ten on a fast die, the same as the earlier trim of banks 0 and 7 alone. Each code that it moves up costs two more runs, or four at a code that the bisection did not try. The trim line of a bench gives the count, for example ``# high trim: bias code 6 after 8 runs``.

Trim window
-----------

The trim window of a band is the number of bias codes, from the chosen code upward, whose weakest bank meets the power floor and whose strongest bank keeps the swing limit. ``trim_window(records, band)`` returns these codes as a range. Power and swing both rise with the code, so a code without records counts when a higher code that was run meets both conditions, and the window ends below the first code that was run and fails. The records must carry the swing. We aim at three codes, so that a die somewhat weaker or stronger than its corner still finds a code that fits. The window is printed but not held by any row.

The tune bench finds the top of each band's window right after the trim. A bisection over the codes above the chosen one runs banks 0 and 4, the likely strongest of each half, at 1.2 V and 27 C through the trim's header, and looks for the highest code that keeps the swing limit. It tries at most three of the up to seven codes above the chosen one, which is at most six runs per band. Its records are written to ``trim_records.csv`` with the trim's own, and the bench prints the window as the figures low_trim_window and high_trim_window. A mismatch sample skips this search, as it skips the edge search.

Channel lookup
--------------

``channel(records, band, bias, frequency_ghz)`` returns ``(bank, vtune)``. Only bank codes with frequencies at two or more Vtune values in the band and bias take part. Of those whose range contains the frequency, the one with the most margin wins, the margin being the distance to the nearer end of the range over the range's span. The Vtune is interpolated linearly between the two records on either side of the frequency. Note that a record without a frequency splits a bank's range, so the interpolation never runs across a Vtune at which the tank did not swing.

The lookup works for a tank whose frequency rises with Vtune and for one whose frequency falls, and it reads which of the two it has from the records. A bank's range runs from the lower of its frequencies to the higher, whatever their order in Vtune. The records of each range must follow the slope of its two ends, and every range of a band and bias must tune the same way, since a table that mixes the two is broken. With varactors referred to vss, for example, bank 1 may run from 26.9 GHz at 0.2 V through 26.3 GHz at 0.55 V to 25.6 GHz at 0.9 V, and 26.0 GHz then lies at 0.55 + 0.3 / 0.7 x 0.35 = 0.70 V.

Records
-------

The records are a CSV file with a header line. Columns can come in any order, lines starting with ``#`` are comments, and extra columns are ignored.

.. list-table::
   :header-rows: 1

   * - column
     - contents
   * - band
     - 0 for 24.25 to 27.5 GHz, 1 for 37 to 40 GHz
   * - bank
     - bank code 0 to 7 (frequency falls as the code rises)
   * - bias
     - bias code 0 to 7 (tail current rises with the code)
   * - vtune
     - tuning voltage in V, 0.2 to 0.9 V in the specification
   * - frequency_ghz
     - oscillation frequency in GHz, empty when the tank did not swing
   * - outp_v
     - output amplitude in V peak into 50 ohm (0.1 V is -10 dBm)
   * - swing_v
     - single-ended tank swing in V peak, optional

A record whose tank did not swing (a dead record) has an empty ``frequency_ghz`` field and the amplitude that was read, usually near zero. Its bank code covers nothing at that Vtune, and its amplitude counts towards the weakest bank as usual, so a dead record at a bias code makes that code miss the power. In the example below bank 0 of the high band is dead at 0.2 V on bias code 2:

.. code-block:: text

   # tune bench at 1.2 V and 27 C, typical
   band,bias,bank,vtune,frequency_ghz,outp_v,swing_v
   0,2,0,0.2,26.80,0.15,0.26
   0,2,0,0.9,27.80,0.16,0.27
   1,2,0,0.2,,0.0,0.0
   1,2,0,0.9,40.60,0.15,0.20

A bench writes its records with ``write_records(path, records)``, and ``read_records`` reads them back equal. ``swing_v`` is either given for every record or left out as a column.

Command
-------

.. code-block:: text

   python3 -m rivertune.trim tests/cases/trim_command.csv

prints, for each band, the chosen code with its weakest and strongest bank, overall and in each bank[2] half that the records hold, then the range of every bank code at that code, with its frequencies at its lowest and highest Vtune:

.. code-block:: text

   band 0 (24.25 to 27.5 GHz): bias code 2
     weakest bank 0: -5.92 dBm, target -6.00 dBm (-10 dBm with 4 dB allowance)
     strongest bank 2: swing 0.260 V, limit 0.27 V
     banks 0 to 3: weakest bank 0 at -5.92 dBm, strongest bank 2 at 0.260 V
     bank   from GHz     to GHz   Vtune V
        0     26.800     27.800   0.20 to 0.90
        1     25.600     26.900   0.20 to 0.90
        2     24.100     25.700   0.20 to 0.90

   band 1 (37 to 40 GHz): bias code 4
     weakest bank 0: -3.56 dBm, target -4.00 dBm (-10 dBm with 6 dB allowance)
     strongest bank 1: swing 0.300 V, limit 0.33 V
     banks 0 to 3: weakest bank 0 at -3.56 dBm, strongest bank 1 at 0.300 V
     bank   from GHz     to GHz   Vtune V
        0     39.200     40.600   0.20 to 0.90
        1     36.600     39.500   0.20 to 0.90

That file holds banks 0 to 2 alone, so only the lower half has a line. On a tester file the strongest bank's line reads ``swing not measured, the 0.27 V limit is not checked`` (0.33 V in the high band). The command exits with 0 on a trim, 1 on an error and 2 on a wrong command line.

Failures
--------

Every failure raises ``TrimError``, which the command prints as ``error: trim: ...`` on stderr. Messages about a file name the file and the line of the record.

.. list-table::
   :header-rows: 1

   * - cause
     - example message
   * - no bias code meets both conditions
     - ``band 0: no bias code gives -7.00 dBm at its weakest bank with at most 0.3 V of swing at its strongest. Short of power: bias 1 (bank 0, -8.42 dBm). Over the swing limit: bias 2 (bank 2, 0.310 V), bias 3 (bank 2, 0.360 V).``
   * - records without the swing, given to ``trim_window``
     - ``band 0: the records carry no tank swing, so the trim window is not known``
   * - no bank code reaches a frequency
     - ``band 0, bias 2: no bank code reaches 24.000 GHz``
   * - a required column is missing
     - ``records.csv line 2: missing column outp_v``
   * - an empty file, or a header alone
     - ``records.csv holds no records``, ``records.csv has a header but no records``
   * - a word, nan or inf in a number field
     - ``records.csv line 4: vtune 'high' is not a number``
   * - the same band, bank, bias and Vtune twice
     - ``records.csv: line 6 duplicates line 3 (band 0, bank 0, bias 2, vtune 0.2 V)``
   * - a code out of range
     - ``records.csv line 4: bank 8 is not an integer from 0 to 7``
   * - frequency not falling as the bank code rises, at one band, bias and Vtune
     - ``records.csv: frequency must fall as the bank code rises, but line 6 (bank 2, 26.95 GHz) is not below line 4 (bank 1, 26.9 GHz) at band 0, bias 2, vtune 0.9 V``
   * - a frequency outside 5 to 100 GHz, or 1000 or more
     - ``records.csv line 4: frequency_ghz 27800 looks like MHz (or Hz), not GHz``
   * - a negative amplitude or swing
     - ``records.csv line 4: outp_v -0.16 is negative``
   * - a record within a bank's range off the slope of the range's two ends
     - ``bank 1 at bias 2: line 6 (26.2 GHz at 0.9 V) is not above line 5 (26.3 GHz at 0.55 V), but frequency rises with Vtune over the bank's range, from 25.6 GHz at 0.2 V (line 4) to 26.2 GHz at 0.9 V (line 6)``
   * - the same frequency at both ends of a bank's range
     - ``bank 0 at bias 2: the frequency is the same at both ends of its range, from 26.8 GHz at 0.2 V (line 2) to 26.8 GHz at 0.9 V (line 3), so the bank does not tune``
   * - banks of one band and bias tuning different ways
     - ``band 0, bias 2: frequency rises with Vtune at bank 0, from 26.8 GHz at 0.2 V (line 2) to 27.8 GHz at 0.9 V (line 3), but falls at bank 1, from 26.5 GHz at 0.2 V (line 4) to 25.6 GHz at 0.9 V (line 5), and every bank of a band must tune the same way``
