# offset_reach_sigma, attempt 3: more tail current, and a DAC with more fins on xp in every bit

Change A: attempt 2 with the tail at 128 fins and the tail switch at 96, to win the resolve
time back. Change B: the current comparator (2-fin latch resets, 12/18-fin clock inverter,
8/4-fin latch) with a DAC of two fins a unit and 1.25 to 1.5 times the fins on xp in every bit
(xn/xp fins 2/3, 4/5, 8/10, 16/21, 32/41, 64/83), which spreads the gradient correction over
every bit instead of bits 3 to 5.

Runs at ss (and ff for the largest step), schematic, as in attempt 1.

| Figure | A | B |
|---|---|---|
| Sigma from sensitivities, ss | 17.24 mV | 18.55 mV |
| Sigma predicted over the 40 draws, ss | 19.94 mV | |
| Trim, code 0 / 63 at ss | -60.3 / +60.5 mV | -92.4 / +72.5 mV |
| Trim, mean mV per code at ss | 1.918 | 2.618 |
| Largest step at ss | 2.18 mV | 3.35 mV |
| 10 mV resolved at ss, doubled wires | 48.7 ps | 57.6 ps |

A reached about the release's trim level with a slower comparator. B reached 2.6 mV a code, but
its steps passed 2.9 mV and it took 57.6 ps to resolve 10 mV. With a 128-fin tail and a 96-fin
switch as well, B stepped up to 4.57 mV at ff and resolved in 54.9 ps.

With steps of at most 2.9 mV at ff, the ss level at about 0.88 of ff and the carries, even a DAC
without the common-mode gradient reaches about 73 mV from code 32 at ss, while these 20 seeds
need 3.5 x 21.1 = 74 mV there.
