Design failures
===============

Each failure met while building rivertune is kept here with its cause and its fix. Figures name the run that showed them. All of them come from the schematic.

Pair Vce over the limit at the highest bias code
------------------------------------------------

The vce bench (``signoff sim signoff/rivertune.toml vce --corner C``) read 1.54 V at slow_cold, 1.94 V at typical and 1.97 V at fast_hot, over the specification's 1.5 V. At fast_hot its waveforms put the largest Vce on the pair at bias code 7, 1.97 V in the low band and 1.82 V in the high band, while the buffers stay under 1.0 V. The osc bench at the power-up codes read a smallest pair Vce of 0.18 V at typical, so the pair saturates at the default code.

Cause: one tail range serves two tanks. The low band's tank is 335 ohm differential and the high band's 145 ohm (tank bench, typical), so a tail that gives the high band its swing overdrives the low band. At fast_hot the reference's 37% rise in current (see below) takes the high band over the limit too.

Fix: the tail mirror is scaled by the band pin. In the low band a second diode device joins the mirror's reference, so the same trim sections give 0.4 of the high band's current. The vce bench at bias code 7 then read 1.02 V at typical, 0.89 V at slow_cold and 1.14 V at fast_hot, and the tune bench's smallest pair Vce at the trimmed code was 0.33 V at fast_hot, with the schematic core (``signoff sim signoff/rivertune.toml vce|tune --corner C``). When the coupling capacitors were later enlarged for the high band's start-up, the low band's share went down to 0.35, which holds the pair's smallest Vce at the trimmed code at 0.339 V at fast_hot on the extracted core.

Power bench crashed on numpy 2
------------------------------

The power bench's post stopped with ``module 'numpy' has no attribute 'trapz'``, so the power row had no value.

Cause: numpy 2 removed ``numpy.trapz``.

Fix: the post uses ``numpy.trapezoid``, and ``.ci/run`` pins numpy 2.4.6 and pytest 9.2.0.

Tank bench's noise run aborted
------------------------------

The tank bench's ``.noise`` stopped with ``Too many iterations without convergence`` and ``noise simulation(s) aborted`` in both bands.

Cause: the noise input source (the Vtune source) had no AC value. The convergence message was left over from the operating point's first Newton attempt, which gmin stepping completes. The message ``The temperature limiting function received NaN`` seen in the same log comes from npn13G2 self-heating during that first attempt. It shows in the first operating point of every bench, with en high or low, and does not stop any run.

Fix: the noise runs take the tank coil's own AC current source as their input, so the input-referred noise is the noise current across the tank.

Vtune pulled by the varactors
-----------------------------

With 0.55 V applied through 10 kohm and only the varactors' capacitance on vtune, the node swung from 0.48 to 0.80 V once the core oscillated. That figure is the first cut's, as recorded in the design review of the architecture plan (second round, finding 13), and was not run again here. A 1.5 ns tune run read its frequency before the node settled, so each code's range read high.

Cause: the varactors inject channel charge into vtune at twice the oscillation frequency, and the rectified part moves the node's mean.

Fix: the varactor cell holds 2.1 pF of cap_cmim from vtune to vss, and the osc bench's vtune ripple with 0.55 V through 10 kohm was then 3.3 mV peak to peak at typical and 7.7 mV at fast_hot (``signoff sim signoff/rivertune.toml osc --corner C``). The tune bench also forces vtune through 100 ohm, as the tester does during trim, and reads a frequency only once the cycle-averaged vtune pin is within 2 mV of its source. With the extracted core and the 32 um varactors it reads 9.6 mV at fast_hot in the CI run at commit 46934a2.

Frequency moves with the time step
----------------------------------

In short runs written by the tune bench's runner and run by hand at typical, with the power-up codes and vtune forced through 100 ohm, the low band read 25.370 GHz with a 0.4 ps step, 25.511 GHz with 0.2 ps and 25.569 GHz with 0.1 ps. The high band read 37.223, 37.320 and 37.338 GHz. Halving the step from 0.4 ps moves the low band by 0.55% and the high band by 0.26%, over the 0.1% that the benches' step must hold. The osc bench (``make timestep``) moved by the same amounts.

We took the low band apart in more runs by hand of the same deck (1.5 ns, frequency over 1.0 to 1.5 ns):

.. list-table::
   :header-rows: 1

   * - run
     - 0.4 ps
     - 0.2 ps
     - 0.1 ps
     - 0.05 ps
     - 0.025 ps
   * - oscillating, trrandom kick, Gear
     - 25.370
     - 25.511
     - 25.569
     -
     -
   * - oscillating, one PWL kick, Gear
     - 25.377
     - 25.446
     - 25.528
     - 25.632
     - 25.745
   * - oscillating, trrandom kick, trapezoidal
     - 25.407
     - 25.528
     - 25.596
     -
     -
   * - oscillating, PWL kick, no self-heating in the npn13G2
     - 25.384
     - 25.448
     - 25.523
     -
     -
   * - oscillating, PWL kick, bias code 0 (0.34 V swing)
     - 25.690
     - 25.718
     - 25.735
     -
     -
   * - disabled, ringing after a PWL kick of 1 V peak to peak
     - 26.450
     - 26.487
     - 26.496
     - 26.498
     -

The passive tank converges as the square of the step, and its error at 0.4 ps is Gear's own, 0.18%. The oscillating core does not converge at all down to 0.025 ps. With each smaller step the tail node's mean falls (406 mV at 0.4 ps, 393 mV at 0.1 ps, 372 mV at 0.025 ps), so the pair's base and emitter settle to another DC level, and the pair's smallest Vce moves from 0.185 to 0.220 V. The integration method, the kick and the HBT's self-heating don't change this. At bias code 0, where the pair saturates less, the shift falls to 0.11% and then 0.07%.

Cause: the pair saturates at the troughs, and its base-collector charge is then integrated with an error that depends on the step and rectifies into the DC level of the high-impedance base nodes. This is our reading of the runs above, not a proven mechanism inside the model.

Fix: the pair is kept out of saturation by the band-scaled tail, and that took most of the low band's error away. With the tank centred on the extracted core, ``make timestep`` now moves the low band from 25.796 to 25.828 GHz (+0.12%) and the high band from 37.289 to 37.379 GHz (+0.24%). Neither is under 0.1%, and the passive tank alone shows why: Gear's own error at 0.4 ps is 0.18% at 26 GHz and grows as the square of the frequency. The three attempts above that kept the 0.4 ps step (trapezoidal integration, a single PWL kick, no self-heating) did not help. What is left is a step of 0.2 ps, which doubles the run time of every bench and takes CI past its 30 minutes. Open, and listed in ``signoff/pending`` with these figures.

Supply ramp of the whole macro stopped
--------------------------------------

The first refstart deck ramped the whole macro's vcc from 0 to 1.2 V in 100 ns. At typical (``signoff sim signoff/rivertune.toml refstart --corner tt``) it stopped with ``timestep too small`` at 1.015 ns on a pair transistor, and a ramp that fast can start a reference whose start-up device is dead.

Cause: the oscillating core and a fast ramp in one run, with steps of 20 ps forced on a tank that needs 0.4 ps.

Fix: the refstart bench runs the bias cell alone, loaded by the pair and buffer transistors with no tank, and ramps vcc over 1 ms with adaptive steps. It takes 2.4 to 3.5 s a corner.

Dead start-up device not seen by refstart
-----------------------------------------

With the PTAT loop's start-up device gate tied to vss, the refstart bench still read 100% at every corner, in ``signoff sim`` runs on a patched copy of the project.

Cause: both loops of the reference conduct in subthreshold from the first tens of millivolts of the ramp, and the PTAT loop's 8:1 width ratio gives it gain there. In the healthy run the start-up node never rose above 5 mV. Forced into its off state at 1.2 V, the loop came back on leakage within about 10 us.

Fix: the startup_kick fault is aimed at the startup row, where en rises at full supply. There the faulted reference takes microseconds to start, and the startup bench on a patched copy read a settle_pct of 95.1% at typical and 82.6% at fast_hot, and gave no value at slow_cold because the core had not started by 5 ns. The reference that replaced it (below) behaves the same way: on a patched copy refstart still read 100% at every corner, and the startup bench at typical gave no value because the core never started.

Reference currents move with the corner
---------------------------------------

At bias code 4 the refstart bench read a tail current of 4.53 mA at slow_cold, 6.27 mA at typical and 8.61 mA at fast_hot, and buffer currents of 1.62, 2.48 and 3.73 mA each. That is -28% to +37% of typical, where the plan asks for a reference independent of the supply, and the buffers leave their budget of 2.5 to 3 mA at both extremes.

Cause: the first cut's reference was in effect a PTAT current through rppd. The sign-off corners pair the slow resistor case with cold and the fast one with hot, and a PTAT current falls with cold and a high resistance, so both effects add.

Fix: the reference is now Vbe across rppd, whose fall with temperature offsets the resistor's corners. At bias code 4 in the low band the refstart bench then read a tail current of 2.73, 3.35 and 3.90 mA (slow_cold, typical, fast_hot), before the low band's share went from 0.4 to 0.35, -19% to +16%, and 2.05, 2.61 and 3.07 mA a buffer. Most of what is left comes from the tail mirror's drain, which sits at 0.14 to 0.2 V at slow_cold and about 0.5 V at fast_hot with 0.3 um devices.

Short runs stalled on their last step
-------------------------------------

Two of the tune bench's short runs stopped with ``timestep too small`` exactly at their stop time, one at 1.5003 ns in mismatch sample 2 at typical (low band, bank 5, Vtune 0.674 V) and one at 1.5005 ns at fast_hot (low band, bank 0, Vtune 0.838 V). Each voided the whole tune bench at that corner.

Cause: ngspice's last step onto the stop time fails now and then on a pair or buffer npn13G2. Moving the stop time halfway between two of the start-up current's 1 ps samples did not remove it.

Fix: the runner accepts a run that stalls at or after the end of its measured window (1.5 ns), where all that it wrote is a whole solution, and says so in the bench's log. A stall inside the window still fails the run.

Start-up too slow at slow_cold and overshooting at fast_hot
-----------------------------------------------------------

The startup bench (``signoff sim signoff/rivertune.toml startup --corner C``) read a settle_pct of 8.99% at typical, 77.9% at slow_cold and 15.5% at fast_hot. Its waveforms show two faults. At slow_cold the outp amplitude is only 46% (low band) and 23% (high band) of its final value 5 ns after en, and first reaches it near 8 ns. At fast_hot it has already passed its final value by 4 ns, rises to 121% (low band) and 123% (high band) at 8 ns, and decays until about 25 ns.

Cause: not analysed beyond the waveforms yet. The design review traced the first cut's overshoot at typical to the bias cell's slow nodes (ptat_p and vbuf) being overdriven by the start-up path.

Fix: the Vbe/R reference that replaced the first cut's (below) took the overshoot away, to 0.8% at most on the tail gate and vbuf. The late start at slow_cold had its own cause and fix, described under the high band's slow start below.

Drawn core's tap and tank loads
-------------------------------

The first drawing of the core (``layout/vco_core.py``, DRC clean and LVS matched) moved the low band's top code from 31.87 GHz on the schematic to 26.42 GHz on the extracted core at typical (core bench, bank 0 and Vtune 0.9 V, pair idle). With every extracted wiring capacitor removed by hand it went back to 31.91 GHz, and with only the tap-to-tap capacitance removed to 28.95 GHz.

Cause: the 500 um band switch's interleaved Metal1 source and drain strips put 71 fF between tapp and tapn, which the transistor model does not hold, and the tank wiring adds about 25 fF a side against the 4 fF estimate. The taps' capacitance brings L2's self-resonance down toward the low band's top, so the low band's inductance rises faster across the band and its range shrinks.

Fix: the core's wire loads in ``cells/rivertune.spice`` were set to those of the extraction (25 fF a tank net, 77 fF between the taps for the 540 um switch, 12 fF a tap), and the tank was centred again with them. L1 and L2 went from 75 and 46 pH to 73 and 37 pH, and the bank unit from 4.2 to 4.3 um. With the trim at 1.2 V and 27 C, every band edge kept the 3% margin at all three corners on the schematic (tune bench, below). These core loads left ``cells/rivertune.spice`` once the macro was simulated with the core extracted (below).

Default code of the high band below its band
--------------------------------------------

After the tank was centred with the drawn core's loads, the osc bench at the power-up codes (bank 3, Vtune 0.55 V, bias 4) read 35.23 GHz in the high band at typical, under the osc_high_tt row's 37 GHz (``signoff sim signoff/rivertune.toml osc --corner tt``). The low band reads 25.81 GHz, inside its row. The tune rows are met, because codes 1 and 2 cover 37 to 40 GHz.

Cause: the high band's frequency at a given bank code against the low band's is set by sqrt((L1 + L2 effective) / L1). With the taps' large capacitance the low band needs a small L2 to keep its top, and then L1 must stay large to keep its inductance, so the ratio falls to 1.37 where bank 3 would need 1.49.

Three attempts, each in short runs by hand of the tune runner's deck at typical, slow_cold and fast_hot, with the trim's likely codes (0 in the low band, 4 in the high band at bank 3 and 7 at bank 7):

1. L1 62 pH with L2 46 or 50 pH: bank 3 of the high band read 37.9 GHz at typical, but the low band's top code reached only 26.56 and 25.60 GHz at fast_hot, under the specification's 27.5 GHz.
2. L1 56 pH and L2 42.5 pH with a 400 um band switch (57 fF between the taps), a 4.6 um bank unit and 28 um varactors: the low band covered 23.20 to 28.91 GHz at fast_hot with its margins, but the high band's bank 7 did not oscillate at typical (bias 4) nor at slow_cold (bias 7), because the smaller switch and L1 leave that code's tank too lossy.
3. L1 66 pH and L2 40 pH with the 540 um switch: bank 3 of the high band read 36.90 GHz at typical, still short, the low band's top fell to 28.05 GHz at fast_hot, and the high band's bank 7 stopped at slow_cold.

Best figure then: 35.23 GHz at typical, with every coverage row and its 3% margins kept.

Fix: the core was drawn again with fewer, wider fingers and with the band switch's tap bars at opposite ends of its fingers (see below), which cut the capacitance between the taps from 76.7 to 61.0 fF and took away most of the model's per-finger overhead. L2's self-resonance then moved up far enough for L1 59.5 pH and L2 40.5 pH, and the osc bench on the extracted core reads 37.37 GHz in the high band and 25.80 GHz in the low band at typical (``signoff sim signoff/rivertune.toml osc --corner tt``).

High band slow to start at slow_cold
------------------------------------

The startup bench (``signoff sim signoff/rivertune.toml startup --corner C``) reads 0.98% at typical and 0.88% at fast_hot, but 98.0% at slow_cold, in the high band. There the outp amplitude is 0.5% of its final value at 5.0 ns and 93% at 5.5 ns. The tail gate reaches 95% of its final voltage by 3 ns and then creeps up by another 5% until 6 ns.

Cause: at bias code 4 the high band's tank (Q about 3.9) is at its oscillation threshold at slow_cold. The tail sections sit near the edge of saturation there (the tail node is at about 0.15 V), so their current creeps up as the pair warms and its Vbe falls, and the core starts only once that creep has lifted the current past the threshold.

Three attempts, in 9 ns runs by hand of the startup deck's high band at slow_cold:

1. A stronger start-up pull on the reference (the start-up device widened to 2 um): the tail gate settles about 1 ns sooner, and the startup bench read 80.5% at slow_cold.
2. The tail sections and the mirror's diode doubled in width at the same current, so that the tail is saturated: the gate's capacitance doubled as well, and the core had not started by 6 ns.
3. 20% more current in the high band (a narrower diode): still no oscillation at 4.5 ns, full amplitude at 5.1 ns, so the cycles around 5 ns still fail. Twice the current started the core by 4.5 ns (96% at 5.1 ns), but then the power bench read 28.6 mW at typical, over the specification's 24 mW.

Best figure then: 98.0% at slow_cold.

Fix: more loop gain rather than more current. The coupling capacitors grew from 40 to 87 fF as the core was centred on its extraction (see below), so the pair's bases see about 0.68 of the opposite collector's swing instead of one half. On the extracted core the startup bench now reads 1.11% at typical, 6.16% at slow_cold and 0.93% at fast_hot (``signoff sim signoff/rivertune.toml startup --corner C``). At slow_cold the high band reads 5.08%. With 78 fF and the start-up current sized to the tank's noise the high band read 13.0% there, so the margin is small. The tail gate still takes 4.66 ns to settle at slow_cold, against the plan's 3 ns.

Extracted core lowers the high band
-----------------------------------

The core drawn at the centred sizes (``layout/vco_core.py``) passes its own configuration (``signoff run signoff/vco_core.toml``: DRC clean, LVS matched, the core_low_top row at 28.92 GHz or more). Its extraction holds 76.7 fF between the taps, 14.1 to 14.6 fF from each tank net to vss and about 10 fF more to the bank plates, vtune and vcc, close to the core loads in ``cells/rivertune.spice``. With the extracted core in place of the schematic and its core loads, in tune bench runs at the first-cut trim's codes (``signoff sim`` with the layout keys on vco_core), the low band's top code read 28.51 GHz at typical and 27.83 GHz at fast_hot, and the high band's top code 40.67 GHz at typical, 40.37 GHz at slow_cold and 39.81 GHz at fast_hot, under the specification's 40 GHz. At slow_cold the high band's bank 7 gave -34.5 dBm at the trim, so it barely oscillates.

Cause: the extracted netlist simulates the large transistors finger by finger, which adds gate capacitance that the schematic's core loads don't hold. In the high band the band switch is on, and its gate capacitance loads the taps, so the high band loses about 8% where the low band loses about 3%.

Cause, found later in AC runs of the tank with the macro disabled: the extraction moved only the top code. With the extracted core at typical the high band's bank 0 resonance fell from 42.3 to 39.9 GHz and the low band's from 28.45 to 27.75 GHz, while bank 7 stayed at 31.8 and 23.6 GHz in both. With the extracted wiring capacitors of the bank's plates deleted by hand, bank 0 came back to 42.3 GHz. The plates carried 11.6, 5.8 and 2.8 fF between the two sides of bits 2, 1 and 0, mostly from the switches' side-by-side Metal2 bars, and that raises the bank's capacitance when its switches are off.

Fix: the core was drawn again. The bank switches are turned so that each plate takes one end of the fingers, which brings the plate-to-plate capacitance down to 8.9, 4.4 and 2.2 fF, and the band switch's tap bars sit at opposite ends of its fingers. ``signoff/rivertune.toml`` now gives vco_core its layout with capacitance-only parasitics, the core's wire loads left ``cells/rivertune.spice``, and the tank was centred on the extraction (below).

Bias settles later than 3 ns
----------------------------

The plan asks the tail gate and vbuf to settle within 2% of their final values by 3 ns after en, without overshoot. In the CI run at commit 094cd4e the startup bench read a tail gate settling time of 3.34 ns at typical, 4.75 ns at slow_cold and 3.49 ns at fast_hot, and a vbuf settling time of 3.51, 4.66 and 3.69 ns, each the worse band. The overshoot is 0.8% at most. At typical and fast_hot the amplitude still settles within 1% by 5 ns.

Cause: the tail and buffer sources' gates hold about 1 pF, driven by diodes of 130 to 150 uA, and the bias branch budget of 0.5 mA leaves no room for more current. At slow_cold the tail's own creep, described above, adds to this.

Fix: none yet. The settling times are printed by the startup bench, and no row holds them. The startup row is met, with the small margin at slow_cold described above.

Extracted core three times slower
---------------------------------

With the core extracted, one 1.5 ns run of the tune bench's deck took 21.5 s where the schematic took 6.7 s (typical, low band, run by hand one at a time). The tune bench makes about 60 such runs at each corner and mismatch sample, and took 8 to 9 minutes a run in CI with the schematic, so the extracted core would have taken CI well past 30 minutes.

Cause: Magic extracts every gate finger as a transistor of its own, and the PSP model's cost goes with the number of instances. The core held about 215 MOS instances, 108 of them in the band switch's 5 um fingers. With the band switch's fingers merged by hand into one device the run took 13.8 s, and with every finger of the core merged 7.2 s.

Fix: the core is drawn with fewer, wider fingers: the band switch as 36 fingers of 15 um, the bank switches with 9 um fingers (2, 4 and 8) and the varactors with 4 um fingers. The extraction now holds 87 MOS instances.

High band's lowest codes stopped at slow_cold
---------------------------------------------

On the extracted core the tune bench's trim at slow_cold found no bias code that gave -7 dBm at the high band's bank 7 (``signoff sim signoff/rivertune.toml tune --corner slow_cold``). At bias code 7, at the trim's 1.2 V and 27 C on the ss process, bank 7 gave -35.9 dBm with the first drawing's 40 fF coupling capacitors, and -28.0 dBm with 54 fF and L1 61 pH, so it had not started within the run. The first-cut trim searched only the end that was weaker at the power-up bias code, so a lossier end could stop at the code that it picked without being seen.

Cause: the high band's tank is at its lowest impedance at bank 7, 89 ohm at typical and 75 ohm at slow_cold in AC runs of the extracted core with the macro disabled. Most of the loss is the band switch's on-resistance: with the switch doubled by hand the impedance at slow_cold rose to 97 ohm, and with the bank switches doubled only to 83 ohm. The capacitive divider to the bases gave too little loop gain for that tank at the trim's highest tail current.

Fix: the coupling capacitors went to 69 fF (6.8 um), where bank 7 gave -4.0 dBm at bias code 7 in the same short run, and later to 87 fF for the startup row (above). The trim now requires the target at both bank ends at every bias code that it tries. A wider band switch would have helped as much, but its capacitance at the taps costs the low band its range. The larger divider swings the pair harder, so the low band's share of the tail went from 0.4 to 0.35, and the tune bench's smallest pair Vce at the trimmed code is 0.339 V at fast_hot (``signoff sim signoff/rivertune.toml tune --corner fast_hot``).

NMOS band switch behind DC-blocking MIMs
----------------------------------------

The plan names an NMOS behind DC-blocking cap_cmim capacitors, with its channel held at vss, as the alternative band switch. In AC runs by hand of the switch alone a 200 um NMOS behind two 30 um MIMs (about 1.35 pF each) gave 3.7 ohm across the taps at slow_cold and 38.5 GHz against the 540 um PMOS's 4.5 ohm, and 52 fF between the taps at 26 GHz against 158 fF. In the whole tank, with the macro disabled and the core's wire loads at typical, it did worse than the PMOS. The blocking MIMs resonate with L2 near 20 GHz, which put a second peak of 62 to 77 ohm at 19 to 20 GHz in the high band, larger than the wanted peak at bank 7 (62 ohm at 37.8 GHz, against 108 ohm at 31.8 GHz with the PMOS). The resonance also multiplies the switch's resistance as seen by the tank. With 50 um MIMs the second peak moved to 13 GHz, and the PMOS's impedance came back only with 70 um MIMs (7.35 pF each, about 10,000 um2 for the pair, more than the whole core). The PMOS stays.

Overlap lost at the ff_wcs crossing
-----------------------------------

At the ff_wcs crossing (ff, 1.32 V, 85 C, wcs passives) the tune bench read overlaps of 0.09% in the low band and 0.05% in the high band with the schematic core (``doc/crossings.rst``). With the first centring on the extracted core (24 um varactors, 4.3 um bank units) short runs of the low band's codes 0, 1, 6 and 7 at both Vtune ends gave 0.50% between codes 0 and 1 and 0.16% between codes 6 and 7.

Cause: the varactors' gates sit at vcc, so at 1.32 V and 85 C part of their C-V step falls outside Vtune 0.2 to 0.9 V and each code tunes over only about 2.3%, while the wcs MIMs widen the bank's steps.

The same short runs at ff_wcs, on the extracted netlist edited by hand:

1. 32 um varactors: 1.52% and 0.89%.
2. 40 um varactors: 2.45% and 1.53%, but the extra fixed capacitance takes the bands down by several percent, and L1 would have to fall far enough to weaken the high band's lowest codes again.
3. 32 um varactors with 4.0 um bank units: 1.99% and 1.42%.

Fix: the third, which keeps most of the bands' range. The tank was then centred again with L1 59 pH and L2 40 pH, and the tune bench at ff_wcs reads overlaps of 1.27% and 1.71% (``doc/crossings.rst``). The low band's edges at the passive crossings are described next.

Low band's span at the passive crossings
----------------------------------------

With the tank centred on the extracted core, the tune bench at the two passive crossings (``signoff sim build/crossings/crossings.toml tune --corner C`` after ``make crossings``) reads the low band from 22.96 to 27.28 GHz at ff_wcs and from 24.59 to 29.31 GHz at ss_bcs. The top misses 27.5 GHz at ff_wcs and the bottom misses 24.25 GHz at ss_bcs. Both overlaps are met at ff_wcs (1.27% and 1.71%), and the high band covers its edges at both crossings.

Cause: the sign-off corners pair slow transistors with slow passives and fast with fast, and the two pull the band in opposite directions. At the crossings they add, and the low band's centre moves by about 7% between ff_wcs and ss_bcs, against about 0.4% between slow_cold and fast_hot. Covering both crossings would take a span of about 1.22 in one corner, and the low band spans 1.19 at each. The span is set by the bank against the fixed capacitance of the tank, chiefly the band switch seen through the taps, so it can't be widened without losing the ff_wcs overlap mended above.

Three attempts at the ff_wcs edge, in short runs of the tune runner's deck on the extracted netlist (fast_hot for its bottom edge, ff_wcs for the top):

1. L2 38.5 pH instead of 40 pH: the top code reached 27.68 GHz at ff_wcs, but the bottom code rose to 24.29 GHz at fast_hot, a sign-off corner.
2. L2 38 pH: 27.82 GHz at ff_wcs and 24.39 GHz at fast_hot.
3. 40 um varactors with L1 57 pH and L2 38.5 pH: 27.20 GHz at ff_wcs with the low band from 23.85 to 27.72 GHz at fast_hot. The span from fast_hot's bottom to ff_wcs's top grew only from 1.137 to 1.141, against 1.134 for both edges with no margin at all.

Each shift that helps ff_wcs takes ss_bcs further from its edge. Best figures: 27.28 GHz at ff_wcs and 24.59 GHz at ss_bcs, with every sign-off corner met with about 1% margin at fast_hot. Both crossings stand in ``signoff/pending``.

With the larger coupling capacitors, the PTAT tail and the coils at 58.3 and 39.5 pH, the same bench read 23.10 to 27.42 GHz at ff_wcs and 24.38 to 29.08 GHz at ss_bcs at commit f796536 (``doc/crossings.rst``). Both edges moved toward their limits and both are still missed. With the varactors behind their gate MIMs (commit dfb9c9c) the same bench reads 22.82 to 27.27 GHz at ff_wcs and 24.20 to 28.47 GHz at ss_bcs, so ss_bcs is met with 0.2% to spare and ff_wcs still misses its top.

startup_kick fault not counted
------------------------------

In the CI run at commit ccd9fbf every row but the model was met, and the startup_kick fault was not counted: with the reference's start-up device dead the core never started, the startup bench's post stopped with ``fewer than five cycles in the final window``, and signoff counts a run that gives no value as an error, not as a row that went from pass to fail.

Cause: the start-up measurement treated a core that had not started by the end of the run as a broken input.

Fix: a final window with fewer than five cycles, or under 1 mV of amplitude, now reads as an error of 100%, since the oscillator has not started. A run that ends before the final window still fails, and the tail gate and vbuf figures are left out, with a note, only for a band whose core never started. On the patched copy's startup run at typical the post now reads 100% in both bands.

vce bench lost its probes on the extracted core
-----------------------------------------------

With the core extracted the vce bench stopped at every crossing with ``no such vector xdut.xcore.xband.gate`` (``make crossings``), so the vce row had no value.

Cause: the extraction flattens the band switch and the bank into the core, so their inner nets are named ``xband_gate``, ``xbank_gate0`` and so on, one level below the core's instance.

Fix: the bench probes ``xdut.xcore.xband_gate``, ``xdut.xcore.xbank_gate0``, ``xdut.xcore.xbank_platep0`` and ``xdut.xcore.xbank_platen0``. It read 1.11 V at typical (``signoff sim signoff/rivertune.toml vce --corner tt``).

Start-up current above the tank's noise
---------------------------------------

The benches started the oscillator from a 14 uA trrandom current, while the tank bench on the extracted core gives the tank's thermal noise as 5.8 uA in the low band and 10.6 uA in the high band at typical. A larger kick starts the core sooner, so the startup row read better than the tank's own noise would allow. With the 78 fF coupling capacitors the startup bench's high band read 4.9% at slow_cold with 14 uA (L1 59.5 pH, L2 40.5 pH), and 13.0% with the tank's noise (L1 59 pH, L2 40 pH).

Fix: ``benches/macro.inc`` sizes the kick to each band's figure from the tank bench, and the coupling capacitors went to 87 fF, where the row reads 6.16% at slow_cold in the CI run at commit 46934a2.

Bank rows too close for the drawn units
---------------------------------------

With the bank units shrunk from 4.3 to 4.0 um, the layout script's DRC failed pSD.b (pSD space 0.31 um) at four places on the axis, between a bank switch's substrate tie and the next bit's plate rppd.

Cause: the bank's rows were spaced by the unit's pitch, so the smaller units pulled the switches and rppd of adjacent bits together.

Fix: the rows keep the spacing of the 4.3 um units (``ROW_PITCH`` in ``layout/vco_core.py``), while the units inside a bit use their own pitch. DRC and LVS pass (``signoff run signoff/vco_core.toml``).

vce bench ended before the core started
---------------------------------------

Reading the vce bench's waveforms from the CI run at commit 46934a2 showed that its 3 ns run after the en step ended before the core oscillated in the high band at typical and in both bands at slow_cold. There the row judged only the start-up, without the stress of the full swing, and read 1.11 V at worst.

Cause: with the extracted core, the start-up current sized to the tank's noise and the slow bias at slow_cold, the core starts 2.5 to 4.6 ns after en. The bench's length dated from a core that started in about 1.5 ns, and its post did not check that the core oscillated.

Fix: the bench runs 8 ns, and its post fails unless the tank swings at least 50 mV in each band's last nanosecond. It now reads 1.13 V at slow_cold, 1.16 V at typical and 1.17 V at fast_hot (``signoff sim signoff/rivertune.toml vce --corner C``). The post has tests of its own now, with a known answer in both band orders, a core that never starts and a missing band.

High band dead at slow_hot
--------------------------

At slow_hot (ss with wcs passives and HBT, 1.08 V, 85 C) the high band did not start at bank 7 even at bias code 7, and its output power after trim missed -10 dBm. In 3 ns runs by hand of the whole macro with the extracted core (high band, bank 7, bias 7, Vtune 0.55 V) outp read -86 dBm. The same run read -6.3 dBm with the temperature moved to 27 C, and -7.7 dBm with tt MOS at 85 C. A tail 1.29 times larger (Xtd 2.8 um) read -15 dBm and was still growing, 1.5 times (Xtd 2.4 um) read -7.2 dBm, and a band switch a third wider read -35 dBm.

Cause: the Vbe/R reference loses current with heat, because Vbe falls about 2 mV/K and rppd rises by 170 ppm/K, and the pair's gm for a given current falls as 1/T on top of that. The refstart bench at bias code 4 read a low-band tail of 2.23 mA at slow_hot moved to 27 C and 2.08 mA at 85 C (``signoff sim signoff/rivertune.toml refstart --corner slow_hot --at temp=27``), so the pair kept about 0.78 of its gm. The band switch's on-resistance also rises with heat. The trim sets the code at 1.2 V and 27 C on the corner's own process, which takes out the process spread but not the drift with temperature.

Fix: the tail now follows absolute temperature. Its reference is a delta-Vbe loop of two npn13G2 (Xpq1 and Xpq2, one and eight emitters) whose PMOS mirror forces equal currents, so that the rppd in Xpq2's emitter (Xpr) drops VT ln 8. It runs at 19 uA a branch at typical. The buffers keep the Vbe/R reference at half its former current, because a PTAT current would take them below 2.0 mA at slow_cold and above 3.6 mA at fast_hot. The tail diode went from 3.6 to 3.2 um (Xtdl from 6.6 to 5.9 um), which lifts every code by 9 to 10% at typical, so that slow_hot starts with margin. In DC runs by hand of the bias cell with the refstart loads, the cell draws 410 uA at typical and 495 uA at fast_hot, not counting the tail and buffer sources.

The refstart bench (``signoff sim signoff/rivertune.toml refstart --corner C``) now reads, at bias code 4 in the low band:

============================ ============== ============== =================
corner                       tail before    tail now       buffer now, each
============================ ============== ============== =================
tt                           2.93 mA        3.22 mA        2.67 mA
slow_cold                    2.36 mA        2.01 mA        2.10 mA
slow_hot                     2.08 mA        3.09 mA        1.88 mA
slow_hot at 27 C             2.23 mA        2.49 mA        2.00 mA
fast_hot                     3.44 mA        4.86 mA        3.16 mA
============================ ============== ============== =================

Against the same process at 27 C the tail reads 1.24 at 85 C and 0.81 at -20 C at slow_hot, and 1.22 and 0.82 at typical. The refstart row stays at 100% at every corner. Note that the high band's largest codes follow less at slow_hot, because their tail node sits at 0.16 V and the sections leave saturation. A DC run of the bias cell with the refstart loads read 1.13 times the 27 C current at 85 C at code 7 in the high band.

In the same 3 ns runs at slow_hot (bank 7, bias 7) outp now reads -7.2 dBm at Vtune 0.55 V and -8.5 dBm at 0.2 V. At typical the osc bench reads 25.80 and 37.27 GHz and -2.5 and -1.9 dBm, against 25.79 and 37.30 GHz and -2.6 and -2.1 dBm before. The vce bench reads 1.32 V at fast_hot, up from 1.17 V. The startup bench reads 3.97% at slow_cold with the tail gate settled in 3.80 ns and vbuf in 3.26 ns, against 6.16%, 4.66 ns and 4.66 ns before. At slow_hot the low band reads 0.84%, but the high band at the power-up codes starts only between 5 and 8 ns after en and reads 100%. Before the change the high band started there between 10 and 20 ns, at half the amplitude.

The PTAT loop needed a start-up of its own, found in en steps by hand on the bias cell alone with the refstart bench's loads. Its currents are small and the tail mirror loads ptat_p heavily, so the loop gains current slowly until it is near its operating point. A kick released from ref_o, or from the loop's own current before ptat_a had charged, let the loop fall back to a few percent of its current, and the tail gate took 10 to 12 ns to settle at slow_cold. In an earlier loop with an NMOS mirror, a kick released from a node inside the loop latched on in the operating point at typical and -20 C, with 17 mA of tail. Xsk now releases the kick from a monitor branch (Xpp3 into a weak diode), and Xpka lifts ptat_a on the en edge so that Xpq2 conducts as soon as the kick lets go. What remains is an overshoot of the tail gate in the low band. The startup bench reads 0.26% at typical and 0.34% at fast_hot, with the tail gate settled in 4.60 and 4.13 ns (3.34 and 3.49 ns before) and overshooting by 11.1% and 12.8%, and vbuf settled in 1.99 and 2.20 ns. With the start-up device tied off the reference did not start within 15 ns of an en step at typical and slow_cold and started after about 11 ns at fast_hot, and the startup bench on a patched copy read 100% in both bands at typical.

One sizing on the way (Xtd 3.2 um with Xtdl 5.85 um) stopped the refstart ramp at slow_hot at its first time point, with Xpq1 named at zero supply. The sizes kept ran through at every corner, and so did 18 netlists with small changes around a nearby sizing (Xtd 3.25 um) at slow_hot and fast_hot. Our reading is that ptat_a has no DC path at zero supply other than the HBT junctions, so the first point depends on the solver's luck.

Figures from cores that did not oscillate
-----------------------------------------

At slow_hot the tune bench's first-cut trim picked bias codes 0 and 3, and its code lines then gave frequencies for the high band's codes 3 to 7 while their tanks had no swing, so the coverage rows read met there. The power bench had no swing check either, and an idle core draws less than an oscillating one (16.5 against 20 mW in the first cut).

Cause: the tune runs took the frequency from the tank's zero crossings, and a tank rung only by the start-up noise still crosses its mean near its resonance.

Fix: a run whose single-ended tank swing (a quarter of the differential peak to peak) stays under 50 mV in its window gives no frequency. Its code covers nothing, so the coverage and overlap figures show the gap, and its output power is read as it is. The power bench fails unless both bands swing 50 mV in their last nanosecond, as the vce bench already did. At slow_hot, before the mend below, the tune bench then read the high band's codes 2 to 7 and the low band's codes 4 to 7 as dead at one Vtune end or both at the trimmed codes, and low_bottom, low_pout and high_pout missed (``signoff sim signoff/rivertune.toml tune --corner slow_hot`` at commit 743e66b).

Start-up judged at a code the trim never picks
----------------------------------------------

The startup bench ran the en step at bias code 4, while the trim picked code 0 in the low band at every corner and codes 0, 3 and 0 in the high band. At code 4 the low band's pair runs toward saturation and its amplitude is clamped, which hides the bias cell's settling.

Fix: the startup bench is now a command bench (``rivertune/startup.py``). It runs the production trim on the corner's process, then the en step in each band at the trimmed bias code and at the trim's weakest bank, and holds the row on the worse of outp and the differential tank amplitude. Before the mend below it read 1.46% at typical and 100% at slow_hot, where neither band started at its trimmed code. With the reference's start-up device tied off it read 100% at typical on a patched copy, so the startup_kick fault is still caught.

High band's loop gain at slow_hot
---------------------------------

With the PTAT tail in place, short runs of the high band's bank 7 at slow_hot still started only within a few tenths of a decibel of the trim's target, and the trim then had no code whose drift to 85 C it could cover. We took the loop gain apart in AC runs by hand of the enabled macro (high band, bank 7, Vtune 0.55 V, extracted core at commit b97d6d4), reading the real part of the tank's admittance at its resonance. A negative figure is the excess conductance that starts the core.

.. list-table::
   :header-rows: 1

   * - run (extracted core, Vbe/R reference)
     - bias code 0
     - bias code 7
   * - typical
     - -5.0 mS
     - -9.3 mS
   * - slow_cold
     - -1.2 mS
     - -4.2 mS
   * - tt MOS and passives at 85 C, 1.08 V
     - -0.3 mS
     - -4.3 mS
   * - ss, wcs, 27 C, 1.08 V
     - +1.1 mS
     - -2.2 mS
   * - slow_hot
     - +3.6 mS
     - +0.4 mS

At slow_hot, bias code 7 with 1.5 times its tail gave only -1.3 mS, a band switch a third wider -0.4 mS, and 1.5 times wider bank switches with 120 fF coupling capacitors -2.0 mS. Coupling capacitors of 120, 148 and 180 fF gave -1.3, -2.1 and -2.8 mS.

Cause: the pair's negative conductance saturates with current. The base's own capacitance grows with the transconductance, so the divider from the opposite collector falls as the tail rises, and the coupling capacitor sets the ceiling.

Fix: coupling capacitors of 9.8 um (about 144 fF). 10 um would not fit beside the pair's collector stack (Metal5 space), and the gain from larger ones falls off. In the tune runner's deck at typical the low band's top code moved by -0.4% and the high band's by -1.5%. The coils went from 59 and 40 pH to 58.3 and 39.5 pH, which put the low band's edges at fast_hot at 24.08 and 27.72 GHz (bias code 1), and the high band's power-up frequency at typical at 37.28 GHz, in short runs of the same deck. The core's own configuration passes with DRC and LVS clean.

Trim landing on its lowest code
-------------------------------

With the PTAT reference and the larger coupling capacitors the trim at typical reached -3.3 dBm at bias code 0 in both bands, so it had nothing to step down to, and the output compresses so hard that the power says little about the margin.

Cause: the tail range of 69 to 125 fingers was set for the Vbe/R reference and the smaller divider. In sweeps of the tail from 16 to 128 fingers (doc/trim.rst) the core just starts near 20 to 30 fingers at typical, while a slow die needs about 90 fingers in the high band to hold -10 dBm at 1.08 V and 85 C.

Fix: the tail sections are 16 base fingers and 14, 28 and 56 for the code bits, and the trim's allowance comes from those sweeps (doc/trim.rst). With the final 0.2 um mirror the refstart bench reads a low-band tail at bias code 4 of 2.36 mA at typical, 1.47 mA at slow_cold, 2.26 mA at slow_hot and 3.60 mA at fast_hot in the CI run at commit a81e774. With a 5 dB allowance in the low band the trim picked bias codes 2 and 3 at typical, 4 and 6 on the slow process and 1 and 1 on the fast one (trim lines of the tune bench, ``signoff sim signoff/rivertune.toml tune --corner C``, 0.3 um tail mirror).

Pair saturating at slow_hot
---------------------------

With the low band's allowance at 5 dB the trim picked code 4 on the slow process, and at slow_hot the tune bench read a smallest pair Vce of 0.290 V at bank 0, under the 0.3 V of the pair_vce row (``signoff sim signoff/rivertune.toml tune --corner slow_hot``). The trim had seen 0.275 V of swing there at 1.2 V and 27 C, inside its 0.33 V limit.

Cause: the PTAT tail carries 1.24 times its 27 C current at 85 C, so the swing at the strongest bank grows by about 13%, and the larger divider drives the bases harder for a given swing.

Fix: the trim's swing limit and allowance are set by band. In the low band the pair reaches 0.3 V at about 0.31 V of swing at slow_hot, and the swing grows by about 13% from the trim to 85 C, so the low band's limit is 0.27 V at the trim. The high band's pair keeps about 0.5 V at its largest swing, and its limit stays at 0.33 V. The low band's allowance is 4 dB, which still covers the slow die's need of -6.6 dBm at the trim and lets it trim to code 3 (-5.64 dBm). Typical and fast dies would need 4.3 and 4.8 dB in principle, but their codes step from no oscillation straight to -4.5 and -3.2 dBm, so the grid of codes covers them. With the 0.2 um tail mirror (below) and a 4.3 dB allowance the tune bench read a smallest pair Vce of 0.338 V at slow_hot.


Start-up after trim at the slow corners
---------------------------------------

With the trim in the startup bench, the high band at its trimmed code and weakest bank (bias code 6, bank 7) started 6 to 10 ns after en at slow_hot and slow_cold, and the low band at slow_cold only after about 4.5 ns, so both corners read 100% (``signoff sim signoff/rivertune.toml startup --corner C``, 0.3 um tail mirror). In en steps of the bias cell alone with the refstart bench's loads, the tail reached 98% of its final current only 7.2 ns after en at slow_hot and 9.7 ns at slow_cold, while the PTAT loop itself had settled by about 4 ns.

Cause: the tail sections' gates held about 0.6 pF at 0.3 um, driven by a diode of about 100 uA, and at the slow corners the core at the trimmed code starts only once the tail is close to its final current.

Fix: the tail mirror and its diode run at 0.2 um, with their widths scaled by two thirds, which takes 56% of the gate area away. The tail then reached 98% of its final current 3.8 ns after en at slow_hot and 3.7 ns at slow_cold in the same runs. The PTAT start-up pull (Xsu) went from 2 to 1.4 um, because with the faster mirror its overdrive showed as a 29% overshoot of the tail at typical. The diode was trimmed to 2.0 um (Xtdl 3.69 um) to restore the tail per code of the 0.3 um mirror. The startup bench then read 2.6% at slow_cold and 6.5% at typical (before the diode trim).

At slow_hot the high band still starts late. With the tail settled by 4.5 ns at bias code 7, the core started 6.5 ns after en. Three attempts, each an en step of the whole macro over 12 ns, high band, bank 7, bias code 6, run by hand:

1. A tail 1.3 times larger (the diode narrowed), as a bank-dependent boost would give: the core started about 5.5 ns after en with the 0.2 um mirror.
2. Coupling capacitors of 11.5 um (about 200 fF) on the extracted netlist: about 7 ns with the 0.3 um mirror.
3. Bank switches 1.5 times and the band switch 1.33 times wider, with the 1.3 times tail: 5 to 6 ns with the 0.3 um mirror.

Cause: at slow_hot the high band's bank 7 has the least excess conductance of any bank, band and corner (-2.1 mS at bias code 7 in the AC runs above), so the oscillation grows from the tank's noise for about 2 ns after the tail has settled. None of the attempts gave enough excess conductance to start within 4 ns. Best figure: 100% at slow_hot, with the high band starting about 6.5 ns after en at its trimmed code. The row stands in ``signoff/pending``.

Operating point lost in one tune run
------------------------------------

At slow_hot one of the tune bench's short runs (high band, bank 3, bias code 6, Vtune 0.9 V) stopped with ``Transient op failed, timestep too small`` and ``initial timepoint: trouble with xdut.xcore.xpairp``, which voided the whole bench at that corner (``signoff sim signoff/rivertune.toml tune --corner slow_hot`` at commit b51ee36, 0.3 um tail mirror).

Cause: ngspice did not converge to the operating point of that one deck. The same deck converged with gmin at 1e-13 instead of the default 1e-12, and did not with a smaller first time step.

Fix: the runner of the command benches runs a deck once more with ``.options gmin=1e-13`` when its log shows a failed operating point or first time point, and says so in the bench's log. A deck that fails again still fails the bench. No run of the CI run at commit a81e774 needed the second try.

Model fit stopped short at fast_hot
-----------------------------------

The first ``make model`` stopped at fast_hot with ``low band: the fit did not converge in 364 iterations (rms error 0.0679%)``, while typical, slow_cold and slow_hot fitted in 120 to 150 iterations.

Cause: the low band's f_sr lies along a long, shallow valley with C0, so each damped step gains little, and the loop took "converged" only when the gradient had fallen below a part in 1e9 of its scale. A gradient from central differences can't get that small, so once no step lowered the cost any more the loop gave up at a minimum it had in fact reached.

Fix: the loop now stops when a full Gauss-Newton step from the current point could lower the cost by no more than a part in 1e10, and fails only when the iteration count runs out or no damping lowers the cost before that. The typical run's low band then fits in 74 iterations to the same parameters. The bench also prints every transistor run as it comes and writes the fit's points to ``model_points.csv``, so that a failed fit can be run again by hand.

Halted en step stopped on its own measurement
---------------------------------------------

The first startup bench that halts an en step at 10 ns when the tank has not started failed every en step at slow_hot with ``meas ... failed!`` and ``no such vector as 'v(xdut.tankp,xdut.tankn)'``, in a ``signoff sim`` run of the code that became commit 35ee568.

Cause: on a halted transient, ngspice's ``meas`` does not take the differential form v(a,b) of two nodes.

Fix: the runner takes the difference into a vector with ``let`` first and measures that. The startup bench then read 3.55% in the low band at slow_hot with the run resumed after the halt, and 100% at typical on a copy with the startup_kick fault, whose en steps halted at 10.1 ns.

No model fit at 1.32 V
----------------------

``make model`` fits the model at typical, slow_cold, slow_hot and on the typical die at 1.08 V, -20 C and 85 C, but stopped at fast_hot and on the typical die at 1.32 V with a fit that did not converge (rms error 0.05 to 0.08%, model bench at commit eaf60f0).

Cause: the varactors' gates sit at vcc, so at 1.32 V Vtune 0.2 to 0.9 V covers vcc - Vtune from 0.42 to 1.12 V, while the C-V step's midpoint lies near 0.45 V or below. The runs see only the step's upper flank, which steps of any midpoint below it fit alike, so the fit wanders along a flat valley of C0, C_step and V_mid.

Fix: none yet. The bench fails there rather than write arbitrary parameters, and ``model/params`` has no fast_hot.inc or tt_1v32.inc (``signoff/pending``, model_1v32). Shape points taken at fixed vcc - Vtune, or the tank change of design review finding 20, would give the fit both flanks.

Datasheet refused the CI run's mismatch samples
-----------------------------------------------

The first ``make datasheet`` on the CI run at commit d764878 stopped with ``row low_overlap_mismatch has no mismatch samples in values.csv``.

Cause: the generator and its test case were written for samples named tt_sample_1, the name of their run folders, while values.csv names them "tt sample 1".

Fix: the generator reads the samples as values.csv names them and maps each to its run folder, and the test case uses the real names.

Mirrors that follow the supply
------------------------------

The supply bench (``signoff sim signoff/rivertune.toml supply --corner tt`` at commit 28248b9) reads the low band's tail at bias code 4 moving by 9.1%, the high band's by 11.1% and each buffer by 9.2% from 1.15 to 1.25 V, against the 1% of the supply_current_pct row. The biasstep bench at the same commit reads tgate settled within 2% 3.8 to 4.2 ns after en and vbuf 2.3 ns after it, against the 1.5 ns of the bias_settle_ns row.

Cause: each mirror's diode sits at its own gate voltage while the devices that it feeds have their drains at vcc minus a Vbe, and the 0.2 and 0.3 um devices' output conductance turns the supply into current. On an en step both references take 1.3 to 2.5 ns to come up, and the tail gate is then slewed by the reference's own 100 to 150 uA.

We tried to drive each mirror from an amplifier that holds the reference device's drain at the voltage of the drains it feeds, in short decks by hand of the bias cell alone with the refstart bench's loads (DC and AC runs at two supplies, and en steps as in the biasstep bench). Three attempts, each from commit 28248b9:

1. A small npn13G2 replica with its base at vcc at 20 uA set the drain voltage, and a PMOS-input current-mirror amplifier drove the gate, compensated by a capacitor across the reference device. At slow_cold the replica sat 114 mV above the tail node and 138 mV above the buffers' emitters, because the pair and the buffers run at a far higher density and their series resistance adds to their Vbe. The tail sections, at 0.17 V of drain voltage, are near triode there, so the tail still moved by 5.9% (low band) and 13.9% (high band) per 100 mV. A replica at the reference current of 100 uA moved those figures by half a point at most. The loop's phase margin was 7 to 26 degrees at typical.
2. The amplifier sensed the tail node itself through rppd (the buffer loop sensed the buffers' emitters), an rppd from the reference drain to the tail node gave that drain a low impedance, and the gate carried a fixed cap_cmim instead of the capacitor across the reference device. At typical the loop gain was 7 to 120 with 29 to 60 degrees of margin over codes 0 and 7, both bands and bank[2] states. The tail then moved by 2.2 and 3.3% per 100 mV at typical and by 4.1 and 8.9% at slow_cold, and by 14.5% in the high band at slow_hot, where the amplifier's output could not lift the gate past 0.84 V at 1.08 V. At the high codes the reference device sits near triode too, so the loop's gain collapses where the supply moves the current most.
3. The PTAT loop got a 24:1 emitter ratio (three Nx=8 devices) and a 12/1 um Xpp1, which took the reference current's own movement from 1.1 to 0.3% per 100 mV at typical and from 1.8 to 0.5% at slow_cold. With the amplifier of attempt 2 and a larger output stage the tail then moved by 1.0 and 1.6% per 100 mV at typical, 1.7 and 4.5% at slow_cold and 1.2 and 9.3% at slow_hot. The loop's margin fell to 18 degrees in the low band at codes 0, and the larger Xpp1 slowed the reference's start, so tgate settled 4.3 and 4.9 ns after en at slow_hot and slow_cold and had not settled by the end of a 6 ns run at typical and fast_hot, no better than the diodes.

A loop bench with a Tian probe on the reference devices' gates, run on a cell between attempts 1 and 2 (the replicas of attempt 1 with an rppd from each reference drain to its replica and the fixed gate capacitor of attempt 2), read a smallest phase margin of 32.6 degrees at typical, 36.1 at slow_cold, 40.3 at slow_hot and 29.6 at fast_hot, each in the low band at code 0 with bank[2] low, and 57 to 70 degrees on the buffer loop. Its operating points converged only from a supply swept up from 0.4 vdd. A transient of the same cell from en low at slow_hot (high band, code 7) left the amplifier's input pair cut off, with tref and the replica near 1.0 V, and tgate sat 0.2 V below its operating point for about 1.5 us until the pair warmed up. An 8 ns en step does not show this, so the amplifier's start needs a run that long.

Two more runs of the same kind went on from attempt 3. With the reference devices widened by 1.3 times (Xtd 1.74 um), so that the tail at bias code 4 came back to its former 2.2 and 5.7 mA at typical, the tail sat further from triode and moved by 1.0 and 1.1% per 100 mV at typical, 1.5 and 2.3% at slow_cold and 1.1 and 2.0% at slow_hot, and each buffer by 1.3 to 3.5%. The buffers' own loop still drifted by 2 mV per 100 mV at its input, because the devices of its pull-up path see the supply across their drains and the devices of its pull-down path do not. That loop's margin was 47 to 52 degrees, but the tail loop's was 21 to 58 degrees over the states: in the low band the reference devices hold 2.7 times the width, and at code 0 the gate holds the least capacitance, so the crossing moves up to 170 to 360 MHz, near the pole of the amplifier's PMOS mirror. A smaller PMOS mirror raised that pole, but its output then lost headroom and the tail moved by 7 to 10% per 100 mV in the high band at the slow corners. A larger fixed capacitor on the gate brought the worst margin to 26 degrees at typical and 37 degrees at slow_hot. The gates still settled 3.8 to 5 ns after en, because the widened Xpp1 of attempt 3 slowed the PTAT loop's start.

Best figures: supply_current_pct 9.1 to 11.1% at typical with the diode mirrors that remain, bias_settle_ns 4.2 ns at typical (biasstep bench at commit 28248b9). Both rows and the mirror_drain fault stand in ``signoff/pending``. What we take from the attempts: the drain must be sensed on the tail node and the buffers' emitters rather than on a replica, the amplifier's output must reach within 0.2 V of vcc without its pull-up path seeing the supply, the loop's crossing must be held against the 2.7 times spread of reference width between the bands and the 3 times spread of gate capacitance between the codes, and a gate that settles in 1.5 ns needs references that start within about 0.5 ns, which neither reference does today.

High band's start-up at slow_hot and the trim's allowance
---------------------------------------------------------

With the tail cut at banks 0 to 3 the slow process still trims the high band to code 6, whose bank 7 gives -3.91 dBm against the -4 dBm floor, and the startup bench at slow_hot still reads 100% because that bank starts about 6 ns after en (``signoff sim signoff/rivertune.toml startup --corner slow_hot`` at commit 28248b9, and the CI run at commit 616d0d6). A fourth attempt on the startup row raised the high band's allowance from 6 to 6.5 dB, so that the slow die would trim to code 7. The trim then failed at slow_cold and slow_hot, because bank 7 gives only -3.56 dBm at code 7: the output tops out there, 0.35 dB above code 6. The allowance stays at 6 dB and the row stays open.

Compiled model behind its equation
----------------------------------

After the model gained its bank[2] step, the model bench at typical (``signoff sim signoff/rivertune.toml model --corner tt``) failed with ``the compiled model gives 25.584196 GHz where its equation gives 25.610844 GHz`` at the low band's bank 3, 0.10% apart, which is exactly the fitted step.

Cause: ``signoff sim`` loads ``build/model/rivertune.osdi`` as it finds it, and that file was compiled before the step was added, so the run fitted the step but simulated a model without it. The bench's own check caught it.

Fix: ``make osdi`` rebuilds the model whenever ``model/rivertune.va`` is newer, and ``make test`` and ``make sim`` run it first. After ``make osdi`` the same bench read 0.67%, as the CI run at commit 616d0d6 did.

Low band's bottom edge on a fast die at 1.08 V
----------------------------------------------

On the fast process with its bcs passives at 1.08 V the low band's lowest code did not reach 24.25 GHz: the lowband bench read 24.350 GHz at -20 C and 24.293 GHz at 85 C (``signoff sim signoff/rivertune.toml lowband --corner fast_hot --at vdd=1.08 --at temp=T``, extracted core, trimmed bias code 1). The crossings had read 24.245 GHz at 1.08 V and 85 C and counted the row as met.

Cause: the varactors' gates sit on the tank, whose DC level is vcc, and their channels on vtune, so their capacitance follows vcc - Vtune. At 1.08 V the bottom code runs about 0.8% higher than at 1.32 V, and cold raises it further. The fast die kept only about 0.5% under 24.25 GHz at 1.32 V. The 24.245 GHz had been read over 1.0 to 1.5 ns while the oscillation was still growing, and a growing oscillation reads low: the same deck read 24.213 GHz over 1.0 to 1.5 ns and 24.295 GHz over 2.5 to 3.0 ns at 85 C.

Fix, of the measurement: a tone run halts every half nanosecond from 1.5 ns on and goes on while the mean square of the tank's differential over four whole cycles moves by more than 1% between the two quarters of its last half nanosecond, up to 4.5 ns. The runner then reads the run's last half nanosecond and fails it if the fundamental still moves by more than 1% between its halves. The lowband bench (the low band's trim and coverage alone) carries the row low_bottom_fast_low at the fast die's 1.08 V, cold and hot.

Fix, of the tank: each varactor's gate is coupled to its tank node through a 20 um cap_cmim and biased from vtune through about 3 kohm of rppd, and its channel sits at vss. Its capacitance then follows Vtune alone, so the frequency falls as Vtune rises and no longer follows vcc through the varactor. The coupling MIM keeps about 0.8 of the gate's swing, so the varactor grew, and L2 and the power-up codes were chosen again. Three sizings were run, in short runs of the tune runner's deck (settled readings) on the drawn core's extraction edited by hand and then on the extraction of the new drawing:

1. 41.6 um varactors (eight 5.2 um fingers a side) behind 20 um MIMs, on the former drawing's extraction edited by hand: the low band spanned from 24.14 GHz (fast die, 1.08 V, -20 C, bank 7 at Vtune 0.9 V) to 27.73 GHz (slow die, 1.32 V, 85 C, bank 0 at Vtune 0.2 V), about 0.6% of margin a side once centred. The supply still moves a fast die's bottom code by 0.6%, through the tail current and the swing.
2. 48 um varactors, drawn, with L2 at 38.3 pH: the lowband bench at the twelve supply and temperature crossings kept 0.86% at the bottom and 0.72% at the top, but the high band's top code reached only 39.96 GHz on the slow die at 1.32 V and 85 C (bias code 7), because the varactor's minimum loads the tank at the high band's top. Lowering L1 to 56.3 pH to lift it took the high band's bank 7 under the trim's -4 dBm floor on the slow die.
3. 41.6 um varactors, on the 48 um drawing's extraction edited by hand and then drawn, with L2 at 39.5 pH: the edited extraction read the high band's top at 40.55 GHz there and bank 7 keeps -3.75 dBm at the trim's bias code 7.

With the third, ``make coverage`` (the lowband bench on the typical, slow and fast dies at 1.08 and 1.32 V and at -20 and 85 C, commit cf4d35e) reads the low band's bottom at 24.116 GHz at worst (fast die, 1.08 V, -20 C) and its top at 27.644 GHz at worst (slow die, 1.32 V, 85 C), with at least 3.05% overlap. The power-up codes moved from bank 3 and Vtune 0.55 V to bank 2 and Vtune 0.35 V, the middle of the new tuning curve, where the osc bench reads 26.54 and 38.21 GHz at typical.

Start-up after en has been low
------------------------------

The startup bench once stepped en only from the DC state. With a restart run in each band (en high at 0.1 ns, low at 8.1 ns, high at 10.1 ns, low at 18.1 ns and high at 38.1 ns), it read at slow_cold (``signoff sim signoff/rivertune.toml startup --corner slow_cold``, extracted core) 3.3% and 2.7% on the first enable in the low and high band, but 100% in both bands after 2 ns of en low, and 26.8% (low band) and 100% (high band) after 20 ns. The firststart bench, the first enable alone, read 10.30% at slow_cold moved to 1.32 V (``--at vdd=1.32``), where the high band's tank stands above its final amplitude 5 ns after en.

Cause: the start-up monitor node ptat_s is discharged only by the weak diode Xpns while en is low, so on the next en edge Xsk holds the kick low, and the PTAT loop comes up without it over several nanoseconds. At 1.32 V and -20 C the tail overshoots on the en step, and the tank follows it.

Varactor gates still settling in a tune run
-------------------------------------------

With the varactors behind their gate MIMs, the tune bench at the passive crossings stopped with ``gatep is not within 2 mV of 0.55 V until 1.383 ns`` (ss_bcs, high band, bank 0, bias code 6) and ``... of 0.2 V until 1.484 ns`` (ff_wcs), in ``make crossings`` at commit cf4d35e. The amplitude had settled, so the deck let the runs end at 1.5 ns.

Cause: the gates' means move by a few millivolts while the swing grows, and relax through their 3 kohm and the gate's capacitance with a time constant of about 2 ns. The deck's halts looked at the amplitude alone.

Fix: the deck also goes on while either gate's mean over the same four whole cycles stands more than 1.5 mV from the vtune pin's. The ss_bcs run then ended at 3.0 ns, with the gates 0.94 and 0.90 mV below vtune, and read 40.957 GHz.

vce bench stalled on its last step
----------------------------------

At the fast_hot_low crossing the vce bench stopped with ``Timestep too small; time = 8.0005e-09`` on a pair transistor, exactly at the end of a run, in ``make crossings`` at commit cf4d35e, which voids the whole bench.

Cause: ngspice forces its last step onto the stop time, and that step now and then fails on an npn13G2, as the tune runner's short runs showed before.

Fix: each of the bench's runs is halted by ``stop when time > 8.0005n`` inside a transient that would run to 8.5 ns, so no step is forced onto an end. The same crossing then read 1.14 V and gate_max_v 1.23 V.

Tail reference slow to restart after en low
-------------------------------------------

At slow_cold, in the high band at bias code 6 with bank[2] high, the tail came within 2% of its final current 5.09 ns after the first enable, but 10.6 ns after en had been low for 2 ns and still 8.0 ns after 1 us. We ran en steps of the bias cell alone with the biasstep bench's loads and drivers (en high at 0.1 ns, low at 12.1 ns and high again after the off time, schematic). In the whole macro the tank had not started 5 ns after such a restart. At typical and fast_hot a restart was faster than the first enable, because the kick ended early there and the tail overshot less.

Cause: two nodes keep their charge while en is low. The monitor node ptat_s has no path to vss but the weak diode Xpns, so it sits at 0.43 V 2 ns after en falls, 0.27 V after 20 ns and 0.16 V after 1 us, against 0.011 V before the first enable. On the next en edge it reaches Xsk's threshold early, the kick ends before ptat_a has charged, and the loop comes up on its own current. With ptat_s cleared, a restart after 20 ns was still 0.28 ns slower than the first enable. The rest came from the tail pin, which floats while en is low and creeps back through the pair's emitters toward its idle 0.62 V (0.38 V 2 ns after en falls, 0.52 V after 1 us). With ptat_s cleared, a first enable whose tail pin started at 0.25, 0.44, 0.62 and 1.08 V settled in 5.43, 5.22, 4.94 and 3.75 ns. ref_a also holds 0.25 V for a few nanoseconds, though that did not slow vbuf.

Fix: while en is low, Xsoff clears ptat_s and Xraoff clears ref_a. Xsoff is 0.3 um wide because capacitance on ptat_s delays the kick's release. With a 1 um device the first enable at slow_cold took 6.98 ns and overshot by 12.7%. A third device that held the tail pin at vcc while en was low was tried in the same deck and is not in the cell. The tail's settling times below, to within 2% of its final current, come from the same deck on the cell as committed, which includes the change to the loop's current in the next note (high band, bank[2] high, bias code 6, 10 ps steps, schematic). The "before" rows are from the cell before both changes. The ss 1.32 V rows are ss with wcs passives at 1.32 V and -20 C.

=================== ============ ====== ====== ====== ======
restart deck        first enable 2 ns   20 ns  200 ns 1 us
=================== ============ ====== ====== ====== ======
tt before           6.18 ns      4.05   5.53   5.92   6.09
tt after            4.53 ns      4.58   4.54   4.54   4.53
slow_cold before    5.09 ns      10.62  9.05   8.42   7.97
slow_cold after     3.70 ns      4.67   3.51   3.56   3.60
slow_hot before     4.73 ns      9.66   6.74   5.72   5.06
slow_hot after      4.40 ns      4.26   4.37   4.40   4.41
fast_hot before     5.11 ns      4.00   4.90   5.11   5.12
fast_hot after      3.51 ns      3.55   3.51   3.52   3.52
ss 1.32 V before    7.35 ns      6.43   7.00   7.15   7.22
ss 1.32 V after     5.35 ns      5.37   5.39   5.39   5.38
=================== ============ ====== ====== ====== ======

A restart after 2 ns at slow_cold is still 0.97 ns slower than the first enable, because the tail pin floats while en is low and creeps back through the pair's emitters. In the whole macro that leaves the tank within 10% 5 ns after every restart, so the tail pin is left as it is. vbuf settles up to 0.4 ns sooner after a restart than after the first enable. The buffers' emitter nodes hold their bypass capacitors' charge while en is low (0.37 V 20 ns after en falls at slow_cold, against 0.56 V idle), which lives in the buffer cell.

Tail overshoot at high supply and cold
--------------------------------------

On ss with wcs passives at 1.32 V and -20 C the tail overshot by 45.5% at bias code 7 and 57.7% at code 6 in the high band with bank[2] high, and by 93.1% at code 6 in the low band, in the restart deck's first enable. The same code 7 read 0% at 1.08 V, 15.8% at 1.2 V, 28.7% at 1.32 V and 27 C, and 12.2% at 1.32 V and 85 C. In the whole macro the high band's tank was 10.3% above its final amplitude 5 ns after en there.

Cause: the kick grows with the supply and the loop's own current doesn't. Xkick lifts kick by a share of the en step and Xkickup pulls it on toward vcc, so Xsu's current goes as the square of the supply's excess over its threshold, and the MOS is strongest at -20 C, where the PTAT loop runs at its lowest current. With a probe in Xsu's drain, Xsu sank at most 148 uA at ss, 1.32 V and -20 C, ten times the loop's final 14.6 uA, against 82 uA and 5.9 times at slow_cold, 3.0 times at slow_hot and 4.6 times at fast_hot. Xpka's lift of ptat_a also follows the en step, to 0.75 V at 1.32 V against 0.60 V at 1.08 V (final 0.80 V). Xpp1 mirrors the kick into ptat_a, so when Xsk lets go Xpq2 runs at 1.88 times its final current, against 1.01 times at 1.08 V. The loop then returns on its own current, which has to discharge Xtr's gate and ptat_a, and the tail's excess took about 4 ns to decay. In a copy of the deck with ptat_s cleared (58.3% at code 7), holding the kick's gate to 0.76 V with an ideal source gave 36.7%, driving Xpka with a 1.08 V step gave 28.6%, and both together gave 11.4%.

Three attempts on the kick itself, with ptat_s cleared and the tail held, in the restart deck's first enable:

1. A faster monitor (Xpp3 4 um and Xpns 1.2 um wide) ended the kick earlier: 27.4% at 1.32 V, but 7.86 ns at slow_cold and 6.62 ns at slow_hot, because the loop was released before ptat_a had charged. A smaller Xkick, a narrower Xsu and a longer Xkickup traded the same way.
2. A 0.15/2 um NMOS diode on kick limited its level: 26.9%, with 8.37 ns at slow_cold. A diode clamp makes Xsu a mirror of Xkickup, whose current also grows from 1.96 to 3.65 uA between 1.08 and 1.32 V at slow_cold.
3. A PMOS diode four times Xpp2, switched onto ptat_p while kick is high, kept ptat_p from going past its final level, and nothing overshot. The loop then came up from above on its own current, 10.9 ns at slow_cold.

Fix: the loop runs at twice its former current, 38 uA a branch at typical (Xpp1 and Xpp2 8 um, Xpr 2 um wide). Xtr is unchanged, so the tail per code stays within 0.3% in every state of the deck. The same kick is now about five times the loop's current at ss, 1.32 V and -20 C, and the loop returns twice as fast. In the restart deck on the committed cell the tail there overshoots by 33.3% at code 6 and 23.8% at code 7 in the high band, and settles in 5.35 and 5.41 ns. The tank is what the specification judges, and in the whole macro it stands within 10% 5 ns after en on the slow die at 1.32 V (the startup_high_supply row). The cell's own current, with the tail and buffers on a separate supply in a 40 ns transient, went from 408 to 446 uA at typical and from 493 to 545 uA at fast_hot.

The bias cell's benches after both fixes (``signoff sim signoff/rivertune.toml biasstep|refstart|supply --corner C``, schematic):

================================ ============ ============ ============ ============
figure                           tt           slow_cold    slow_hot     fast_hot
================================ ============ ============ ============ ============
bias_settle_ns before            4.22         4.03         4.21         3.75
bias_settle_ns after             3.27         3.87         4.17         2.71
refstart after                   100%         100%         100%         100%
tail at bias code 4 after        2.229 mA     1.391 mA     2.146 mA     3.384 mA
supply_current_pct before        11.07        17.86        16.74        8.17
supply_current_pct after         11.15        18.03        16.85        8.22
================================ ============ ============ ============ ============

At slow_hot the slowest node is now vbuf, 4.17 ns, against tgate's 4.21 ns before. The biasstep bench at slow_cold and 1.32 V (``--at vdd=1.32``) reads 3.54 ns, against 4.68 ns before.

What is left: at bias code 0 tgate still overshoots, as it did before (6 to 37% over the corners), because its small gate capacitance follows ptat_p's dip below its final level. At ss, 1.32 V and -20 C the tail still overshoots at the high codes, by the 33.3% above at code 6 in the high band.

CI past its time limit
----------------------

The whole ``.ci/run`` at commit 92fad2d did not finish within CI's two hours; it was stopped during the macro's sign-off.

Cause: the benches had grown to about 2,500 ns of the whole macro's transients, against 1,372 ns in the last run that finished (commit 616d0d6). Three changes made most of it. A tone run started from the start-up noise and grew for about a nanosecond before its amplitude could settle, so with the settling test most tone runs went on to 2.0 or 2.5 ns (the tune bench at fast_hot: 76 runs, 127 ns). The startup bench's restart run repeated the first enable before its two restarts (16.2 ns and 54.2 ns a band). And en steps cost more per nanosecond than tone runs: the startup run at slow_cold took about 1,000 s of CPU for 54 ns.

Fix: a tone run now starts with an 11 ps current pulse across the tank (``ring`` in macro.inc and the coil model), which sets the tank near its settled swing, and first halts at 1.0 ns with the same settling tests. Runs of the fast die at 1.08 V and -20 C (low band, bank 7, bias code 1, extracted core, 8 ns each) read the same frequency with and without the pulse once settled, 24.1168 and 24.1167 GHz at Vtune 0.9 V and 25.4544 and 25.4543 GHz at 0.2 V over 7.5 to 8 ns; with the pulse, 0.5 to 1.0 ns read 24.1149 and 25.4519 GHz, 0.01% low. A core that can't hold the swing rings down: a dead code (high band, bias code 0, fast_hot) fell from 79 to 13 mV rms in 1 ns and reads as dead. The restarts now follow the first enable in the same run and are each held for 3 ns against its final window. The tune bench runs its two bands side by side. The tune bench at fast_hot then took 81.5 ns, with every row met, and the startup bench at slow_cold 132.4 ns. That was still an estimated 1,650 ns in all, so the restarts moved to a restart bench on the slow die alone, where the reference restarts slowest, and the trim window's search to ``make trimwindow``, since no row holds the window. The whole ``.ci/run`` at commit 599186e then simulated about 1,500 ns and took 75 minutes on this machine's 8 cores, still over the 30-minute aim, which stands in ``signoff/pending``.
