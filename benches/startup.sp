arupump startup: enable to VOUT within 2.5 V +-2 %, overshoot and band exits at {iload}
* Two runs, each from rest (VDD at 0 V, every node discharged), at the row's load.
* Run 1: VDD ramps up in 1 us with EN low; EN stays low until t_en = 3 us (a rest state with
* both plates low, checked over [dis_t0, dis_t1] = [1.5, 3] us: VDD is up and nothing moves
* once ctrl has cleared), then rises. Figures: settle_us (EN rise to the last entry of VOUT
* into 2.5 V +-2 %, held for `hold` after it), overshoot1_mv (VOUT's peak after EN less
* 2.5 V), exit1_us (time VOUT's clock-period mean spends outside 2.5 V +-50 mV after its first
* entry; 0 for a clean start).
* Run 2 (R2): EN tied high at power-up (it follows VDD) until t_off = 20 us: above_us (time
* over 2.55 V), overshoot2_mv, exit2_us as in run 1, from power-up to t_off. Then EN low to
* 22 us (both plates low, checked over [20.5, 22] us) and high again: with run 1 this gives
* EN low -> high -> low -> high (R4).
* The post script also prints overshoot_mv and exit_us, the worse of the two runs.
* Windows: each run leaves at least `hold` = 5 us after VOUT's last band entry (derivation:
* doc/design_notes.md, Benches); the measures refuse a record that does not hold it. Run 1's EN-low rest and run 2's EN-low window are 1.5 us each: both plates
* are low within ~0.2 us of EN falling (ctrl clears at once) and stay so.
.param iload=100u en_high_at_powerup=0
.include benches/fixture.spice
VDDRAMP vdd_r 0 pwl(0 0 1u {vdd})
VEN en_src 0 pwl(0 0 3u 0 3.001u {vdd})
ILD 0 ldref {iload}
XDUT vdd_r 0 clk en ibias vref vout vres fb fb arupump
.save v(vout) v(en) v(xdut.pa) v(xdut.pb) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* --- run 1: EN low for 2 us after VDD is up
tran 0.5n 22u 0 1n
let vout = v(vout)
let en = v(en)
let pa = v(xdut.pa)
let pb = v(xdut.pb)
wrdata startup.dat vout en pa pb
echo "t_en = 3e-6" > startup.par
echo "vnom = 2.5" >> startup.par
echo "band_pct = 2" >> startup.par
echo "band_mv = 50" >> startup.par
echo "hold = 5e-6" >> startup.par
echo "period = 100e-9" >> startup.par
echo "dis_t0 = 1.5e-6" >> startup.par
echo "dis_t1 = 3e-6" >> startup.par
echo "t_end = 22e-6" >> startup.par
* --- run 2: EN tied high at power-up (follows the VDD ramp), low from 20 to 22 us
let vd = @vdd[dc]
alter @ven[pwl] = [ 0 0 1e-6 $&vd 20e-6 $&vd 20.001e-6 0 22e-6 0 22.001e-6 $&vd ]
tran 0.5n 22.5u 0 1n
let vout = v(vout)
let pa = v(xdut.pa)
let pb = v(xdut.pb)
wrdata startup2.dat vout pa pb
echo "t_off = 20e-6" > startup2.par
echo "vnom = 2.5" >> startup2.par
echo "band_mv = 50" >> startup2.par
echo "hold = 5e-6" >> startup2.par
echo "period = 100e-9" >> startup2.par
echo "hi_level = 2.55" >> startup2.par
echo "dis_t0 = 20.5e-6" >> startup2.par
echo "dis_t1 = 22e-6" >> startup2.par
.endc
.end
