arupump model_pump: ctrl, nolclk and pump from rest, ia then ib on VRES
* Error model, pump block (arupump/modelbench.py writes ia and ib before this deck): the pump
* bench's circuit (benches/pump.sp: 10 MHz clock through 100 ohm, EN through 1 kohm, ctrl,
* nolclk, pump, a kit-transistor sink on VRES) at the model's pump load ia, then ib from 5 us.
* The model takes VRES's mean over whole clock periods of window A (3-5 us, ia) and B (7-9 us,
* ib), the pump's resistance Rp from them, and VRES's ripple over window A.
* Maximum step 0.2 ns: pump.sp's 0.05 ns is for the plate-edge figures; VRES and Rp move by
* less than 0.3 % between the two (pump.sp).
VDDN vddn 0 {vdd}
VDDP vddp 0 {vdd}
VDDL vddl 0 {vdd}
VDDC vddc 0 {vdd}
VCLK clks 0 PULSE(0 {vdd} 25n 1n 1n 49n 100n)
RCLK clks clkin 100
VEN en_s 0 PWL(0 0 200n 0 201n {vdd})
REN en_s en_in 1k
XCTRL vddc 0 clkin en_in clkg ens enb ctrl
* estimates: ENB's wire to the bias block, the wires ctrl -> nolclk (cells/arupump.spice)
CENB enb 0 20f
CCLKG clkg 0 10f
CENS ens 0 30f
XNOL vddn 0 clkg ens pa pb nolclk
X1 vddp 0 pa pb vres pump
* load: 1:1 mirror, L = 4 um (pump.sp); reference ia, then ib from 5 us (20 ns ramp)
IREF vddl nref PWL(0 {ia} 5u {ia} 5.02u {ib})
XML1 nref nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XML2 vres_s nref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
VAM vres vres_s 0
.save v(vres) i(vam)
* sparse solver
.option klu
.control
set num_threads=1
tran 0.2n 9u 0 0.2n
meas tran i_a avg i(vam) from=3u to=5u
meas tran i_b avg i(vam) from=7u to=9u
set wr_singlescale
set wr_vecnames
let vres = v(vres)
wrdata pump.dat vres
echo "t_a0 = 3e-6" > pump.par
echo "t_a1 = 5e-6" >> pump.par
echo "t_b0 = 7e-6" >> pump.par
echo "t_b1 = 9e-6" >> pump.par
echo "period = 100e-9" >> pump.par
echo "i_a = $&i_a" >> pump.par
echo "i_b = $&i_b" >> pump.par
.endc
.end
