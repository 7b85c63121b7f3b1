# ============================================================================
# test_convert_levels.py   tests of the convert testbench's level list
# ============================================================================
import os
import subprocess
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import convert_levels  # noqa: E402
from convert_codes import BenchDataError  # noqa: E402

LEVELS = [0.9186, 0.0442, 0.7938, 0.1696, 0.6684, 0.2941, 0.5440, 0.4186]
EDGES = [765.5 / 1024, 253.5 / 1024, 515.5 / 1024, 771.5 / 1024, 259.5 / 1024, 509.5 / 1024]


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
def test_committed_list_is_the_eight_levels_and_six_edges():
    levels, extra = convert_levels.read_levels(os.path.join(ROOT, convert_levels.LEVEL_FILE))
    assert levels == LEVELS
    assert extra == EDGES


def test_written_file_reads_back(tmp_path):
    path = tmp_path / "levels.spice"
    path.write_text(convert_levels.level_text([0.1, 0.5], [0.7]))
    assert convert_levels.read_levels(str(path)) == ([0.1, 0.5], [0.7])


def test_short_list_repeats_its_last_level_in_the_spare_frames(tmp_path):
    path = tmp_path / "levels.spice"
    path.write_text(convert_levels.level_text([0.1, 0.5]))
    values = convert_levels.read_params(str(path))
    assert [values[name] for name in convert_levels.SLOTS] == [0.1] + [0.5] * 13
    assert (values["fitted"], values["judged"]) == (2, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchDataError):
        convert_levels.read_levels(str(tmp_path / "none.spice"))


@pytest.mark.parametrize("old, new", [
    ("l3 = 0.7938", "l3 = '0.7938'"),
    ("l3 = 0.7938", "l3 = 0.79x"),
    ("l3 = 0.7938", "l3 0.7938"),
    ("l3 = 0.7938", "l3 = 1.7938"),
    ("l3 = 0.7938 ", ""),
    (".param l5", "+ .param l5"),
    ("fitted = 8", "fitted = 1"),
    ("judged = 14", "judged = 15"),
    ("fitted = 8", "fitted = 8.5"),
    ("e6 = 0.49755859375", "e6 = 0.49755859375 e7 = 0.1"),
    ("l1 = 0.9186", "l1 = 0.9186 l1 = 0.9"),
])
def test_garbled_file_fails(tmp_path, old, new):
    text = open(os.path.join(ROOT, convert_levels.LEVEL_FILE)).read()
    assert old in text
    path = tmp_path / "levels.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(BenchDataError):
        convert_levels.read_levels(str(path))


# ----------------------------------------------------------------------------
# Files of a run on other levels
# ----------------------------------------------------------------------------
def copy_inputs(root):
    """The level file, the deck and the configuration in a project copy."""
    for name in ("benches", "signoff"):
        os.makedirs(root / name)
    for name in (convert_levels.LEVEL_FILE, convert_levels.DECK, convert_levels.CONFIG):
        (root / name).write_text(open(os.path.join(ROOT, name)).read())


def test_run_files_point_at_their_own_level_file(tmp_path):
    folder = "build/test_levels"
    copy_inputs(tmp_path)
    config = convert_levels.write_run(folder, [0.1, 0.5], root=str(tmp_path))
    assert config == f"{folder}/almsar.toml"

    assert convert_levels.read_levels(str(tmp_path / folder / "levels.spice")) == ([0.1, 0.5], [])

    deck = (tmp_path / folder / "convert.sp").read_text().splitlines()
    original = open(os.path.join(ROOT, convert_levels.DECK)).read().splitlines()
    changed = [(a, b) for a, b in zip(deck, original) if a != b]
    assert len(deck) == len(original)
    assert changed == [(f".include $ROOT/{folder}/levels.spice", ".include $ROOT/benches/convert_levels.spice")]

    with open(tmp_path / folder / "almsar.toml", "rb") as handle:
        run = tomllib.load(handle)
    with open(os.path.join(ROOT, convert_levels.CONFIG), "rb") as handle:
        committed = tomllib.load(handle)
    bench = run["bench"][0]
    original_post = next(b["post"] for b in committed["bench"] if b["name"] == "convert")
    assert run["include"] == convert_levels.CONFIG
    assert bench["name"] == "convert_levels"
    assert bench["deck"] == f"{folder}/convert.sp"
    assert bench["post"] == original_post.replace(convert_levels.LEVEL_FILE, f"{folder}/levels.spice")
    assert convert_levels.LEVEL_FILE not in bench["post"]


def test_default_run_takes_the_committed_list(tmp_path):
    folder = "build/test_levels"
    copy_inputs(tmp_path)
    convert_levels.write_run(folder, None, root=str(tmp_path))
    assert convert_levels.read_levels(str(tmp_path / folder / "levels.spice")) == (LEVELS, EDGES)


@pytest.mark.parametrize("levels", [[0.5], [0.1] * 15, [0.1, 1.2], [-0.1, 0.5]])
def test_unusable_levels_fail(levels):
    with pytest.raises(BenchDataError):
        convert_levels.level_text(levels)


def test_command_line_rejects_bad_levels_and_paths(tmp_path):
    script = os.path.join(ROOT, "scripts", "convert_levels.py")
    for args in (["--out", "build/x", "--levels", "0.1 zero"], ["--out", str(tmp_path), "--levels", "0.1 0.5"]):
        result = subprocess.run([sys.executable, script] + args, capture_output=True, text=True, cwd=ROOT)
        assert result.returncode != 0
        assert "convert_levels:" in result.stderr
