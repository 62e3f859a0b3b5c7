arupump step: load 10 -> 100 -> 10 uA with 100 ns edges, from a settled state
* Settled start at 10 uA (benches/start.spice): EN high from t = 0, the logic preset and
* every node that holds charge at its settled value. The measure takes each baseline over
* the 2 us before its edge and refuses it unless it has settled; the 100 uA interval is
* 15 us long because the loop recovers from the undershoot with 1/(2 pi f_u) = 2.5-3.3 us
* (notes/failures.md).
.param ic_load=10u
.include benches/fixture.spice
VEN en_src 0 {vdd}
ILD 0 ldref pwl(0 10u 3u 10u 3.1u 100u 18u 100u 18.1u 10u)
XDUT vdd 0 clk en ibias vref vout vres fb fb arupump
.include benches/start.spice
.save v(vout) v(fb) v(vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 23u 0 1n
let vout = v(vout)
let vdiff = v(fb) - v(vref)
wrdata step.dat vout vdiff
echo "t_up = 3e-6" > step.par
echo "t_down = 18e-6" >> step.par
echo "t_end = 23e-6" >> step.par
echo "period = 100e-9" >> step.par
echo "t_base = 2e-6" >> step.par
echo "settle_mv = 2" >> step.par
* start check (benches/start.spice): every .ic node at its value at t = 0
let sd_vout = abs(v(vout)[0] - ic_vout)
let sd_vres = abs(v(vres)[0] - ic_vres)
let sd_g = abs(v(xdut.xreg.g)[0] - ic_g)
let sd_nz = abs(v(xdut.xreg.nz)[0] - ic_nz)
let sd_t1 = abs(v(xdut.xpump.t1)[0] - ic_t1)
let sd_t2 = abs(v(xdut.xpump.t2)[0] - ic_t2)
let sd_sync1 = abs(v(xdut.xctrl.sync1)[0] - ic_vdd)
let sd_ens = abs(v(xdut.ens)[0] - ic_vdd)
let sd_gate = abs(v(xdut.xctrl.gate_en)[0] - ic_vdd)
let sd_f1 = abs(v(xdut.xctrl.xsync1_sky130_fd_sc_hd__dfrtp_1_q.a_1108_47#)[0] - ic_vdd)
let sd_f1b = abs(v(xdut.xctrl.xsync1_sky130_fd_sc_hd__dfrtp_1_q.a_1283_21#)[0])
let sd_f2 = abs(v(xdut.xctrl.xens_sky130_fd_sc_hd__dfrtp_1_q.a_1108_47#)[0] - ic_vdd)
let sd_f2b = abs(v(xdut.xctrl.xens_sky130_fd_sc_hd__dfrtp_1_q.a_1283_21#)[0])
let sd_l = abs(v(xdut.xctrl.xgate_en_sky130_fd_sc_hd__dlxtn_1_q.a_560_47#)[0] - ic_vdd)
let sd_lb = abs(v(xdut.xctrl.xgate_en_sky130_fd_sc_hd__dlxtn_1_q.a_715_21#)[0])
let start_dev = 1e3*(sd_vout + sd_vres + sd_g + sd_nz + sd_t1 + sd_t2 + sd_sync1 + sd_ens + sd_gate + sd_f1 + sd_f1b + sd_f2 + sd_f2b + sd_l + sd_lb)
echo "start_dev_mv = $&start_dev" > start.par
.endc
.end
