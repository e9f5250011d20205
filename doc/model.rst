Frequency model
===============

``model/rivertune.va`` models the VCO's frequency for PLL design. It is one Verilog-A module, ``rivertune_model``, that OpenVAF compiles into ``build/model/rivertune.osdi`` (``make osdi``) and ngspice loads as OSDI. It holds no state and no events, so it runs in an operating point, a DC sweep or a transient alike. Its output is the frequency as a voltage on ``out``, 1 V per GHz.

.. list-table::
   :header-rows: 1

   * - pin
     - function
   * - out
     - frequency, 1 V per GHz, against ground
   * - vtune
     - tuning voltage, against vss
   * - band, bank0 to bank2, bias0 to bias2
     - the macro's codes, read as logic levels against vcc/2
   * - vcc, vss
     - supply

Equation
--------

The tank resonates with the coil's inductance and the tank capacitance, and the swing pulls the result a little with the bias code and with bank[2]::

    f = 1 / (2 pi sqrt(L(band, f) C)) (1 + a[band](bias) + s[band] (1 - bank[2]))
    C = C0[band] + bank C_lsb + C_step (1 + tanh((vtune - V_mid) / V_w)) / 2
    L(0, f) = L1 + L2 / (1 - (f / f_sr)^2),  L(1, f) = L1

L1 (58.3 pH) and L2 (39.5 pH) are the coil model's own values and are never fitted, so the fit can't trade inductance for capacitance. In the low band L2 resonates with the taps' capacitance at f_sr, so its inductance rises with frequency. With x = f^2 and k = 1 / (4 pi^2 C), the low band's equation is the quadratic L1 x^2 - (f_sr^2 (L1 + L2) + k) x + k f_sr^2 = 0, whose lower root is taken in the form 2 k f_sr^2 / (b + sqrt(b^2 - 4 L1 k f_sr^2)) with b = f_sr^2 (L1 + L2) + k. That needs no iteration and loses no digits.

C0 holds every fixed capacitance of the tank, the varactor's minimum included, because the two only ever appear as a sum. The bank has fixed binary weights with one LSB, so a bank whose bits are sized wrongly shows up as model error. The varactor's gates sit at the tank's DC level, which is vcc, so its capacitance is a step in vcc - vtune, and the model's supply pushing comes from the same curve as its tuning. C0 also has supply and temperature coefficients (``c0_vcc_*`` in 1/V and ``c0_temp_*`` in 1/K around ``vcc_nom`` and ``temp_nom``), which are zero unless ``make model`` has written them.

The bias term is a[band](bias) = down (bias - trim) for codes below the trimmed code and up (bias - trim) above it. It is zero at the trimmed code, gives a value at all eight codes, and follows the frequency's rise below the trimmed code and its fall above, which a polynomial through the trim's three or four codes would not.

The bank[2] step s[band] (``bank_step_low``, ``bank_step_high``) is a relative frequency step of banks 0 to 3. While bank[2] is low, an extra reference device joins the tail mirror's reference, so the tail at those banks is cut to about 0.75 to 0.85 of its value at banks 4 to 7 and the frequency moves by 0.1 to 0.6%. The step is zero by default, so cards written before it load unchanged, in ngspice and in ``read_params`` alike.

As an example, the high-band tank above with a step of 0.005 gives 43.463 x 1.005 = 43.680 GHz at bank 3, while bank 4 keeps its equation's frequency.

Every shape parameter is per band. In the high band the switch shorts L2, the taps' capacitance drops out and the tank swings less, so the varactor's large-signal curve and the effective bank step differ between bands. The two fits are then small and independent (seven parameters in the low band, six in the high band, the bank[2] step included).

As an example, a high-band tank with C0 = 150 fF, C_lsb = 20 fF and a 40 fF step 0.1 V wide, centred at Vtune 0.55 V, gives at bank 3 and Vtune 0.55 V a capacitance of 150 + 60 + 20 = 230 fF and 1 / (2 pi sqrt(58.3 pH x 230 fF)) = 43.463 GHz. One width higher, at 0.65 V, the capacitance is 210 + 20 (1 + tanh(1)) = 245.23 fF and the frequency falls to 43.463 x sqrt(230 / 245.23) = 42.092 GHz. The tests work these points and one in the low band by hand.

Fit
---

The model bench (``python3 -m rivertune.model``, bench ``model``) first runs the production trim of each band exactly as the tune bench does (doc/trim.rst). At the trimmed bias codes it then runs every bank code at Vtune 0.2 and 0.9 V, and bank 0 at 0.2, 0.375, 0.55, 0.725 and 0.9 V, so that the varactor's step, midpoint and width are fixed by the data. Where the corner's header is the trim's own (1.2 V, 27 C), the trim's run of bank 0 at 0.55 V stands in for the bench's own, and its runs of banks 3, 4 and 7 there join the fit as further points. A typical run took 52 short transients (78 ns) in all while the trim ran banks 0 and 7 alone, and the trim's two added runs per band (doc/trim.rst) now come on top. The two bands run as two ngspice processes, each with its own runner and folder, and a typical run took 5 minutes beside other work on the machine. A run whose tank doesn't swing fails the bench, since the fit needs every point.

Each band is fitted by least squares on the relative frequency error. A grid over the varactor's midpoint and width (and f_sr in the low band), on which the capacitances are linear, gives the starting point, and a Levenberg-Marquardt loop of at most 1000 iterations takes it from there. The loop has converged once a full Gauss-Newton step could lower the cost by no more than a part in 1e10. It fails when the iterations run out or no damping lowers the cost, and it names the parameters along the weakest direction. The bench prints the singular values of the Jacobian (relative frequency per fF, V and GHz of f_sr) and fails when the condition number passes 1e7.

The bank[2] step is fitted with the shape parameters at the trimmed code, whose points hold every bank at both Vtune ends, so both halves are there. Each band is first fitted without the step, since the grid gives no start for it, and then with it from that result. A mis-sized bank MSB (the bank_weight fault) moves banks 4 to 7 against banks 0 to 3 too, and a free step would take up most of it. On synthetic points with the fault's unit counts the high band's step ends at -7.8% and the largest error falls from 3.7% to 0.85%, under the model row's 2%. So a step beyond 2% (``BANK_STEP_LIMIT``) is dropped, and so is a step fit that fails, each with a line that says so, and the fit without the step stands. The fault then shows as model error, as it did before the step.

The bias term is fitted afterwards from the trim's runs at the other bias codes, each held against the trim's run at the trimmed code, the same bank and the same Vtune. A trim run whose tank does not swing is left out of it, with a line that says so. A bank from 0 to 3 carries the bank[2] step at both codes, so its ratio less one is the bias term over 1 plus the fitted step, which the fit allows for.

The fitted parameters go into ``model.inc`` in the run folder as a ``.model`` card. The bench then runs the compiled model through ngspice at every point, checks that it agrees with the fit's own equation within a part in a million, and prints error_pct (the largest error over every bank code at both Vtune ends at the trimmed codes, both bands) and error_bias_pct (at the trim's runs at other bias codes, in the trim's conditions), with one line per point. Only error_pct at typical is a row (2% at most).

Typical parameters
------------------

From the model bench at typical (``signoff sim signoff/rivertune.toml model --corner tt --samples 0``, extracted core, commit eaf60f0), with trimmed bias codes 2 (low band) and 3 (high band). That run predates the bank[2] step and the bias cell's bank2 input, so it has no step, and neither have the cards in ``model/params``:

.. list-table::
   :header-rows: 1

   * - parameter
     - low band
     - high band
   * - C0
     - 219.4 fF
     - 200.0 fF
   * - C_lsb
     - 14.23 fF
     - 17.33 fF
   * - C_step
     - 63.96 fF
     - 76.58 fF
   * - V_mid
     - 0.458 V
     - 0.449 V
   * - V_w
     - 0.205 V
     - 0.229 V
   * - f_sr
     - 41.82 GHz
     -
   * - bias slope below and above the trimmed code
     - 0.0093, 0.0018
     - 0.0093, -0.0016

The singular values were 0.4565, 0.2146, 0.02175, 0.01124, 0.000373 and 4.67e-05 in the low band (condition 9.8e3, the last mostly f_sr per GHz) and 0.7664, 0.3273, 0.02259, 0.004729 and 0.000272 in the high band (condition 2.8e3).

Results
-------

In that run error_pct was 0.91%, at bank 0 and Vtune 0.9 V in the high band (model 44.82 GHz against 44.41 GHz from the transistors). The low band stays within 0.1% everywhere. The high band's errors follow a pattern: the model tunes too far at bank 0 and too little at bank 7, because the transistors' varactor tunes over a smaller share of the tank at the high-frequency, large-swing end. error_bias_pct was 1.01%, at the high band's bank 0 at bias code 7. Between codes 3 and 7 the high band's bank 0 falls by 1.8% while its bank 7 rises by 0.5%, which one term per band can't follow.

The model's Kvco at bank 0, from the compiled model's own points, against differences of the transistor runs in the same run:

.. list-table::
   :header-rows: 1

   * - Vtune
     - low band, transistors
     - low band, model
     - high band, transistors
     - high band, model
   * - 0.2 to 0.375 V
     - 0.48 GHz/V
     - 0.28 GHz/V
     - 1.21 GHz/V
     - 0.89 GHz/V
   * - 0.375 to 0.55 V
     - 1.18 GHz/V
     - 1.36 GHz/V
     - 3.26 GHz/V
     - 3.63 GHz/V
   * - 0.55 to 0.725 V
     - 4.43 GHz/V
     - 4.38 GHz/V
     - 10.26 GHz/V
     - 10.60 GHz/V
   * - 0.725 to 0.9 V
     - 5.19 GHz/V
     - 5.30 GHz/V
     - 11.84 GHz/V
     - 14.26 GHz/V

Over the middle of the range the model's Kvco is within 12% of the transistors'. At the bottom end the tanh falls off faster than the varactor does, and at the high band's top the model keeps the slope that its bank 0 error shows.

The bank_weight fault gives the bank's MSB the LSB capacitor in the layout script and the schematic alike, so the bank steps 0, 1, 2, 3, 1, 2, 3, 4 units over the codes. With the fixed binary weights the fit can't follow it, and error_pct at typical read 5.31% (high band, bank 4 at Vtune 0.9 V) on a copy at commit b96d7f7 patched with ``tests/faults/bank_weight.patch`` and rebuilt with ``make layout`` (model bench at tt, extracted core), against 0.91% without it. The trim picked bias code 2 in both bands there. The fault run of the CI run at commit d764878 read the same 5.31%, and that run's model bench 0.91%.

Corners
-------

``make model`` runs the bench at every corner, and on the typical die at 1.08 and 1.32 V and at -20 and 85 C, two runs at a time. It writes ``model/params/NAME.inc`` for every run that fitted, each with a first line naming its generator, its run and the commit that the run was made at. ``model/params/tt.inc`` is the typical model. ``python3 -m rivertune.params --read`` writes the files again from the runs already in ``build/model``.

.. list-table::
   :header-rows: 1

   * - run
     - trimmed bias codes
     - error_pct
     - error_bias_pct
   * - tt
     - 2, 3
     - 0.91%
     - 1.01%
   * - slow_cold
     - 3, 6
     - 0.65%
     - 0.72%
   * - slow_hot
     - 3, 6
     - 1.21%
     - 3.53%
   * - fast_hot
     - 1, 1
     - no fit
     -
   * - tt at 1.08 V
     - 2, 3
     - 0.63%
     - 2.05%
   * - tt at 1.32 V
     - 2, 3
     - no fit
     -
   * - tt at -20 C
     - 2, 3
     - 0.71%
     - 1.88%
   * - tt at 85 C
     - 2, 3
     - 0.80%
     - 1.18%

All figures are from the model against the extracted core, in the runs named in each file's first line (commit eaf60f0, and b96d7f7 for the two temperatures, whose fit code differs only in its messages).

At 1.32 V (fast_hot and the typical die at 1.32 V) the fit does not converge. With the gates at vcc, Vtune 0.2 to 0.9 V covers vcc - vtune from 0.42 to 1.12 V, and the varactor's midpoint (0.45 V at typical) then lies at or below the bottom of the range. The runs show only the upper flank of the step, which a step of any midpoint below it fits alike, so the fit wanders off along C0, C_step and V_mid in the high band and along f_sr and C0 in the low band, at an rms error of 0.05 to 0.08%. The bench fails there, as it should, since the parameters it would write are arbitrary. The tank change of design review finding 20, which refers the varactors to a bias node that does not follow vcc, removes the cause.

C0's supply and temperature coefficients in ``tt.inc`` are each the one value that best fits the typical model to the transistors' runs at the ends of the range, with every other parameter at typical. Differences of C0 between the separate fits would also carry what the other parameters traded with it. The supply coefficient comes from the 1.08 V run alone, since 1.32 V did not fit. The coefficients are -0.045/V (low band) and -0.27/V (high band) for supply, and 2.9e-4/K and 6.3e-4/K for temperature.

.. list-table::
   :header-rows: 1

   * - figure, bank 0, Vtune 0.55 V, trimmed bias
     - low band, transistors
     - low band, model
     - high band, transistors
     - high band, model
   * - pushing, 1.08 to 1.2 V
     - -3.38 GHz/V
     - -3.47 GHz/V
     - -5.06 GHz/V
     - -4.86 GHz/V
   * - drift, -20 to 85 C
     - -0.81 MHz/K
     - -2.27 MHz/K
     - -5.80 MHz/K
     - -9.64 MHz/K

With C0's supply coefficient at zero the high band's model pushed -9.29 GHz/V there, the slope of its own varactor curve, while the transistors pushed only -5.06 GHz/V. The varactor's share of the tank is smaller at the high band's large swing, which is the same pattern as its error at bank 0. At the power-up codes (bank 3, bias 4, Vtune 0.55 V) the typical model pushes -1.95 GHz/V (low band) and -1.77 GHz/V (high band) between 1.15 and 1.25 V, against -3.1 and -4.0 GHz/V from the osc bench's transistor runs in design review finding 20. A single supply coefficient of C0 fitted over every code and both Vtune ends does not hold the pushing at one code, so the model's pushing and drift are not yet good enough to quote in a datasheet.

Usage
-----

``model/example.sp`` is a plain ngspice deck that loads the compiled model with the typical parameters and sweeps Vtune in the low band at bank 3 and bias code 2, printing the frequency and its slope. Run it from the project's root after ``make osdi`` with ``ngspice model/example.sp``.
