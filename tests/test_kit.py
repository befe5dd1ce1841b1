from pathlib import Path

import pytest

from goguard import kit
from goguard.characterise import decks, runner
from goguard.characterise.__main__ import main


@pytest.mark.parametrize("value", [None, "", "  "])
def test_unset_pdk_root_stops_with_its_name(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    for call in (kit.root, kit.folder, decks.models_folder, runner.spiceinit):
        with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
            call()


def test_kit_folder_follows_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert kit.folder() == tmp_path / "nokit" / "ihp-sg13g2"
    assert decks.models_folder() == tmp_path / "nokit/ihp-sg13g2/libs.tech/ngspice/models"


def test_characteriser_without_pdk_root_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code = main(["--netlists", str(Path(__file__).resolve().parents[1] / "cells"), "--cell", "GR_INV_X1", "--corner", "typ_1p20V_25C", "--out", str(tmp_path / "lib"),
                 "--runs", str(tmp_path / "char"), "--jobs", "1"])
    assert code == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_kit_files_are_shown_through_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert kit.shown(tmp_path / "nokit/ihp-sg13g2/libs.ref/a.lef") == "$PDK_ROOT/ihp-sg13g2/libs.ref/a.lef"
    assert kit.shown(tmp_path / "other/a.lef") == (tmp_path / "other/a.lef").as_posix()
