* package: shared driver supply from the board to the on-die vddq rail
.subckt package vddq_board vddq vss params: start_current=0

* package path, not scaled
* start_current sets the inductor current when a bench starts without an operating point
Lpkg vddq_board pkg 0.1n ic={start_current}
Rpkg pkg vddq 0.1

* on-die decap of 17 lanes, 100 pF a lane
Cdecap damp vss {1.7n*cap_scale}
* With Rpkg this puts 0.25 ohm against sqrt(L/C) = 0.24 ohm, so Q is about 1 at 390 MHz.
Rdamp vddq damp {0.15*res_scale}

* wire loads
* The package node between the inductor and its resistor takes none: 0.15 fF there rings
* with 0.1 nH near 1 THz and stalled the time step at ff.
Cw_damp damp vss {0.15f*wire_scale*cap_scale}
.ends package
