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

The coils are lumped models with a Q of 12 at the centre of each band and sit outside the core. The codes are static CMOS levels at vcc.

| pin | direction | function |
|---|---|---|
| vcc, vss | supply | 1.08 to 1.32 V |
| en | input | 1 turns the bias on, 0 powers everything down |
| band | input | 0 selects 24.25 to 27.5 GHz, 1 selects 37 to 40 GHz |
| bank[2:0] | input | capacitor bank code, frequency falls as the code rises |
| bias[2:0] | input | tail current trim, current rises with the code |
| vtune | analog input | 0.2 to 0.9 V, frequency rises with Vtune, no DC current |
| outp | output | RF into 50 ohm, DC-blocked by the matching capacitor |

The power-up codes are bank 3, bias 4 and Vtune 0.55 V in either band.

## Getting started

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 with numpy and pytest, and the sign-off command `signoff`, which the project does not ship. On a fresh machine two commands do everything:

```
make sim     # main job: the VCO at typical in both bands at the power-up codes
make test    # pytest, then `signoff run` on every configuration in signoff/, then the pending list
```

`.ci/run` installs the packages (make and patch from Debian, pinned pytest 9.2.0 and numpy 2.4.6 from PyPI) and calls `make test`. The last line of each `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in `signoff/pending` with its reason, and `make test` passes on it. SIGNOFF FAIL fails `make test`.

While designing, one bench at one corner is run with `signoff sim signoff/rivertune.toml BENCH --corner tt`.

## Benches

Every bench simulates the whole macro of `cells/rivertune.spice` in ngspice, with the codes driven through 1 kohm with 50 ps edges, Vtune through the loop filter's 10 kohm, and outp into 50 ohm. Oscillation starts from a seeded trrandom current across the tank. Transients use a step of 0.4 ps.

| bench | what it measures |
|---|---|
| osc | both bands at the power-up codes: frequency, output power, the pair's smallest Vce |
| tune | every bank code at both Vtune ends in both bands, coverage and overlap, and the output power at each band edge found by a search |
| startup | largest error of any cycle's output amplitude from 5 ns after en to 30 ns, against its mean over 30 to 31 ns |
| refstart | reference current after a slow supply ramp with en high, against its value at full supply |
| vce | largest collector-emitter voltage of any npn13G2 over both bands and the en step at the highest bias code, and the largest thin-oxide gate voltage |
| power | supply power from the oscillating transient at the highest bias code |
| tank | tank Q, impedance and effective inductance in each band from an AC run with the macro disabled, and the tank's noise |
| noise | phase noise at 1 MHz near 26 GHz, a Leeson estimate from the tank's Q and the .noise of the active devices |

The tune bench forces Vtune through 100 ohm, as the tester does during trim, and reads each frequency only once the cycle-averaged vtune pin is within 2 mV of its source.

## Repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| benches/ | ngspice decks and the shared driver file `macro.inc` |
| rivertune/ | Python: measurements, the posts of the decks, the tune bench |
| signoff/ | the configuration, the locked copy of the limits, and `pending` |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table, failure notes |
