Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked by reading and hand calculation from the kit's model cards, and ran no simulation. Each finding below came with a failing case. No limit of the specification was eased to answer one.

The last column names the bench or row of ``signoff/rivertune.toml`` that must show the fix. A row that is not met yet stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A band switch sized for 15 fF has 40 to 56 ohm across the taps, more than the reactance of L2, so the high band lands near 26 to 33 GHz. Sized for a switch Q of 8 it puts 200 to 365 fF on each tap, L2 self-resonates at 39 to 47 GHz and the low band's inductance rises from 140 to 165 pH across the band.
     - serious
     - PMOS of 500 um, sized for 2.5 ohm a side at slow_cold, L2 of about 50 pH chosen with the tap capacitance included, a wider capacitance ratio. An NMOS behind DC-blocking MIM capacitors is the fallback.
     - tank bench (Q, Rp and effective L in each band), the coverage rows low_bottom to high_overlap at every corner
   * - 2
     - With full DC cross-coupling at 0.35 V single-ended, the on device's internal Vce reaches zero at every peak, so the swing clamps near 0.25 to 0.30 V and the trim runs to its top code.
     - serious
     - Bases driven through a capacitive divider of about one half and held at vcc through rppd. Amplitude targets of 0.30 V (low band) and 0.27 V (high band).
     - osc bench's pair_vce_min_v, vce row
   * - 3
     - A reference set by (vcc - Vgs) / R gives 0.60 times the typical current at slow_cold and 1.5 times at fast_hot. The untrimmed buffers then lose 4.4 dB and the output power misses -10 dBm.
     - serious
     - Self-biased reference independent of the supply, with a start-up device, feeding the tail and both buffers.
     - refstart, osc_pout, low_pout and high_pout at slow_cold
   * - 4
     - A CE buffer's collector peaks when its emitter current is at its minimum, so Vce reaches vcc plus 2 P / Idc, 1.45 V at -6 dBm from 4 mA at 1.32 V and up to 1.57 V at fast_hot.
     - serious
     - Buffer base at vcc and emitter on an NMOS current source bypassed by cap_cmim, so Vce is about Vbe plus the collector swing.
     - vce row at every corner
   * - 5
     - Holding 7 mA in the high band at slow_cold with a resistor reference needs a top code of 11.7 mA at typical, which puts the power row at 24.4 mW.
     - serious
     - The stable reference lets the trim span 3.5 to 9.1 mA, about 21.5 mW at the highest code.
     - power row at the highest bias code, power_mismatch
   * - 6
     - Pair, buffer, wiring, varactor minimum and bank off capacitance add to 133 to 157 fF a side, over the 110 fF budgeted.
     - moderate
     - Budget of 150 fF, lower inductance and a tank capacitance range of 207 to 375 fF.
     - tank bench, coverage rows
   * - 7
     - The npn13G2 thermal time constant is 5.2 ns, so 40 to 55% of the self-heating is still to come 5 ns after en. A buffer biased from a cool reference gains 3.5 to 13% of amplitude, and a final value read at 10 ns hides 40% of that.
     - moderate
     - Buffers run from current sources, the final amplitude is the mean over 30 to 31 ns, and the tail mirror's length is 0.3 um at most.
     - startup row
   * - 8
     - An off bank switch with its gate at 0 V and its node pulled to vcc sees 1.60 to 1.70 V from gate to drain at 1.32 V with the swing.
     - moderate
     - Off switch nodes are held at a mid-rail of about 0.6 V.
     - vce bench's gate_max_v
   * - 9
     - Bank bias resistors of 7 to 16 kohm on 75 fF settle in 3 to 6 ns, so stepping every code in one transient costs 50 to 65 ns a sweep and the CI budget.
     - moderate
     - One short transient for each band, Vtune end and code, each from its own operating point, with a step of 0.4 ps at most.
     - tune bench run time, the time-step check in the README
   * - 10
     - The varactor's C-V midpoint moves about 0.15 V between the trim point and fast_hot, so a Vtune taken from the trim's table puts the output 1 to 1.5% off the band edge.
     - moderate
     - The tune bench searches, at the corner's own supply and temperature, for the code and Vtune that land on each edge, and measures the power there.
     - low_pout and high_pout
   * - 11
     - A model that fits each bank bit on its own follows a mis-sized MSB, so the bank_weight fault would pass the model row.
     - moderate
     - The model keeps fixed binary weights with one fitted LSB, leaving about 3% of error at codes 3 and 4 under that fault.
     - model row and the bank_weight fault (not built yet, listed in ``signoff/pending``)

Second reading of the plan
--------------------------

Two more cases came from a second reading of the plan and the specification, again without simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or outcome
     - covered by
   * - R1
     - A supply ramp of 100 ns injects about 12 uA through each picofarad from vcc into the reference loop, enough to start a reference whose start-up device is dead. A board supply that rises in 1 ms injects about 1 nA per picofarad, so that reference would stay off with en tied high.
     - serious
     - The refstart bench runs the bias cell with the pair and buffer transistors as its loads and ramps vcc over 1 ms with en high. Simulation showed that both loops of the reference conduct in subthreshold from the first tens of millivolts of the ramp, so even with its start-up device dead the reference is on after a 1 ms ramp. The start-up device decides how fast the reference starts when en rises at full supply, so the startup_kick fault is aimed at the startup row. The Vbe/R reference that replaced the first cut's behaves the same way: with its start-up device dead it still starts on the 1 ms ramp, and never starts on an en step.
     - refstart row at every corner, the startup_kick fault against the startup row
   * - R2
     - Each tune run starts from the operating point, and at least 130 fF of varactor on vtune behind 10 kohm gives a time constant of 1.3 ns or more. The rectified channel charge lifts vtune by tens of millivolts at 0.9 V while the frequency is read, so each code's range reads high and a true overlap of 0.8% can pass the 1% row.
     - serious
     - The tune bench forces vtune through 100 ohm and reads a frequency only once the cycle-averaged vtune pin is within 2 mV of its source.
     - coverage and overlap rows, ``rivertune.measure.settled_start`` and its tests

Second round
------------

The first cut was then simulated bench by bench at typical, slow_cold and fast_hot, and its waveforms were read as a review reads them. The revised plan went to one more reviewer with the specification, the locked limits and those figures. Findings 12 to 19 came from that round.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - One tail range served two tanks of 335 and 145 ohm differential. At bias code 7 the low band put 1.94 V across the pair at typical and 1.97 V at fast_hot, and at the power-up code the pair's smallest Vce was 0.18 V.
     - serious
     - The tail mirror is scaled by the band pin, with its own range in each band.
     - vce row at bias code 7 in both bands at every corner, and the own row pair_vce (the tune bench's smallest pair Vce at the trimmed code, 0.3 V at least)
   * - 13
     - With only the varactors on vtune and 0.55 V through 10 kohm, the node swung from 0.48 to 0.80 V once the core oscillated.
     - serious
     - A cap_cmim of at least 2 pF from vtune to vss inside the varactor cell, and the tune bench forces vtune through 100 ohm and waits for the pin to settle.
     - own row vtune_ripple (osc bench, 20 mV peak to peak at most), coverage rows
   * - 14
     - The low band's top code reached 27.88 GHz at fast_hot, 1.4% above its edge, and a capacitance ratio of 1.8 reaches only 29.0 GHz at typical with the low band's rising inductance.
     - serious
     - A capacitance ratio of about 1.94, tank wire loads in two parts from the floorplan, and 3% margin at every band edge on the schematic. With the core extracted the rows are judged on the extraction itself, where the low band keeps about 1% at each edge at fast_hot (CI run at commit 46934a2).
     - coverage rows at every corner and the overlap rows over five samples, the tank bench
   * - 15
     - Replacing every tank wire load by the extracted core drops the route to the coil and the buffers, 10 to 20 fF that move the low band's top by 1.7 to 3.4%.
     - serious
     - Only the loads inside the core leave when it is drawn; the route loads stay in ``cells/rivertune.spice``.
     - every tune and pout row, judged on the extracted core at every corner, and the record with and without route loads in ``doc/crossings.rst``
   * - 16
     - The plan's two 4 mA buffers and 9 mA tail would draw about 24.4 mW in oscillation, because the current sources' drains ride up with the swing.
     - serious
     - Buffers of 2.5 to 3 mA, and power taken from the oscillating transient.
     - power and power_mismatch rows at bias code 7
   * - 17
     - The output amplitude overshot by 18% at 8 ns and settled at 25 ns, while the bench read only the cycle at 5 ns.
     - serious
     - settle_pct is the largest error of any cycle from 5 ns after en to 30 ns, and the bias nodes settle within 3 ns without overshoot.
     - startup row, and the startup bench's tgate and vbuf settling times and overshoots
   * - 18
     - A 100 ns supply ramp can start a reference whose start-up device is dead, and the whole macro's ramp stopped with 'timestep too small'.
     - serious
     - refstart runs the bias cell with the pair and buffer transistors as its loads, with vcc ramped over 1 ms and en high.
     - refstart row at every corner, the startup_kick fault
   * - 19
     - outp compresses once the buffer's base swing passes about 0.2 V, so a trim that watches outp alone settles at the buffer's knee and can't see the tank's swing.
     - moderate
     - The trim picks the lowest bias code that meets the output power at both ends of the bank, so at the weaker end for that code, and checks the swing at the stronger, and the tune bench prints the tank swing beside outp.
     - tune bench's trim lines and code lines, the pair_vce row

Third round
-----------

The macro with its core drawn and extracted was read again as a review reads it: the cells, benches, measurement code, layout script and configuration, with the CI run's waveforms at every corner. Two sets of figures were simulated for this round, the osc bench at typical with vcc at 1.15, 1.2 and 1.25 V, and the osc, vce, tune, tank and refstart benches at slow process and passives with 85 C and 1.08 V. Findings 20 to 27 came from it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 20
     - The varactors' gates sit on the tank at vcc and their channels on vtune, so the frequency follows vcc about as strongly as it follows Vtune: -3.1 GHz/V in the low band and -4.0 GHz/V in the high band at the power-up codes at typical (25.954, 25.792 and 25.648 GHz at 1.15, 1.2 and 1.25 V). A 10 mV supply ripple moves the carrier by 31 to 40 MHz.
     - serious
     - The pushing is stated in the datasheet. The fix is a change of the tank, with the varactors coupled through cap_cmim and their gates biased from a node that does not follow vcc, and it comes with its own row once the tank is centred and the core drawn again.
     - the tank change: varactors behind cap_cmim with their channels at vss and their gates on vtune through rppd; the lowband bench's low_bottom_fast_low row and ``make coverage`` (doc/crossings.rst); the pushing row is not built
   * - 21
     - The startup row was judged at bias code 4, which the trim never picks. At code 0, where the trim lands, the amplitude follows the tail current and the tail gate's 4.7 ns settling at slow_cold shows.
     - serious
     - The startup bench runs the production trim on the corner's process, then the en step at the trimmed bias code and the trim's weakest bank in each band, and holds the row on the worse of outp and the differential tank amplitude.
     - startup row at every corner (``rivertune/startup.py``), its tests in ``tests/test_startup.py``
   * - 22
     - The thin-oxide stress was probed only on an on bank switch at Vtune 0.55 V. The varactor's gate to channel at Vtune 0.2 V, 1.32 V and the high band's largest swing reaches 1.45 to 1.60 V by hand calculation and was not measured.
     - serious
     - The vce bench adds runs at Vtune 0.2 V with bank 0 and bank 7 in the high band and bank 0 in the low band, all at bias code 7, and probes the varactors' gate to channel and the plates of bit 0 and bit 2, one of which is off in every run.
     - own row gate_max_v (vce bench, 1.65 V at most, every corner)
   * - 23
     - The first-cut trim landed on its lowest code in both bands at typical and fast_hot, so a stronger die had no code to step down to, and a swing over the pair's limit was only printed.
     - serious
     - The trim (``rivertune/trim.py``) fails with a message that names the band and its figures when no code meets both the power target and the swing limit. The tail range is re-centred to 16 to 114 fingers, so that typical trims to bias codes 2 and 3, a slow die to 3 and 6 and a fast die to 1 and 1.
     - ``tests/test_trim.py``, the tune bench's trim lines, pair_vce
   * - 24
     - The power bench and the tune runs had no swing check, so a power or a frequency could come from a core that does not oscillate.
     - serious
     - The power bench fails unless both bands' tanks swing 50 mV in the last nanosecond. A tune run whose tank swings less gives no frequency, so its code covers nothing and the coverage and overlap figures show the gap.
     - power row, coverage and overlap rows, tests on non-oscillating waveforms in ``tests/test_post.py``, ``tests/test_runner.py``, ``tests/test_tune.py`` and ``tests/test_measure.py``
   * - 25
     - With en low the bank's mid-rail divider and the output match's drain dividers still draw about 65 uA at 1.32 V, while the pin table said en 0 powers everything down.
     - moderate
     - The current with en low is stated in the datasheet and the pin table.
     - the datasheet
   * - 26
     - Each buffer's base-collector junction is forward biased by about 0.6 V at the swing's peaks, so the buffer saturates, and the output's second harmonic is 13 to 25 dB below the carrier.
     - moderate
     - The harmonics of outp are stated in the datasheet. A buffer with its collector's DC above the base comes with the tank change.
     - the datasheet
   * - 27
     - At slow process, 85 C and 1.08 V the high band had not started 8 ns after en at bias code 7, and after trim the output read -25.6 dBm in the low band and -16.3 dBm in the high band. The high band's tank was 89 ohm differential (Q 2.8) there.
     - serious
     - The corner slow_hot is in the limits, so every row holds there. The tail now follows absolute temperature (a PTAT reference), so the pair's transconductance holds at 85 C. The coupling capacitors went from 87 to 144 fF for loop gain, the coils were centred again, the tail mirror runs at 0.2 um so that it settles within about 4 ns at the slow corners, and the trim's allowance and swing limit, by band, come from sweeps of the tail to 1.08 V at 85 C and at -20 C. The high band's start-up at slow_hot is still about 1.5 ns late and stands in ``signoff/pending`` with three attempts.
     - every row at slow_hot

Fourth round
------------

The plan for the model, its bench and fault, and the datasheet was read by one reviewer who had no part in it, working by reading and hand calculation against the project as it stood (the tune bench's trim records and the run times among them). One set of tester records written outside the project was also fed to the production trim, and the osc, vce and tune benches were run at three crossings outside the project's own. Findings 28 to 34 came from it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 28
     - The benches simulate the extracted core, and the layout script draws the bank from its own unit counts, so a bank_weight fault planted in the schematic alone never reaches a transient. With the fault drawn, a fit with fixed binary weights errs by at least 2.7 to 3.7% at codes 3 and 4, while fitted per-bit weights would absorb it.
     - serious
     - The fault patches ``BANK_UNITS`` in the layout script and bit 2 of ``cells/cap_bank.spice`` together and is built with ``make layout``. The model keeps fixed binary weights with one fitted LSB.
     - the bank_weight fault on the model row
   * - 29
     - C0 and the varactor's minimum only ever appear as a sum, so the fit is singular. With Vtune at 0.2, 0.55 and 0.9 V alone, a 50 fF step 0.1 V wide and a 61 fF step 0.3 V wide fit every point alike, while their slopes at 0.55 V differ by 2.5 times.
     - serious
     - The minimum is folded into C0, each band runs five Vtune values at one bank code, the fit prints its singular values and fails when it is singular, and the model's Kvco is checked against differences of transistor runs.
     - the model bench, ``tests/test_model.py``, ``doc/model.rst``
   * - 30
     - The frequency moves by about 2% with the bias code (the high band's bank 0 at 0.55 V reads 39.68, 40.25, 40.55 and 39.81 GHz at codes 1, 2, 3 and 7 at typical), so a model fitted at the trimmed code is 2.2% high at the code that a fast die trims to.
     - moderate
     - The model takes bias[2:0], with a small term per band fitted from the trim's runs and zero at the trimmed code, and the bench prints its error at those runs as error_bias_pct.
     - the model bench's error_bias_pct
   * - 31
     - The model bench and its fault's rerun would take CI from 36.8 to about 42 minutes here, and on a machine of the same kind 2.4 times slower CI took 88 minutes and three benches hit signoff's 30-minute time-out.
     - moderate
     - signoff's time-outs are tripled (``patience``). The model bench reuses the trim's runs and runs its bands side by side. An en step whose tank has not started 10 ns after en ends there and reads 100%, the startup bench's final window moved from 30 to 15 ns after a comparison at every corner, and the tune bench's mismatch samples skip the edge search. ``.ci/run`` prints its wall and CPU time, and the README gives each bench's simulated nanoseconds.
     - the CI run's own times, ``tests/test_runner.py``, ``tests/test_startup.py``, ``tests/test_tune.py``
   * - 32
     - Power, the default-code rows, the model and the mismatch rows are judged at typical only, so a worst-case column taken from the sign-off run would print the typical power as the worst, while the fast_hot currents suggest about 30 mW there. signoff's row text also says "on the schematic" for rows run on the extracted core.
     - moderate
     - ``make datasheet`` runs the power bench at every corner, marks the typical-only rows, and takes each figure's source from the netlist in its run folder.
     - the datasheet and ``tests/test_datasheet.py``
   * - 33
     - A tester file saved with a UTF-8 byte-order mark made the trim read its comment line as the header and stop with a message about the columns of line 1.
     - moderate
     - The trim reads the mark as part of the encoding.
     - ``tests/test_trim.py`` with ``tests/cases/trim_tester_bom.csv``
   * - 34
     - No bench measured the band edges at the supply's ends on the fast or slow process, while the supply pushing moves the low band by about 3 GHz/V. A run outside the project's crossings found a low-band edge missed inside the specification's ranges.
     - serious
     - ``make crossings`` runs the tune bench at fast_hot_low and slow_cold_high as well as at the two passive crossings, and a row missed there stands in ``signoff/pending`` with its figure until the tank change of finding 20.
     - ``make coverage`` runs the lowband bench on each die at both ends of the supply and temperature ranges, and the row low_bottom_fast_low holds the fast die at 1.08 V in CI (doc/crossings.rst)

Fifth round
-----------

The plan's change to the bias cell, the varactors and the bank's off-state bias was read twice by one reviewer who had no part in it, working by reading and hand calculation against the project as it stood. The first reading (findings 35 to 39) was of a draft with a fixed varactor gate bias near vcc, the second (findings 40 to 49) of the revised plan. One claim was checked by a run before the second reading: the refstart bench at typical and 1.15, 1.2 and 1.25 V gave a low-band tail of 2.256, 2.362 and 2.460 mA at bias code 4 and buffers of 5.108, 5.349 and 5.579 mA. Findings 35, 39, 40, 45, 47 and 49 are covered by the change of the tank to rail-biased varactors, which is built. Finding 41 (the band switch's drive from vswitch) is not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 35
     - A fixed varactor gate bias of 1.0 V has 80 mV below vcc at 1.08 V and follows vcc by about 0.55 V/V, and a Vbe-scaled divider drifts about 0.27 V over temperature.
     - serious
     - Varactors with their channels at vss, their gates at vtune through rppd, and a negative Kvco.
     - the tank change (cells/varactor.spice); the pushing bench is not built
   * - 36
     - The tail and buffer currents follow vcc by about 87% per volt through the mirrors' drains, about 1 GHz/V of pushing on their own.
     - serious
     - Mirrors with matched drains, driven by an amplifier.
     - the supply bench's supply_current_pct row (9.1 to 11.1% per 100 mV at typical, open) and the mirror_drain fault (not built); ``doc/failures.rst`` records three attempts at the driven mirror
   * - 37
     - tgate carries about 0.34 pF and the reference gives 88 to 134 uA at the slow corners, so it slews for 2 to 3 ns and the high band at slow_hot starts about 6.5 ns after en.
     - serious
     - The mirror's amplifier drives tgate, and tgate and vbuf settle within 2% by 1.5 ns.
     - the biasstep bench's bias_settle_ns row (open) and the startup bench at slow_hot (open)
   * - 38
     - A slow die's high-band trim window is one code, and a boost switched by bank[2] would leave it at one or two.
     - serious
     - The diode's width is switched by bank[2] (Xtdb), so the tail at banks 0 to 3 is cut and every tail section stays on tgate.
     - the tune bench's low_trim_window and high_trim_window and its trim records (two codes on the slow process, where code 7 is the top of the range)
   * - 39
     - 20 kohm gate resistors give about -93 dBc/Hz at 1 MHz on their own and 17 ns of settling.
     - moderate
     - Gate resistors of 1 to 3 kohm, and their term in the noise bench.
     - the tank change with 3 kohm gate resistors; the noise bench adds the gates' FM to the Leeson estimate (pn_gates_dbc)
   * - 40
     - A negative Kvco breaks every piece of code that assumes a rising tuning curve.
     - serious
     - The slope is taken from the data everywhere, with tests on both slopes.
     - ``tests/test_measure.py``, ``tests/test_trim.py``, ``tests/test_tune.py``, ``tests/test_model.py`` and ``tests/test_datasheet.py`` on curves of both slopes
   * - 41
     - The band switch's drive is vcc, so its on-resistance follows the supply, about +0.6 GHz/V in the high band at typical and +1.5 GHz/V at the slow corners.
     - serious
     - The switch's gate inverter takes its low rail from vswitch, a fixed voltage below vcc.
     - not built; the band switch still takes vcc as its drive
   * - 42
     - Raising the tail at banks 4 to 7 adds 2.6 to 5.2 mW at bias code 7 and takes power_mismatch over 24 mW, which a power bench at bank 3 would never see, and a trim on banks 0 and 7 alone misses the weakest and strongest bank of each half.
     - serious
     - The tail is cut at banks 0 to 3 instead, the power and vce benches run at bank 4, the trim measures banks 3 and 4 as well as 0 and 7, and the model's bias term takes bank[2].
     - the power and vce benches, ``tests/test_trim.py``, ``tests/test_tester.py``, the model bench's bank_step parameters and ``tests/test_model.py``
   * - 43
     - An npn replica between the mirror's gate and the reference drain saturates at fast_hot, where the gate sits below vcc minus Vbe, and feeds vcc into the gate.
     - serious
     - An amplifier with a PMOS input drives the gate.
     - not built; ``doc/failures.rst`` shows that a replica at the reference current sits 114 mV above the tail node at slow_cold, so the amplifier must sense the tail node itself
   * - 44
     - Extra copies of the reference's output device quadruple ptat_p's load, and an RC release at wcs comes about 25% late.
     - serious
     - The amplifier's output stage slews tgate, and any speed-up is released by a squared-up edge by 0.8 ns.
     - not built; both references take 1.3 to 2.5 ns to start on an en step (``doc/failures.rst``)
   * - 45
     - The varactor gate network settles in about 2.2 ns at 3 kohm, so a 1.5 ns tune run reads each code's top 0.2 to 0.35% high.
     - moderate
     - The 2 mV rule applies to the varactor gates.
     - the tune runner holds both varactor gates to 2 mV of vtune (``tests/test_runner.py``)
   * - 46
     - Pushing at the corner's supply plus and minus 50 mV runs outside 1.08 to 1.32 V.
     - moderate
     - Two points 100 mV apart inside the range.
     - the supply bench (1.15 and 1.25 V at typical, 1.08 and 1.18 V at the slow corners, 1.22 and 1.32 V at fast_hot); the pushing bench comes with the tank change
   * - 47
     - The coupling capacitors add 12 to 13 fF per side of fixed capacitance and take about 1% off the low band's span.
     - moderate
     - The bank's LSB and the varactor grow together.
     - the varactor grew to 41.6 um a side and L2 was chosen again; ``make coverage`` (doc/failures.rst, low band's bottom edge)
   * - 48
     - A replica at the pair's density draws 0.3 to 1.3 mA, and a loop bench at one state can miss the worst one.
     - moderate
     - No replica at the pair's density, and a loop bench over codes 0 and 7, both bands and both bank[2] states.
     - not built, with the amplifier; the loop_pm row waits for it in ``signoff/pending``
   * - 49
     - Each varactor gate adds about 0.74 pF to vtune below 70 MHz, and the gate resistors give about -97.5 dBc/Hz.
     - moderate
     - vtune's capacitance in the datasheet and the resistors' term in the noise bench.
     - the noise bench's gate term; vtune's capacitance in the datasheet is not written yet
   * - 50
     - CI on a machine of the same kind about 2.8 times slower took 92.7 of its 120 minutes, and the startup_kick fault reran the startup bench at every corner (177 ns of the macro's transients).
     - moderate
     - startup_kick moves to the biasstep bench of the bias cell alone, and CI stays under 1,400 ns of the macro's transients, faults included.
     - the biasstep bench and the README's run-time table
   * - 51
     - CI at commit 92fad2d did not finish in two hours: settling tone runs grew from noise, restarts ran at every corner, about 2,500 ns.
     - serious
     - Ring-up pulse with halts from 1.0 ns; restarts on the slow die, in one run; window search outside CI.
     - about 1,500 ns and 75 minutes here at commit 599186e; ``ci_time`` in ``signoff/pending``
