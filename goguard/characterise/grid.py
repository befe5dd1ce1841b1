# the kit's 7 by 7 index (TIMING_DELAY_7x7ds1 of $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib)
# with points added where linear interpolation ran past 3% or 2 ps: below 0.0234 pF, where delay bends most, and
# between the fast slews; the kit's own points stay, so tables compare with the kit's at shared points
SLEWS_NS = (0.0186, 0.05, 0.0966, 0.13, 0.174, 0.25, 0.3294, 0.48, 0.6408, 0.95, 1.263, 1.9, 2.5074)
LOADS_PF = (0.001, 0.002, 0.004, 0.007, 0.012, 0.017, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)

INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
SLEW_DERATE = 1.0

# the typical point that the Verilog specify block takes
SPECIFY_SLEW_NS = 0.0966
SPECIFY_LOAD_PF = 0.0234

AREA_PER_SITE_UM2 = 0.48 * 5.04


def ramp(slew):
    """The time a straight rail-to-rail ramp takes, for a slew measured between the slew thresholds."""
    return slew * SLEW_DERATE / (SLEW_UPPER - SLEW_LOWER)
