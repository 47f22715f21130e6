<!-- Written by benches/wire_sweep.py from `make wires`; do not edit. -->

# Rows with every wire load doubled

Figures of `signoff sim signoff/bhalane.toml ... --at wire_scale=1,2`, schematic except the model rows (model_*, training), with the lane and model trained again at each scale. A run that failed gives no value.

| Row | Corner | Wires x1 | Wires x2 | Move | Unit |
|---|---|---|---|---|---|
| calibration_trip | tt | 0.781 | 0.781 | +0 | mV |
| calibration_trip | ss | 0.586 | 0.586 | +0 | mV |
| calibration_trip | ff | 1.074 | 0.977 | -0.097 | mV |
| centre_code_a | tt | 7 | 31 | +24 | code |
| centre_code_a | ss | 16 | 4 | -12 | code |
| centre_code_a | ff | 24 | 15 | -9 | code |
| centre_code_b | tt | 8 | 0 | -8 | code |
| centre_code_b | ss | 18 | 5 | -13 | code |
| centre_code_b | ff | 25 | 17 | -8 | code |
| comparator_resolve_slow | tt | 32.38 | 35.43 | +3.05 | ps |
| comparator_resolve_slow | ss | 42.96 | 48.05 | +5.09 | ps |
| comparator_resolve_slow | ff | 26.34 | 28.19 | +1.85 | ps |
| delay_monotonic | tt | 1.476 | 1.186 | -0.29 | ps |
| delay_monotonic | ss | 0.735 | 0.649 | -0.086 | ps |
| delay_monotonic | ff | 1.129 | 0.925 | -0.204 | ps |
| delay_span_fast | tt | 54.99 | 44.48 | -10.5 | ps |
| delay_span_fast | ss | 71.21 | 55.13 | -16.1 | ps |
| delay_span_fast | ff | 41.02 | 33.54 | -7.48 | ps |
| delay_step_slow | tt | 1.985 | 1.608 | -0.377 | ps |
| delay_step_slow | ss | 2.858 | 2.342 | -0.516 | ps |
| delay_step_slow | ff | 1.455 | 1.206 | -0.249 | ps |
| energy | tt | 0.2217 | 0.2312 | +0.0095 | pJ/bit |
| energy | ss | 0.1766 | no value, the run failed | no value, the run failed | pJ/bit |
| energy | ff | 0.2786 | 0.2889 | +0.0103 | pJ/bit |
| energy_stretch | tt | 0.2217 | 0.2312 | +0.0095 | pJ/bit |
| energy_stretch | ss | 0.1766 | no value, the run failed | no value, the run failed | pJ/bit |
| energy_stretch | ff | 0.2786 | 0.2889 | +0.0103 | pJ/bit |
| mismatch_sigma | tt | 11.79 | 11.79 | +0 | mV |
| mismatch_sigma | ss | 11.79 | 11.79 | +0 | mV |
| mismatch_sigma | ff | 11.79 | 11.79 | +0 | mV |
| model_agreement | tt | 3.632 | 5.177 | +1.54 | % |
| model_agreement | ss | 5.823 | no value, the run failed | no value, the run failed | % |
| model_agreement | ff | 3.249 | 3.833 | +0.584 | % |
| model_eye_height | tt | 179.3 | 177.4 | -1.9 | mV |
| model_eye_height | ss | 118.4 | no value, the run failed | no value, the run failed | mV |
| model_eye_height | ff | 179.1 | 180.3 | +1.2 | mV |
| model_eye_width | tt | 0.5657 | 0.5555 | -0.0102 | UI |
| model_eye_width | ss | 0.4438 | no value, the run failed | no value, the run failed | UI |
| model_eye_width | ff | 0.5437 | 0.545 | +0.0013 | UI |
| neighbours | tt | 15 | 15 | +0 |  |
| neighbours | ss | 15 | no value, the run failed | no value, the run failed |  |
| neighbours | ff | 15 | 15 | +0 |  |
| offset_beyond_reach | tt | 0 | 0 | +0 |  |
| offset_beyond_reach | ss | 0 | 0 | +0 |  |
| offset_beyond_reach | ff | 0 | 0 | +0 |  |
| offset_samples | tt | 40 | 40 | +0 |  |
| offset_samples | ss | 40 | 40 | +0 |  |
| offset_samples | ff | 40 | 40 | +0 |  |
| offset_trimmed | tt | 1.75 | 1.865 | +0.115 | mV |
| offset_trimmed | ss | 1.575 | 3.06 | +1.49 | mV |
| offset_trimmed | ff | 2 | 2 | +0 | mV |
| offset_untrimmed | tt | 51.39 | 51.08 | -0.309 | mV |
| offset_untrimmed | ss | 53.66 | 52.99 | -0.674 | mV |
| offset_untrimmed | ff | 50.3 | 50.16 | -0.14 | mV |
| pad_eye_height_slow | tt | 230.6 | 227.8 | -2.8 | mV |
| pad_eye_height_slow | ss | 194.9 | no value, the run failed | no value, the run failed | mV |
| pad_eye_height_slow | ff | 243.4 | 242 | -1.4 | mV |
| pad_eye_width_slow | tt | 0.7812 | 0.7656 | -0.0156 | UI |
| pad_eye_width_slow | ss | 0.7344 | no value, the run failed | no value, the run failed | UI |
| pad_eye_width_slow | ff | 0.7656 | 0.75 | -0.0156 | UI |
| prbs | tt | 0 | 0 | +0 | bits |
| prbs | ss | 0 | no value, the run failed | no value, the run failed | bits |
| prbs | ff | 0 | 0 | +0 | bits |
| prbs_bits | tt | 128 | 128 | +0 | bits |
| prbs_bits | ss | 128 | no value, the run failed | no value, the run failed | bits |
| prbs_bits | ff | 128 | 128 | +0 | bits |
| prbs_typical | tt | 0 | 0 | +0 | bits |
| prbs_typical | ss | 0 | no value, the run failed | no value, the run failed | bits |
| prbs_typical | ff | 0 | 0 | +0 | bits |
| prbs_typical_bits | tt | 128 | 128 | +0 | bits |
| prbs_typical_bits | ss | 128 | no value, the run failed | no value, the run failed | bits |
| prbs_typical_bits | ff | 128 | 128 | +0 | bits |
| rx_duty_high | tt | 50.97 | 51.51 | +0.54 | % |
| rx_duty_high | ss | 50.65 | no value, the run failed | no value, the run failed | % |
| rx_duty_high | ff | 51.68 | 51.94 | +0.26 | % |
| rx_duty_low | tt | 50.82 | 51.28 | +0.46 | % |
| rx_duty_low | ss | 50.29 | no value, the run failed | no value, the run failed | % |
| rx_duty_low | ff | 51.55 | 51.77 | +0.22 | % |
| supply_ripple | tt | 14.38 | 14.41 | +0.03 | mV |
| supply_ripple | ss | 12.44 | no value, the run failed | no value, the run failed | mV |
| supply_ripple | ff | 15.98 | 16.07 | +0.09 | mV |
| training | tt | 0 | 0 | +0 |  |
| training | ss | 0 | no value, the run failed | no value, the run failed |  |
| training | ff | 0 | 0 | +0 |  |
| trim_high | tt | 64.15 | 61.62 | -2.53 | mV |
| trim_high | ss | 64.78 | 61.6 | -3.18 | mV |
| trim_high | ff | 72.88 | 70.84 | -2.04 | mV |
| trim_low | tt | -67.32 | -64.35 | +2.97 | mV |
| trim_low | ss | -66.71 | -62.79 | +3.92 | mV |
| trim_low | ff | -76.33 | -74.06 | +2.27 | mV |
| trim_monotonic | tt | 1.896 | 1.824 | -0.0715 | mV |
| trim_monotonic | ss | 1.905 | 1.802 | -0.104 | mV |
| trim_monotonic | ff | 2.085 | 2.049 | -0.036 | mV |
| trim_step | tt | 2.478 | 2.351 | -0.126 | mV |
| trim_step | ss | 2.434 | 2.294 | -0.141 | mV |
| trim_step | ff | 2.837 | 2.771 | -0.0656 | mV |

The tool's verdict on each row over both wire scales:

| Row | Limit | Status |
|---|---|---|
| PRBS7 bit errors, whole transistor lane, typical corner | at most 0 | not measured |
| PRBS7 bits compared, typical corner | at least 127 | not measured |
| PRBS7 bit errors with neighbours switching | at most 0 | not measured |
| PRBS7 bits compared | at least 127 | not measured |
| neighbour drivers switching their own patterns | at least 15 | not measured |
| eye height at the receiver pad | at least 80 | not measured |
| eye width at the receiver pad | at least 0.5 | not measured |
| offset after trim, worst over the mismatch run | at most 10 | met on the schematic |
| comparators trimmed in the mismatch run | at least 40 | met on the schematic |
| sigma of the threshold offsets drawn | at least 11.5, at most 12.5 | met on the schematic |
| offset before trim, worst over the mismatch run (reported) | no limit | measured on the schematic (stretch) |
| largest delay-line step | at most 3 | met on the schematic |
| delay-line span, code 0 to 31 | at least 40 | missed on the schematic |
| smallest delay-line step (monotonic when not negative) | at least 0 | met on the schematic |
| driver supply ripple, all neighbours switching | at most 40 | not measured |
| estimated eye height at 1e-12, 16 lanes, crosstalk and droop | at least 30 | not measured |
| estimated eye width at 1e-12, 16 lanes, crosstalk and droop | at least 0.4 | not measured |
| training failures of the logic on the model | at most 0 | not measured |
| model against transistors, pad eye height | at most 20 | not measured |
| data lane and a sixteenth of the clock lane | at most 0.55 | not measured (stretch) |
| time to resolve 10 mV | at most 45 | missed on the schematic (stretch) |
| comparator trip in calibration mode against data mode, both comparators | at most 2 | met on the schematic |
| delay code whose sampling instant lies nearest the pad-eye centre, comparator A | at least 4, at most 27 | missed on the schematic |
| delay code whose sampling instant lies nearest the pad-eye centre, comparator B | at least 4, at most 27 | missed on the schematic |
| lowest RX clock duty cycle over the compared bits | at least 48 | not measured |
| highest RX clock duty cycle over the compared bits | at most 52 | not measured |
| comparator trip at trim code 0 | at most -60 | met on the schematic |
| comparator trip at trim code 63 | at least 60 | met on the schematic |
| smallest trip step between neighbouring trim codes | at least 0 | met on the schematic |
| largest trip step between neighbouring trim codes | at most 2.9 | met on the schematic |
| comparators of the mismatch run whose trim walk reaches code 0 or 63 without a flip, which fails calibration | at most 0 | met on the schematic |
