"""Channel constants shared by the bench stimuli and the measurements."""

CHIP_S = 1e-9
WINDOW_CHIPS = 32
WINDOW_S = WINDOW_CHIPS * CHIP_S
FULL_SCALE_PEAK = 0.4  # differential, held output
CARRIER_DBFS = -1.0
