# offset_reach_sigma, attempt 1: a wider input pair

Change: `Ninp` and `Ninn` in `analog/rx_comparator.sp` at 48 fins instead of 20, everything else
as in the comparator with 1-fin latch resets. The aim was more input-pair gain before the latch
engages, which should cut the latch PMOS pair's share of the offset.

Runs at ss, schematic, on a copy of the cells with the change:
`python3 -m bhalane.offset_sensitivity --corner ss`,
`python3 -m bhalane.sim benches/blocks/trim_dac_tb.sp --corner ss`,
`python3 -m bhalane.sim benches/blocks/comparator_resolve_tb.sp --corner ss --param wire_scale=2`.

| Figure | 20-fin pair | 48-fin pair |
|---|---|---|
| Sigma from sensitivities | 18.08 mV | 17.14 mV |
| Input pair's share | 16.17 mV | 15.07 mV |
| Latch, DAC and switch | 8.10 mV | 8.15 mV |
| Latch PMOS, each | 5.58 mV | 5.52 mV |
| Trim, code 0 / 63 | -66.7 / +64.8 mV | -45.3 / +47.6 mV |
| Trim, mean mV per code | 2.087 | 1.475 |
| Largest step over mean step | 1.167 | 1.125 |
| 10 mV resolved, doubled wires | 47.9 ps | 44.2 ps |

The sigma predicted over the 40 fixed draws from the sensitivities fell from 20.98 to 19.67 mV,
but the trim lost 30% of its mV per code on the pair's drain load, so its reach from code 32
fell from about 61 to 45 mV. The margin fell, and the latch's share did not move.
