Design failures
===============

Each failure met while building rivertune is kept here with its cause and its fix. Figures name the run that showed them. All of them come from the schematic.

Pair Vce over the limit at the highest bias code
------------------------------------------------

The vce bench (``signoff sim signoff/rivertune.toml vce --corner C``) read 1.54 V at slow_cold, 1.94 V at typical and 1.97 V at fast_hot, over the specification's 1.5 V. At fast_hot its waveforms put the largest Vce on the pair at bias code 7, 1.97 V in the low band and 1.82 V in the high band, while the buffers stay under 1.0 V. The osc bench at the power-up codes read a smallest pair Vce of 0.18 V at typical, so the pair saturates at the default code.

Cause: one tail range serves two tanks. The low band's tank is 335 ohm differential and the high band's 145 ohm (tank bench, typical), so a tail that gives the high band its swing overdrives the low band. At fast_hot the reference's 37% rise in current (see below) takes the high band over the limit too.

Fix: the tail mirror is to be scaled by the band pin, about 2.5 to 4.5 mA in the low band and 5 to 9 mA in the high band. Open, and listed in ``signoff/pending``.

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

Fix: the tune bench forces vtune through 100 ohm, as the tester does during trim, and reads a frequency only once the cycle-averaged vtune pin is within 2 mV of its source. At least 2 pF of cap_cmim on vtune beside the varactors is still to be added to the varactor cell.

Frequency moves with the time step
----------------------------------

In short runs written by the tune bench's runner and run by hand at typical, with the power-up codes and vtune forced through 100 ohm, the low band read 25.370 GHz with a 0.4 ps step, 25.511 GHz with 0.2 ps and 25.569 GHz with 0.1 ps. The high band read 37.223, 37.320 and 37.338 GHz. Halving the step from 0.4 ps moves the low band by 0.55% and the high band by 0.26%, over the 0.1% that the benches' step must hold. The osc bench (``make timestep``) moved by the same amounts.

Cause: partly Gear integration's own error, which works out at 0.14% (low band) and 0.29% (high band) at 0.4 ps for a lossless tank, and in the low band a further error of about 0.6% of unknown origin. In two more runs by hand, trapezoidal integration gave the same shift, and shrinking the band switch to 5 um did not remove it.

Fix: none yet. Every transient frequency at 0.4 ps reads about 1% low in the low band and 0.3% low in the high band. Open, and listed in ``signoff/pending``.

Supply ramp of the whole macro stopped
--------------------------------------

The first refstart deck ramped the whole macro's vcc from 0 to 1.2 V in 100 ns. At typical (``signoff sim signoff/rivertune.toml refstart --corner tt``) it stopped with ``timestep too small`` at 1.015 ns on a pair transistor, and a ramp that fast can start a reference whose start-up device is dead.

Cause: the oscillating core and a fast ramp in one run, with steps of 20 ps forced on a tank that needs 0.4 ps.

Fix: the refstart bench runs the bias cell alone, loaded by the pair and buffer transistors with no tank, and ramps vcc over 1 ms with adaptive steps. It takes 2.4 to 3.5 s a corner.

Dead start-up device not seen by refstart
-----------------------------------------

With the PTAT loop's start-up device gate tied to vss, the refstart bench still read 100% at every corner, in ``signoff sim`` runs on a patched copy of the project.

Cause: both loops of the reference conduct in subthreshold from the first tens of millivolts of the ramp, and the PTAT loop's 8:1 width ratio gives it gain there. In the healthy run the start-up node never rose above 5 mV. Forced into its off state at 1.2 V, the loop came back on leakage within about 10 us.

Fix: the startup_kick fault is aimed at the startup row, where en rises at full supply. There the faulted reference takes microseconds to start, and the startup bench on a patched copy read a settle_pct of 95.1% at typical and 82.6% at fast_hot, and gave no value at slow_cold because the core had not started by 5 ns.

Reference currents move with the corner
---------------------------------------

At bias code 4 the refstart bench read a tail current of 4.53 mA at slow_cold, 6.27 mA at typical and 8.61 mA at fast_hot, and buffer currents of 1.62, 2.48 and 3.73 mA each. That is -28% to +37% of typical, where the plan asks for a reference independent of the supply, and the buffers leave their budget of 2.5 to 3 mA at both extremes.

Cause: not analysed yet.

Fix: none yet. The rows that it threatens (vce, the output power rows and power) are judged at every corner, and any that fail stand in ``signoff/pending``.

Short runs stalled on their last step
-------------------------------------

Two of the tune bench's short runs stopped with ``timestep too small`` exactly at their stop time, one at 1.5003 ns in mismatch sample 2 at typical (low band, bank 5, Vtune 0.674 V) and one at 1.5005 ns at fast_hot (low band, bank 0, Vtune 0.838 V). Each voided the whole tune bench at that corner.

Cause: ngspice's last step onto the stop time fails now and then on a pair or buffer npn13G2. Moving the stop time halfway between two of the start-up current's 1 ps samples did not remove it.

Fix: the runner accepts a run that stalls at or after the end of its measured window (1.5 ns), where all that it wrote is a whole solution, and says so in the bench's log. A stall inside the window still fails the run.

Start-up too slow at slow_cold and overshooting at fast_hot
-----------------------------------------------------------

The startup bench (``signoff sim signoff/rivertune.toml startup --corner C``) read a settle_pct of 8.99% at typical, 77.9% at slow_cold and 15.5% at fast_hot. Its waveforms show two faults. At slow_cold the outp amplitude is only 46% (low band) and 23% (high band) of its final value 5 ns after en, and first reaches it near 8 ns. At fast_hot it has already passed its final value by 4 ns, rises to 121% (low band) and 123% (high band) at 8 ns, and decays until about 25 ns.

Cause: not analysed beyond the waveforms yet. The design review traced the first cut's overshoot at typical to the bias cell's slow nodes (ptat_p and vbuf) being overdriven by the start-up path.

Fix: none yet. The bias is to settle within 3 ns without overshoot. Open, and listed in ``signoff/pending``.
