# ----------------------------------------------------------------------------
# test_faults.py  the planted faults still apply to the tree they are planted in
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def dry_run(patch):
    return subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_there_are_faults():
    assert len(PATCHES) >= 2


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_fault_applies_and_says_what_it_is(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    result = dry_run(patch)
    assert result.returncode == 0, result.stdout + result.stderr


def test_a_patch_whose_line_moved_is_refused(tmp_path):
    # the line a patch removes is never fuzzed: one that is not in the tree fails
    text = PATCHES[0].read_text().splitlines(keepends=True)
    removed = next(index for index, line in enumerate(text) if line.startswith("-") and not line.startswith("---"))
    text[removed] = text[removed].rstrip("\n") + "  // not in the tree\n"
    moved = tmp_path / "moved.patch"
    moved.write_text("".join(text))
    assert dry_run(moved).returncode != 0
