"""What the statistical eye assumes rather than measures. Its error rates are estimates."""

from bhalane import floorplan_loads, lane

UI = lane.UI
VREF = lane.VREF
TARGET_BER = 1e-12

# time and voltage grids
SAMPLES_PER_UI = 256
SPAN_UI = 64
VOLT_STEP = 0.25e-3

# pads and termination at nominal, scaled by the corner
PAD_FARADS = 150e-15
TERMINATION_OHMS = 50.0

# Each pad carries its floorplan wire as well: the driver's on the near die and the
# comparators' on the far die
NEAR_PAD_WIRE = "tx_wire_driver_pad"
FAR_PAD_WIRE = "rx_wire_pad_comparator"

# Random jitter on the data and the clock launch edges, Gaussian, uncorrelated
RANDOM_JITTER_PS = 0.3
RANDOM_JITTER_EDGES = 2

# Deterministic jitter, dual Dirac, peak to peak: the TX duty-cycle distortion and mux data
# jitter of the timing budget, which no block bench of the model measures
DETERMINISTIC_JITTER_PS = 5.0

# Lane-to-lane skew of the bundle: every neighbour sits at its own worst phase within it
NEIGHBOUR_SKEW_PS = 10.0

# The clock is launched from ck8 Q, a quarter ck8 period after the data
CLOCK_LAUNCH_UI = 0.5

# The victim sends PRBS7; the neighbours' bits are independent and equally likely
PATTERN = "prbs7"


def pad_farads(scales, wire):
    """A pad and its floorplan wire at a corner, F.

    wire_scale comes from scales if given there, else from the run (see floorplan_loads).
    """
    wire_scale = scales["wire_scale"] if "wire_scale" in scales else floorplan_loads.wire_scale()
    return scales["cap_scale"] * (PAD_FARADS + wire_scale * floorplan_loads.load(wire))


def table():
    """The assumptions as a plain dict, for reports."""
    return {"target_ber": TARGET_BER,
            "random_jitter_ps_per_edge": RANDOM_JITTER_PS,
            "random_jitter_edges": RANDOM_JITTER_EDGES,
            "deterministic_jitter_ps_pp": DETERMINISTIC_JITTER_PS,
            "neighbour_skew_ps": NEIGHBOUR_SKEW_PS,
            "clock_launch_ui": CLOCK_LAUNCH_UI,
            "pattern": PATTERN,
            "neighbour_bits": "independent, equally likely",
            "voltage_noise": "comparator noise_mv (the larger of both), Gaussian",
            "droop": "uniform over mean_drop_mv +- ripple_mv/2, on the driver's high level",
            "vref_v": VREF}
