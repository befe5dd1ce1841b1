import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from goguard import kit

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "bench_mcml"
VDD = 1.2

# rppd with the kit's sheet parameter, so that alterparam rsh_rppd moves it
RPPD = """
.param rsh_rppd = 260
.subckt rppd 1 2 bn w=0.5u l=1u b=0 m=1
r1 1 2 {rsh_rppd * ((b + 1) * l + 0.727u * b) / (w + 0.006u) / m}
.ends rppd
"""

# stand-in cell with a 50 uA tail at VBN = 0.5 V and 6 kOhm loads, which move by sheet_share per 10% of sheet
INV = """
.param sheet_share = 0 vbn_gain = 20 high_extra = 0 low_extra = 0 probe_shunt = 0 load_scale = 1 y_n_scale = 1
.subckt MCML_INV A A_N Y Y_N VBN VBP VDD VSS
rly VDD Y {6k * load_scale * (1 + sheet_share * (rsh_rppd - 260) / 26)}
rlyn VDD Y_N {6k * load_scale * y_n_scale * (1 + sheet_share * (rsh_rppd - 260) / 26)}
bony Y VSS i = 50u * exp(vbn_gain * (v(VBN) - 0.5)) * (1 + high_extra * u(v(A) - v(A_N)) + low_extra * u(v(A_N) - v(A))) * 0.5 * (1 + tanh((v(A) - v(A_N)) / 0.15))
bonyn Y_N VSS i = 50u * exp(vbn_gain * (v(VBN) - 0.5)) * (1 + high_extra * u(v(A) - v(A_N)) + low_extra * u(v(A_N) - v(A))) * 0.5 * (1 - tanh((v(A) - v(A_N)) / 0.15))
rshunt Y_N VDD {1 / (probe_shunt + 1e-30)}
cvbp VBP VSS 200f
.ends MCML_INV
"""

# stand-in bias with VBN, VBP and VBP2 behind second-order filters and replica nodes off by replica_error and
# replica2_error; every tail follows the IREF current (iref_track) and, with isw_track, the ISW drop. The filters'
# capacitors move by cap_share and vbn_cap_share per 10% of sheet, and drift_wcs drifts VBP at res_wcs alone.
BIAS = """
.param replica_error = 0 vbp_share = 0.42 drift = 0 iref_track = 1 isw_track = 0 vbn_drift = 0
.param replica2_error = 0 vbp2_share = 0.46 drift2 = 0
.param vbn_damping = 100k vbn_damping_down = 100k
.param cap_share = 0 vbn_cap_share = 0 drift_wcs = 0
.subckt MCML_BIAS IREF ISW VBN VBP VBP2 VDD VSS
rref IREF VSS 50k
xsw1 VDD sw1 VSS rppd w=0.5u l=19.48u b=0 m=1
xsw2 sw1 sw2 VSS rppd w=0.5u l=19.48u b=0 m=1
xsw3 sw2 ISW VSS rppd w=0.5u l=19.48u b=0 m=1
bvbn vbndrive VSS v = 0.5 * min(v(VDD) / 1.2, 1) + vbn_drift * time +
+ (iref_track * ln(max(v(IREF), 1e-3) / 0.5) + isw_track * ln(max(v(VDD) - v(ISW), 1e-3) / 0.3)) / {max(vbn_gain, 1)}
bvbndamp vbndrive vbnmid i = v(vbndrive, vbnmid) / (time < 7u ? {vbn_damping} : {vbn_damping_down})
lvbn vbnmid VBN 1m
cvbn VBN VSS {1p * (1 + vbn_cap_share * (rsh_rppd - 260) / 26)}
bdrive drive VSS v = {vbp_share} * v(VDD) + (drift + drift_wcs * max(rsh_rppd - 280, 0) / 6) * time
rdamp drive mid {damping}
ltune mid VBP 1m
cvbp VBP VSS {1p * (1 + cap_share * (rsh_rppd - 260) / 26)}
brep rep VSS v = v(VDD) - (v(VDD) - v(ISW)) * (1 + replica_error)
bdrive2 drive2 VSS v = {vbp2_share} * v(VDD) + {drift2} * time
rdamp2 drive2 mid2 {damping2}
ltune2 mid2 VBP2 1m
cvbp2 VBP2 VSS {1p * (1 + cap_share * (rsh_rppd - 260) / 26)}
brep2 rep2 VSS v = v(VDD) - (v(VDD) - v(ISW)) * (1 + replica2_error)
.ends MCML_BIAS
"""

# stand-in two-level cells with 6 kOhm loads and a 50 uA tail. A lower device's drain sits only up_off or src_off
# above the tail while it is off, so a bench that read the OFF copy would report that small Vds. The 0.5 mV on one
# follower keeps the lower pair from an exact tie at the sweep's zero. While the lower pair is fully steered, the
# upper pair's common source dips by up_dip or dsrc_dip at the upper crossing, and it follows the upper input's
# common mode by up_cm or src_cm.
STEER = """
.func steer(x, width) {0.5 * (1 + tanh(x / width))}
.param two_level_extra = 0
"""

AND2 = """
.param a_width = 0.02 b_width = 0.15 a_offset = 0 and2_shift = 0.25 and2_vgs = 0.6 up_on = 0.6 up_off = 0.05 up_share = 0
.param and2_leak = 0 leak_share = 0 and2_y_n_scale = 1 up_dip = 0 up_cm = 0
.subckt MCML_AND2 A A_N B B_N Y Y_N VBN VBP2 VDD VSS
xsb bs VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1
xsbn bsn VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1
bfb VDD bs i = v(B) - and2_shift + 0.0005 - v(bs)
bfbn VDD bsn i = v(B_N) - and2_shift - v(bsn)
btail tail VSS v = max(v(bs), v(bsn)) - and2_vgs
bup up VSS v = v(tail) + up_on * (1 + up_share * (rsh_rppd - 260) / 26) * steer(v(B) - v(B_N), b_width) + up_off * (1 - steer(v(B) - v(B_N), b_width))
+ - up_dip * steer(v(B) - v(B_N) - 0.2, 0.01) * (1 - tanh((v(A) - v(A_N) + a_offset) / a_width) ^ 2) + up_cm * ((v(A) + v(A_N)) / 2 - vdd + 0.15)
rly VDD Y {6k * (1 + sheet_share * (rsh_rppd - 260) / 26)}
rlyn VDD Y_N {6k * and2_y_n_scale * (1 + sheet_share * (rsh_rppd - 260) / 26)}
bony Y VSS i = 50u * exp(vbn_gain * (v(VBN) - 0.5)) * (1 + two_level_extra) * (1 - steer(v(A) - v(A_N) + a_offset, a_width) * steer(v(B) - v(B_N), b_width))
bonyn Y_N VSS i = 50u * exp(vbn_gain * (v(VBN) - 0.5)) * (1 + two_level_extra) * steer(v(A) - v(A_N) + a_offset, a_width) * steer(v(B) - v(B_N), b_width)
bleak Y_N VSS i = and2_leak * (1 + leak_share * (rsh_rppd - 260) / 26) * (1 - steer(v(B) - v(B_N), b_width))
cvbp2 VBP2 VSS 400f
.ends MCML_AND2
"""

# in hold the stand-in latch steers its tail by tanh of its own output, scaled by hold_level and by hold_cm per volt
# of CLK's common mode below VDD - 0.15 V
DLAT = """
.param clk_width = 0.02 d_width = 0.15 d_offset = 0 hold_level = 1 dlat_shift = 0.25 dlat_vgs = 0.6
.param dsrc_on = 0.6 hsrc_on = 0.6 src_off = 0.05 dlat_q_n_scale = 1 dsrc_dip = 0 src_cm = 0 hold_cm = 0
.subckt MCML_DLAT D D_N CLK CLK_N Q Q_N VBN VBP2 VDD VSS
xsc cs VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1
xscn csn VBN VSS VSS sg13_lv_nmos w=4.92u l=2u ng=1 m=1
bfc VDD cs i = v(CLK) - dlat_shift + 0.0005 - v(cs)
bfcn VDD csn i = v(CLK_N) - dlat_shift - v(csn)
btail tail VSS v = max(v(cs), v(csn)) - dlat_vgs
bdsrc dsrc VSS v = v(tail) + dsrc_on * steer(v(CLK) - v(CLK_N), clk_width) + src_off * (1 - steer(v(CLK) - v(CLK_N), clk_width))
+ - dsrc_dip * steer(v(CLK) - v(CLK_N) - 0.2, 0.01) * (1 - tanh((v(D) - v(D_N) + d_offset) / d_width) ^ 2) + src_cm * ((v(D) + v(D_N)) / 2 - vdd + 0.15)
bhsrc hsrc VSS v = v(tail) + hsrc_on * (1 - steer(v(CLK) - v(CLK_N), clk_width)) + src_off * steer(v(CLK) - v(CLK_N), clk_width)
rlq VDD Q {6k * (1 + sheet_share * (rsh_rppd - 260) / 26)}
rlqn VDD Q_N {6k * dlat_q_n_scale * (1 + sheet_share * (rsh_rppd - 260) / 26)}
bonqn Q_N VSS i = 50u * exp(vbn_gain * (v(VBN) - 0.5)) * (1 + two_level_extra) * (steer(v(CLK) - v(CLK_N), clk_width) * steer(v(D) - v(D_N) + d_offset, d_width) + (1 - steer(v(CLK) - v(CLK_N), clk_width)) * (0.5 + 0.5 * hold_level * (1 + hold_cm * ((v(CLK) + v(CLK_N)) / 2 - vdd + 0.15)) * tanh((v(Q) - v(Q_N)) / 0.01)))
bonq Q VSS i = 50u * exp(vbn_gain * (v(VBN) - 0.5)) * (1 + two_level_extra) * (1 - steer(v(CLK) - v(CLK_N), clk_width) * steer(v(D) - v(D_N) + d_offset, d_width) - (1 - steer(v(CLK) - v(CLK_N), clk_width)) * (0.5 + 0.5 * hold_level * (1 + hold_cm * ((v(CLK) + v(CLK_N)) / 2 - vdd + 0.15)) * tanh((v(Q) - v(Q_N)) / 0.01)))
cvbp2 VBP2 VSS 400f
.ends MCML_DLAT
"""


# stand-in PMOS, square law with channel-length modulation pmos_lambda
PMOS = """
.param pmos_lambda = 0
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
bsd s d i = {125u * m * w / l} * max(v(s) - v(g) - 0.4, 0) ^ 2 * (1 + pmos_lambda * (v(s) - v(d)))
.ends sg13_lv_pmos
"""


# the benches read vds, vdss and ids of their kit-device copies, which a subcircuit of controlled sources can't give
NMOS = """
.model standin standin_nmos
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
nsg13_lv_nmos d g s b standin w={w} l={l} ng={ng} m={m}
.ends sg13_lv_nmos
"""

MODELS = {}


@pytest.fixture(scope="module", autouse=True)
def standin_nmos(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on PATH"
    model = tmp_path_factory.mktemp("standin") / "standin_nmos.osdi"
    done = subprocess.run(["openvaf", str(CASES / "standin_nmos.va"), "-o", str(model)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and model.exists(), done.stdout + done.stderr
    MODELS["nmos"] = model


def run(bench, *, params="", bias=BIAS, inv=INV, and2=AND2, dlat=DLAT, damping=10e3, damping2=100e3):
    deck = BENCHES / f"{bench}.sp"
    body = deck.read_text().split("\n", 1)[1]
    bias = bias.replace("{damping}", f"{damping:g}").replace("{damping2}", f"{damping2:g}")
    text = "\n".join(["* test of " + bench, ".param vdd=1.2", RPPD, PMOS, NMOS, STEER, inv, and2, dlat, bias, params, body, ".end"])
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(f"set num_threads=1\nosdi {MODELS['nmos']}\n")
        Path(folder, "bench.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "bench.sp"], capture_output=True, text=True, timeout=300, cwd=folder)
    log = done.stdout + done.stderr
    values = {}
    for name, number in re.findall(r"(?m)^\s*(?:\w+\d+\.|const\.)?(\w+)\s*=\s*(-?[\d.]+e[-+]\d+)", log):
        values[name] = float(number)
    errors = re.findall(r"(?m)^\s*(Error.*)$", log)
    return values, errors


def swing_at(share, rsh, tail=1.0):
    return 0.3 * (1 + share * (rsh - 260) / 26) * tail * math.tanh(2)


# mcml_inv_dc

@pytest.mark.parametrize("share", [0.5, -0.5])
def test_inv_dc_takes_the_worst_sheet_in_either_order(share):
    values, errors = run("mcml_inv_dc", params=f".param sheet_share = {share}")
    assert errors == []
    gains = {name: 2.0 * (1 + share * (rsh - 260) / 26) for name, rsh in (("typ", 260), ("bcs", 234), ("wcs", 286))}
    for name, gain in gains.items():
        assert values[f"av_{name}"] == pytest.approx(gain, rel=2e-3)
    assert values["av"] == pytest.approx(min(gains.values()), rel=2e-3)
    swings = [swing_at(share, rsh) for rsh in (260, 234, 286)]
    assert values["swing_v"] == pytest.approx(max(swings, key=lambda swing: abs(swing - 0.3)), rel=2e-3)
    assert values["vsr"] == pytest.approx(0.5 * (1 + math.tanh(2)), abs=1e-4)


@pytest.mark.parametrize("scale, tail", [(1, 0.95), (1.1, 1.05)])
def test_inv_dc_offset_swing_is_the_worse_sign(scale, tail):
    values, errors = run("mcml_inv_dc", params=f".param load_scale = {scale}")
    assert errors == []
    assert values["swing_offset_v"] == pytest.approx(swing_at(0, 260, scale * tail), rel=2e-3)
    assert values["tail_ua"] == pytest.approx(50, rel=1e-3)


@pytest.mark.parametrize("bench", ["mcml_inv_dc", "mcml_inv_swing"])
@pytest.mark.parametrize("scale", [0.9, 1.03])
def test_inv_dc_swing_takes_the_worse_output(bench, scale):
    values, errors = run(bench, params=f".param y_n_scale = {scale}")
    assert errors == []
    outputs = [swing_at(0, 260), swing_at(0, 260) * scale]
    assert values["swing_typ_v"] == pytest.approx(max(outputs, key=lambda swing: abs(swing - 0.3)), rel=2e-3)


@pytest.mark.parametrize("share", [0.5, -0.5])
def test_inv_swing_equals_the_full_bench_in_either_order(share):
    full, errors = run("mcml_inv_dc", params=f".param sheet_share = {share}")
    assert errors == []
    light, errors = run("mcml_inv_swing", params=f".param sheet_share = {share}")
    assert errors == []
    for name in ("swing_v", "swing_typ_v", "swing_bcs_v", "swing_wcs_v"):
        assert light[name] == pytest.approx(full[name], rel=1e-6)


def test_inv_swing_fails_when_an_output_is_left_open():
    inv = INV.replace(".subckt MCML_INV A A_N Y Y_N VBN VBP VDD VSS", ".subckt MCML_INV A A_N Y Y_NX VBN VBP VDD VSS")
    _, errors = run("mcml_inv_swing", inv=inv)
    assert errors


def test_inv_dc_fails_when_vbn_does_not_move_the_tail():
    _, errors = run("mcml_inv_dc", params=".param vbn_gain = 0")
    assert any("tail offset search" in error for error in errors)


def test_inv_dc_fails_when_the_off_output_ignores_the_probe():
    inv = INV.replace("rshunt Y_N VDD {1 / (probe_shunt + 1e-30)}", "vstuck Y_N VDD 0")
    _, errors = run("mcml_inv_dc", inv=inv)
    assert errors


# the stand-in two-level cells and NMOS, worked out by hand

SHEETS = (("typ", 260), ("bcs", 234), ("wcs", 286))
SWINGS = (0.30, 0.33)
TAIL = 50e-6


def levels(swing, steps):
    """Half-differential levels of one input over a plane, from low to high with both ends."""
    return [swing * (step / steps - 0.5) for step in range(steps + 1)]


def steer(x, width):
    return 0.5 * (1 + math.tanh(x / width))


def steer_slope(x, width):
    return 0.5 / width / math.cosh(x / width) ** 2


def saturation(vgs):
    return 0.05 * math.log1p(math.exp((vgs - 0.4) / 0.05))


def drain_current(vgs, vds):
    return 200e-6 * 16 / 0.26 * 0.5 * saturation(vgs) ** 2 * math.tanh(vds / 0.02)


def load(share, rsh, scale=1.0):
    return 6e3 * scale * (1 + share * (rsh - 260) / 26)


def farthest(swings):
    return max(swings, key=lambda swing: abs(swing - 0.3))


def on_headroom(gate, gate_n, tail, drain, drain_n):
    """Vds - Vdsat of whichever of the two lower devices carries more current."""
    if drain_current(gate - tail, drain - tail) >= drain_current(gate_n - tail, drain_n - tail):
        return drain - tail - saturation(gate - tail)
    return drain_n - tail - saturation(gate_n - tail)


AND2_DEFAULTS = dict(a_width=0.02, b_width=0.15, a_offset=0.0, and2_shift=0.25, and2_vgs=0.6, up_on=0.6, up_off=0.05,
                     up_share=0.0, and2_leak=0.0, leak_share=0.0, and2_y_n_scale=1.0, sheet_share=0.0, up_dip=0.0, up_cm=0.0)


def and2_state(p, rsh, a, b):
    """Y, Y_N, the OFF output's current and the tail current with half-differential inputs a and b."""
    fa, fb = steer(2 * a + p["a_offset"], p["a_width"]), steer(2 * b, p["b_width"])
    leak = p["and2_leak"] * (1 + p["leak_share"] * (rsh - 260) / 26) * (1 - fb)
    y = VDD - load(p["sheet_share"], rsh) * TAIL * (1 - fa * fb)
    y_n = VDD - load(p["sheet_share"], rsh, p["and2_y_n_scale"]) * (TAIL * fa * fb + leak)
    off = TAIL * (1 - fa * fb) if a > 0 and b > 0 else TAIL * fa * fb + leak
    return y, y_n, off, TAIL + leak


def and2_plane(p, rsh, swing):
    """{(a, b): (tail, pair)} over the plane of A and B at one swing, 60 steps a side, high levels at VDD."""
    common = VDD - swing / 2
    up_on = p["up_on"] * (1 + p["up_share"] * (rsh - 260) / 26)
    plane = {}
    for a in levels(swing, 60):
        dip = p["up_dip"] * (1 - math.tanh((2 * a + p["a_offset"]) / p["a_width"]) ** 2)
        for b in levels(swing, 60):
            bs = common + b - p["and2_shift"] + 0.0005
            bsn = common - b - p["and2_shift"]
            tail = max(bs, bsn) - p["and2_vgs"]
            fb = steer(2 * b, p["b_width"])
            up = tail + up_on * fb + p["up_off"] * (1 - fb) - dip * steer(2 * b - 0.2, 0.01) + p["up_cm"] * (common - VDD + 0.15)
            plane[(a, b)] = (tail - saturation(0.5), on_headroom(bs, bsn, tail, up, and2_state(p, rsh, a, b)[0]))
    return plane


def and2_headroom(p, rsh):
    """{swing: (tail, pair)}, each the least over that swing's plane."""
    planes = {swing: and2_plane(p, rsh, swing).values() for swing in SWINGS}
    return {swing: (min(tail for tail, _ in plane), min(pair for _, pair in plane)) for swing, plane in planes.items()}


def and2_figures(**changes):
    p = AND2_DEFAULTS | changes
    figures = {}
    for name, rsh in SHEETS:
        states = {(a, b): and2_state(p, rsh, a, b) for a in (0.15, -0.15) for b in (0.15, -0.15)}
        high = states.pop((0.15, 0.15))
        swings = [high[0] - state[0] for state in states.values()] + [state[1] - high[1] for state in states.values()]
        states[(0.15, 0.15)] = high
        both = load(p["sheet_share"], rsh) + load(p["sheet_share"], rsh, p["and2_y_n_scale"])
        leak = p["and2_leak"] * (1 + p["leak_share"] * (rsh - 260) / 26)
        gain_a = both * TAIL * steer(0.3, p["b_width"]) * steer_slope(p["a_offset"], p["a_width"])
        gain_b = (both * TAIL * steer(0.3 + p["a_offset"], p["a_width"]) - load(p["sheet_share"], rsh, p["and2_y_n_scale"]) * leak) * steer_slope(0, p["b_width"])
        planes = and2_headroom(p, rsh)
        figures[name] = dict(av_a=gain_a, av_b=gain_b, swing=farthest(swings), vsr=min(1 - off / total for _, _, off, total in states.values()),
                             tail=min(tail for tail, _ in planes.values()), pair=min(pair for _, pair in planes.values()),
                             **{f"headroom_{swing:.2f}": min(planes[swing]) for swing in SWINGS})
    return figures


DLAT_DEFAULTS = dict(clk_width=0.02, d_width=0.15, d_offset=0.0, hold_level=1.0, dlat_shift=0.25, dlat_vgs=0.6, dsrc_on=0.6,
                     hsrc_on=0.6, src_off=0.05, dlat_q_n_scale=1.0, sheet_share=0.0, dsrc_dip=0.0, src_cm=0.0, hold_cm=0.0)


def dlat_state(p, rsh, d, clk):
    """Q, Q_N and the OFF output's share of the tail with half-differential D and CLK inputs d and clk, on the branch with Q above Q_N for d > 0."""
    rq, rqn = load(p["sheet_share"], rsh), load(p["sheet_share"], rsh, p["dlat_q_n_scale"])
    fc, fd = steer(2 * clk, p["clk_width"]), steer(2 * d + p["d_offset"], p["d_width"])

    def share_n(x):
        return fc * fd + (1 - fc) * (0.5 + 0.5 * p["hold_level"] * math.tanh(x / 0.01))

    low, high = (1e-9, 1.0) if d > 0 else (-1.0, -1e-9)
    for _ in range(200):
        middle = (low + high) / 2
        if (rqn * share_n(middle) - rq * (1 - share_n(middle))) * TAIL - middle > 0:
            low = middle
        else:
            high = middle
    share = share_n(low)
    return VDD - rq * TAIL * (1 - share), VDD - rqn * TAIL * share, 1 - share if d > 0 else share


def dlat_plane(p, swing):
    """{(d, clk): (tail, clock)} over the plane of D (75 steps) and CLK (60 steps) at one swing, high levels at VDD."""
    common = VDD - swing / 2
    plane = {}
    for d in levels(swing, 75):
        dip = p["dsrc_dip"] * (1 - math.tanh((2 * d + p["d_offset"]) / p["d_width"]) ** 2)
        for clk in levels(swing, 60):
            cs = common + clk - p["dlat_shift"] + 0.0005
            csn = common - clk - p["dlat_shift"]
            tail = max(cs, csn) - p["dlat_vgs"]
            fc = steer(2 * clk, p["clk_width"])
            dsrc = tail + p["dsrc_on"] * fc + p["src_off"] * (1 - fc) - dip * steer(2 * clk - 0.2, 0.01) + p["src_cm"] * (common - VDD + 0.15)
            hsrc = tail + p["hsrc_on"] * (1 - fc) + p["src_off"] * fc
            plane[(d, clk)] = (tail - saturation(0.5), on_headroom(cs, csn, tail, dsrc, hsrc))
    return plane


def dlat_headroom(p):
    """{swing: (tail, clock)}, each the least over that swing's plane."""
    planes = {swing: dlat_plane(p, swing).values() for swing in SWINGS}
    return {swing: (min(tail for tail, _ in plane), min(clock for _, clock in plane)) for swing, plane in planes.items()}


def dlat_least_hold(p, rsh, swing):
    """Least held Q - Q_N over the taken one across the columns of D on the plane at one swing."""
    half = swing / 2
    weaker = p | dict(hold_level=p["hold_level"] * (1 + p["hold_cm"] * (0.15 - half)))
    ratios = []
    for d in levels(swing, 75):
        taken = dlat_state(weaker, rsh, d, half)
        held = dlat_state(weaker, rsh, d, -half)
        ratios.append((held[0] - held[1]) / (taken[0] - taken[1]))
    return min(ratios)


def dlat_figures(**changes):
    p = DLAT_DEFAULTS | changes
    figures = {}
    planes = dlat_headroom(p)
    tail = min(tail for tail, _ in planes.values())
    clock = min(clock for _, clock in planes.values())
    for name, rsh in SHEETS:
        transparent = {d: dlat_state(p, rsh, d, 0.15) for d in (0.15, -0.15)}
        hold = {d: dlat_state(p, rsh, d, -0.15) for d in (0.15, -0.15)}
        both = load(p["sheet_share"], rsh) + load(p["sheet_share"], rsh, p["dlat_q_n_scale"])
        figures[name] = dict(
            av=both * TAIL * steer(0.3, p["clk_width"]) * steer_slope(p["d_offset"], p["d_width"]),
            swing_transparent=farthest([transparent[0.15][0] - transparent[-0.15][0], transparent[-0.15][1] - transparent[0.15][1]]),
            swing_hold=farthest([hold[0.15][0] - hold[-0.15][0], hold[-0.15][1] - hold[0.15][1]]),
            vsr_transparent=min(1 - state[2] for state in transparent.values()),
            vsr_hold=min(1 - state[2] for state in hold.values()),
            tail=tail, clock=clock, **{f"headroom_{swing:.2f}": min(planes[swing]) for swing in SWINGS})
    return figures


def parameters(**values):
    return ".param " + " ".join(f"{name} = {value:g}" for name, value in values.items())


# mcml_and2_dc

@pytest.mark.parametrize("share", [0.5, -0.5])
def test_and2_dc_takes_the_worst_sheet_in_either_order(share):
    changes = dict(a_width=0.15, sheet_share=share)
    values, errors = run("mcml_and2_dc", params=parameters(**changes))
    assert errors == []
    figures = and2_figures(**changes)
    for name, figure in figures.items():
        assert values[f"av_{name}"] == pytest.approx(min(figure["av_a"], figure["av_b"]), rel=2e-3)
        assert values[f"swing_{name}_v"] == pytest.approx(figure["swing"], rel=2e-3)
    assert values["av"] == pytest.approx(min(min(figure["av_a"], figure["av_b"]) for figure in figures.values()), rel=2e-3)
    assert values["swing_v"] == pytest.approx(farthest([figure["swing"] for figure in figures.values()]), rel=2e-3)
    assert values["tail_ua"] == pytest.approx(50, rel=1e-4)


@pytest.mark.parametrize("a_width, b_width", [(0.15, 0.2), (0.2, 0.15)])
def test_and2_dc_gain_takes_the_weaker_input(a_width, b_width):
    values, errors = run("mcml_and2_dc", params=parameters(a_width=a_width, b_width=b_width))
    assert errors == []
    figure = and2_figures(a_width=a_width, b_width=b_width)["typ"]
    assert values["av_a"] == pytest.approx(figure["av_a"], rel=2e-3)
    assert values["av_b"] == pytest.approx(figure["av_b"], rel=2e-3)
    assert values["av"] == pytest.approx(min(figure["av_a"], figure["av_b"]), rel=2e-3)


# with a sharp A the state with B low sets the swing, with a sharp B the state with A low does
@pytest.mark.parametrize("a_width, b_width, scale", [(0.02, 0.15, 1.0), (0.25, 0.02, 1.0), (0.02, 0.15, 0.9), (0.02, 0.15, 1.03)])
def test_and2_dc_swing_takes_the_worst_state_and_output(a_width, b_width, scale):
    changes = dict(a_width=a_width, b_width=b_width, and2_y_n_scale=scale)
    values, errors = run("mcml_and2_dc", params=parameters(**changes))
    assert errors == []
    assert values["swing_typ_v"] == pytest.approx(and2_figures(**changes)["typ"]["swing"], rel=2e-3)


# a leak into Y_N with B low makes a B-low state the worst, without it the state with A and B high is
@pytest.mark.parametrize("leak", [0, 2e-6])
def test_and2_dc_vsr_takes_the_worst_state(leak):
    values, errors = run("mcml_and2_dc", params=parameters(and2_leak=leak))
    assert errors == []
    assert values["vsr"] == pytest.approx(and2_figures(and2_leak=leak)["typ"]["vsr"], abs=1e-5)


@pytest.mark.parametrize("share", [0.5, -0.5])
def test_and2_dc_vsr_takes_the_worst_sheet(share):
    changes = dict(and2_leak=2e-6, leak_share=share)
    values, errors = run("mcml_and2_dc", params=parameters(**changes))
    assert errors == []
    figures = and2_figures(**changes)
    for name, figure in figures.items():
        assert values[f"vsr_{name}"] == pytest.approx(figure["vsr"], abs=1e-5)
    assert values["vsr"] == pytest.approx(min(figure["vsr"] for figure in figures.values()), abs=1e-5)


@pytest.mark.parametrize("up_on", [0.6, 0.4])
def test_and2_dc_headroom_takes_the_lesser_of_tail_and_pair(up_on):
    values, errors = run("mcml_and2_dc", params=parameters(up_on=up_on))
    assert errors == []
    figure = and2_figures(up_on=up_on)["typ"]
    assert values["headroom_tail_v"] == pytest.approx(figure["tail"], abs=1e-4)
    assert values["headroom_pair_v"] == pytest.approx(figure["pair"], abs=1e-4)
    assert values["headroom_v"] == pytest.approx(min(figure["tail"], figure["pair"]), abs=1e-4)
    tail = VDD - 0.25 + 0.0005 - 0.6
    assert values["headroom_tail_high_v"] == pytest.approx(tail - saturation(0.5), abs=1e-4)
    assert values["headroom_pair_high_v"] == pytest.approx(up_on * steer(0.3, 0.15) + 0.05 * (1 - steer(0.3, 0.15)) - saturation(0.6), abs=1e-4)


def test_and2_dc_headroom_reads_only_the_on_device():
    # the OFF device of the lower pair sits 0.05 V above the tail with B low
    values, errors = run("mcml_and2_dc")
    assert errors == []
    figure = and2_figures()["typ"]
    assert figure["pair"] > 0.1
    assert values["headroom_pair_v"] == pytest.approx(figure["pair"], abs=1e-4)


@pytest.mark.parametrize("share", [0.5, -0.5])
def test_and2_dc_headroom_takes_the_worst_sheet(share):
    changes = dict(up_on=0.4, up_share=share)
    values, errors = run("mcml_and2_dc", params=parameters(**changes))
    assert errors == []
    figures = and2_figures(**changes)
    for name, figure in figures.items():
        assert values[f"headroom_{name}_v"] == pytest.approx(min(figure["tail"], figure["pair"]), abs=1e-4)
    assert values["headroom_v"] == pytest.approx(min(min(figure["tail"], figure["pair"]) for figure in figures.values()), abs=1e-4)


# Y equals Y_N at an A offset of about 0.3004 V with B high
@pytest.mark.parametrize("offset, fails", [(0.29, False), (0.31, True)])
def test_and2_dc_fails_just_past_the_wrong_logic(offset, fails):
    _, errors = run("mcml_and2_dc", params=parameters(a_offset=offset))
    assert any("Y is not A and B" in error for error in errors) == fails


def test_and2_dc_fails_when_the_off_output_ignores_the_probe():
    and2 = AND2.replace("rly VDD Y ", "vstuck Y VDD 0\nrunused VDD unused ")
    _, errors = run("mcml_and2_dc", and2=and2)
    assert any("did not fall under the 1 uA test current" in error for error in errors)


@pytest.mark.parametrize("net", ["tail", "bs", "bsn", "up"])
def test_and2_dc_names_a_missing_net(net):
    and2 = re.sub(rf"(?<![\w(]){net}(?![\w)])", f"{net}_renamed", AND2.split(".subckt", 1)[1])
    and2 = AND2.split(".subckt", 1)[0] + ".subckt" + and2.replace(f"v({net})", f"v({net}_renamed)")
    _, errors = run("mcml_and2_dc", and2=and2)
    assert any(f"mcml_and2_dc: net xdut.{net} is missing" in error for error in errors)


# a failing element on one input's common mode stops the plane of that swing alone
FAILING = """
rfail nfail VSS 1g
bfail nfail VSS i = ((v({pin}) + v({pin}_N)) / 2 > vdd - 0.17 && (v({pin}) + v({pin}_N)) / 2 < vdd - 0.16 ? 1 : 0) * (1 + v(nfail) * v(nfail))
"""


def least_at(plane, part):
    """The point of a plane where the part (0 tail, 1 pair) is least, and that least."""
    point = min(plane, key=lambda key: plane[key][part])
    return point, plane[point][part]


# the dip at A's crossing with B high sets the least at 0.3, the crossing of B at 0.2
@pytest.mark.parametrize("up_dip, upper", [(0.3, True), (0.2, False)])
def test_and2_dc_headroom_takes_the_least_over_the_plane(up_dip, upper):
    values, errors = run("mcml_and2_dc", params=parameters(up_dip=up_dip))
    assert errors == []
    p = AND2_DEFAULTS | dict(up_dip=up_dip)
    (a, b), least = least_at(and2_plane(p, 260, 0.30), 1)
    if upper:
        assert a == pytest.approx(0, abs=1e-12) and b > 0.1
    else:
        assert b == pytest.approx(0, abs=1e-12)
    ends = min(pair for (a, _), (_, pair) in and2_plane(p, 260, 0.30).items() if abs(a) == pytest.approx(0.15))
    assert (ends - least > 0.04) == upper
    figure = and2_figures(up_dip=up_dip)["typ"]
    assert values["headroom_pair_v"] == pytest.approx(figure["pair"], abs=1e-4)
    assert values["headroom_v"] == pytest.approx(min(figure["tail"], figure["pair"]), abs=1e-4)


# the upper pair's common source follows A's common mode, which 0.33 V lowers by 15 mV, or moves against it
@pytest.mark.parametrize("up_cm", [1, -1])
def test_and2_dc_headroom_takes_the_lesser_swing(up_cm):
    values, errors = run("mcml_and2_dc", params=parameters(up_dip=0.35, up_cm=up_cm))
    assert errors == []
    figure = and2_figures(up_dip=0.35, up_cm=up_cm)["typ"]
    assert (figure["headroom_0.33"] < figure["headroom_0.30"]) == (up_cm > 0)
    assert values["headroom_030_v"] == pytest.approx(figure["headroom_0.30"], abs=1e-4)
    assert values["headroom_033_v"] == pytest.approx(figure["headroom_0.33"], abs=1e-4)
    assert values["headroom_v"] == pytest.approx(min(figure["headroom_0.30"], figure["headroom_0.33"]), abs=1e-4)


# the least is about +1 mV at an up_dip of 0.3745 and -1 mV at 0.3765, and the figure keeps its sign
@pytest.mark.parametrize("up_dip, sign", [(0.3745, 1), (0.3765, -1)])
def test_and2_dc_headroom_just_either_side_of_zero(up_dip, sign):
    values, errors = run("mcml_and2_dc", params=parameters(up_dip=up_dip))
    assert errors == []
    least = and2_figures(up_dip=up_dip)["typ"]["pair"]
    assert 5e-4 < sign * least < 2e-3
    assert values["headroom_v"] == pytest.approx(least, abs=1e-4)


def test_and2_dc_fails_when_a_plane_does_not_finish():
    and2 = AND2.replace(".ends MCML_AND2", FAILING.format(pin="A") + ".ends MCML_AND2")
    _, errors = run("mcml_and2_dc", and2=and2)
    assert any("the plane of swing 033 did not give its 3721 points at sheet 260" in error for error in errors)
    assert any("head_plane_033 was not taken" in error for error in errors)
    assert not any("plane of swing 030" in error for error in errors)


# mcml_dlat_dc

@pytest.mark.parametrize("share", [0.5, -0.5])
def test_dlat_dc_takes_the_worst_sheet_in_either_order(share):
    values, errors = run("mcml_dlat_dc", params=parameters(sheet_share=share))
    assert errors == []
    figures = dlat_figures(sheet_share=share)
    for name, figure in figures.items():
        assert values[f"av_{name}"] == pytest.approx(figure["av"], rel=2e-3)
        assert values[f"swing_{name}_v"] == pytest.approx(farthest([figure["swing_transparent"], figure["swing_hold"]]), rel=2e-3)
    assert values["av"] == pytest.approx(min(figure["av"] for figure in figures.values()), rel=2e-3)
    assert values["tail_ua"] == pytest.approx(50, rel=1e-4)


# a weaker hold lowers the held swing and VSR below the transparent ones; a full hold raises both above
@pytest.mark.parametrize("hold_level", [0.95, 1.0])
def test_dlat_dc_takes_the_worse_of_transparent_and_holding(hold_level):
    values, errors = run("mcml_dlat_dc", params=parameters(hold_level=hold_level))
    assert errors == []
    figure = dlat_figures(hold_level=hold_level)["typ"]
    assert values["swing_transparent_v"] == pytest.approx(figure["swing_transparent"], rel=2e-3)
    assert values["swing_hold_v"] == pytest.approx(figure["swing_hold"], rel=2e-3)
    assert values["swing_v"] == pytest.approx(farthest([figure["swing_transparent"], figure["swing_hold"]]), rel=2e-3)
    assert values["vsr_transparent"] == pytest.approx(figure["vsr_transparent"], abs=1e-5)
    assert values["vsr_hold"] == pytest.approx(figure["vsr_hold"], abs=1e-5)
    assert values["vsr"] == pytest.approx(min(figure["vsr_transparent"], figure["vsr_hold"]), abs=1e-5)


@pytest.mark.parametrize("scale", [0.9, 1.03])
def test_dlat_dc_swing_takes_the_worse_output(scale):
    values, errors = run("mcml_dlat_dc", params=parameters(dlat_q_n_scale=scale))
    assert errors == []
    figure = dlat_figures(dlat_q_n_scale=scale)["typ"]
    assert values["swing_typ_v"] == pytest.approx(farthest([figure["swing_transparent"], figure["swing_hold"]]), rel=2e-3)


# the clock pair switches over 20 mV, so ngspice's tolerance on a node moves these by up to 0.2 mV
@pytest.mark.parametrize("dsrc_on, hsrc_on", [(0.6, 0.6), (0.4, 0.6), (0.6, 0.4)])
def test_dlat_dc_headroom_takes_the_least_of_tail_and_clock_pair(dsrc_on, hsrc_on):
    values, errors = run("mcml_dlat_dc", params=parameters(dsrc_on=dsrc_on, hsrc_on=hsrc_on))
    assert errors == []
    figure = dlat_figures(dsrc_on=dsrc_on, hsrc_on=hsrc_on)["typ"]
    assert values["headroom_tail_v"] == pytest.approx(figure["tail"], abs=5e-4)
    assert values["headroom_clock_v"] == pytest.approx(figure["clock"], abs=5e-4)
    assert values["headroom_v"] == pytest.approx(min(figure["tail"], figure["clock"]), abs=5e-4)


def test_dlat_dc_headroom_reads_only_the_on_device():
    # the OFF device of the clock pair sits 0.05 V above the tail at either end of CLK
    values, errors = run("mcml_dlat_dc")
    assert errors == []
    figure = dlat_figures()["typ"]
    assert figure["clock"] > 0.1
    assert values["headroom_clock_v"] == pytest.approx(figure["clock"], abs=5e-4)


# the held Q - Q_N is 1.037 x hold_level of the taken one, and 1 uA on the OFF output takes 6 mV from both
@pytest.mark.parametrize("hold_level, fails", [(0.5, False), (0.47, True)])
def test_dlat_dc_fails_just_past_half_the_taken_level(hold_level, fails):
    _, errors = run("mcml_dlat_dc", params=parameters(hold_level=hold_level))
    assert any("did not hold the level it took" in error for error in errors) == fails


@pytest.mark.parametrize("offset, fails", [(0.29, False), (0.31, True)])
def test_dlat_dc_fails_just_past_q_not_following_d(offset, fails):
    _, errors = run("mcml_dlat_dc", params=parameters(d_offset=offset))
    assert any("Q did not follow D" in error for error in errors) == fails


def test_dlat_dc_fails_when_the_off_output_ignores_the_probe():
    dlat = DLAT.replace("rlq VDD Q ", "vstuck Q VDD 0\nrunused VDD unused ")
    _, errors = run("mcml_dlat_dc", dlat=dlat)
    assert any("did not fall under the 1 uA test current" in error for error in errors)


@pytest.mark.parametrize("net", ["tail", "cs", "csn", "dsrc", "hsrc"])
def test_dlat_dc_names_a_missing_net(net):
    head, body = DLAT.split(".subckt", 1)
    body = re.sub(rf"(?<![\w(]){net}(?![\w)])", f"{net}_renamed", body).replace(f"v({net})", f"v({net}_renamed)")
    _, errors = run("mcml_dlat_dc", dlat=head + ".subckt" + body)
    assert any(f"mcml_dlat_dc: net xdut.{net} is missing" in error for error in errors)


# the dip at D's crossing with CLK high sets the least at 0.3, the crossing of CLK at 0.2; no level of D sits at
# its crossing, so the nearest lies 2 mV from it
@pytest.mark.parametrize("dsrc_dip, upper", [(0.3, True), (0.2, False)])
def test_dlat_dc_headroom_takes_the_least_over_the_plane(dsrc_dip, upper):
    values, errors = run("mcml_dlat_dc", params=parameters(dsrc_dip=dsrc_dip))
    assert errors == []
    p = DLAT_DEFAULTS | dict(dsrc_dip=dsrc_dip)
    (d, clk), _ = least_at(dlat_plane(p, 0.30), 1)
    if upper:
        assert abs(d) == pytest.approx(0.002) and clk == pytest.approx(0.15)
    else:
        assert clk == pytest.approx(0, abs=1e-12)
    figure = dlat_figures(dsrc_dip=dsrc_dip)["typ"]
    assert values["headroom_clock_v"] == pytest.approx(figure["clock"], abs=5e-4)
    assert values["headroom_v"] == pytest.approx(min(figure["tail"], figure["clock"]), abs=5e-4)


@pytest.mark.parametrize("src_cm", [1, -1])
def test_dlat_dc_headroom_takes_the_lesser_swing(src_cm):
    values, errors = run("mcml_dlat_dc", params=parameters(dsrc_dip=0.35, src_cm=src_cm))
    assert errors == []
    figure = dlat_figures(dsrc_dip=0.35, src_cm=src_cm)["typ"]
    assert (figure["headroom_0.33"] < figure["headroom_0.30"]) == (src_cm > 0)
    assert values["headroom_030_v"] == pytest.approx(figure["headroom_0.30"], abs=5e-4)
    assert values["headroom_033_v"] == pytest.approx(figure["headroom_0.33"], abs=5e-4)
    assert values["headroom_v"] == pytest.approx(min(figure["headroom_0.30"], figure["headroom_0.33"]), abs=5e-4)


@pytest.mark.parametrize("dsrc_dip, sign", [(0.3984, 1), (0.4004, -1)])
def test_dlat_dc_headroom_just_either_side_of_zero(dsrc_dip, sign):
    values, errors = run("mcml_dlat_dc", params=parameters(dsrc_dip=dsrc_dip))
    assert errors == []
    least = dlat_figures(dsrc_dip=dsrc_dip)["typ"]["clock"]
    assert 5e-4 < sign * least < 2e-3
    assert values["headroom_v"] == pytest.approx(least, abs=5e-4)
    assert values["headroom_v"] * sign > 0


# hold_cm weakens the hold on the plane of 0.33 V alone, whose CLK sits 15 mV lower; held over taken crosses half
# at about 34.1
@pytest.mark.parametrize("hold_cm, fails", [(33.5, False), (35, True)])
def test_dlat_dc_fails_just_past_half_the_taken_level_on_the_plane(hold_cm, fails):
    _, errors = run("mcml_dlat_dc", params=parameters(hold_cm=hold_cm))
    assert (dlat_least_hold(DLAT_DEFAULTS | dict(hold_cm=hold_cm), 260, 0.33) < 0.5) == fails
    assert any("did not hold the level it took" in error and "on the plane of swing 033" in error for error in errors) == fails
    assert not any("did not hold the level it took with D = " in error for error in errors)
    assert not any("plane of swing 030" in error for error in errors)


def test_dlat_dc_fails_when_a_plane_does_not_finish():
    dlat = DLAT.replace(".ends MCML_DLAT", FAILING.format(pin="D") + ".ends MCML_DLAT")
    _, errors = run("mcml_dlat_dc", dlat=dlat)
    assert any("the plane of swing 033 did not give its 4636 points at sheet 260" in error for error in errors)
    assert any("head_plane_033 was not taken" in error for error in errors)
    assert not any("plane of swing 030" in error for error in errors)


# mcml_bias_dc

@pytest.mark.parametrize("high, low", [(0.12, 0.02), (0.02, 0.12)])
def test_bias_dc_takes_the_worst_cell_in_either_state(high, low):
    values, errors = run("mcml_bias_dc", params=f".param high_extra = {high} low_extra = {low}")
    assert errors == []
    assert values["tail_error_pct"] == pytest.approx(12, rel=1e-3)


@pytest.mark.parametrize("error", [0.105, -0.105])
def test_bias_dc_swing_error_takes_the_replica_when_it_is_worse(error):
    values, errors = run("mcml_bias_dc", params=f".param replica_error = {error}")
    assert errors == []
    assert values["swing_error_pct"] == pytest.approx(10.5, rel=1e-3)


def test_bias_dc_swing_error_takes_a_cell_when_it_is_worse():
    values, errors = run("mcml_bias_dc", params=".param replica_error = 0.01")
    assert errors == []
    assert values["swing_error_pct"] == pytest.approx(100 * (1 - math.tanh(2)), rel=1e-3)


@pytest.mark.parametrize("share", [0.5, -0.5])
def test_bias_dc_swing_error_takes_the_worst_sheet(share):
    values, errors = run("mcml_bias_dc", params=f".param sheet_share = {share}")
    assert errors == []
    worst = max(abs(swing_at(share, rsh) / 0.3 - 1) * 100 for rsh in (260, 234, 286))
    assert values["swing_error_pct"] == pytest.approx(worst, rel=1e-3)


def mirror_output(pmos_lambda):
    # the stand-in mirror: diode at 10 uA, output into the stand-in's 50 kOhm on IREF
    vsg = 0.5
    for _ in range(50):
        vsg = 0.4 + math.sqrt(10e-6 / (1e-3 * (1 + pmos_lambda * vsg)))
    current = 10e-6
    for _ in range(50):
        current = 1e-3 * (vsg - 0.4) ** 2 * (1 + pmos_lambda * (1.2 - 50e3 * current))
    return current


@pytest.mark.parametrize("pmos_lambda", [0.2, -0.2])
def test_bias_dc_tail_error_includes_the_iref_source(pmos_lambda):
    values, errors = run("mcml_bias_dc", params=f".param pmos_lambda = {pmos_lambda}")
    assert errors == []
    current = mirror_output(pmos_lambda)
    assert values["iref_ua"] == pytest.approx(current * 1e6, rel=1e-3)
    assert values["tail_error_pct"] == pytest.approx(abs(current / 10e-6 - 1) * 100, rel=1e-2)
    assert values["iref_headroom_v"] == pytest.approx(1.2 - 50e3 * current, rel=1e-3)


def fixed_isw_drop(rsh):
    return 10e-6 * 3 * rsh * 19.48 / 0.506


def test_bias_dc_fixed_isw_swing_follows_the_sheet():
    values, errors = run("mcml_bias_dc", params=".param isw_track = 1")
    assert errors == []
    for name, rsh in (("typ", 260), ("bcs", 234), ("wcs", 286)):
        assert values[f"swing_fixed_isw_{name}_v"] == pytest.approx(swing_at(0, rsh, fixed_isw_drop(rsh) / 0.3), rel=2e-3)
    assert values["swing_error_pct"] == pytest.approx(100 * (1 - math.tanh(2)), rel=1e-3)


@pytest.mark.parametrize("high, low", [(0.12, 0.02), (0.02, 0.12), (-0.12, 0.0), (0.0, -0.12)])
def test_bias_dc_fixed_isw_swing_takes_the_worst_cell(high, low):
    values, errors = run("mcml_bias_dc", params=f".param isw_track = 1 high_extra = {high} low_extra = {low}")
    assert errors == []
    scale = fixed_isw_drop(260) / 0.3
    swings = [swing_at(0, 260, scale * (1 + extra)) for extra in (high, low)]
    assert values["swing_fixed_isw_typ_v"] == pytest.approx(max(swings, key=lambda swing: abs(swing - 0.3)), rel=2e-3)


def test_bias_dc_fails_without_the_replica_net():
    _, errors = run("mcml_bias_dc", bias=BIAS.replace("brep rep VSS", "brep other VSS"))
    assert errors


@pytest.mark.parametrize("inverter, two_level", [(0.12, 0.05), (0.05, 0.12), (-0.12, 0.05), (0.05, -0.12)])
def test_bias_dc_tail_error_takes_the_worse_of_inverters_and_two_level_cells(inverter, two_level):
    values, errors = run("mcml_bias_dc", params=parameters(high_extra=inverter, two_level_extra=two_level))
    assert errors == []
    assert values["tail_error_pct"] == pytest.approx(12, rel=1e-3)


def test_bias_dc_tail_error_leaves_out_the_followers_current():
    # the stand-in followers draw 5.6 uA from each two-level cell's supply
    values, errors = run("mcml_bias_dc")
    assert errors == []
    assert values["tail_error_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("replica, stacked", [(0.105, 0.05), (0.05, 0.105), (-0.02, -0.105), (-0.105, 0.02)])
def test_bias_dc_swing_error_takes_the_worse_replica(replica, stacked):
    values, errors = run("mcml_bias_dc", params=parameters(replica_error=replica, replica2_error=stacked))
    assert errors == []
    assert values["swing_error_pct"] == pytest.approx(10.5, rel=1e-3)
    assert values["replica_swing_v"] == pytest.approx(0.3 * (1 + replica), rel=1e-4)
    assert values["stacked_swing_v"] == pytest.approx(0.3 * (1 + stacked), rel=1e-4)


@pytest.mark.parametrize("scale, cell", [(1.12, "MCML_AND2"), (0.88, "MCML_DLAT")])
def test_bias_dc_swing_error_takes_a_two_level_cell_when_it_is_worse(scale, cell):
    # the scaled load of one two-level cell's Y_N or Q_N moves only that cell's swing
    params = parameters(and2_y_n_scale=scale) if cell == "MCML_AND2" else parameters(dlat_q_n_scale=scale)
    values, errors = run("mcml_bias_dc", params=params)
    assert errors == []
    swing = VDD - load(0, 260) * TAIL * (1 - steer(0.3, 0.15)) - (VDD - load(0, 260, scale) * TAIL * steer(0.3, 0.15))
    worst = max(abs(swing_at(0, 260) / 0.3 - 1), abs(abs(swing) / 0.3 - 1)) * 100
    assert values["swing_error_pct"] == pytest.approx(worst, rel=2e-3)


@pytest.mark.parametrize("net, cell", [("rep2", "bias"), ("bs", "and2"), ("bsn", "and2"), ("cs", "dlat"), ("csn", "dlat")])
def test_bias_dc_names_a_missing_net(net, cell):
    stand_in = {"bias": BIAS, "and2": AND2, "dlat": DLAT}[cell]
    head, body = stand_in.split(".subckt", 1)
    body = re.sub(rf"(?<![\w(]){net}(?![\w)])", f"{net}_renamed", body).replace(f"v({net})", f"v({net}_renamed)")
    _, errors = run("mcml_bias_dc", **{cell: head + ".subckt" + body})
    instance = {"bias": "xbias", "and2": "x5", "dlat": "x6"}[cell]
    assert any(f"mcml_bias_dc: net {instance}.{net} is missing" in error for error in errors)


# mcml_bias_startup

def test_startup_settles_after_the_ramp():
    values, errors = run("mcml_bias_startup", damping=20e3)
    assert errors == []
    assert 9 < values["settle_us"] < 12
    assert values["block_cells"] == 4


@pytest.mark.parametrize("drift, fails", [(0.019 * 0.504 / 40e-6, False), (0.021 * 0.504 / 40e-6, True)])
def test_startup_fails_just_past_two_percent_at_the_end(drift, fails):
    _, errors = run("mcml_bias_startup", params=f".param drift = {drift:g}", damping=20e3)
    assert bool(errors) == fails


@pytest.mark.parametrize("drift, fails", [(0.019 * 0.552 / 40e-6, False), (0.021 * 0.552 / 40e-6, True)])
def test_startup_fails_just_past_two_percent_of_vbp2_at_the_end(drift, fails):
    _, errors = run("mcml_bias_startup", params=f".param drift2 = {drift:g}", damping=20e3)
    assert bool(errors) == fails


def test_startup_prints_the_two_level_cells():
    values, errors = run("mcml_bias_startup", damping=20e3)
    assert errors == []
    assert values["and2_cells"] == 1 and values["dlat_cells"] == 1


# an overdamped loop of 2 MOhm lags the ramp by about 3.6 us; VBP and VBP2 carry 1.8 pF each, VBN 1 pF
@pytest.mark.parametrize("slow", ["vbp", "vbp2", "vbn"])
def test_startup_takes_the_slowest_loop(slow):
    damping, damping2, vbn = (2e6 if slow == "vbp" else 20e3), (2e6 if slow == "vbp2" else 20e3), (2e6 if slow == "vbn" else 100e3)
    values, errors = run("mcml_bias_startup", params=parameters(vbn_damping=vbn, vbn_damping_down=vbn), damping=damping, damping2=damping2)
    assert errors == []
    fast, _ = run("mcml_bias_startup", damping=20e3, damping2=20e3)
    assert values["settle_us"] > fast["settle_us"] + 3
    if slow != "vbn":
        other, _ = run("mcml_bias_startup", damping=damping2, damping2=damping)
        assert values["settle_us"] == pytest.approx(other["settle_us"], rel=1e-2)


def test_startup_fails_when_a_loop_never_settles():
    _, errors = run("mcml_bias_startup", params=".param drift2 = 1e5", damping=20e3)
    assert any("not taken" in error or "measure" in error.lower() for error in errors)


# mcml_bias_step

def test_step_reports_the_overshoot_of_an_underdamped_vbp():
    values, errors = run("mcml_bias_step", damping=17e3)
    assert errors == []
    assert values["overshoot_pct"] == pytest.approx(max(values["overshoot_one_pct"], values["overshoot_block_pct"]))
    assert values["overshoot_one_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.09)), abs=3)
    assert values["block_cells"] == 4


def test_step_takes_the_block_when_its_load_is_worse():
    # a larger VBP capacitance lowers the damping of a parallel resistor
    bias = BIAS.replace("rdamp drive mid {damping}", "rdamp drive mid 1\nrpar VBP VSS 40k")
    values, errors = run("mcml_bias_step", bias=bias)
    assert errors == []
    assert values["overshoot_block_pct"] > values["overshoot_one_pct"]
    assert values["overshoot_pct"] == values["overshoot_block_pct"]


def test_step_takes_the_single_cell_when_its_load_is_worse():
    values, errors = run("mcml_bias_step", damping=17e3)
    assert errors == []
    assert values["overshoot_one_pct"] > values["overshoot_block_pct"]
    assert values["overshoot_pct"] == values["overshoot_one_pct"]


def test_step_fails_when_vbp_has_not_settled():
    _, errors = run("mcml_bias_step", params=".param drift = 2e3")
    assert any("not settled" in error for error in errors)


@pytest.mark.parametrize("damping, damping2", [(17e3, 100e3), (100e3, 17e3)])
def test_step_takes_the_worse_of_vbp_and_vbp2(damping, damping2):
    values, errors = run("mcml_bias_step", damping=damping, damping2=damping2)
    assert errors == []
    vbp = max(values["overshoot_one_pct"], values["overshoot_block_pct"])
    vbp2 = max(values["vbp2_overshoot_one_pct"], values["vbp2_overshoot_block_pct"])
    assert abs(vbp - vbp2) > 10
    assert values["overshoot_pct"] == pytest.approx(max(vbp, vbp2))
    assert values["and2_cells"] == 1 and values["dlat_cells"] == 1


def test_step_takes_the_vbp2_block_when_its_load_is_worse():
    bias = BIAS.replace("rdamp2 drive2 mid2 {damping2}", "rdamp2 drive2 mid2 1\nrpar2 VBP2 VSS 40k")
    values, errors = run("mcml_bias_step", bias=bias, damping=100e3)
    assert errors == []
    assert values["vbp2_overshoot_block_pct"] > values["vbp2_overshoot_one_pct"]
    assert values["overshoot_pct"] == values["vbp2_overshoot_block_pct"]


def test_step_takes_the_single_cell_on_vbp2_when_its_load_is_worse():
    values, errors = run("mcml_bias_step", damping=100e3, damping2=17e3)
    assert errors == []
    assert values["vbp2_overshoot_one_pct"] > values["vbp2_overshoot_block_pct"]
    assert values["overshoot_pct"] == values["vbp2_overshoot_one_pct"]


def test_step_fails_when_vbp2_has_not_settled():
    _, errors = run("mcml_bias_step", params=".param drift2 = 2e3")
    assert any("vbp2_one has not settled" in error for error in errors)


def second_order_overshoot(resistance, capacitance=1.05e-12, inductance=1e-3):
    zeta = resistance / 2 * math.sqrt(capacitance / inductance)
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) if zeta < 1 else 0.0


@pytest.mark.parametrize("up, down", [(20e3, 100e3), (100e3, 20e3)])
def test_step_vbn_overshoot_takes_the_worse_edge(up, down):
    values, errors = run("mcml_bias_step", params=f".param vbn_damping = {up:g} vbn_damping_down = {down:g}", damping=17e3)
    assert errors == []
    assert values["vbn_overshoot_pct"] == pytest.approx(second_order_overshoot(20e3), abs=3)
    assert values["vbn_wire_ff"] == pytest.approx(50)


def test_step_vbn_overshoot_is_zero_when_overdamped():
    values, errors = run("mcml_bias_step", damping=17e3)
    assert errors == []
    assert values["vbn_overshoot_pct"] == pytest.approx(0, abs=0.5)


def test_step_fails_when_vbn_ignores_iref():
    _, errors = run("mcml_bias_step", params=".param iref_track = 0", damping=17e3)
    assert any("did not follow the IREF steps" in error for error in errors)


# VBN drifts by more than 1% of its 2.44 mV step over the last 0.49 us of a window from 47.8 V/s up
@pytest.mark.parametrize("drift, fails", [(45, False), (51, True)])
def test_step_fails_just_past_one_percent_of_the_vbn_step(drift, fails):
    _, errors = run("mcml_bias_step", params=f".param vbn_drift = {drift}", damping=17e3)
    assert bool(errors) == fails


# cap_share thins VBP and VBP2's capacitors at res_bcs for a positive share and at res_wcs for a negative one
@pytest.mark.parametrize("share, worst", [(0.5, "bcs"), (-0.5, "wcs")])
def test_step_takes_the_worst_sheet_in_either_order(share, worst):
    values, errors = run("mcml_bias_step", params=f".param cap_share = {share}", damping=17e3, damping2=17e3)
    assert errors == []
    sheets = {name: values[f"overshoot_{name}_pct"] for name, _ in SHEETS}
    assert max(sheets, key=sheets.get) == worst
    assert sheets[worst] > sheets["typ"] + 2
    assert values["overshoot_pct"] == pytest.approx(sheets[worst])
    assert values["overshoot_pct"] == pytest.approx(max(values["overshoot_one_pct"], values["overshoot_block_pct"],
                                                        values["vbp2_overshoot_one_pct"], values["vbp2_overshoot_block_pct"]))


@pytest.mark.parametrize("share, worst", [(0.5, "bcs"), (-0.5, "wcs")])
def test_step_vbn_overshoot_takes_the_worst_sheet_in_either_order(share, worst):
    values, errors = run("mcml_bias_step", params=f".param vbn_cap_share = {share} vbn_damping = 20k vbn_damping_down = 20k",
                         damping=17e3)
    assert errors == []
    sheets = {name: values[f"vbn_overshoot_{name}_pct"] for name, _ in SHEETS}
    assert max(sheets, key=sheets.get) == worst
    assert sheets[worst] > sheets["typ"] + 2
    assert values["vbn_overshoot_pct"] == pytest.approx(sheets[worst])


def test_step_names_the_sheet_that_has_not_settled():
    _, errors = run("mcml_bias_step", params=".param drift_wcs = 2e3", damping=17e3)
    assert any("has not settled" in error and "at sheet 286" in error for error in errors)
    assert not any("at sheet 260" in error or "at sheet 234" in error for error in errors)


def test_step_fails_when_one_sheet_stops_early():
    failing = """
rfail nfail VSS 1g
bfail nfail VSS i = (rsh_rppd > 280 ? 1 : 0) * (time > 6u ? 1 : 0) * (1 + v(nfail) * v(nfail))
"""
    _, errors = run("mcml_bias_step", bias=BIAS.replace(".ends MCML_BIAS", failing + ".ends MCML_BIAS"), damping=17e3)
    assert any("the run stopped at" in error and "at sheet 286" in error for error in errors)
    assert any("the VBN overshoot was not taken at sheet 286" in error for error in errors)
    assert not any("at sheet 260" in error or "at sheet 234" in error for error in errors)


# copies against the cell's own devices, on the kit and the schematics, where the devices keep their names

COPIES = {
    "mcml_and2_dc": ("MCML_AND2", dict(tail="xmt", b="xmb", b_n="xmbn", sink="xsb", sink_n="xsbn"), "vdiffb 0.15 -0.15 -0.001", "vdiffa"),
    "mcml_dlat_dc": ("MCML_DLAT", dict(tail="xmt", clk="xmc", clk_n="xmcn", sink="xsc", sink_n="xscn"), "vdiffclk 0.15 -0.15 -0.001", "vdiffd"),
}
KIT_CORNERS = {"typ_1p20V_25C": ("mos_tt", 25, 1.2), "slow_1p08V_125C": ("mos_ss", 125, 1.08)}


def copy_differences(bench, corner, folder):
    """{(device, quantity): largest difference between copy and device over the sweep with the other input high and low, over the device's largest value}"""
    cell, devices, sweep, other = COPIES[bench]
    section, temperature, supply = KIT_CORNERS[corner]
    models = kit.folder() / "libs.tech/ngspice/models"
    netlist = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1].split(".control", 1)[0]
    quantities = ("vds", "vdss", "ids")
    saves = [f"@n.{prefix}.nsg13_lv_nmos[{quantity}]" for copy, device in devices.items() for prefix in (f"xcopy_{copy}", f"xdut.{device}") for quantity in quantities]
    control = ["save all " + " ".join(saves)]
    for level in (0.15, -0.15):
        control += [f"alter {other} dc = {level}", f"dc {sweep}"]
        for copy, device in devices.items():
            for quantity in quantities:
                mine, theirs = f"@n.xcopy_{copy}.nsg13_lv_nmos[{quantity}]", f"@n.xdut.{device}.nsg13_lv_nmos[{quantity}]"
                control += [f"let difference = vecmax(abs({mine} - {theirs})) / vecmax(abs({theirs}))", f"let points = length({mine})",
                            f'echo "difference {copy} {quantity} {level} $&difference $&points"']
    deck = "\n".join([f"* {bench}: copies against the cell's devices", f".lib {models}/cornerMOSlv.lib {section}", f".lib {models}/cornerRES.lib res_typ",
                      f".temp {temperature}", f".param vdd={supply}", (ROOT / "cells" / f"{cell}.spice").read_text(),
                      (ROOT / "cells" / "MCML_BIAS.spice").read_text(), netlist, ".control", *control, ".endc", ".end", ""])
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text((kit.folder() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env={**os.environ, "PDK": kit.NAME, "SPICE_USERINIT_DIR": str(folder)})
    found = re.findall(r"(?m)^difference (\w+) (\w+) (\S+) (\S+) (\S+)$", done.stdout)
    assert done.returncode == 0 and len(found) == 2 * len(devices) * len(quantities), done.stdout[-3000:] + done.stderr[-2000:]
    assert all(float(points) == 301 for *_, points in found)
    return {(copy, quantity, float(level)): float(value) for copy, quantity, level, value, _ in found}


@pytest.mark.parametrize("corner", list(KIT_CORNERS))
@pytest.mark.parametrize("bench", list(COPIES))
def test_copies_match_the_cells_own_devices(bench, corner, tmp_path):
    differences = copy_differences(bench, corner, tmp_path)
    assert max(differences.values()) < 1e-6, differences
