arupump model_rip: the regulator on the pump stand-in with its ripple
* Error model, ripple's mean shift (arupump/modelbench.py writes v0, rp, asq and iload before
* this deck): the closed loop as in model_cl.sp, with the stand-in's square wave of +-asq at
* 20 MHz behind Rp, sized so that the reservoir's ripple is the pump block's at this load. The
* model takes VOUT's mean over whole ripple periods of 4-7 us against model_cl.sp's operating
* point: the shift of the mean that the ripple causes.
* The operating point sees the square wave at its low level: .ic holds VRES at its mean while
* it is found (benches/reg.sp; from this start VOUT is within 0.5 mV of its final mean by 4 us).
.include benches/model_fixture.spice
VFB fb fbd 0
.ic v(vres)={vres_ic}
.save v(vout) v(vres)
* sparse solver
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 7u 0 0.5n
let vout = v(vout)
let vres = v(vres)
wrdata rip.dat vout vres
echo "t0 = 4e-6" > rip.par
echo "t1 = 7e-6" >> rip.par
echo "period = 50e-9" >> rip.par
.endc
.end
