* benches/dcpass.spice: the dc pass of the rail deck's per-sample start (rail and settle decks)
* Bench holds for one op (op ignores .ic): VRES at hold_v (each deck sets it), and ctrl's
* outputs ENS and ENB at their enabled levels, so that the op solves the regulator's loop
* enabled at this run's mismatch whatever state its latches take in it (dynamic gmin stepping
* loses their nodesets). Each resistor is open (1e15 ohm) in the transient; the control block
* sets it to 1 ohm for the op.
VHOLD vhold 0 {hold_v}
RHOLD vhold vres 1e15
VHENS hens 0 {vdd}
RHENS hens xdut.ens 1e15
VHENB henb 0 0
RHENB henb xdut.enb 1e15
