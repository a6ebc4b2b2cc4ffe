"""Each planted fault's patch must still apply to the sources that it plants into."""
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_fault_patches():
    assert PATCHES, "no fault patch under tests/faults"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_applies(patch):
    first = patch.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), f"{patch.name} does not open with 'Deliberate test bug'"
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} no longer applies: {result.stderr.strip()}"
