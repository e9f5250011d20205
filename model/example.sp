* rivertune frequency model: low band, bank 3, bias code 2, Vtune swept from 0.2 to 0.9 V
* Run from the project's root after make osdi: ngspice model/example.sp
* V(freq) is the frequency in GHz; kvco is its slope in GHz/V.

.include model/params/tt.inc

* supply and codes, logic levels at vcc
vsupply vcc 0 1.2
vband band 0 0
vbank0 bank0 0 1.2
vbank1 bank1 0 1.2
vbank2 bank2 0 0
vbias0 bias0 0 0
vbias1 bias1 0 1.2
vbias2 bias2 0 0
vtune vtune 0 0.55

nvco freq vtune band bank0 bank1 bank2 bias0 bias1 bias2 vcc 0 rivertune_fit

.control
pre_osdi build/model/rivertune.osdi
set num_threads=1
dc vtune 0.2 0.9 0.05
let kvco = deriv(v(freq))
print v(freq) kvco
.endc
.end
