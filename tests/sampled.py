import os
import shutil
import subprocess
from pathlib import Path

from goguard import kit


def model_lines():
    models = kit.folder() / "libs.tech/ngspice/models"
    return [f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerMOShv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ", f".lib {models}/cornerHBT.lib hbt_typ", f".lib {models}/cornerDIO.lib dio_tt"]


def run(deck, folder):
    """[time, value...] rows of waves.txt, which the deck writes with wrdata, after ngspice ran it in folder."""
    folder = Path(folder)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text((kit.folder() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": kit.NAME, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return [[float(word) for word in line.split()] for line in (folder / "waves.txt").read_text().split("\n") if line.strip()]


def crossing(times, volts, level, after):
    """The first time after the given one at which the waveform crosses level, by linear interpolation."""
    for k in range(1, len(times)):
        if times[k] > after and (volts[k - 1] - level) * (volts[k] - level) <= 0 and volts[k] != volts[k - 1]:
            return times[k - 1] + (level - volts[k - 1]) * (times[k] - times[k - 1]) / (volts[k] - volts[k - 1])
    raise AssertionError(f"no crossing of {level} V after {after} s")
