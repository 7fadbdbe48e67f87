import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))
LEFT_OUT = shutil.ignore_patterns(".git", ".venv", "build", "__pycache__", ".pytest_cache")


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    folder = tmp_path_factory.mktemp("copy") / "ling"
    shutil.copytree(ROOT, folder, ignore=LEFT_OUT)
    return folder


def test_faults_folder_holds_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies(patch, project):
    assert shutil.which("patch"), "patch is not installed"
    # Refuse a patch that looks reversed, which patch would otherwise offer to apply backwards
    result = subprocess.run(["patch", "--dry-run", "--forward", "-p1", "--input", str(patch)],
                            cwd=project, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
