# rivertune

rivertune is a dual-band LC VCO hard macro for a 5G mm-wave transceiver on IHP SG13G2. A cross-coupled npn13G2 pair drives one differential tank, and an sg13_lv PMOS across the coil's taps shorts its inner section in the high band. The same core and capacitor bank then cover 24.25 to 27.5 GHz and 37 to 40 GHz after production trim, at 1.08 to 1.32 V and -20 to 85 C. A 3-bit binary bank of cap_cmim capacitors sets the coarse step, inversion-mode MOS varactors tune from Vtune 0.2 to 0.9 V, and a 3-bit mirror trim sets the tail current. Each collector drives a common-emitter npn13G2 buffer. One buffer reaches the 50 ohm output through a band-switched matching capacitor, and the other drives an identical dummy.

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
          tail <---- bias: self-biased reference, start-up, trim, en --+
                                          |
   tankp -> buffer -> out_match -> outp (50 ohm)
   tankn -> buffer -> out_match -> 50 ohm rppd dummy
```

The coils are lumped models with a Q of 12 at the centre of each band and sit outside the core. The codes are static CMOS levels at vcc. The tail follows absolute temperature, so the pair's transconductance holds from -20 to 85 C, and the buffers run from a Vbe/R reference. The bias pins trim the tail in each band, and the band pin scales the tail mirror, so that the low band runs at 0.35 of the high band's current. At bias code 4 and typical the low band's tail is 2.31 mA and the buffers take 2.67 mA each (refstart bench, `signoff sim signoff/rivertune.toml refstart --corner tt`).

| pin | direction | function |
|---|---|---|
| vcc, vss | supply | 1.08 to 1.32 V |
| en | input | 1 turns the bias on, 0 turns it off; with en at 0 the bank's mid-rail divider and, in the high band, the output match's drain dividers still draw 20 and 59 uA at typical and 28 and 75 uA at fast_hot (1.32 V) |
| band | input | 0 selects 24.25 to 27.5 GHz, 1 selects 37 to 40 GHz |
| bank[2:0] | input | capacitor bank code, frequency falls as the code rises |
| bias[2:0] | input | tail current trim, current rises with the code |
| vtune | analog input | 0.2 to 0.9 V, frequency rises with Vtune, no DC current |
| outp | output | RF into 50 ohm, DC-blocked by the matching capacitor |

The power-up codes are bank 3, bias 4 and Vtune 0.55 V in either band.

## Getting started

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 with pip, make, and the sign-off command `signoff`, which the project does not ship. Both make targets below first install the pinned Python packages that the project imports (pytest 9.2.0, numpy 2.4.6 and klayout 0.30.12 from PyPI) and draw the core, which the macro's benches simulate extracted. On a fresh machine two commands do everything:

```
make sim     # main job: the VCO at typical in both bands at the power-up codes
make test    # pytest, the core's layout, then `signoff run` on every configuration in signoff/, then the pending list
```

`.ci/run` installs make and patch from Debian where they are missing and the pinned Python packages, and calls `make test`. The last line of each `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in `signoff/pending` with its reason, and `make test` passes on it. SIGNOFF FAIL fails `make test`.

While designing, one bench at one corner is run with `signoff sim signoff/rivertune.toml BENCH --corner tt`.

## Results

Each figure is the worst over the corners (typical, slow_cold at 1.08 V and -20 C, fast_hot at 1.32 V and 85 C) and the five mismatch samples where the row has them. All come from one whole CI run (`.ci/run` on a clean clone at commit 8c7ee57), with the core drawn and extracted (capacitance only) and the bias, buffers and output match as schematics. signoff's row lines say "on the schematic" because those three blocks have no layout, while its run folders hold the extracted core in each bench's netlist.

| row | limit | worst figure | at | status |
|---|---|---|---|---|
| osc_low_tt | 24.25 to 27.5 GHz | 25.79 GHz | tt | met |
| osc_high_tt | 37 to 40 GHz | 37.30 GHz | tt | met |
| osc_pout | -10 dBm at least | -4.45 dBm | slow_cold | met |
| low_bottom | 24.25 GHz at most | 24.00 GHz | fast_hot | met |
| low_top | 27.5 GHz at least | 27.80 GHz | fast_hot | met |
| low_overlap | 1% at least | 2.24% | fast_hot | met |
| high_bottom | 37 GHz at most | 34.08 GHz | fast_hot | met |
| high_top | 40 GHz at least | 42.85 GHz | fast_hot | met |
| high_overlap | 1% at least | 3.16% | fast_hot | met |
| low_overlap_mismatch | 1% at least | 4.28% | tt, 5 samples | met |
| high_overlap_mismatch | 1% at least | 6.69% | tt, 5 samples | met |
| low_pout | -10 dBm at least | -6.34 dBm | slow_cold | met |
| high_pout | -10 dBm at least | -4.60 dBm | slow_cold | met |
| startup | 10% at most | 6.16% | slow_cold | met |
| vce | 1.5 V at most | 1.17 V | fast_hot | met |
| power | 24 mW at most | 19.63 mW | tt | met |
| power_mismatch | 24 mW at most | 21.43 mW | tt, 5 samples | met |
| refstart | 95% at least | 100% | every corner | met |
| model | 2% at most | | | not built |
| phase_noise (stretch) | -92 dBc/Hz at most | -97.1 dBc/Hz, Leeson estimate | slow_cold | met |
| pair_vce (own row) | 0.3 V at least | 0.339 V | fast_hot | met |
| vtune_ripple (own row) | 20 mV at most | 9.6 mV | fast_hot | met |

The tuning rows run the tune bench's first-cut trim, which picked bias code 0 in the low band at every corner, and codes 0, 3 and 0 in the high band at typical, slow_cold and fast_hot. The low band's edges keep about 1% margin at fast_hot, its narrowest corner, and the high band covers 34.1 to 42.8 GHz or more at every corner. The startup row's margin is small at slow_cold, where the high band reads 5.1% and the tail gate takes 4.7 ns to settle. The phase noise is a Leeson estimate from the tank's Q and the .noise of the active devices at the operating point, since ngspice has no periodic noise analysis. Every row that is not met stands in `signoff/pending` with its reason, and `doc/failures.rst` gives the cause of each failure met on the way, with the attempts made. The power over the mismatch samples spreads from 17.6 to 21.4 mW.

The planted fault tail_ratio (the tail mirror's reference device with half its fingers) is caught by the power row, at 27.3 mW at typical in the same CI run. The fault startup_kick (the reference's start-up device with its gate tied off) leaves the core unstarted on an en step, so the startup bench reads 100% at every corner and the startup row fails.

## Run times

Measured on this machine's 8 cores. The whole `.ci/run` on a clean clone at commit 8c7ee57 took 25.7 minutes: 21.5 minutes for the macro's rows, 3.9 minutes for its planted faults, and seconds for the drawn core's configuration, each run side by side by signoff. With the core extracted the tune and startup benches take about 1.5 times as long as with the schematic core in the CI run at commit 094cd4e, even with few, wide fingers in the drawing (`doc/failures.rst`). Each bench at one corner took the times below in that run, with the other benches sharing the machine.

| bench | wall time |
|---|---|
| osc | 31 to 37 s |
| tune | 11.4 to 14.4 min (60 short transients with the trim) |
| startup | 7.8 to 9.1 min |
| vce | 1.9 to 2.5 min |
| power | 33 to 38 s |
| refstart | 1 to 2 s |
| noise | 16 to 18 s |

The tank bench is not run in CI, because no row uses its figures. It takes a few seconds.

## Time step

`make timestep` runs the osc bench at typical with the step halved to 0.2 ps, on the extracted core. At commit f796536 the low band moved from 25.785 to 25.815 GHz (+0.12%) and the high band from 37.148 to 37.233 GHz (+0.23%). Every band should move by less than 0.1%, so this stands in `signoff/pending`. Gear integration's own error on the passive tank is 0.18% at 0.4 ps, and `doc/failures.rst` gives the runs behind that.

## Benches

Every bench but refstart simulates the whole macro of `cells/rivertune.spice` in ngspice, with the codes driven through 1 kohm with 50 ps edges, Vtune through the loop filter's 10 kohm, and outp into 50 ohm. Oscillation starts from a seeded trrandom current across the tank, sized to the tank's thermal noise in each band (5.8 uA in the low band and 10.6 uA in the high band, from the tank bench at typical). Transients of the oscillating macro use a step of 0.4 ps. refstart runs the bias cell alone, loaded by the pair and buffer transistors with no tank, so that its 1 ms supply ramp can take adaptive steps.

| bench | what it measures |
|---|---|
| osc | both bands at the power-up codes: frequency, output power, the pair's smallest Vce, the vtune ripple with 0.55 V through 10 kohm |
| tune | the production trim at 1.2 V and 27 C on the corner's process, then every bank code at both Vtune ends in both bands at the trimmed codes, coverage and overlap, the output power at each band edge found by a search, and the pair's smallest Vce |
| startup | the production trim, then an en step in each band at the trimmed bias code and the trim's weakest bank: the largest error of any cycle's amplitude from 5 ns after en to 30 ns against its mean over 30 to 31 ns, the worse of outp and the differential tank (100% when the core has not started by then), and the settling time and overshoot of the tail gate and vbuf |
| refstart | reference current after a slow supply ramp with en high, against its value at full supply |
| vce | largest collector-emitter voltage of any npn13G2 and largest thin-oxide voltage (the varactors' gate to channel, the band, bank and output match switches) from the en step to 8 ns at the highest bias code, in five runs (low band at bank 3 and Vtune 0.55 V and at bank 0 and 0.2 V, high band at bank 3 and 0.55 V and at banks 0 and 7 with 0.2 V), each with the core oscillating by its end |
| power | supply power from the oscillating transient at the highest bias code, failing unless both tanks swing in the last nanosecond |
| tank | tank Q, impedance and effective inductance in each band from an AC run with the macro disabled, and the tank's noise |
| noise | phase noise at 1 MHz near 26 GHz, a Leeson estimate from the tank's Q and the .noise of the active devices |

The tune bench forces Vtune through 100 ohm, as the tester does during trim, and reads each frequency only once the cycle-averaged vtune pin is within 2 mV of its source. A run whose single-ended tank swing stays under 50 mV gives no frequency, so its code covers nothing and the coverage and overlap figures show the gap, while its output power is read as it is. The bench first trims each band as production would, at 1.2 V and 27 C on the corner's own process, with `rivertune/trim.py` (doc/trim.rst). The trim takes the lowest bias code whose weakest bank meets -10 dBm plus an allowance for the drift to 1.08 V at 85 C and at -20 C (4 dB in the low band, 6 dB in the high band), and whose strongest bank keeps the pair's swing limit (0.27 V in the low band, 0.33 V in the high band). It runs banks 0 and 7 at every code that its bisection tries, writes what it ran to `trim_records.csv` in the run folder, and fails with a message that names the band and its figures when no code meets both. The rows are then judged at the corner's own supply and temperature, and every code line prints the output power, the tank swing and the pair's smallest Vce beside the frequencies. Each band edge is searched from the trim's channel lookup on that corner's own table, as the PLL would settle there.

Three rows are the project's own, in `signoff/rivertune.toml`: pair_vce (the tune bench's smallest pair Vce at the trimmed code, 0.3 V at least, to keep the pair out of saturation), vtune_ripple (20 mV peak to peak at most) and gate_max_v (the vce bench's largest thin-oxide voltage, 1.65 V at most).

The macro's configuration simulates the drawn core extracted, with capacitance only, so the wiring inside the core comes from its layout. `cells/rivertune.spice` keeps the wire loads of the route outside the core, 40 um of TopMetal2 from each tank pin to the coil and to its buffer's base and 50 um from each tap to the coil.

## Drawn core

`layout/vco_core.py` draws the core (the pair, the bank, the varactors with their vtune MIMs, and the band switch) with klayout.db and the kit's PCells, and `make layout` writes `build/gds/vco_core.gds`. The pair sits on the axis with mirrored cross-coupling, the bank, varactors and band switch are mirrored about it, and the tank nodes and coil taps leave on TopMetal2 at the top edge. The band switch is one row of 15 um fingers with its tapp and tapn bars at opposite ends of the fingers, and the bank switches are turned so that each plate takes one end of its fingers, which keeps the two sides of the tank apart. The extraction holds 61 fF between the taps and 2 to 9 fF between the two plates of each bank bit. Every finger is a transistor of its own in the extracted netlist, so the switches and varactors use few, wide fingers (87 MOS instances in the core). The coupling capacitors are 9.8 um squares (about 144 fF), the largest that fits beside the pair's collector stacks, because the pair's negative conductance at 38 GHz is set by them more than by its current.

The core is 56 x 115.2 um, 6451.2 um2 by the LVS figure. Its own configuration, `signoff/vco_core.toml` (kind analog), passes DRC and LVS and holds one row on the core alone: the tank's resonance at the low band's top code with the route loads and the pair idle, {{CORE_TOP}} GHz or more at every corner against 28.33 GHz in the same CI run. The planted fault core_layout, which draws bit 2's bank switch gate onto bit 1's track, fails LVS there. In `signoff/rivertune.toml` the core has its layout with capacitance-only parasitics, so every row of the macro is judged on the extracted core.

![core layout](doc/vco_core_layout.png)

## Crossings

`make crossings` runs the osc, vce and refstart benches, outside CI, at six crossings that the specification's ranges allow (slow and cold at 1.32 V, fast and hot at 1.08 V, sf, fs, ss with bcs passives, ff with wcs passives), and the tune bench was run by hand at the two passive crossings. `doc/crossings.rst` records the results. Every crossing meets the vce, gate_max_v, osc_pout, refstart and vtune_ripple rows, with the largest stresses at ff_wcs (1.43 V on an npn13G2 and 1.58 V across thin oxide). The overlaps hold at both passive crossings, and the high band covers its edges there. The low band's edges don't: its top reaches only 27.42 GHz at ff_wcs and its bottom only 24.38 GHz at ss_bcs, because the passives move the band by more than its span can hold. Both stand in `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| benches/ | ngspice decks and the shared driver file `macro.inc` |
| rivertune/ | Python: measurements, the posts of the decks, the production trim, the tune and startup benches |
| signoff/ | the configurations, the locked copy of the limits, and `pending` |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | the core's klayout.db script |
| doc/ | design review table, failure notes, the trim, crossings, the layout picture |
