arupump rail: the whole circuit regulating at {iload}
* start: the settled state (benches/start.spice) shifted by this run's dc pass less the
* nominal one's (benches/dcpass.spice): a mismatch sample starts near its own level
* window: t_win to t_win + 2 us, whole clock periods; an unsettled window inside the band is
* refused; its start and its checks: doc/design_notes.md, Benches
.param iload=100u t_win=1u
.csparam rail_t0={t_win}
.include benches/fixture.spice
VEN en_src 0 {vdd}
ILD 0 ldref {iload}
XDUT vdd 0 clk en ibias vref vout vres fb fb arupump
.param ic_load={iload}
.save v(vout) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* dc pass: own dc loop state less the nominal one's, added to the settled start
alter rhold = 1
alter rhens = 1
alter rhenb = 1
op
let n_vout = ic_vout + v(vout) - op_vout
let n_g = ic_g + v(xdut.xreg.g) - op_g
let n_nz = ic_nz + v(xdut.xreg.nz) - op_nz
let n_g2 = ic_g2 + v(xdut.xreg.g2) - op_g2
let n_vb = ic_vb + v(xdut.xreg.vb) - op_vb
let dc_shift_mv = 1e3*(v(vout) - op_vout)
echo "dc_shift_mv = $&dc_shift_mv" > dcpass.par
alterparam ic_vout = $&n_vout
alterparam ic_g = $&n_g
alterparam ic_nz = $&n_nz
alterparam ic_g2 = $&n_g2
alterparam ic_vb = $&n_vb
reset
let rail_t1 = rail_t0 + 2u
set rail_t1_s = "$&rail_t1"
* maximum step 2 ns (doc/design_notes.md, Benches)
tran 0.5n $rail_t1_s 0 2n
* the run's analysis time (CPU seconds) in its log, for CI's time budget
rusage time
let vout = v(vout)
let idd = -i(vdd)
wrdata rail.dat vout idd
echo "t0 = $&rail_t0" > rail.par
echo "t1 = $rail_t1_s" >> rail.par
echo "period = 100e-9" >> rail.par
echo "vnom = 2.5" >> rail.par
echo "band_mv = 50" >> rail.par
echo "settle_mv = 0.8" >> rail.par
.endc
* the settled start: .ic, and a second control block that checks it after the run
.include benches/start.spice
* the dc pass's reservoir hold, at the settled VRES
.param hold_v={ic_vres}
.include benches/dcpass.spice
.csparam op_vout={op_vout} op_g={op_g} op_nz={op_nz} op_g2={op_g2} op_vb={op_vb}
.end
