vco_core core bench: tank resonance at the low band's top code, pair idle
.include ../cells/coils.spice
.param band=0 bank=0 vt=0.2

* supply
vsupply vcc 0 {vdd}

* static codes through 1 kohm
vband banddrive 0 {band*vdd}
rband banddrive band 1k
vbank0 bank0drive 0 {(bank-2*floor(bank/2))*vdd}
rbank0 bank0drive bank0 1k
vbank1 bank1drive 0 {(floor(bank/2)-2*floor(bank/4))*vdd}
rbank1 bank1drive bank1 1k
vbank2 bank2drive 0 {floor(bank/4)*vdd}
rbank2 bank2drive bank2 1k

* tuning voltage through the tester's 100 ohm
vtunedrive tunedrive 0 {vt}
rtune tunedrive vtune 100

* core, tank coil and its 1 A AC drive across the tank
xdut vcc 0 band bank0 bank1 bank2 vtune tankp tankn tapp tapn tail vco_core
xcoil vcc tankp tankn tapp tapn tank_coil drive=1

* The tail goes to vss through about 26 kohm, so the pair idles at a few microamps.
xtail tail 0 0 rppd w=0.5u l=50u

* route from the core's pins to the coil and the buffers, as in rivertune.spice
cwireroutetankp tankp 0 6.5f
cwireroutetankn tankn 0 6.5f
cwireroutetapp tapp 0 4.1f
cwireroutetapn tapn 0 4.1f

.control
set num_threads=1
ac lin 4001 15g 55g
let zdiff = mag(v(tankp)-v(tankn))
meas ac zpeak max zdiff
meas ac fpeak max_at zdiff

* A peak on either end of the sweep is no resonance, so nothing is printed and the row fails.
if zpeak > 0
  if fpeak > 16e9
    if fpeak < 54e9
      let low_top_ghz = fpeak/1e9
      let zpeak_ohm = zpeak
      echo "low_top_ghz = $&low_top_ghz"
      echo "zpeak_ohm = $&zpeak_ohm"
    end
  end
end
.endc
