* benches/dcpass.spice: holds for the dc pass of the rail and settle decks
* open (1e15 ohm) in the transient; the control block sets each to 1 ohm for one op.
* ENS and ENB are held because op falls back to gmin stepping, which loses the latches' state.
VHOLD vhold 0 {hold_v}
RHOLD vhold vres 1e15
VHENS hens 0 {vdd}
RHENS hens xdut.ens 1e15
VHENB henb 0 0
RHENB henb xdut.enb 1e15
