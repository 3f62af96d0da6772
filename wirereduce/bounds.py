"""The bounds every bench, the rail and the report judge by."""

# clock bench, ratio = |model - flat| / max(share |flat|, floor)
CLOCK_SHARE = 0.05
CLOCK_FLOOR_PS = 2.0
PASS_MAX = 1.0
CLOCK_CONTROL_MIN = 2.0
WIRE_DELAY_MIN_PS = 10.0
NOISE_SHARE = 0.1

# rail, per port max(share of its peak droop, floor)
RAIL_SHARE = 0.05
RAIL_FLOOR_MV = 1.0
RAIL_CONTROL_MIN = 2.0
GRID_DROOP_MIN_MV = 20.0
STEP_SHARE = 0.1

# norton currents, share of the grid-wide peak port current
NORTON_SHARE = 0.05
