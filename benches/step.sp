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
.endc
* the settled start: .ic, and a second control block that checks it after the run
.include benches/start.spice
.end
