# Fault patches

import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

PATCHES = sorted((CASES / "faults").glob("*.patch"))


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    # Copy the tracked files only, so that build output and local scratch files cannot hide a conflict
    if shutil.which("git") is None or not (ROOT / ".git").exists():
        pytest.fail("the tracked tree needs git and a git checkout")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    target = tmp_path_factory.mktemp("tree")
    copied = 0
    for name in listed.stdout.decode().split("\0"):
        source = ROOT / name
        if not name or not source.is_file():
            continue
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target / name)
        copied += 1
    print(f"copied {copied} tracked files to {target}")
    return target


def dry_run(patch, tree):
    # Prefer GNU patch, which is what sign-off applies the faults with
    if shutil.which("patch"):
        command = ["patch", "-p1", "--dry-run", "--forward", "-i", str(patch)]
    else:
        command = ["git", "apply", "--check", str(patch)]
    return command, subprocess.run(command, cwd=tree, capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_applies(patch, tree):
    command, result = dry_run(patch, tree)
    print(f"{' '.join(command[:-1])} {patch.name}")
    print(result.stdout + result.stderr)
    assert result.returncode == 0, f"{patch.name} no longer applies to the tracked tree"


@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_patch_says_deliberate(patch):
    first = patch.read_text().splitlines()[0]
    print(f"{patch.name}: {first}")
    assert first.startswith("Deliberate test bug"), f"{patch.name} must open by saying it is a deliberate test bug"
