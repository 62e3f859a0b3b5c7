arupump dropout: VDD removed and restored with EN tied to VDD, at {iload}
* two runs from the settled start: VDD off 9 us, then 30 us (doc/design_notes.md, Benches)
* each run ends t_after after VDD's return; a longer recovery is refused, not timed
.param iload=100u t_after=20u tmax=2n
.param t_down=1u t_ret1=11u t_ret2=32u
.csparam t_down={t_down} t_ret1={t_ret1} t_ret2={t_ret2} t_after={t_after} tmax={tmax}
.include benches/fixture.spice
ILD 0 ldref {iload}
* core supply: 1 us edges; run 2 by alter
VDDD vdd_d 0 pwl(0 {vdd} {t_down} {vdd} {t_down+1u} 0 {t_ret1} 0 {t_ret1+1u} {vdd})
* EN tied to VDD; fixture EN source unused
VEN en_src 0 0
REND vdd_d en_d 100
* CLK high level follows VDD
BCLKD clkd_src 0 V = v(clk_src) * v(vdd_d) / {vdd}
RCLKD clkd_src clkd 100
* VREF: 1.2 V, or 0.8 VDD below 1.5 V
BREFD vrefd_src 0 V = min(1.2, 0.8 * v(vdd_d))
RREFD vrefd_src vrefd 10k
* IBIAS: fixture's 2 uA, in proportion to VDD below 1.2 V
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
* settled start and its check
.include benches/start.spice
.end
