rivertune vce bench: collector-emitter and gate stress over the en step, highest bias code
* The core is simulated extracted, so its inner nets carry the extraction's flat names.
* At slow_cold the core starts only after about 4.5 ns, so each run lasts 8 ns.
* Vtune 0.9 V puts the most voltage across the varactors' oxide, bank 0 leaves every bank bit off
* and bank 7 gives the high band its lowest tank impedance. Bank 4 runs the whole tail, which banks
* 0 to 3 cut.
.include ../cells/coils.spice
.include ../cells/rivertune.spice
.include macro.inc
.param band=0 bank=4 biascode=7 vt=0.55 enstart=0 ten=0.1n

.control
* Each run halts just past 8 ns instead of ending there, because ngspice's forced last step onto a
* stop time now and then fails on an npn13G2 (fast_hot_low in make crossings).
stop when time > 8.0005n
tran 0.4p 8.5n 0 0.4p
wrdata vce_low.data v(xdut.tankp) v(xdut.tankn) v(xdut.tail) v(xdut.loadp) v(xdut.xbufferp.emit) v(xdut.loadn) v(xdut.xbuffern.emit) v(xdut.tapp) v(xdut.tapn) v(xdut.xcore.xband_gate) v(xdut.xcore.xbank_gate0) v(xdut.xcore.xbank_platep0) v(xdut.xcore.xbank_platen0) v(xdut.xcore.xbank_gate2) v(xdut.xcore.xbank_platep2) v(xdut.xcore.xbank_platen2) v(vtune) v(xdut.xmatchp.gate) v(xdut.xmatchp.shunt) v(xdut.xcore.xvaractor_gatep) v(xdut.xcore.xvaractor_gaten)

alterparam bank=0
alterparam vt=0.9
reset
tran 0.4p 8.5n 0 0.4p
wrdata vce_low_bank0.data v(xdut.tankp) v(xdut.tankn) v(xdut.tail) v(xdut.loadp) v(xdut.xbufferp.emit) v(xdut.loadn) v(xdut.xbuffern.emit) v(xdut.tapp) v(xdut.tapn) v(xdut.xcore.xband_gate) v(xdut.xcore.xbank_gate0) v(xdut.xcore.xbank_platep0) v(xdut.xcore.xbank_platen0) v(xdut.xcore.xbank_gate2) v(xdut.xcore.xbank_platep2) v(xdut.xcore.xbank_platen2) v(vtune) v(xdut.xmatchp.gate) v(xdut.xmatchp.shunt) v(xdut.xcore.xvaractor_gatep) v(xdut.xcore.xvaractor_gaten)

alterparam band=1
alterparam bank=4
alterparam vt=0.55
reset
tran 0.4p 8.5n 0 0.4p
wrdata vce_high.data v(xdut.tankp) v(xdut.tankn) v(xdut.tail) v(xdut.loadp) v(xdut.xbufferp.emit) v(xdut.loadn) v(xdut.xbuffern.emit) v(xdut.tapp) v(xdut.tapn) v(xdut.xcore.xband_gate) v(xdut.xcore.xbank_gate0) v(xdut.xcore.xbank_platep0) v(xdut.xcore.xbank_platen0) v(xdut.xcore.xbank_gate2) v(xdut.xcore.xbank_platep2) v(xdut.xcore.xbank_platen2) v(vtune) v(xdut.xmatchp.gate) v(xdut.xmatchp.shunt) v(xdut.xcore.xvaractor_gatep) v(xdut.xcore.xvaractor_gaten)

alterparam bank=0
alterparam vt=0.9
reset
tran 0.4p 8.5n 0 0.4p
wrdata vce_high_bank0.data v(xdut.tankp) v(xdut.tankn) v(xdut.tail) v(xdut.loadp) v(xdut.xbufferp.emit) v(xdut.loadn) v(xdut.xbuffern.emit) v(xdut.tapp) v(xdut.tapn) v(xdut.xcore.xband_gate) v(xdut.xcore.xbank_gate0) v(xdut.xcore.xbank_platep0) v(xdut.xcore.xbank_platen0) v(xdut.xcore.xbank_gate2) v(xdut.xcore.xbank_platep2) v(xdut.xcore.xbank_platen2) v(vtune) v(xdut.xmatchp.gate) v(xdut.xmatchp.shunt) v(xdut.xcore.xvaractor_gatep) v(xdut.xcore.xvaractor_gaten)

alterparam bank=7
reset
tran 0.4p 8.5n 0 0.4p
wrdata vce_high_bank7.data v(xdut.tankp) v(xdut.tankn) v(xdut.tail) v(xdut.loadp) v(xdut.xbufferp.emit) v(xdut.loadn) v(xdut.xbuffern.emit) v(xdut.tapp) v(xdut.tapn) v(xdut.xcore.xband_gate) v(xdut.xcore.xbank_gate0) v(xdut.xcore.xbank_platep0) v(xdut.xcore.xbank_platen0) v(xdut.xcore.xbank_gate2) v(xdut.xcore.xbank_platep2) v(xdut.xcore.xbank_platen2) v(vtune) v(xdut.xmatchp.gate) v(xdut.xmatchp.shunt) v(xdut.xcore.xvaractor_gatep) v(xdut.xcore.xvaractor_gaten)
.endc
