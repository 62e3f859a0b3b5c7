arupump model_cl: the regulator with its loop closed; load regulation, rejection, noise
* Error model, regulator block (arupump/modelbench.py writes v0, rp, asq = 0, iload and iload2
* before this deck). FBD is tied to FB as at the top level.
*   op at iload and at iload2: VOUT, FB, FBD, VREF, VRES and the pump's current -> load
*      regulation Rout = (VOUT(iload2) - VOUT(iload)) / (iload - iload2)
*   ac at the clock's first 40 harmonics, 10-400 MHz: VOUT / VRES, the regulator's rejection
*      of the reservoir's ripple (its main part is at twice the clock, 20 MHz); phase in rad
*   noise at iload: VOUT's noise density, 10 Hz to 1 MHz, 20 points a decade, and each
*      device's part (an estimate: the pump's switching is not in it, ngspice has no periodic
*      noise analysis)
.include benches/model_fixture.spice
VFB fb fbd 0
.csparam iload2_c={iload2}
.control
set num_threads=1
op
let ipump = -i(V0)
* echo prints 6 digits: VOUT, FB and VREF go out as mV from 2.5, 1.2 and 1.2 V (uV resolution)
let vout_mv = (v(vout) - 2.5)*1e3
let fb_mv = (v(fb) - 1.2)*1e3
let vref_mv = (v(vref) - 1.2)*1e3
let vres_v = v(vres)
let g_v = v(xreg.g)
echo "vout_mv = $&vout_mv" > cl.par
echo "fb_mv = $&fb_mv" >> cl.par
echo "vref_mv = $&vref_mv" >> cl.par
echo "vres_v = $&vres_v" >> cl.par
echo "g_v = $&g_v" >> cl.par
echo "ipump_a = $&ipump" >> cl.par
ac lin 40 10meg 400meg
let h = v(vout)/v(vres)
let hm = mag(h)
let hp = ph(h)
set wr_singlescale
set wr_vecnames
wrdata ac.dat hm hp
noise v(vout) V0 dec 20 10 1meg 1
* integrated noise (V rms), in all and by device (onoise_total_r.* are the resistors, the
* res_high_po units among them), one "name = value" line each
setplot noise2
print all > noise2.txt
setplot noise1
wrdata noise.dat onoise_spectrum
setplot op1
alter @ild[dc] = $&iload2_c
op
let vout2_mv = (v(vout) - 2.5)*1e3
echo "vout2_mv = $&vout2_mv" >> cl.par
echo "iload2 = $&iload2_c" >> cl.par
.endc
.end
