# ------------------------------------------------------------------------------
# test_faults.py    planted fault patches apply cleanly and say what they are
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))
TOUCHED = re.compile(r"^\+\+\+ b/(\S+)", re.MULTILINE)


def clean_copy(patch, folder):
    """The files that a patch touches, copied from the project into folder."""
    touched = TOUCHED.findall(patch.read_text())
    if not touched:
        raise AssertionError(f"{patch.name}: names no file to change")
    for name in touched:
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return folder


def apply_check(patch, folder):
    # git apply refuses fuzz and offsets past its context, where GNU patch guesses
    return subprocess.run(["git", "apply", "--check", str(patch)], cwd=folder,
                          capture_output=True, text=True)


def test_patches_found():
    assert PATCHES, "no patch under tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_without_fuzz(patch, tmp_path):
    checked = apply_check(patch, clean_copy(patch, tmp_path))
    assert checked.returncode == 0, checked.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_drifted_patch_fails(tmp_path):
    # one context line of the swapped-edges patch changed, as after an edit
    patch = ROOT / "tests/faults/swapped_edges_dfxtp_4.patch"
    drifted = tmp_path / "drifted.patch"
    drifted.write_text(patch.read_text().replace(
        "     for table in arc_tables(arc):\n-", "     for table in arc_tables(arc, 1):\n-"))
    assert drifted.read_text() != patch.read_text()
    checked = apply_check(drifted, clean_copy(drifted, tmp_path / "copy"))
    assert checked.returncode != 0


def test_missing_file_fails(tmp_path):
    patch = tmp_path / "absent.patch"
    patch.write_text("Deliberate test bug: names a file that is not there.\n\n"
                     "--- a/cornereffort/nokit.py\n+++ b/cornereffort/nokit.py\n"
                     "@@ -1 +1 @@\n-a\n+b\n")
    with pytest.raises(FileNotFoundError):
        clean_copy(patch, tmp_path / "copy")


def test_every_patch_is_a_fault_and_every_fault_has_its_patch():
    named = set()
    for config in CONFIGS:
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            if "patch" in fault:
                assert (ROOT / fault["patch"]).is_file(), f"{config.name}: {fault['patch']}"
                named.add((ROOT / fault["patch"]).resolve())
    assert {patch.resolve() for patch in PATCHES} == named
