rivertune biasstep bench: tgate and vbuf after an en step, bias cell alone, codes 0 and 7 in both bands and bank[2] states
* The bias cell drives the macro's own pair and buffer devices with no tank, as in refstart, and en
* rises at 0.1 ns through the 1 kohm and 50 ps edge of the macro's bench driver.
.param band=0 bank2=0 biascode=0

* supply and en
vsupply vcc 0 {vdd}
ven endrive 0 pulse(0 {vdd} 0.1n 50p 50p 1 2)
ren endrive en 1k

* static codes
vband banddrive 0 {band*vdd}
rband banddrive band 1k
vbank2 bank2drive 0 {bank2*vdd}
rbank2 bank2drive bank2 1k
vbias0 bias0drive 0 {(biascode-2*floor(biascode/2))*vdd}
rbias0 bias0drive bias0 1k
vbias1 bias1drive 0 {(floor(biascode/2)-2*floor(biascode/4))*vdd}
rbias1 bias1drive bias1 1k
vbias2 bias2drive 0 {floor(biascode/4)*vdd}
rbias2 bias2drive bias2 1k

xbias vcc 0 en band bank2 bias0 bias1 bias2 tail vbuf bias
cwiretail tail 0 10f
cwirevbuf vbuf 0 10f

* pair on the tail
xpairp vcc basep tail 0 npn13G2 Nx=4
xpairn vcc basen tail 0 npn13G2 Nx=4
xbasep vcc basep 0 rppd w=0.5u l=7.5u
xbasen vcc basen 0 rppd w=0.5u l=7.5u

* buffers on vbuf
xbufferp vcc 0 vcc vcc vbuf buffer
xbuffern vcc 0 vcc vcc vbuf buffer

.control
set num_threads=1
* state n: band n // 4, bank[2] (n // 2) % 2, bias code 7 for odd n and 0 for even n
alterparam band=0
alterparam bank2=0
alterparam biascode=0
tran 2p 8n
wrdata biasstep_0.data v(xbias.tgate) v(vbuf)
destroy all

alterparam band=0
alterparam bank2=0
alterparam biascode=7
reset
tran 2p 8n
wrdata biasstep_1.data v(xbias.tgate) v(vbuf)
destroy all

alterparam band=0
alterparam bank2=1
alterparam biascode=0
reset
tran 2p 8n
wrdata biasstep_2.data v(xbias.tgate) v(vbuf)
destroy all

alterparam band=0
alterparam bank2=1
alterparam biascode=7
reset
tran 2p 8n
wrdata biasstep_3.data v(xbias.tgate) v(vbuf)
destroy all

alterparam band=1
alterparam bank2=0
alterparam biascode=0
reset
tran 2p 8n
wrdata biasstep_4.data v(xbias.tgate) v(vbuf)
destroy all

alterparam band=1
alterparam bank2=0
alterparam biascode=7
reset
tran 2p 8n
wrdata biasstep_5.data v(xbias.tgate) v(vbuf)
destroy all

alterparam band=1
alterparam bank2=1
alterparam biascode=0
reset
tran 2p 8n
wrdata biasstep_6.data v(xbias.tgate) v(vbuf)
destroy all

alterparam band=1
alterparam bank2=1
alterparam biascode=7
reset
tran 2p 8n
wrdata biasstep_7.data v(xbias.tgate) v(vbuf)
destroy all
.endc
