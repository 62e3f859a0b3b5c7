arupump model_mm: one mismatch sample of the regulator, loop closed, operating point
* Error model, random part (arupump/modelbench.py runs this deck once per fixed seed, with the
* kit's mismatch switched on, and writes v0, rp, asq = 0 and iload before it). In closed loop
* FB = FBD = beta*VOUT exactly, so each sample's error splits exactly into the divider's part
* VREF/beta - 2.5 V and the amplifier's (FB - VREF)/beta.
.include benches/model_fixture.spice
VFB fb fbd 0
.control
set num_threads=1
op
let vout_v = v(vout)
let fb_v = v(fb)
let vref_v = v(vref)
echo "vout_v = $&vout_v" > mm.par
echo "fb_v = $&fb_v" >> mm.par
echo "vref_v = $&vref_v" >> mm.par
.endc
.end
