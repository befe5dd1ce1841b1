from goguard.tech import RULES

ROW_HEIGHT = 5.04
SITE_WIDTH = 0.48
SITE_NAME = "GR_SITE"
TRACK_X = 0.48
TRACK_Y = 0.42

# rails
RAIL_WIDTH = 0.44
VSS_Y = 0.0
VDD_Y = ROW_HEIGHT

# ring strips, as (bottom, top)
RING_WIDTH = 0.30
PTAP_RAIL = (-RING_WIDTH / 2, RING_WIDTH / 2)
PTAP_INNER = (1.98, 2.28)
NTAP_INNER = (2.76, 3.06)
NTAP_RAIL = (ROW_HEIGHT - RING_WIDTH / 2, ROW_HEIGHT + RING_WIDTH / 2)

# side bars straddle the cell edge, so neighbours overlap into one bar
BAR_HALF = RING_WIDTH / 2

# implants and well
IMPLANT_OVER_BAR = 0.03
PSD_PAST_EDGE = BAR_HALF + IMPLANT_OVER_BAR
PTAP_PSD_RAIL = (PTAP_RAIL[0] - IMPLANT_OVER_BAR, PTAP_RAIL[1] + IMPLANT_OVER_BAR)
PTAP_PSD_INNER = (PTAP_INNER[0] - IMPLANT_OVER_BAR, PTAP_INNER[1] + IMPLANT_OVER_BAR)
PMOS_PSD = (3.20, NTAP_RAIL[0] - IMPLANT_OVER_BAR)
NWELL_BOTTOM = 2.52
NWELL_PAST_EDGE = 0.39
NWELL_TOP = NTAP_RAIL[1] + 0.24

# device regions, as (bottom, top) of the diffusion
NMOS_REGION = (0.48, 1.54)
PMOS_REGION = (3.50, 4.56)
NMOS_PAD = (1.61, 1.91)
PMOS_PAD = (3.13, 3.43)
DEVICE_MARGIN = PSD_PAST_EDGE + RULES["Activ.pSD.space"]
GATE_EXTENSION = 0.18
MAX_FINGER = NMOS_REGION[1] - NMOS_REGION[0]

# contacts
CONT = RULES["Cont.width"]
CONT_SPACE = RULES["Cont.space"]
CONT_IN_ACTIV = 0.07
CONT_IN_POLY = 0.07
CONT_M1_END = 0.05
CONT_GATE_SPACE = RULES["Cont.GatPoly.space"]
GATE_LENGTH = 0.13
SD_WIDTH = CONT_IN_ACTIV + CONT + CONT_GATE_SPACE
PAD_SIZE = CONT + 2 * CONT_IN_POLY
RAIL_CONT_PITCH = SITE_WIDTH

LEF_OBS_LAYERS = ("Metal1",)


def check():
    assert abs(ROW_HEIGHT - 12 * TRACK_Y) < 1e-9
    assert PTAP_INNER[1] - PTAP_INNER[0] >= RING_WIDTH - 1e-9
    assert NTAP_INNER[1] - NTAP_INNER[0] >= RING_WIDTH - 1e-9
    assert PTAP_INNER[1] + RULES["NWell.Activ.space"] <= NWELL_BOTTOM + 1e-9
    assert NWELL_BOTTOM + RULES["NWell.Activ.space"] <= NTAP_INNER[0] + 1e-9
    assert NMOS_PAD[0] - NMOS_REGION[1] >= RULES["Activ.GatPoly.space"] - 1e-9
    assert PTAP_INNER[0] - NMOS_PAD[1] >= RULES["Activ.GatPoly.space"] - 1e-9
    assert PMOS_REGION[0] - PMOS_PAD[1] >= RULES["Activ.GatPoly.space"] - 1e-9
    assert PMOS_PAD[0] - NTAP_INNER[1] >= RULES["Activ.GatPoly.space"] - 1e-9
    assert PMOS_PSD[1] - PMOS_PSD[0] >= RULES["pSD.width"]


check()
