* lumped coils with Q = 12 at the centre of each band
* Each section is L with Rs in series and Rp across both. Rs = L w1 w2 / (12 (w1 + w2)) and
* Rp = 12 L (w1 + w2) give Q = 12 at w1 = 2 pi 25.875 GHz and at w2 = 2 pi 38.5 GHz.

.subckt coil_section a b l=50p
.param rseries={l*8.1026e9} rparallel={l*4.8538e12}
lsection a mid {l}
rseries mid b {rseries}
rparallel a b {rparallel}
.ends coil_section

* tank coil, L1 from collector to tap and L2 from tap to the centre tap at vcc
* L2 resonates with the band switch's off capacitance and its fingers' coupling a little above the
* low band, so the low band's inductance rises toward its top. L1 and L2 were chosen on the
* extracted core and must be chosen again whenever the core's drawing or the switch changes.
.subckt tank_coil vcc tankp tankn tapp tapn l1=58.3p l2=39.5p noise=0 drive=0 ring=0
xl1p tankp tapp coil_section l={l1}
xl2p tapp vcc coil_section l={l2}
xl1n tankn tapn coil_section l={l1}
xl2n tapn vcc coil_section l={l2}

* start-up noise
* ngspice resistors are silent in a transient, so the coil's thermal noise is a seeded Gaussian
* current across the tank, held 1 ps a sample; noise gives its rms value. A sample time equal
* to the 0.4 ps step stalls the transient, hence 1 ps. Runs stop halfway between two samples for the same reason.
* drive is the AC current of the tank bench
inoise tankp tankn dc 0 ac {drive} trrandom(2 1p 0 {noise} 0)

* ring-up of a steady-state run: ring is a current pulse across the tank, 1 ps ramps around 10 ps flat, which sets
* the tank near its settled swing at once (0 in the start-up runs, which start from the noise alone)
iring tankp tankn pwl(0 0 1p {ring} 11p {ring} 12p 0)
.ends tank_coil

* buffer load coil
.subckt load_coil vcc out l=290p
xload out vcc coil_section l={l}
.ends load_coil
