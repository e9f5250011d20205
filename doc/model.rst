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

C0 holds every fixed capacitance of the tank, the varactor's minimum included, because the two only ever appear as a sum. The bank has fixed binary weights with one LSB, so a bank whose bits are sized wrongly shows up as model error. The varactors' channels sit at vss and their gates take Vtune through their resistors behind the coupling MIMs, so their capacitance is a step in Vtune alone that rises with it, and the frequency falls as Vtune rises. What is left of the supply pushing (the mirrors' currents and the switches' drive) goes into C0's supply coefficient. C0 also has supply and temperature coefficients (``c0_vcc_*`` in 1/V and ``c0_temp_*`` in 1/K around ``vcc_nom`` and ``temp_nom``), which are zero unless ``make model`` has written them.

The bias term is a[band](bias) = down (bias - trim) for codes below the trimmed code and up (bias - trim) above it. It is zero at the trimmed code and is fitted from the trim's own runs at the codes next to it. The cards in ``model/params`` hold the 2% agreement at the trimmed bias codes only. At other bias codes their error grows (1.55% at typical, high band, bank 0, bias code 7, Vtune 0.9 V: 39.24 GHz from the card against 38.64 GHz from the transistors, in a run of the tune runner's deck on the extracted core at commit 46f3582), and they give a frequency even at codes where the core does not oscillate (bias code 0 at bank 7 in both bands, same run), so use them at the trimmed code.

The bank[2] step s[band] (``bank_step_low``, ``bank_step_high``) is a relative frequency step of banks 0 to 3. While bank[2] is low, an extra reference device joins the tail mirror's reference, so the tail at those banks is cut to about 0.75 to 0.85 of its value at banks 4 to 7 and the frequency moves by 0.1 to 0.6%. The step is zero by default, so cards written before it load unchanged, in ngspice and in ``read_params`` alike.

As an example, the high-band tank above with a step of 0.005 gives 43.463 x 1.005 = 43.680 GHz at bank 3, while bank 4 keeps its equation's frequency.

Every shape parameter is per band. In the high band the switch shorts L2, the taps' capacitance drops out and the tank swings less, so the varactor's large-signal curve and the effective bank step differ between bands. The two fits are then small and independent (seven parameters in the low band, six in the high band, the bank[2] step included).

As an example, a high-band tank with C0 = 150 fF, C_lsb = 20 fF and a 40 fF step 0.1 V wide, centred at Vtune 0.55 V, gives at bank 3 and Vtune 0.55 V a capacitance of 150 + 60 + 20 = 230 fF and 1 / (2 pi sqrt(58.3 pH x 230 fF)) = 43.463 GHz. One width higher, at 0.65 V, the capacitance is 210 + 20 (1 + tanh(1)) = 245.23 fF and the frequency falls to 43.463 x sqrt(230 / 245.23) = 42.092 GHz. The tests work these points and one in the low band by hand.

Fit
---

The model bench (``python3 -m rivertune.model``, bench ``model``) first runs the production trim of each band exactly as the tune bench does (doc/trim.rst). At the trimmed bias codes it then runs every bank code at Vtune 0.2 and 0.9 V, and bank 0 at 0.2, 0.375, 0.55, 0.725 and 0.9 V, so that the varactor's step, midpoint and width are fixed by the data. Where the corner's header is the trim's own (1.2 V, 27 C), the trim's run of bank 0 at 0.55 V stands in for the bench's own, and its runs of banks 3, 4 and 7 there join the fit as further points. A typical run took 52 short transients (78 ns) in all while the trim ran banks 0 and 7 alone, and the trim's two added runs per band (doc/trim.rst) now come on top. The two bands run as two ngspice processes, each with its own runner and folder, and a typical run took 5 minutes beside other work on the machine. A run whose tank doesn't swing fails the bench, since the fit needs every point.

Each band is fitted by least squares on the relative frequency error. A grid over the varactor's midpoint and width (and f_sr in the low band), on which the capacitances are linear, gives the starting point, and a Levenberg-Marquardt loop of at most 1000 iterations takes it from there. The loop has converged once a full Gauss-Newton step could lower the cost by no more than a part in 1e10. It fails when the iterations run out or no damping lowers the cost, and it names the parameters along the weakest direction. The bench prints the singular values of the Jacobian (relative frequency per fF, V and GHz of f_sr) and fails when the condition number passes 1e7.

The bank[2] step is fitted with the shape parameters at the trimmed code, whose points hold every bank at both Vtune ends, so both halves are there. Each band is first fitted without the step, since the grid gives no start for it, and then with it from that result. A mis-sized bank MSB (the bank_weight fault) moves banks 4 to 7 against banks 0 to 3 too, and a free step would take up most of it. On synthetic points with the fault's unit counts the high band's step ends at -7.85% and the largest error falls from 3.78% to 0.86%, under the model row's 2%. So a step beyond 2% (``BANK_STEP_LIMIT``) is dropped, and so is a step fit that fails, each with a line that says so, and the fit without the step stands. The fault then shows as model error, as it did before the step.

The bias term is fitted afterwards from the trim's runs at the other bias codes, each held against the trim's run at the trimmed code, the same bank and the same Vtune. A trim run whose tank does not swing is left out of it, with a line that says so. A bank from 0 to 3 carries the bank[2] step at both codes, so its ratio less one is the bias term over 1 plus the fitted step, which the fit allows for.

The fitted parameters go into ``model.inc`` in the run folder as a ``.model`` card. The bench then runs the compiled model through ngspice at every point, checks that it agrees with the fit's own equation within a part in a million, and prints error_pct (the largest error over every bank code at both Vtune ends at the trimmed codes, both bands) and error_bias_pct (at the trim's runs at other bias codes, in the trim's conditions), with one line per point. Only error_pct at typical is a row (2% at most).

Typical parameters
------------------

From the model bench at typical in ``make model`` (``model/params/tt.inc``, extracted core, commit dfb9c9c), with trimmed bias codes 2 (low band) and 3 (high band):

.. list-table::
   :header-rows: 1

   * - parameter
     - low band
     - high band
   * - C0
     - 264.6 fF
     - 219.5 fF
   * - C_lsb
     - 13.50 fF
     - 17.30 fF
   * - C_step
     - 57.30 fF
     - 71.23 fF
   * - V_mid
     - 0.358 V
     - 0.354 V
   * - V_w
     - 0.209 V
     - 0.217 V
   * - f_sr
     - 49.22 GHz
     -
   * - bias slope below and above the trimmed code
     - 0.0055, 0.0022
     - 0.0071, 0.0032
   * - bank[2] step
     - 0.12%
     - 0.14%

The singular values were 0.4127, 0.2361, 0.02725, 0.01889, 0.003186, 0.0003634 and 2.397e-05 in the low band (condition 1.7e4, the last mostly f_sr per GHz) and 0.6851, 0.3652, 0.02646, 0.02166, 0.002196 and 0.0003169 in the high band (condition 2.2e3).

Results
-------

In that run error_pct was 0.51%, at bank 0 and Vtune 0.2 V in the high band (model 43.21 GHz against 42.99 GHz from the transistors), and error_bias_pct 0.26%, at the high band's bank 7 at bias code 4. The model's Kvco at bank 0, from the compiled model's own points, against differences of the transistor runs in the same run:

.. list-table::
   :header-rows: 1

   * - Vtune
     - low band, transistors
     - low band, model
     - high band, transistors
     - high band, model
   * - 0.2 to 0.375 V
     - -4.60 GHz/V
     - -4.66 GHz/V
     - -11.01 GHz/V
     - -12.35 GHz/V
   * - 0.375 to 0.55 V
     - -3.88 GHz/V
     - -3.86 GHz/V
     - -9.22 GHz/V
     - -9.45 GHz/V
   * - 0.55 to 0.725 V
     - -1.08 GHz/V
     - -1.24 GHz/V
     - -2.64 GHz/V
     - -3.05 GHz/V
   * - 0.725 to 0.9 V
     - -0.47 GHz/V
     - -0.26 GHz/V
     - -1.13 GHz/V
     - -0.68 GHz/V

The varactor's C-V step now sits near 0.36 V of Vtune, so most of the tuning lies between 0.2 and 0.55 V, and Kvco falls by about ten times toward 0.9 V. Over the steep part the model's Kvco is within 12% of the transistors'. Toward 0.9 V the tanh flattens faster than the varactor does.

The bank_weight fault gives the bank's MSB the LSB capacitor in the layout script and the schematic alike, so the bank steps 0, 1, 2, 3, 1, 2, 3, 4 units over the codes. With the fixed binary weights the fit can't follow it. With the former tank, error_pct at typical read 4.99% under the fault against 0.67% without it (fault run of the CI run at commit 616d0d6). The README's Results section gives the figure of the latest CI run.

Corners
-------

``make model`` runs the bench at every corner, and on the typical die at 1.08 and 1.32 V and at -20 and 85 C, two runs at a time. It writes ``model/params/NAME.inc`` for every run that fitted, each with a first line naming its generator, its run and the commit that the run was made at. ``model/params/tt.inc`` is the typical model. ``python3 -m rivertune.params --read`` writes the files again from the runs already in ``build/model``.

.. list-table::
   :header-rows: 1

   * - run
     - error_pct
     - error_bias_pct
   * - tt
     - 0.51%
     - 0.26%
   * - slow_cold
     - 0.46%
     - 0.35%
   * - slow_hot
     - 0.53%
     - 2.90%
   * - fast_hot
     - no fit
     -
   * - tt at 1.08 V
     - 0.39%
     - 0.96%
   * - tt at 1.32 V
     - no fit
     -
   * - tt at -20 C
     - 0.37%
     - 1.26%
   * - tt at 85 C
     - 0.39%
     - 0.59%

All figures are from the model against the extracted core, at commit dfb9c9c. error_bias_pct is the error at the trim's own runs at the codes next to the trimmed one, and at slow_hot it passes 2%.

At 1.32 V (fast_hot and the typical die at 1.32 V) the low band's fit does not converge: the points hardly fix f_sr and C0 together, and the fit runs off along them (f_sr past 1.9 THz at an rms error of 0.05%) until its iterations run out. The bench fails there rather than write arbitrary parameters, so ``model/params`` has no fast_hot.inc or tt_1v32.inc. The same weakness shows in the tests on synthetic points with a few tenths of a percent of stray error, one of which is kept as a listed miss in ``tests/test_model.py``.

C0's supply and temperature coefficients in ``tt.inc`` are each the one value that best fits the typical model to the transistors' runs at the ends of the range, with every other parameter at typical. The supply coefficient comes from the 1.08 V run alone, since 1.32 V did not fit. The coefficients are 0.029/V (low band) and -0.21/V (high band) for supply, and 2.4e-4/K and 6.1e-4/K for temperature.

.. list-table::
   :header-rows: 1

   * - figure, bank 0, Vtune 0.55 V, trimmed bias
     - low band, transistors
     - low band, model
     - high band, transistors
     - high band, model
   * - pushing, 1.08 to 1.2 V
     - -0.34 GHz/V
     - -0.28 GHz/V
     - +3.21 GHz/V
     - +3.13 GHz/V
   * - drift, -20 to 85 C
     - -0.92 MHz/K
     - -2.27 MHz/K
     - -5.70 MHz/K
     - -9.41 MHz/K

The low band's pushing fell from -3.38 GHz/V with the former tank to -0.34 GHz/V. The high band's is now positive and large: in the high band the band switch's on-resistance, whose drive is vcc, sets much of the tank's capacitance through the taps, and the tail mirrors follow vcc too (design review, findings 36 and 41). The model's drift is not yet good enough to quote in a datasheet.

Usage
-----

``model/example.sp`` is a plain ngspice deck that loads the compiled model with the typical parameters and sweeps Vtune in the low band at bank 3 and bias code 2, printing the frequency and its slope. Run it from the project's root after ``make osdi`` with ``ngspice model/example.sp``.
