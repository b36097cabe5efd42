# ------------------------------------------------------------------------
# grid.py  table indexes and thresholds of the row cells
# ------------------------------------------------------------------------
"""The kit's own 7 x 7 index values, so that sg13dp and kit cells compare
at the same points.  Slews are 20 to 80 % times in ns, loads in pF."""

SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# screening point of the side states, the middle of both indexes
SCREEN = (3, 3)

DELAY_PCT = 50
SLEW_LOW_PCT = 20
SLEW_HIGH_PCT = 80

# full swing of a straight ramp whose 20 to 80 % time is the slew
RAMP_PER_SLEW = 1 / 0.6
