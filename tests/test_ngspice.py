import shutil
import subprocess

import pytest

from conftest import CASES, figures, run_post
from test_measure import two_pole_margin


def run_deck(deck, folder):
    # no PDK devices in these decks, so no .spiceinit is needed
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "error" not in (result.stdout + result.stderr).lower()


@pytest.mark.parametrize("f2, target", [("5meg", 60.0), ("2.35meg", 45.0)])
def test_tian_deck_reads_the_hand_margin(f2, target, tmp_path):
    deck = tmp_path / "tian_twopole.sp"
    text = (CASES / "tian_twopole.sp").read_text()
    assert "f2=5meg" in text
    deck.write_text(text.replace("f2=5meg", f"f2={f2}"))
    run_deck(deck, tmp_path)

    result = run_post("ldo_tools.post_loop", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    gain = 1e-3 * 100e3 * 10e-3 * (10e3 * 20e3 / 30e3) * 0.5
    hand_crossover, hand_margin = two_pole_margin(gain, 1e3, float(f2.replace("meg", "e6")))
    assert values["pm_deg"] == pytest.approx(hand_margin, abs=0.2)
    assert values["ugf_hz"] == pytest.approx(hand_crossover, rel=2e-3)
    assert (abs(values["pm_deg"] - 60.0) <= 1.0) == (target == 60.0)


def test_tone_deck_reads_the_hand_rejection(tmp_path):
    deck = tmp_path / "psrr_tone.sp"
    shutil.copy(CASES / "psrr_tone.sp", deck)
    run_deck(deck, tmp_path)

    result = run_post("ldo_tools.post_psrr", tmp_path)
    assert result.returncode == 0, result.stderr
    # 100:1 divider with its pole at the tone, 20 log10(100 sqrt(2))
    assert figures(result.stdout)["tone_100k_db"] == pytest.approx(43.0103, abs=0.02)
