rivertune datasheet
===================

rivertune is a dual-band LC VCO hard macro on IHP SG13G2. One core covers 24.25 to 27.5 GHz and 37 to 40 GHz after production trim, at 1.08 to 1.32 V and -20 to 85 C. A cross-coupled npn13G2 pair drives one differential tank, and an sg13_lv PMOS across the coil's taps shorts the inner section of the coil in the high band. A 3-bit binary bank of MIM capacitors sets the coarse step, inversion-mode MOS varactors behind MIM coupling capacitors tune from Vtune 0.2 to 0.9 V, with the frequency falling as Vtune rises, and a 3-bit mirror trim sets the tail current, which follows absolute temperature. Each collector drives a common-emitter npn13G2 buffer. One buffer reaches the 50 ohm output through a band-switched matching capacitor, and the other drives an identical dummy.

The figures below come from transistor-level runs in ngspice. The core (pair, bank, varactors and band switch) is simulated as extracted from its layout with capacitance only, and the bias, buffers and output match as schematics. Each table names the run it came from, and the source of each figure is read from that run's own netlist.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vcc, vss
     - supply
     - 1.08 to 1.32 V
   * - en
     - input
     - 1 turns the bias on, 0 turns it off. With en at 0 the bank's mid-rail divider and, in the high band, the output match's drain dividers still draw current (see Current with en low). While en is low the bias cell clears its start-up nodes, so a restart after any time low starts as the first enable does. Every enable, restarts after 2 and 20 ns of en low included, meets the start-up limit at slow_cold; on the slow die at 85 C the high band misses it (see the open items below).
   * - band
     - input
     - 0 selects 24.25 to 27.5 GHz, 1 selects 37 to 40 GHz
   * - bank[2:0]
     - input
     - capacitor bank code, frequency falls as the code rises
   * - bias[2:0]
     - input
     - tail current trim, current rises with the code
   * - vtune
     - analog input
     - 0.2 to 0.9 V, frequency falls as Vtune rises (negative Kvco), no DC current, decoupled to vss on chip
   * - outp
     - output
     - RF into 50 ohm, DC-blocked by the matching capacitor

The codes are static CMOS levels at vcc. The power-up codes are bank 2, bias 4 and Vtune 0.35 V in either band.

Absolute maximum ratings
------------------------

The macro has not been simulated beyond its operating conditions, so its pins carry no rating of their own above 1.32 V. The device limits below bound any such rating. They are taken from the SG13G2 Process Specification (Rev. 1.2), and the sections are named in the table. The vce and gate_max_v rows of the electrical characteristics give what the macro's own devices reach inside the operating conditions.

.. list-table::
   :header-rows: 1

   * - limit
     - value
     - where it applies
     - source
   * - npn13G2 collector-emitter breakdown, BVCEO
     - 1.4 V minimum (1.6 V target)
     - pair and buffer transistors; the design keeps every npn13G2 under 1.5 V (the specification's limit) and the pair's budget at 1.4 V
     - Process Specification, section 3.1 npn13g2
   * - npn13G2 collector-base breakdown, BVCBO
     - 3.8 V minimum
     - pair and buffers
     - Process Specification, section 3.1 npn13g2
   * - npn13G2 emitter-base breakdown, BVEBO
     - 1.0 V minimum
     - pair and buffers
     - Process Specification, section 3.1 npn13g2
   * - thin-oxide gate voltage, VGS
     - 1.65 V at 125 C
     - every sg13_lv device, the varactors' gate to channel included (gate_max_v row)
     - Process Specification, sections 2.1 NMOS and 2.2 PMOS
   * - thin-oxide supply
     - 1.2 V nominal
     - the gate oxide is made for 1.2 V digital logic
     - Process Specification, section 1 General Information
   * - MIM breakdown, BVMIM
     - 15 V minimum
     - bank, coupling and decoupling capacitors
     - Process Specification, section 2.12 MIM Capacitor

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply vcc
     - 1.08 to 1.32 V
   * - temperature
     - -20 to 85 C
   * - vtune
     - 0.2 to 0.9 V
   * - load on outp
     - 50 ohm

The sign-off corners are typical (tt, 1.2 V, 27 C), slow_cold (ss with wcs passives and HBT, 1.08 V, -20 C), slow_hot (ss with wcs, 1.08 V, 85 C) and fast_hot (ff with bcs, 1.32 V, 85 C). Each row below is held at every corner unless it is marked typical only.

The generated tables and plots below still come from the CI run at commit d764878 and its sweeps, made with the former tank, whose varactors followed vcc and whose frequency rose with Vtune. They have not been made again for this tank, so their frequencies, Kvco, pushing and phase noise do not describe it. The README's Results section gives the rows of the latest CI run.

.. include:: datasheet_tables.rst
   :end-before: .. open items and sweeps

Supply pushing
--------------

Each varactor's gate is coupled to the tank through a MIM capacitor and takes Vtune through a resistor, and its channel sits at vss, so its capacitance follows Vtune alone. What is left of the supply pushing comes from the tail and buffer mirrors, whose currents still move by several percent per 100 mV, and from the band switch and the bank switches, whose gate drive is vcc. On a fast die the low band's bottom code moves by about 0.6% between 1.08 and 1.32 V (lowband bench, ``make coverage``). No bench gives the pushing at the power-up codes yet, so the pushing figures in the tables below, which predate the change of the tank, do not describe this tank.

Production trim
---------------

Each part is trimmed on the tester at 1.2 V and 27 C. In each band the trim takes the lowest bias code whose weakest bank gives at least -10 dBm plus an allowance for the drift to the worst of the operating range (4 dB in the low band and 6 dB in the high band), and whose strongest bank keeps the tank swing under the pair's limit. It then builds the table of bank code and Vtune for any channel. The Production trim document describes the procedure, its inputs and its failure messages. Every row that the specification holds after trim is judged at the codes that this trim picks on the corner's own process.

Layout
------

The core (the pair, the capacitor bank, the varactors with their coupling MIMs, gate resistors and vtune decoupling, and the band switch) is drawn and is 56 x 134.4 um, 7526.4 um2 by the LVS figure of its own configuration, which checks DRC and LVS on the core. Both passed in ``signoff run signoff/vco_core.toml`` at commit cf4d35e. The bias, the buffers and the output match are not drawn yet and are simulated as schematics, with wire-load estimates on the nets between blocks. The tank and load coils are lumped models with a Q of 12 and sit outside the core.

.. image:: vco_core_layout.png

.. include:: datasheet_tables.rst
   :start-after: .. open items and sweeps
