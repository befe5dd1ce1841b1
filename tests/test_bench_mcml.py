import math
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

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

# stand-in bias with VBP and VBN behind second-order filters and a replica node off by replica_error; every tail
# follows the IREF current (iref_track) and, with isw_track, the ISW drop
BIAS = """
.param replica_error = 0 vbp_share = 0.42 drift = 0 iref_track = 1 isw_track = 0 vbn_drift = 0
.param vbn_damping = 100k vbn_damping_down = 100k
.subckt MCML_BIAS IREF ISW VBN VBP VDD VSS
rref IREF VSS 50k
xsw1 VDD sw1 VSS rppd w=0.5u l=19.48u b=0 m=1
xsw2 sw1 sw2 VSS rppd w=0.5u l=19.48u b=0 m=1
xsw3 sw2 ISW VSS rppd w=0.5u l=19.48u b=0 m=1
bvbn vbndrive VSS v = 0.5 * min(v(VDD) / 1.2, 1) + vbn_drift * time +
+ (iref_track * ln(max(v(IREF), 1e-3) / 0.5) + isw_track * ln(max(v(VDD) - v(ISW), 1e-3) / 0.3)) / {max(vbn_gain, 1)}
bvbndamp vbndrive vbnmid i = v(vbndrive, vbnmid) / (time < 7u ? {vbn_damping} : {vbn_damping_down})
lvbn vbnmid VBN 1m
cvbn VBN VSS 1p
bdrive drive VSS v = {vbp_share} * v(VDD) + {drift} * time
rdamp drive mid {damping}
ltune mid VBP 1m
cvbp VBP VSS 1p
brep rep VSS v = v(VDD) - (v(VDD) - v(ISW)) * (1 + replica_error)
.ends MCML_BIAS
"""


# stand-in PMOS, square law with channel-length modulation pmos_lambda
PMOS = """
.param pmos_lambda = 0
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
bsd s d i = {125u * m * w / l} * max(v(s) - v(g) - 0.4, 0) ^ 2 * (1 + pmos_lambda * (v(s) - v(d)))
.ends sg13_lv_pmos
"""


def run(bench, *, params="", bias=BIAS, inv=INV, damping=10e3):
    deck = BENCHES / f"{bench}.sp"
    body = deck.read_text().split("\n", 1)[1]
    text = "\n".join(["* test of " + bench, ".param vdd=1.2", RPPD, PMOS, inv, bias.replace("{damping}", f"{damping:g}"), params, body, ".end"])
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\n")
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


@pytest.mark.parametrize("scale", [0.9, 1.03])
def test_inv_dc_swing_takes_the_worse_output(scale):
    values, errors = run("mcml_inv_dc", params=f".param y_n_scale = {scale}")
    assert errors == []
    outputs = [swing_at(0, 260), swing_at(0, 260) * scale]
    assert values["swing_typ_v"] == pytest.approx(max(outputs, key=lambda swing: abs(swing - 0.3)), rel=2e-3)


def test_inv_dc_fails_when_vbn_does_not_move_the_tail():
    _, errors = run("mcml_inv_dc", params=".param vbn_gain = 0")
    assert any("tail offset search" in error for error in errors)


def test_inv_dc_fails_when_the_off_output_ignores_the_probe():
    inv = INV.replace("rshunt Y_N VDD {1 / (probe_shunt + 1e-30)}", "vstuck Y_N VDD 0")
    _, errors = run("mcml_inv_dc", inv=inv)
    assert errors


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
