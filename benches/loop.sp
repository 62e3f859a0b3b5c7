arupump loop: regulator loop gain by multi-tone injection at FB and supply rejection by tones on VDD, whole circuit at {iload}
* R3: the loop is broken at FB on the whole transistor circuit (the real pump, logic and
* bias): BINJ sits in series between the divider's tap (FBD) and the pair's input (FB).
* T = -V(fbd)/V(fb) at each tone, by DFT over whole periods of f0 = 20 kHz after settling.
* Loop tones: harmonics 2,3,4,6,8,12,16,24 of 20 kHz (40 to 480 kHz, around the 48-84 kHz
* crossover), a = 2 mV each, phases spread so that the peaks do not add.
* Supply tones: harmonics 1,5,7,10,14,20,28,40,56,80,100,140 (20 kHz to 2.8 MHz), avdd =
* 3 mV each, in series with the ideal VDD source of the fixture on the IP's VDD pin only
* (node vddt; the EN source and the bench stay on the clean vdd). Phases: a peak of 6.7 x
* avdd (20 mV) and 0.011 x avdd (33 uV) at t = 0, so the operating point sees VDD at its
* nominal value. Supply rejection VDD -> VOUT and the gain VDD -> VRES per tone by
* the Fourier integral of the record over the same window (arupump.measure.psr).
* The two sets share no harmonic, so each measure reads its own tones; none is a multiple of
* 500, where the 10 MHz clock's harmonics fall (they drop out of both measures). Either set
* can be switched off: --at a=0 or --at avdd=0.
* Settled start (benches/start.spice): EN high from t = 0, the logic preset and every node
* that holds charge at its settled value; the window starts once the tones' onset has died
* away (both measures refuse a drift over the window, with the tones fitted).
.param iload=100u a=2m avdd=3m
.include benches/fixture.spice
VEN en_src 0 {vdd}
ILD 0 ldref {iload}
BVDDT vddt vdd v = {avdd}*(sin(2*pi*20k*time+3.1) + sin(2*pi*100k*time+0.1)
+ + sin(2*pi*140k*time+1.2) + sin(2*pi*200k*time+4.9) + sin(2*pi*280k*time+5.9)
+ + sin(2*pi*400k*time+0.6) + sin(2*pi*560k*time+3.0) + sin(2*pi*800k*time+2.8)
+ + sin(2*pi*1.12e6*time+0.1) + sin(2*pi*1.6e6*time+5.3) + sin(2*pi*2e6*time+3.7)
+ + sin(2*pi*2.8e6*time+2.6))
XDUT vddt 0 clk en ibias vref vout vres fbd fb arupump
BINJ fb fbd v = {a}*(sin(2*pi*40k*time+1.1) + sin(2*pi*60k*time+2.3)
+ + sin(2*pi*80k*time+0.4) + sin(2*pi*120k*time+3.0) + sin(2*pi*160k*time+1.7)
+ + sin(2*pi*240k*time+5.1) + sin(2*pi*320k*time+2.6) + sin(2*pi*480k*time+4.2))
.param ic_load={iload}
.save v(fb) v(fbd) v(vout) v(vddt) v(vres)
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
echo "tones = 2,3,4,6,8,12,16,24" >> loop.par
echo "others = 1,5,7,10,14,20,28,40,56,80,100,140" >> loop.par
echo "settle_mv = 1" >> loop.par
* the supply tones: vdd is the IP's pin (vddt)
let vdd = v(vddt)
let vout = v(vout)
let vres = v(vres)
wrdata psr.dat vdd vout vres
echo "t0 = 10e-6" > psr.par
echo "t1 = 60e-6" >> psr.par
echo "f0 = 20e3" >> psr.par
echo "tones = 1,5,7,10,14,20,28,40,56,80,100,140" >> psr.par
echo "others = 2,3,4,6,8,12,16,24" >> psr.par
echo "settle_mv = 1" >> psr.par
.endc
* the settled start: .ic, and a second control block that checks it after the run
.include benches/start.spice
.end
