arupump startup: enable to VOUT within 2.5 V +-2 % at {iload}
* Run 1: VDD ramps up in 1 us with EN low; EN stays low for 6 us (a settled rest state with
* both plates low, checked over [dis_t0, dis_t1]), then rises at t_en. The measure takes the
* last entry of VOUT into the band and needs it held for 10 us.
* Run 2 (R2): EN tied high at power-up (it follows VDD); prints the time VOUT spends above
* 2.55 V. Then EN low from 25 us to 30 us (both plates low, checked), and high again: with
* run 1 this gives EN low -> high -> low -> high (R4).
.param iload=100u en_high_at_powerup=0
.include benches/fixture.spice
VDDRAMP vdd_r 0 pwl(0 0 1u {vdd})
VEN en_src 0 pwl(0 0 6u 0 6.001u {vdd})
ILD 0 ldref {iload}
XDUT vdd_r 0 clk en ibias vref vout vres fb fb arupump
.save v(vout) v(en) v(xdut.pa) v(xdut.pb) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* --- run 1: EN low for 6 us after VDD is up
tran 0.5n 40u 0 1n
let vout = v(vout)
let en = v(en)
let pa = v(xdut.pa)
let pb = v(xdut.pb)
wrdata startup.dat vout en pa pb
echo "t_en = 6e-6" > startup.par
echo "vnom = 2.5" >> startup.par
echo "band_pct = 2" >> startup.par
echo "hold = 10e-6" >> startup.par
echo "dis_t0 = 1.5e-6" >> startup.par
echo "dis_t1 = 6e-6" >> startup.par
echo "t_end = 40e-6" >> startup.par
* --- run 2: EN tied high at power-up (follows the VDD ramp), low from 25 to 30 us
let vd = @vdd[dc]
alter @ven[pwl] = [ 0 0 1e-6 $&vd 25e-6 $&vd 25.001e-6 0 30e-6 0 30.001e-6 $&vd ]
tran 0.5n 32u 0 1n
let vout = v(vout)
let pa = v(xdut.pa)
let pb = v(xdut.pb)
wrdata startup2.dat vout pa pb
echo "hi_level = 2.55" > startup2.par
echo "dis_t0 = 25.5e-6" >> startup2.par
echo "dis_t1 = 30e-6" >> startup2.par
.endc
.end
