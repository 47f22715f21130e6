* rx_termination: 50 ohm to ground at the far pad
.subckt rx_termination pad vss
Rterm pad vss {50*res_scale}
.ends rx_termination
