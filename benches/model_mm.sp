arupump model_mm: one mismatch sample of the regulator, loop closed, operating point
* Error model, random part (arupump/modelbench.py runs this deck once per fixed seed, with the
* kit's mismatch switched on, and writes v0, rp, asq = 0 and iload before it). In closed loop
* FB = FBD = beta*VOUT exactly, so each sample's error splits exactly into the divider's part
* VREF/beta - 2.5 V and the amplifier's (FB - VREF)/beta.
.include benches/model_fixture.spice
VFB fb fbd 0
* sparse solver
.option klu
.control
set num_threads=1
op
* echo prints 6 digits: mV from 2.5, 1.2 and 1.2 V (uV resolution)
let vout_mv = (v(vout) - 2.5)*1e3
let fb_mv = (v(fb) - 1.2)*1e3
let vref_mv = (v(vref) - 1.2)*1e3
echo "vout_mv = $&vout_mv" > mm.par
echo "fb_mv = $&fb_mv" >> mm.par
echo "vref_mv = $&vref_mv" >> mm.par
.endc
.end
