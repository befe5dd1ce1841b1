# the 1-2-5 points and more between them from 0.05 to 2 ns, closest where the output slew bends as the input ramp
# overtakes the output's own (0.2 to 0.75 ns): between the 1-2-5 points alone, linear interpolation read the fall
# slews of MCML_INV, MCML_AND2 and MCML_DLAT up to 12% off at the centres of the table, and with these points up to
# 8.5%, the rest of it along the load axis
SLEWS_NS = (0.01, 0.02, 0.05, 0.075, 0.1, 0.15, 0.2, 0.275, 0.35, 0.425, 0.5, 0.625, 0.75, 1.0, 1.5, 2.0)
LOADS_PF = (0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16)

# related (enable) and constrained (D) slews of the latch's setup, hold and pulse tables
CONSTRAINT_SLEWS_NS = (0.01, 0.2, 2.0)

# inputs swing from vdd - 0.3 V to vdd; an output 0 lies at most 0.25 V and a 1 at least 0.05 V below vdd
INPUT_SWING_V = 0.3
OUTPUT_LOW_BELOW_VDD = 0.25
OUTPUT_HIGH_BELOW_VDD = 0.05

# shares of each signal's own swing, from its value at the start and at the end of a window
DELAY_SHARE = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8

# the typical point that the Verilog specify block takes
SPECIFY_SLEW_NS = 0.2
SPECIFY_LOAD_PF = 0.04


def ramp(slew):
    """The time a straight full-swing ramp takes, for a slew measured between the slew thresholds."""
    return slew / (SLEW_UPPER - SLEW_LOWER)


def input_levels(vdd):
    return vdd - INPUT_SWING_V, vdd
