arupump rail: the whole circuit regulating at {iload}
* Settled start (benches/start.spice): EN high from t = 0, the logic preset and every node
* that holds charge at its value from a settled run at this corner and load. The measure
* takes the window [t0, t1] of whole clock periods and refuses it unless it has settled.
* Window: 5 us from t_win. From the settled start VOUT moves by less than 0.1 mV over the
* first 8 us at tt, 100 uA (signoff sim of 2026-12-25). A mismatch sample starts from the
* nominal state and finds its own level with the loop's time constant (~2 us at ss): at
* t_win = 3 us the window reads about 0.8 of its offset (run MB, 4 samples at 3 and 15 us), a
* bias toward 2.5 V that the mismatch_yield row's margin covers; make mc takes t_win = 10 us
* and reads the settled offsets. Away from the corners whose state benches/settled.spice
* holds (the crossings of make crossings), the start is the state of the corner at that
* supply, not the run's own: those runs take t_win = 35 us (the settle bench's 25 us
* recovery from rest, and margin).
.param iload=100u t_win=3u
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
* maximum step 1 ns: at tt, 100 uA it gives error 4.193 mV and ripple 1.656 mV against
* 4.175 and 1.655 mV at 0.5 ns (signoff sim of 2026-12-25)
let rail_t1 = rail_t0 + 5u
tran 0.5n $&rail_t1 0 1n
let vout = v(vout)
let idd = -i(vdd)
wrdata rail.dat vout idd
echo "t0 = $&rail_t0" > rail.par
echo "t1 = $&rail_t1" >> rail.par
echo "period = 100e-9" >> rail.par
echo "vnom = 2.5" >> rail.par
echo "band_mv = 50" >> rail.par
echo "settle_mv = 2" >> rail.par
.endc
* the settled start: .ic, and a second control block that checks it after the run
.include benches/start.spice
.end
