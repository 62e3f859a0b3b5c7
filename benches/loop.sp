arupump loop: regulator loop gain by multi-tone injection at FB, whole circuit at {iload}
* R3: the loop is broken at FB on the whole transistor circuit (the real pump, logic and
* bias): VINJ sits in series between the divider's tap (FBD) and the pair's input (FB).
* T = -V(fbd)/V(fb) at each tone, by DFT over whole periods of f0 = 20 kHz after settling.
* Tones: harmonics 1,2,3,4,6,8,12,16,24 of 20 kHz (20 to 480 kHz), 2 mV each, phases
* spread so that the peaks do not add; none is a multiple of the clock, whose harmonics
* fall on multiples of 500 f0 and so drop out of the DFT.
* Settled start (benches/start.spice): EN high from t = 0, the logic preset and every node
* that holds charge at its settled value; the window starts once the injection's onset
* has died away (the measure refuses a drift over the window).
.param iload=100u a=2m
.include benches/fixture.spice
VEN en_src 0 {vdd}
ILD 0 ldref {iload}
XDUT vdd 0 clk en ibias vref vout vres fbd fb arupump
BINJ fb fbd v = {a}*(sin(2*pi*20k*time) + sin(2*pi*40k*time+1.1) + sin(2*pi*60k*time+2.3)
+ + sin(2*pi*80k*time+0.4) + sin(2*pi*120k*time+3.0) + sin(2*pi*160k*time+1.7)
+ + sin(2*pi*240k*time+5.1) + sin(2*pi*320k*time+2.6) + sin(2*pi*480k*time+4.2))
.param ic_load={iload}
.save v(fb) v(fbd) v(vout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 60u 0 4n
let vx = v(fb)
let vy = v(fbd)
wrdata loop.dat vx vy
echo "t0 = 10e-6" > loop.par
echo "t1 = 60e-6" >> loop.par
echo "f0 = 20e3" >> loop.par
echo "tones = 1,2,3,4,6,8,12,16,24" >> loop.par
echo "settle_mv = 1" >> loop.par
.endc
* the settled start: .ic, and a second control block that checks it after the run
.include benches/start.spice
.end
