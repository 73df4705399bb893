# Record schedule

# Band holds (deck time)
HOLD_LEVELS_V = (0.60, 0.75, 0.85, 0.97)
HOLD_NS = 100.0
EDGE_NS = 2.0
SETTLED_AVERAGE_NS = 20.0

# Lead-in and window (deck time)
LEAD_IN_NS = 100.0
WINDOW_START_NS = len(HOLD_LEVELS_V) * HOLD_NS + LEAD_IN_NS
WINDOW_NS = 2000.0
MODEL_WINDOW_NS = 20000.0

# Envelope scaling
ENV_ZERO_V = 0.55
ENV_CLIP_V = 1.05
PAPR_DB = 7.5

# Designed trip levels
THRESHOLDS_V = (0.70, 0.80, 0.90)
TRIP_OFFSET_V = 0.005
TRIP_UP_V = tuple(round(level + TRIP_OFFSET_V, 6) for level in THRESHOLDS_V)
TRIP_DOWN_V = tuple(round(level - TRIP_OFFSET_V, 6) for level in THRESHOLDS_V)

# Step rules
OPTIONAL_MARGIN_V = 0.015
CLUSTER_GAP_NS = 30.0
LEVEL_BAND_V = 0.050
MIN_DWELL_NS = 10.0
MATCH_NS = 30.0
MIN_REQUIRED_STEPS = 8


def hold_window_ns(band):
    """Span over which the settled output of a band is averaged."""
    end = (band + 1) * HOLD_NS
    return end - SETTLED_AVERAGE_NS, end
