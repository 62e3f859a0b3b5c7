arupump rail: the whole circuit regulating at {iload}
* Rest state: EN low for the first 50 ns clears the enable synchroniser; the rail and the
* reservoir start from .ic values near their settled ones. The measure takes the window
* [t0, t1] of whole clock periods and refuses it unless it has settled.
.param iload=100u
.include benches/fixture.spice
VEN en_src 0 pwl(0 0 50n 0 51n {vdd})
ILD 0 ldref {iload}
XDUT vdd 0 clk en ibias vref vout vres fb fb arupump
.ic v(vout)=2.5 v(vres)={2*vdd-0.35}
.save v(vout) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 30u 0 0.5n
let vout = v(vout)
let idd = -i(vdd)
wrdata rail.dat vout idd
echo "t0 = 25e-6" > rail.par
echo "t1 = 30e-6" >> rail.par
echo "period = 100e-9" >> rail.par
echo "vnom = 2.5" >> rail.par
echo "band_mv = 50" >> rail.par
echo "settle_mv = 2" >> rail.par
.endc
.end
