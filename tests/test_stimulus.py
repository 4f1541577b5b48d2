import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STIMULI = ROOT / "benches" / "stimuli"
sys.path.insert(0, str(ROOT / "tools"))
import stimulus  # noqa: E402
from digra.measure import values  # noqa: E402


# THE COMMITTED STIMULI ARE THE GENERATOR'S
def test_committed_stimuli_match_the_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tools" / "stimulus.py"), "--out", str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in STIMULI.glob("*.inc"))
    for name in written:
        assert (tmp_path / name).read_text() == (STIMULI / name).read_text(), name


def test_lfsr_first_chips_from_all_ones():
    # by hand: the chip is bit 0. From 0x7FF the feedback (bit 10 xor bit 8) is 0 until the zeros shifted in reach
    # bit 8, so chips 1 to 9 are -1; the state before chip 10 has bit 8 at 0 and bit 10 at 1, so chip 10 is +1.
    chips = stimulus.lfsr_chips(11)
    assert chips == [1] + [-1] * 9 + [1]


# BAND SWEEP: TONE_INDEX SELECTS ITS OWN PATTERN IN NGSPICE
DECK = """* band select
.param tone_index={index}
.include {band}
rl chip_logic 0 1k
.control
tran 0.1n 80n
let wrong = abs(v(chip_logic) - v(band{index}))
meas tran wrong_max max wrong
meas tran level_max max v(chip_logic)
.endc
.end
"""


@pytest.mark.parametrize("index", range(1, len(stimulus.BAND_TONES) + 1))
def test_tone_index_selects_its_pattern(tmp_path, index):
    deck = tmp_path / "band.sp"
    deck.write_text(DECK.format(index=index, band=STIMULI / "band.inc"))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    found = values(run.stdout)
    assert found["wrong_max"] == 0.0
    assert found["level_max"] == 1.0
