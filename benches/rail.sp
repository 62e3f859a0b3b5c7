arupump rail: the whole circuit regulating at {iload}
* Settled start (benches/start.spice): EN high from t = 0, the logic preset and every node
* that holds charge at its value from a settled run at this corner and load. The measure
* takes the window [t0, t1] of whole clock periods and refuses it unless it has settled.
* Window: t_win to t_win + 2 us, 20 clock periods. What it must hold: at least 0.95 of a
* mismatch sample's settled offset, as the mismatch_yield row reads each sample here. A sample
* starts from the nominal circuit's settled state and finds its own level with the loop's
* slowest settling: after a first excursion the wrong way, its distance from that level
* decays as R(t) = A*exp(-t/tau), tau = 1.93-2.06 us, A = 1.9-3.4 at ss_1v62_m40, 100 uA
* (4 samples, run MB3). A window [t0, t0 + T] then holds about
* 1 - R(t0)*(tau/T)*(1 - exp(-T/tau)) of the offset: 0.73-0.85 at the former 3-8 us (run MB).
* Read from the four samples' records (run MB3 at t_win = 15 us, against each sample's
* 15-17 us offset), a 2 us window holds 0.95 of every offset from t0 = 7.3 us on; t_win =
* 7.5 us leaves two clock periods beyond that: 0.957-0.974 on those records, and 0.956-0.973
* in the run at this window (run MB3, offsets against the nominal run at each window).
* The window's length: the measure needs whole clock periods and a settled check; 2 us is
* about one tau, so the check's two halves lie tau/2 apart, and its limit, 0.8 mV between the
* halves' means, is the drift of 0.8 mV/us that the former 2 mV over a 5 us window (halves
* 2.5 us apart) allowed. A longer window only moves the end later: at T = 5 us the start
* must be 6.2 us and the run ends at 11.2 us, not 9.5 us (run MB2's records).
* After a change to the regulator, check the window again the same way: `make window`
* (four samples at t_win = 15 us; arupump/window.py prints each sample's share for every
* start, its tau and A, and the shortest start at which all hold 0.95); if the start moves,
* move t_win here and in arupump/modelbench.py's RAIL_PARAMS.
* From the settled start the nominal VOUT moves by less than 0.1 mV over the first 8 us at
* tt, 100 uA (signoff sim of 2026-12-25); over this window the halves' means of the six
* corner runs differ by at most 0.009 mV (run W1). make mc takes t_win = 12 us (0.996-0.998
* of each offset, run MB3). Away from the corners whose state benches/settled.spice holds
* (the crossings of make crossings), the start is the state of the corner at that supply,
* not the run's own: those runs take t_win = 35 us (the settle bench's 25 us recovery from
* rest, and margin).
.param iload=100u t_win=7.5u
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
* maximum step 2 ns: with the level-shifted regulator (extracted) it gives error 3.3388 /
* 6.6167 mV, ripple 0.4795 / 0.5804 mV and supply 0.4053 / 0.4002 mA at tt / ss, 100 uA, against
* 3.3375 / 6.6158 mV, 0.4741 / 0.5705 mV and 0.4103 / 0.4049 mA at 1 ns (run REF2, signoff sim of
* 2026-12-26), in 15-35 % less time; 1 ns had agreed with 0.5 ns within 0.02 mV (run REF)
let rail_t1 = rail_t0 + 2u
tran 0.5n $&rail_t1 0 2n
* the run's analysis time (CPU seconds) in its log, for CI's time budget
rusage time
let vout = v(vout)
let idd = -i(vdd)
wrdata rail.dat vout idd
echo "t0 = $&rail_t0" > rail.par
echo "t1 = $&rail_t1" >> rail.par
echo "period = 100e-9" >> rail.par
echo "vnom = 2.5" >> rail.par
echo "band_mv = 50" >> rail.par
echo "settle_mv = 0.8" >> rail.par
.endc
* the settled start: .ic, and a second control block that checks it after the run
.include benches/start.spice
.end
