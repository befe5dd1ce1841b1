# the 1-2-5 points and three more where the output slew bends as the input ramp overtakes the output's own (0.2 to
# 0.75 ns); sixteen points read the fall slews of the schematics' tables up to 8.5% off at the centres, and the run
# time of the latch on its extracted netlist keeps the index at ten
SLEWS_NS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 2.0)
LOADS_PF = (0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16)

# related (enable) and constrained (D) slews of the latch's setup, hold and pulse tables
CONSTRAINT_SLEWS_NS = (0.01, 0.2, 2.0)
# loads on Q and Q_N, the latch's storage nodes, of the setup, hold and pulse tables: the ends of the load index, and
# between them one MCML_INV, the least load in use, whose inputs read 35.1 to 35.3 fF; an MCML input loads the latch
# more than its capacitance lumped would, so that point is searched with the gate itself, its outputs on the specify
# point's load
CONSTRAINT_LOADS_PF = (LOADS_PF[0], 0.035, LOADS_PF[-1])
CONSTRAINT_GATES = {1: "MCML_INV"}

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
