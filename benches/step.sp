arupump step: load 10 -> 100 -> 10 uA with 100 ns edges, from a settled state
* Rest state: EN low for the first 50 ns clears the enable synchroniser; rail and reservoir
* start from .ic values near their settled ones and settle at 10 uA until t_up. The measure
* takes each baseline over the 2 us before its edge and refuses it unless it has settled.
.include benches/fixture.spice
VEN en_src 0 pwl(0 0 50n 0 51n {vdd})
ILD 0 ldref pwl(0 10u 25u 10u 25.1u 100u 40u 100u 40.1u 10u)
XDUT vdd 0 clk en ibias vref vout vres fb fb arupump
.ic v(vout)=2.5 v(vres)={2*vdd-0.35}
.save v(vout) v(fb) v(vref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 45u 0 1n
let vout = v(vout)
let vdiff = v(fb) - v(vref)
wrdata step.dat vout vdiff
echo "t_up = 25e-6" > step.par
echo "t_down = 40e-6" >> step.par
echo "t_end = 45e-6" >> step.par
echo "period = 100e-9" >> step.par
echo "t_base = 2e-6" >> step.par
echo "settle_mv = 2" >> step.par
.endc
.end
