CLOCK_HZ = 128e3     # fs
VREF_V = 0.030       # VREFP - VREFN, nominal
OFFSET_V = 0.0       # comparator threshold
HOLD_CLOCKS = 8      # CLK rises with HOLD high after TEST rises, as in the period counter
TEST_PHASE = 1       # the benches raise TEST 100 ns after CLK rises
