* pad: bump, pad and ESD capacitance
.subckt pad pad vss
Cpad pad vss {150f*cap_scale}
.ends pad
