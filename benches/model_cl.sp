arupump model_cl: the regulator with its loop closed; load regulation, rejection, noise
* Error model, regulator block (arupump/modelbench.py writes v0, rp, asq = 0, iload and iload2
* before this deck). FBD is tied to FB as at the top level.
*   op at iload and at iload2: VOUT, FB, FBD, VREF, VRES and the pump's current -> load
*      regulation Rout = (VOUT(iload2) - VOUT(iload)) / (iload - iload2)
*   ac at the clock's harmonics 10-100 MHz: VOUT / VRES, the regulator's rejection of the
*      reservoir's ripple (its main part is at twice the clock, 20 MHz)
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
let vout_v = v(vout)
let fb_v = v(fb)
let fbd_v = v(fbd)
let vref_v = v(vref)
let vres_v = v(vres)
let g_v = v(xreg.g)
echo "vout_v = $&vout_v" > cl.par
echo "fb_v = $&fb_v" >> cl.par
echo "fbd_v = $&fbd_v" >> cl.par
echo "vref_v = $&vref_v" >> cl.par
echo "vres_v = $&vres_v" >> cl.par
echo "g_v = $&g_v" >> cl.par
echo "ipump_a = $&ipump" >> cl.par
ac lin 10 10meg 100meg
let h = v(vout)/v(vres)
let hm = mag(h)
let hp = ph(h)
let fr = real(frequency)
let k = 0
while k < 10
  echo "f_$&k = $&fr[$&k]" >> cl.par
  echo "hmag_$&k = $&hm[$&k]" >> cl.par
  echo "hph_$&k = $&hp[$&k]" >> cl.par
  let k = k + 1
end
noise v(vout) V0 dec 20 10 1meg 1
setplot noise2
echo "onoise_total = $&onoise_total" >> cl.par
display
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
setplot op1
alter @ild[dc] = $&iload2_c
op
let vout2_v = v(vout)
echo "vout2_v = $&vout2_v" >> cl.par
echo "iload2 = $&iload2_c" >> cl.par
.endc
.end
