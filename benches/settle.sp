arupump settle: the whole circuit regulating at {iload}, run long from an EN-low start
* The source of benches/settled.spice (make settled): the state of the circuit at a clock
* edge after 60 us of regulation, which the rail, step and loop decks take as their .ic.
* 60 us: the regulator's hold timer T releases VB 13-40 us after EN, once VRES is up, so VB has
* followed G2 until then; the agree check below refuses a record whose nodes still move. T
* ramps on towards VRES after that (to ~70 us at ff) and is not recorded: the other decks start
* it at VRES.
* Start as the first circuit's rail bench did: EN low for 50 ns (the operating point is
* solved with the synchroniser cleared, G clamped to VRES), VOUT and VRES from rough .ic
* values; the loop has recovered within 2 mV by 25 us at every corner (run S1).
* The record ends on a rising clock edge (t_end, a whole number of clock periods), the
* instant at which the other decks start: CLK is at 0 V there, PA low, PB high.
* The post script prints each node's value at t_end and refuses the record unless VOUT has
* settled over the last 5 us (halves within 0.2 mV) and each node's phase-0 samples 5 us
* apart agree within 1 mV.
* then the dc pass (benches/dcpass.spice): EN high, VRES held, loop state to settle_op.par
.param iload=100u hold_v={2*vdd-0.35}
.include benches/fixture.spice
.include benches/dcpass.spice
VEN en_src 0 pwl(0 0 50n 0 51n {vdd})
ILD 0 ldref {iload}
XDUT vdd 0 clk en ibias vref vout vres fb fb arupump
.ic v(vout)=2.5 v(vres)={2*vdd-0.35}
.save v(vout) v(vres) v(xdut.xreg.g) v(xdut.xreg.nz) v(xdut.xpump.t1) v(xdut.xpump.t2)
+ v(xdut.xreg.g2) v(xdut.xreg.vb)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 60u 0 0.5n
let vout = v(vout)
let vres = v(vres)
let g = v(xdut.xreg.g)
let nz = v(xdut.xreg.nz)
let t1 = v(xdut.xpump.t1)
let t2 = v(xdut.xpump.t2)
let g2 = v(xdut.xreg.g2)
let vb = v(xdut.xreg.vb)
wrdata settle.dat vout vres g nz t1 t2 g2 vb
echo "t_end = 60e-6" > settle.par
echo "span = 5e-6" >> settle.par
echo "period = 100e-9" >> settle.par
echo "settle_mv = 0.2" >> settle.par
echo "agree_mv = 1" >> settle.par
* dc pass: EN high, VRES held at its value at t_end
let vd = @vdd[dc]
let n_end = length(vres) - 1
let vres_end = vres[n_end]
set hold_s = "$&vres_end"
alter @vhold[dc] = $&vres_end
alter rhold = 1
alter rhens = 1
alter rhenb = 1
alter @ven[pwl] = [ 0 $&vd 1e-6 $&vd ]
op
let op_vout = v(vout)
let op_g = v(xdut.xreg.g)
let op_nz = v(xdut.xreg.nz)
let op_g2 = v(xdut.xreg.g2)
let op_vb = v(xdut.xreg.vb)
echo "hold_v = $hold_s" > settle_op.par
echo "vout_op_v = $&op_vout" >> settle_op.par
echo "g_op_v = $&op_g" >> settle_op.par
echo "nz_op_v = $&op_nz" >> settle_op.par
echo "g2_op_v = $&op_g2" >> settle_op.par
echo "vb_op_v = $&op_vb" >> settle_op.par
.endc
.end
