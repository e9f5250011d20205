# rivertune

rivertune is a dual-band LC VCO hard macro for a 5G mm-wave transceiver on IHP SG13G2. A cross-coupled npn13G2 pair drives one differential tank, and an sg13_lv PMOS across the coil's taps shorts its inner section in the high band. The same core and capacitor bank then cover 24.25 to 27.5 GHz and 37 to 40 GHz after production trim, at 1.08 to 1.32 V and -20 to 85 C. A 3-bit binary bank of cap_cmim capacitors sets the coarse step, inversion-mode MOS varactors behind cap_cmim coupling capacitors tune from Vtune 0.2 to 0.9 V, and a 3-bit mirror trim sets the tail current. The varactors' channels sit at vss and their gates take Vtune through rppd, so their capacitance follows Vtune alone, and the frequency falls as Vtune rises. Each collector drives a common-emitter npn13G2 buffer. One buffer reaches the 50 ohm output through a band-switched matching capacitor, and the other drives an identical dummy. A Verilog-A model gives the frequency from the codes, Vtune and the supply for PLL design (doc/model.rst), and the user's document is the datasheet (doc/datasheet.rst).

```
   vcc ----+------------------------------+----------------------------+
           |                              |                            |
     tank coil (L1 + L2 a side)      load coils                        |
     tapp |--[band switch PMOS]--| tapn   |                            |
           |                              |                            |
   tankp --+-- cap_bank, varactor --+-- tankn                          |
           |                        |     |                            |
   vco_core: npn pair, bases from the opposite collector through       |
             a capacitive divider, held at vcc through rppd            |
           |                                                           |
          tail <---- bias: self-biased reference, start-up, trim, --------+
                           band and bank[2] scaling, en
                                          |
   tankp -> buffer -> out_match -> outp (50 ohm)
   tankn -> buffer -> out_match -> 50 ohm rppd dummy
```

The coils are lumped models with a Q of 12 at the centre of each band and sit outside the core. The codes are static CMOS levels at vcc. The tail follows absolute temperature, so the pair's transconductance holds from -20 to 85 C, and the buffers run from a Vbe/R reference. The bias pins trim the tail in each band, and the band pin scales the tail mirror, so that the low band runs at 0.35 of the high band's current. The tank's impedance falls about 1.4 times from bank 0 to bank 7, so bank[2] switches a further device into the mirror's diode at banks 0 to 3, which cuts the tail there to 0.86 of its value at banks 4 to 7 in the high band and 0.94 in the low band (bias code 4 at typical, transients of the bias cell alone with the refstart bench's loads). Every tail section stays on the mirror's gate in either state. At bias code 4 the low band's tail is 2.36 mA at typical, 1.47 mA at slow_cold, 2.26 mA at slow_hot and 3.60 mA at fast_hot, and the buffers take 2.67, 2.10, 1.88 and 3.16 mA each (refstart bench in the CI run at commit d764878).

| pin | direction | function |
|---|---|---|
| vcc, vss | supply | 1.08 to 1.32 V |
| en | input | 1 turns the bias on, 0 turns it off; with en at 0 the bank's mid-rail divider and, in the high band, the output match's drain dividers still draw 20 and 59 uA at typical and 28 and 75 uA at fast_hot (1.32 V). While en is low the bias cell clears its start-up monitor and ref_a, so a restart starts as the first enable does; the startup bench holds restarts after 2 and 20 ns of en low to the startup row, and only the high band at slow_hot misses it |
| band | input | 0 selects 24.25 to 27.5 GHz, 1 selects 37 to 40 GHz |
| bank[2:0] | input | capacitor bank code, frequency falls as the code rises |
| bias[2:0] | input | tail current trim, current rises with the code |
| vtune | analog input | 0.2 to 0.9 V, frequency falls as Vtune rises (negative Kvco), no DC current |
| outp | output | RF into 50 ohm, DC-blocked by the matching capacitor |

The power-up codes are bank 2, bias 4 and Vtune 0.35 V in either band, the middle of the tuning curve.

## Getting started

The project needs ngspice 45, OpenVAF (`openvaf`, to compile the Verilog-A model), the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 with pip, make, and the sign-off command `signoff`, which the project does not ship. Both make targets below first install the pinned Python packages that the project imports (pytest 9.2.0, numpy 2.4.6, klayout 0.30.12 and matplotlib 3.11.2 from PyPI), draw the core, which the macro's benches simulate extracted, and compile the model, which signoff loads into every run. On a fresh machine two commands do everything:

```
make sim     # main job: the VCO at typical in both bands at the power-up codes
make test    # pytest, the core's layout, the model, then `signoff run` on every configuration in signoff/, then the pending list
```

`.ci/run` installs make and patch from Debian where they are missing and the pinned Python packages, fails with a message when ngspice, openvaf, signoff or the PDK is missing, calls `make test`, and prints its own wall time and CPU time (user and system, with every process it waited for) however it ends. The last line of each `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in `signoff/pending` with its reason, and `make test` passes on it. SIGNOFF FAIL fails `make test`.

While designing, one bench at one corner is run with `signoff sim signoff/rivertune.toml BENCH --corner tt`. Outside CI, `make model` fits the model at every corner and writes `model/params/` (doc/model.rst), `make datasheet RUN=build/signoff/rivertune RUN_COMMIT=hash` writes the datasheet's tables and plots from a whole sign-off run and the sweeps that CI does not run, `make crossings` runs the crossings, `make trimwindow` the trim windows, and `make timestep` the step-halving check.

The macro has no logic. Its band, bank and bias codes are static CMOS pins decoded by inverters inside the cells, so there is no sequence to check, and signoff's logic checks (a self-checking bench, a reset test, an OpenROAD flow and a logic fault) have nothing to judge.

## Results

Each figure comes from one whole CI run (`.ci/run` on a clean clone at commit 599186e), with the core drawn and extracted (capacitance only) and the bias, buffers and output match as schematics. signoff's row lines say "on the schematic" because those three blocks have no layout, while its run folders hold the extracted core in each bench's netlist. The corners are typical (1.2 V, 27 C), slow_cold (ss with wcs passives, 1.08 V, -20 C), slow_hot (ss with wcs passives, 1.08 V, 85 C) and fast_hot (ff with bcs passives, 1.32 V, 85 C). Rows with mismatch give the worst of five fixed samples at typical. The model row compares the Verilog-A model with the transistors. The datasheet (doc/datasheet.rst) still gives the rows of the CI run at commit d764878, made with the former tank, with the sweeps that CI does not run.

| row | limit | tt | slow_cold | slow_hot | fast_hot | status |
|---|---|---|---|---|---|---|
| low_bottom | 24.25 GHz at most | 23.58 | 23.08 | 23.01 | 23.92 | met |
| low_top | 27.5 GHz at least | 28.12 | 28.02 | 27.72 | 27.78 | met |
| low_overlap | 1% at least | 3.84 | 3.79 | 3.35 | 3.09 | met |
| high_bottom | 37 GHz at most | 32.45 | 30.81 | 30.07 | 33.65 | met |
| high_top | 40 GHz at least | 43.00 | 42.39 | 40.67 | 42.76 | met |
| high_overlap | 1% at least | 5.80 | 5.88 | 5.18 | 4.62 | met |
| low_overlap_mismatch | 1% at least | 3.77 | | | | met |
| high_overlap_mismatch | 1% at least | 5.69 | | | | met |
| low_pout | -10 dBm at least | -4.27 | -7.66 | -7.09 | -2.96 | met |
| high_pout | -10 dBm at least | -2.99 | -4.65 | -5.13 | -2.05 | met |
| startup | 10% at most | 1.82 | 5.25 | 100 | 0.89 | open at slow_hot |
| vce | 1.5 V at most | 1.22 | 1.16 | 1.07 | 1.28 | met |
| power | 24 mW at most | 19.87 | | | | met |
| power_mismatch | 24 mW at most | 22.31 | | | | met |
| osc_low_tt | 24.25 to 27.5 GHz | 26.56 | | | | met |
| osc_high_tt | 37 to 40 GHz | 38.95 | | | | met |
| osc_pout | -10 dBm at least | -2.80 | -6.98 | -7.91 | -1.69 | met |
| refstart | 95% at least | 100 | 100 | 100 | 100 | met |
| model | 2% at most | 0.47 | | | | met, model against transistors |
| phase_noise (stretch) | -92 dBc/Hz at most | -93.5 | -91.8 | -92.8 | -94.5 | missed at slow_cold, Leeson estimate; a stretch row gates nothing |
| pair_vce (own row) | 0.3 V at least | 0.532 | 0.589 | 0.461 | 0.478 | met |
| vtune_ripple (own row) | 20 mV at most | 0.29 | 0.13 | 0.23 | 0.41 | met |
| gate_max_v (own row) | 1.65 V at most | 1.25 | 1.12 | 1.22 | 1.37 | met |
| bias_settle_ns (own row) | 1.5 ns at most | 3.27 | 3.87 | 4.17 | 2.71 | open, bias cell alone |
| supply_current_pct (own row) | 1% at most | 11.2 | 18.0 | 16.8 | 8.2 | open, bias cell alone |
| low_bottom_fast_low (own row) | 24.25 GHz at most | | | | 24.11 at -20 C, 24.05 at 85 C, both 1.08 V | met |
| startup_restart (own row) | 10% at most | | 4.96 | 100 | | open at slow_hot |
| startup_high_supply (own row) | 10% at most | | 3.22 at 1.32 V | | | met |

Every row that holds after trim is judged at the codes that the production trim picks on the corner's process, at 1.2 V and 27 C: bias codes 2 and 3 (low and high band) at typical, 3 and 7 on the slow process, and 1 and 1 on the fast one. The low band's top keeps 0.8 to 1.0% at slow_hot and fast_hot, and its bottom 1.4% at fast_hot; on the fast die at 1.08 V the bottom keeps 0.56% at -20 C. The high band covers 37 to 40 GHz with at least 1.7% to spare at its top on the slow die at 85 C, and more elsewhere. Tone runs start with the ring-up pulse, and each frequency is read only once the amplitude has settled. The largest thin-oxide stress is 1.37 V at fast_hot. The phase noise is a Leeson estimate from the tank's Q and the .noise of the active devices and the varactors' gate resistors at the operating point, since ngspice has no periodic noise analysis; at slow_cold it misses the stretch figure by 0.24 dB, and that stands in `signoff/pending`. The power is measured at bank 4, where the tail is not cut, and over the mismatch samples it spreads from 19.6 to 22.3 mW.

The trim window, the number of codes from the trimmed one up that keep both the power floor and the swing limit, is 3 and 4 codes (low and high band) at typical, 2 and 1 on the slow process and 3 and 4 on the fast one (`make trimwindow` at commit f1123cc, schematic bias and extracted core), against an aim of three. On the slow process the high band trims to code 7, the top of the range, so its window is that code alone, and a slow die has no code to spare in the high band.

The refstart, biasstep and supply rows come from the bias cell's schematic alone, loaded by the pair and buffer transistors, with no tank. The startup row is still missed at slow_hot, where the high band's bank 7 at its trimmed code 7 starts more than 5 ns after en, on the first enable and on each restart. At slow_cold every enable meets it, restarts after 2 and 20 ns of en low included, because the bias cell now clears its start-up monitor and ref_a while en is low, and on the slow die at 1.32 V and -20 C the first enable reads 3.22%. The own rows bias_settle_ns and supply_current_pct are missed at every corner. The bias cell still mirrors its currents through diodes: tgate and vbuf settle 2.7 to 4.2 ns after en, and the tail and buffer currents move by 8 to 18% per 100 mV of supply. `doc/failures.rst` records the attempts at mirrors driven by an amplifier that holds the reference device's drain, the best of which reached 1.0 to 2.3% per 100 mV for the tail but left the loop's phase margin at 21 to 58 degrees and the gates no faster. The rows stand in `signoff/pending`, and so do the loop bench and its loop_pm row and the mirror_drain fault, which come with that amplifier.

The model's largest error is 0.47% (doc/model.rst). The drawn core's configuration, `signoff/vco_core.toml`, ends at SIGNOFF PASS in the same run, and the macro's at SIGNOFF OPEN, with the four rows above and the startup_kick fault as its open items.

The planted fault tail_ratio (the tail mirror's diode with half its fingers) is caught by the power row, at 27.3 mW at typical in the same CI run. The fault bank_weight (the bank's MSB drawn and netlisted with the LSB capacitor, rebuilt with `make layout`) is caught by the model row, at 4.72% against 0.47% without it, in the fault run of the same CI run. The fault startup_kick (the PTAT reference's start-up device with its gate tied off) targets the biasstep bench of the bias cell alone. signoff can't count the fault while the bias_settle_ns row already fails, so it stands in `signoff/pending` too.

## Run times

The whole `.ci/run` on a clean clone at commit 599186e, on this machine's 8 cores, printed `CI time: 4516 s (75 min 16 s) wall, 30235 s (503.9 min) CPU` and exited 0. That is over CI's aim of 30 minutes. The macro's rows took 64.3 minutes and its planted faults 8.7 minutes, each run side by side by signoff, with up to 14 ngspice runs on the 8 cores, since the tune, startup and restart benches run their two bands side by side; the drawn core's configuration and pytest took about two minutes together. The configuration sets `patience = 4`, so a bench may take 120 minutes, against the 102 minutes that the slowest bench in this run (the tune bench at slow_cold, 34 minutes with the machine shared) would need on a machine three times slower.

The cost of a bench is counted in nanoseconds of the whole macro's transients, which do not depend on the machine. The table gives each bench's count at one corner or sample and its wall time in that run, with the other benches sharing the machine.

| bench | simulated | runs in CI | wall time |
|---|---|---|---|
| tune, at a corner | 64.0 to 101.0 ns (58 to 64 runs: the trim, 32 code runs and the edge search, each from 1.0 ns, longer on the slow die while the amplitude still moves) | 4 | 22 to 34 min |
| tune, a mismatch sample | 50.0 to 55.5 ns (the trim and the code runs) | 5 | 15 to 19 min |
| startup | 50.4 to 56.4 ns (the trim, then two en steps of 16.2 ns) | 4, and 1 at 1.32 V | 10 to 15 min |
| restart | 132.4 ns (the trim and two en steps of 54.2 ns) | 2 | 17 to 18 min |
| lowband | 28.5 ns (the low band's trim and code runs) | 2 | 10 to 11 min |
| model | 57.0 ns (the trim and the fit's points, two bands side by side) | 1, and 1 under bank_weight | 12 min |
| vce | 40 ns (five 8 ns runs) | 4 | 15 to 21 min |
| osc | 4 ns | 4 | under 1.5 min |
| power | 4 ns | 6, and 1 under tail_ratio | under 1.6 min |
| noise | 2 ns, then AC and .noise | 4 | under 3 min |
| biasstep | the bias cell alone, eight 8 ns en steps | 4, and 4 under startup_kick | under 1.5 min |
| refstart, supply | the bias cell alone | 4 each | under 6 s |

That is about 1,500 ns in all, faults included (the command benches printed 1,231 ns, the bank_weight fault's model run 57 ns, and the decks about 210 ns), against about 2,500 ns at commit 92fad2d, whose CI did not finish within two hours, and 1,372 ns at commit 616d0d6. Three changes made the cut: tone runs start with the ring-up pulse and first halt at 1.0 ns instead of growing from the noise (the tune bench at fast_hot took 127 ns at commit 92fad2d, its window search included, and 81.5 ns with the pulse and the window search at commit 1edea2f), the restarts follow the first enable in one run on the slow die alone, and the trim window's search left CI for `make trimwindow`. The tank and trimwindow benches are not run in CI, because no row uses their figures.

One 1.0 ns tune run at fast_hot (low band, bank 3, bias code 1, Vtune 0.9 V), run alone with `rusage all` at commit 1edea2f, took 13.2 s. It solved 878 equations at 2,541 time points in 9,544 Newton iterations, about 3.8 a point. Of its 12.6 s of analysis, 11.0 s went into loading the devices, so the next cut must come from fewer or cheaper device evaluations or fewer iterations a point, not from the matrix. An en step costs more a nanosecond than a tone run (about 18 s against 13 s, machine shared), since the bias and the tank move at once.

## Time step

`make timestep` runs the osc bench at typical with the step halved to 0.2 ps, on the extracted core. At commit f796536 the low band moved from 25.785 to 25.815 GHz (+0.12%) and the high band from 37.148 to 37.233 GHz (+0.23%). Every band should move by less than 0.1%, so this stands in `signoff/pending`. Gear integration's own error on the passive tank is 0.18% at 0.4 ps, and `doc/failures.rst` gives the runs behind that.

## Benches

Every bench but refstart, biasstep and supply simulates the whole macro of `cells/rivertune.spice` in ngspice, with the codes driven through 1 kohm with 50 ps edges, Vtune through the loop filter's 10 kohm, and outp into 50 ohm. Oscillation starts from a seeded trrandom current across the tank, sized to the tank's thermal noise in each band (5.8 uA in the low band and 10.6 uA in the high band, from the tank bench at typical). The tone runs of the tune, lowband, trimwindow and model benches and of the trim's tester also start with a ring-up pulse across the tank (about 11 ps of 4 mA in the low band and 3 mA in the high band), which sets the tank near its settled swing, so that their amplitude settles within a nanosecond. A core that can't hold the swing rings down and reads as dead, but one within about half a percent of its oscillation threshold would decay by less than the settling test sees and read as running. Every en step starts from the noise alone. Transients of the oscillating macro use a step of 0.4 ps. refstart runs the bias cell alone, loaded by the pair and buffer transistors with no tank, so that its 1 ms supply ramp can take adaptive steps.

| bench | what it measures |
|---|---|
| osc | both bands at the power-up codes: frequency, output power, the pair's smallest Vce, the vtune ripple with 0.35 V through 10 kohm, failing unless each tank swings 50 mV |
| tune | the production trim at 1.2 V and 27 C on the corner's process, then every bank code at both Vtune ends in both bands at the trimmed codes, coverage and overlap, the output power at each band edge found by a search, and the pair's smallest Vce |
| lowband | the tune bench's trim and coverage of the low band alone, without the trim window and the edge search, for the crossings |
| startup | the production trim, then an en step in each band at the trimmed bias code and the trim's weakest bank: the largest error of any cycle's amplitude from 5 ns after en to 15 ns against its mean over 15 to 16 ns, the worse of outp and the differential tank, and the settling time and overshoot of the tail gate and vbuf. A run whose tank swings under 50 mV by its halt 10 ns after en ends there and reads 100%. The two bands run side by side |
| restart | the startup bench, whose runs then restart the core: en falls at 16.1 ns, after the final window, rises after 2 ns low, falls 8 ns later and rises after 20 ns low, and each restart is held from 5 ns after en for 3 ns against the first enable's final window. restart_pct is the worst restart, settle_pct the worst enable. A run halted 10 ns after en reads 100% for every enable |
| trimwindow | the production trim and the search for the top of each band's trim window, outside CI (`make trimwindow`), since no row holds the window |
| refstart | reference current after a slow supply ramp with en high, against its value at full supply |
| vce | largest collector-emitter voltage of any npn13G2 and largest thin-oxide voltage (the varactors' gate to channel, the band, bank and output match switches) from the en step to 8 ns at the highest bias code, in five runs (low band at bank 4 and Vtune 0.55 V and at bank 0 and 0.9 V, high band at bank 4 and 0.55 V and at banks 0 and 7 with 0.9 V, where the varactors' gates stand highest), each with the core oscillating by its end. Bank 4 runs the whole tail, which banks 0 to 3 cut |
| power | supply power from the oscillating transient at the highest bias code and bank 4, the highest-current state, failing unless both tanks swing in the last nanosecond |
| biasstep | the bias cell alone, loaded by the pair and buffer transistors as in refstart, with an en step through the macro's en driver: the settling time of tgate and vbuf to within 2% of their final values, the worst over bias codes 0 and 7, both bands and both bank[2] states |
| supply | the bias cell alone with the same loads at two supplies 100 mV apart inside 1.08 to 1.32 V (1.15 and 1.25 V at typical, 1.08 and 1.18 V at the slow corners, 1.22 and 1.32 V at fast_hot): the largest change of the tail current at bias code 4 in either band and of each buffer's current, in percent of the lower point |
| tank | tank Q, impedance and effective inductance in each band from an AC run with the macro disabled, and the tank's noise |
| noise | phase noise at 1 MHz near 26 GHz, a Leeson estimate from the tank's Q and the .noise of the active devices, plus the FM of the varactor gates' own noise through Kvco, which two more runs 25 mV either side give |
| model | the production trim, then every bank code at both Vtune ends and five Vtune values at bank 0 in each band at the trimmed codes; a least-squares fit of the Verilog-A model, which is then run through ngspice at the same points; error_pct at the Vtune ends and error_bias_pct at the trim's other bias codes (doc/model.rst) |

The tune bench forces Vtune through 100 ohm, as the tester does during trim, and reads each frequency only once the oscillation has settled: a run starts with the ring-up pulse, halts every half nanosecond from 1.0 ns on and goes on while the mean square of the tank's differential over four whole cycles moves by more than 1% between the quarters of its last half nanosecond, up to 4.5 ns, and its last half nanosecond is read once the fundamental moves by no more than 1% between its halves and the cycle-averaged vtune pin and both varactor gates are within 2 mV of the source. A run that still moves at 4.5 ns fails the bench. A run whose single-ended tank swing stays under 50 mV gives no frequency, so its code covers nothing and the coverage and overlap figures show the gap, while its output power is read as it is. The bench first trims each band as production would, at 1.2 V and 27 C on the corner's own process, with `rivertune/trim.py` (doc/trim.rst). The trim takes the lowest bias code whose weakest bank meets -10 dBm plus an allowance for the drift to 1.08 V at 85 C and at -20 C (4 dB in the low band, 6 dB in the high band), and whose strongest bank keeps the pair's swing limit (0.27 V in the low band, 0.33 V in the high band). Bank[2] cuts the tail at banks 0 to 3, so each half of the bank codes has its own weakest and strongest bank. The trim's bisection runs banks 3 and 7 at every code that it tries, the code it lands on runs banks 0 and 4 as well, and it moves up a code at a time until all four meet both rules. It writes what it ran to `trim_records.csv` in the run folder, and fails with a message that names the band and its figures when no code meets both. The trimwindow bench (`make trimwindow`, outside CI) follows the same trim with a second bisection over banks 0 and 4 above the trimmed code up to the highest code that keeps the swing limit, at most six runs per band, and prints the trim window (low_trim_window and high_trim_window), the number of codes from the trimmed one up that meet both rules, with three as the aim. The rows are then judged at the corner's own supply and temperature, and every code line prints the output power, the tank swing and the pair's smallest Vce beside the frequencies. Each band edge is searched from the trim's channel lookup on that corner's own table, as the PLL would settle there. A mismatch sample (a run with a seed) skips the edge search, because only the overlap rows are held over mismatch. The two bands run side by side, each in its own folder.

The startup bench's final window was once 30 to 31 ns, for the HBTs' thermal time constant of about 5 ns. In its en steps at every corner at commit 82aad20 the mean amplitude over 15 to 16 ns stood within 0.28% of that over 30 to 31 ns (the high band's tank at slow_hot), so its runs now end at 16 ns.

Eight rows are the project's own, in `signoff/rivertune.toml`: pair_vce (the tune bench's smallest pair Vce at the trimmed code, 0.3 V at least, to keep the pair out of saturation), vtune_ripple (20 mV peak to peak at most), gate_max_v (the vce bench's largest thin-oxide voltage, 1.65 V at most), bias_settle_ns (the biasstep bench's slowest gate, 1.5 ns at most, so that the core has 3.5 ns to grow before the startup row's 5 ns), supply_current_pct (the supply bench's largest change, 1% at most, which holds the mirrors' share of the supply pushing near 150 MHz/V), low_bottom_fast_low (the lowband bench's bottom at 24.25 GHz at most on the fast die at 1.08 V, cold and hot, where the low band sits highest), startup_restart (the restart bench's worst restart, 10% at most, on the slow die cold and hot, where the reference restarts slowest) and startup_high_supply (the startup bench's figure, 10% at most, on the slow die at 1.32 V and -20 C, where the tail overshoots most on an en step).

The macro's configuration simulates the drawn core extracted, with capacitance only, so the wiring inside the core comes from its layout. `cells/rivertune.spice` keeps the wire loads of the route outside the core, 40 um of TopMetal2 from each tank pin to the coil and to its buffer's base and 50 um from each tap to the coil.

## Drawn core

`layout/vco_core.py` draws the core (the pair, the bank, the varactors with their coupling MIMs, gate resistors and vtune MIMs, and the band switch) with klayout.db and the kit's PCells, and `make layout` writes `build/gds/vco_core.gds`. The pair sits on the axis with mirrored cross-coupling, the bank, varactors and band switch are mirrored about it, and the tank nodes and coil taps leave on TopMetal2 at the top edge. Each varactor sits under its 20 um coupling MIM, whose top plate joins the tank bus on TopMetal1 and whose bottom plate takes the gate, so the plate's capacitance to the substrate loads the gate rather than the tank. The band switch is one row of 15 um fingers with its tapp and tapn bars at opposite ends of the fingers, and the bank switches are turned so that each plate takes one end of its fingers, which keeps the two sides of the tank apart. The extraction of this drawing holds 61 fF between the taps, about 13 fF from each tank net to vss, about 9 fF from each varactor gate to vss and 1.5 fF from it to its own tank net, and nothing between tankp and tankn (`signoff run signoff/vco_core.toml` with 48 um varactors, whose drawing differs from today's only in the varactors' finger width). Every finger is a transistor of its own in the extracted netlist, so the switches and varactors use few, wide fingers (87 MOS instances in the core). The pair's coupling capacitors are 9.8 um squares (about 144 fF), the largest that fits beside the pair's collector stacks, because the pair's negative conductance at 38 GHz is set by them more than by its current.

The core is 56 x 134.4 um, 7526.4 um2 by the LVS figure. Its own configuration, `signoff/vco_core.toml` (kind analog), passes DRC and LVS and holds one row on the core alone: the tank's resonance at the low band's top code (bank 0, Vtune 0.2 V) with the route loads and the pair idle, 28.33 GHz or more. It read 28.61 GHz at slow_hot and up to 29.06 GHz at the other corners (`signoff run signoff/vco_core.toml` at commit cf4d35e). The planted fault core_layout, which draws bit 2's bank switch gate onto bit 1's track, fails LVS there. In `signoff/rivertune.toml` the core has its layout with capacitance-only parasitics, so every row of the macro is judged on the extracted core.

![core layout](doc/vco_core_layout.png)

## Model

`model/rivertune.va` is one Verilog-A module, compiled by OpenVAF (`make osdi`) and loaded by ngspice as OSDI, whose output is the frequency as a voltage, 1 V per GHz. It computes the tank's resonance from the coil model's own L1 and L2 (read from `cells/coils.spice`), with L2's self-resonance in the low band, a fixed capacitance C0 with supply and temperature coefficients, a binary bank with one fitted LSB, and a tanh step of the varactors in Vtune, with a small bias-code term per band that is zero at the trimmed code and a relative step of banks 0 to 3 for the tail's cut there. The model bench fits it at typical in every CI run, and `make model` at each corner and on the typical die at the ends of the supply and temperature ranges, writing `model/params/`. The cards in `model/params` hold the 2% agreement at the trimmed bias codes only. At other bias codes their error has been seen to grow (1.55% at typical, high band, bank 0, bias code 7, Vtune 0.9 V), and they give a frequency even at codes where the core does not oscillate, so use them at the trimmed code. `make model` finds no fit at 1.32 V, where the low band's f_sr runs off along C0, so those files are missing and the case stands in `signoff/pending`. `model/example.sp` is a plain deck that loads the typical model and sweeps Vtune. doc/model.rst gives the equation, the fit, the parameters, and the model's Kvco, pushing and drift against the transistors'.

## Crossings

`make crossings` runs the osc, vce and refstart benches, outside CI, at six crossings that the specification's ranges allow (slow and cold at 1.32 V, fast and hot at 1.08 V, sf, fs, ss with bcs passives, ff with wcs passives), and the tune bench at fast_hot_low, slow_cold_high and the two passive crossings. `make coverage` runs the lowband bench on the typical, slow and fast dies at 1.08 and 1.32 V and at -20 and 85 C. `doc/crossings.rst` records the results. The low band covers 24.25 to 27.5 GHz with at least 3.05% overlap at all twelve supply and temperature crossings, with 0.55% to spare at the bottom (fast die, 1.08 V, -20 C) and 0.52% at the top (slow die, 1.32 V, 85 C). Every crossing meets the vce, gate_max_v, osc_pout, refstart and vtune_ripple rows, with the largest stresses at ff_wcs (1.36 V on an npn13G2 and 1.37 V across thin oxide). Every tune row holds at fast_hot_low, slow_cold_high and ss_bcs. At ff_wcs the low band's top reaches only 27.27 GHz, because the passives move the band by more than its span can hold, and that stands in `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| benches/ | ngspice decks and the shared driver file `macro.inc` |
| rivertune/ | Python: measurements, the posts of the decks, the production trim and its simulated tester, the tune, startup and model benches, the model's fit, the datasheet generator and its sweeps |
| signoff/ | the configurations, the locked copy of the limits, and `pending` |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | the core's klayout.db script |
| model/ | the Verilog-A frequency model, its fitted parameters at each corner, and an example deck |
| doc/ | the datasheet with its generated tables and plots, design review table, failure notes, the trim, crossings, the frequency model, the layout picture |
