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

# stand-in bias with VBP behind a second-order filter and a replica node off by replica_error
BIAS = """
.param replica_error = 0 vbp_share = 0.42 drift = 0
.subckt MCML_BIAS IREF ISW VBN VBP VDD VSS
rref IREF VSS 50k
xsw1 VDD sw1 VSS rppd w=0.5u l=19.48u b=0 m=1
xsw2 sw1 sw2 VSS rppd w=0.5u l=19.48u b=0 m=1
xsw3 sw2 ISW VSS rppd w=0.5u l=19.48u b=0 m=1
bvbn VBN VSS v = 0.5 * min(v(VDD) / 1.2, 1)
bdrive drive VSS v = {vbp_share} * v(VDD) + {drift} * time
rdamp drive mid {damping}
ltune mid VBP 1m
cvbp VBP VSS 1p
brep rep VSS v = v(VDD) - (v(VDD) - v(ISW)) * (1 + replica_error)
.ends MCML_BIAS
"""


def run(bench, *, params="", bias=BIAS, inv=INV, damping=10e3):
    deck = BENCHES / f"{bench}.sp"
    body = deck.read_text().split("\n", 1)[1]
    text = "\n".join(["* test of " + bench, ".param vdd=1.2", RPPD, inv, bias.replace("{damping}", f"{damping:g}"), params, body, ".end"])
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
