# offset_reach_sigma, attempt 2: a wider input pair and a doubled trim DAC

Change: the 48-fin input pair of attempt 1, and every device of `analog/rx_trim_dac.sp` at twice
its fins (fixed fins 28 on xn and 8 on xp), so that the DAC's own capacitance is most of each
integration node's load and the trim gets back its mV per code.

Runs at ss, schematic, as in attempt 1.

| Figure | Attempt 1 | Attempt 2 |
|---|---|---|
| Sigma from sensitivities | 17.14 mV | 17.23 mV |
| Latch, DAC and switch | 8.15 mV | 7.30 mV |
| Sigma predicted over the 40 draws | 19.67 mV | 20.03 mV |
| Trim, code 0 / 63 | -45.3 / +47.6 mV | -56.1 / +57.7 mV |
| Trim, mean mV per code | 1.475 | 1.805 |
| 10 mV resolved, doubled wires | 44.2 ps | 50.8 ps |

The reach from code 32 came back to about 55 mV, still below the release, and 10 mV took
50.8 ps to resolve with doubled wires, against 45 ps. The same DAC at the crossings reached
-43.7/+44.2 mV at ss and 0 C and stepped 2.54 mV at most at ff, 105 C and 0.665 V.
