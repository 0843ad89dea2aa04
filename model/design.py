CLOCK_HZ = 128e3     # fs
VREF_V = 0.030       # VREFP - VREFN, nominal
OFFSET_V = 0.0       # comparator threshold
START_HOLD_CLOCKS = 8  # decisions kept cleared after TEST rises
