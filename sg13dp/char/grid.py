# ------------------------------------------------------------------------
# grid.py  table indexes and thresholds of the row cells
# ------------------------------------------------------------------------
"""Slews are 20 to 80 % times in ns, loads in pF.  The kit's own 7 x 7
index values are all kept, so that sg13dp and kit cells compare at the
same points."""

SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

# Between 1 fF and 23.4 fF the delay at large input slews bends too
# sharply for bilinear interpolation on the kit's index alone.
ADDED_LOADS_PF = (0.004, 0.01)
LOADS_PF = tuple(sorted(KIT_LOADS_PF + ADDED_LOADS_PF))

# point at which the input capacitance of each side state is taken
CAPACITANCE_POINT = (0.3294, 0.0648)

DELAY_PCT = 50
SLEW_LOW_PCT = 20
SLEW_HIGH_PCT = 80

# full swing of a straight ramp whose 20 to 80 % time is the slew
RAMP_PER_SLEW = 1 / 0.6
