arupump dropout: VDD removed and restored with EN tied to VDD, at {iload}
* Two runs, each from the settled state (benches/start.spice: in regulation, the start-up
* hold released), at the row's load. VDD falls from its corner's value to 0 V in 1 us from
* t_down = 1 us, stays at 0 V for t_off (run 1: 9 us, run 2: 30 us) and rises again in
* 1 us from t_ret. EN is tied to VDD through 100 ohm, so it never goes low while VDD is up:
* only VDD's absence can tell the IP that a new start is due.
* The bench's sources follow VDD as a sensor's would: CLK's high level is VDD (100 ohm,
* 1 ns edges), VREF is 1.2 V or 0.8 VDD, whichever is lower (10 kohm), and IBIAS is 2 uA
* in proportion to VDD below 1.2 V. The load sink and the 500 pF stay on VOUT.
* Figures (arupump.post dropout): recover_us, from t_ret to VOUT's last entry into
* 2.5 V +-2 %, held for `hold` after it, the worse of the two runs (recover9_us, recover30_us);
* per run, overshoot<N>_mv (VOUT's peak after t_ret less 2.5 V), vout_min<N>_v (VOUT's lowest
* point) and vres_ret<N>_v (VRES at t_ret).
* Each run ends t_after after t_ret: with hold = 5 us it times a recovery of up to 15 us,
* and refuses the record when VOUT is out of the band at its end.
.param iload=100u t_after=20u tmax=2n
.param t_down=1u t_ret1=11u t_ret2=32u
.csparam t_down={t_down} t_ret1={t_ret1} t_ret2={t_ret2} t_after={t_after} tmax={tmax}
.include benches/fixture.spice
ILD 0 ldref {iload}
* the core supply: VDD -> 0 V -> VDD, 1 us edges (run 2's times are set by alter below)
VDDD vdd_d 0 pwl(0 {vdd} {t_down} {vdd} {t_down+1u} 0 {t_ret1} 0 {t_ret1+1u} {vdd})
* EN tied to VDD through 100 ohm; the fixture's EN source is not used (held at 0 V)
VEN en_src 0 0
REND vdd_d en_d 100
* CLK: the fixture's 0 to {vdd} clock scaled to VDD, through 100 ohm
BCLKD clkd_src 0 V = v(clk_src) * v(vdd_d) / {vdd}
RCLKD clkd_src clkd 100
* VREF: 1.2 V, or 0.8 VDD below 1.5 V, through 10 kohm
BREFD vrefd_src 0 V = min(1.2, 0.8 * v(vdd_d))
RREFD vrefd_src vrefd 10k
* IBIAS: the fixture's 2 uA less what a supply under 1.2 V cannot give (2 uA x VDD / 1.2 V)
BIBD ibias 0 I = 2u * (1 - min(1, max(0, v(vdd_d)) / 1.2))
XDUT vdd_d 0 clkd en_d ibias vrefd vout vres fb fb arupump
.param ic_load={iload}
.save v(vout) v(vdd_d) v(vres)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vd = @vdd[dc]
let tdn = t_down
let taf = t_after
set tmax_s = "$&tmax"
* maximum step tmax, 2 ns (doc/design_notes.md, Benches)
* --- run 1: 9 us without VDD
let tr = t_ret1
let tend = tr + taf
set tend_s = "$&tend"
tran 0.5n $tend_s 0 $tmax_s
rusage time
let vout = v(vout)
let vdd = v(vdd_d)
let vres = v(vres)
wrdata dropout9.dat vout vdd vres
echo "t_down = $&tdn" > dropout9.par
echo "t_off = 9e-6" >> dropout9.par
echo "t_ret = $&tr" >> dropout9.par
echo "t_rise = 1e-6" >> dropout9.par
echo "t_end = $&tend" >> dropout9.par
echo "vdd_on = $&vd" >> dropout9.par
echo "vnom = 2.5" >> dropout9.par
echo "band_pct = 2" >> dropout9.par
echo "hold = 5e-6" >> dropout9.par
* --- run 2: 30 us without VDD
let tr = t_ret2
let tend = tr + taf
set tend_s = "$&tend"
let tdn1 = tdn + 1u
let tr1 = tr + 1u
alter @vddd[pwl] = [ 0 $&vd $&tdn $&vd $&tdn1 0 $&tr 0 $&tr1 $&vd ]
tran 0.5n $tend_s 0 $tmax_s
rusage time
let vout = v(vout)
let vdd = v(vdd_d)
let vres = v(vres)
wrdata dropout30.dat vout vdd vres
echo "t_down = $&tdn" > dropout30.par
echo "t_off = 30e-6" >> dropout30.par
echo "t_ret = $&tr" >> dropout30.par
echo "t_rise = 1e-6" >> dropout30.par
echo "t_end = $&tend" >> dropout30.par
echo "vdd_on = $&vd" >> dropout30.par
echo "vnom = 2.5" >> dropout30.par
echo "band_pct = 2" >> dropout30.par
echo "hold = 5e-6" >> dropout30.par
.endc
* the settled start: .ic, and a second control block that checks it after the run
.include benches/start.spice
.end
