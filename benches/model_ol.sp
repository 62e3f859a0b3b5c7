arupump model_ol: the regulator with its loop opened at FB, FB swept around VREF
* Error model, amplifier block (arupump/modelbench.py writes the parameters v0, rp, asq = 0 and
* iload = 0 before this deck): FB is driven by a bench source, the divider tap FBD is left to
* the divider alone. The sweep gives VOUT, FBD, the pass gate G and the mirror's diode node D1
* against FB, from which the model takes: the FB that puts VOUT at 2.5 V, the divider's ratio
* FBD/VOUT there, the FB at which the first stage is balanced (G = D1: M3 and M4 at the same
* V_SD), the amplifier's gain dVOUT/dFB and the first stage's dG/dFB.
* Open loop, the gain is ~10^4 and points need gmin stepping (tens of ms each), so the sweep
* narrows in three steps: 1 mV over +-40 mV around VREF (the regulator's offsets, systematic and
* 3 sigma of mismatch, a few mV at FB, lie well inside, and the boost comparators, ~110 mV, stay
* off), 20 uV over +-1.5 mV around VOUT = 2.5 V, and 1 uV over +-40 uV around it; and 10 uV over
* +-0.3 mV around the balance G = D1, which moves G by ~0.3 V a mV.
.include benches/model_fixture.spice
VFB fb 0 1.2
.save v(vout) v(fbd) v(vref) v(xreg.g) v(xreg.d1) v(fb)
* sparse solver
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc VFB 1.16 1.24 1m
meas dc fb_bal0 when v(xreg.g)=v(xreg.d1)
meas dc fb_00 when v(vout)=2.5
let lo = fb_00 - 1.5m
let hi = fb_00 + 1.5m
let blo = fb_bal0 - 0.3m
let bhi = fb_bal0 + 0.3m
set lo = "$&lo"
set hi = "$&hi"
set blo = "$&blo"
set bhi = "$&bhi"
dc VFB $lo $hi 20u
meas dc fb_01 when v(vout)=2.5
let lo = fb_01 - 40u
let hi = fb_01 + 40u
set lo = "$&lo"
set hi = "$&hi"
dc VFB $lo $hi 1u
let fb = v(fb)
let vout = v(vout)
let fbd = v(fbd)
let vref = v(vref)
let g = v(xreg.g)
let d1 = v(xreg.d1)
wrdata ol.dat fb vout fbd vref g d1
dc VFB $blo $bhi 10u
let fb = v(fb)
let g = v(xreg.g)
let d1 = v(xreg.d1)
wrdata bal.dat fb g d1
.endc
.end
