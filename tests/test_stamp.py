# ----------------------------------------------------------------------------
# test_stamp.py  commit stamps of generated plots
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from searches import simpoint

GENERATOR = ("plots", "cells")


def git(repo, *arguments):
    result = subprocess.run(["git", "-c", "user.name=tests", "-c", "user.email=tests@localhost",
                             *arguments], cwd=repo, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


# A hook or a worktree may set these, and git would then read that repository.
@pytest.fixture(autouse=True)
def own_repository(monkeypatch):
    assert shutil.which("git"), "git is not installed"
    for name in ("GIT_DIR", "GIT_WORK_TREE", "GIT_INDEX_FILE"):
        monkeypatch.delenv(name, raising=False)


@pytest.fixture
def repo(tmp_path):
    for name, text in {"plots/plots.py": "print('plot')\n",
                       "cells/rfd_shift.spice": "* rfd_shift\n",
                       "doc/sensitivity.png": "picture\n"}.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_clean_generator_is_stamped_with_head(repo):
    assert simpoint.clean_commit(GENERATOR, repo) == git(repo, "rev-parse", "--short", "HEAD")


def test_stamp_follows_a_new_commit(repo):
    first = simpoint.clean_commit(GENERATOR, repo)
    (repo / "plots" / "plots.py").write_text("print('plot again')\n")
    git(repo, "commit", "-q", "-am", "second")
    second = simpoint.clean_commit(GENERATOR, repo)
    assert second != first
    assert second == git(repo, "rev-parse", "--short", "HEAD")


@pytest.mark.parametrize("change", ["edit", "stage", "add", "remove"])
def test_uncommitted_generator_is_refused(repo, change):
    script = repo / "plots" / "plots.py"
    if change == "edit":
        script.write_text("print('edited')\n")
    elif change == "stage":
        script.write_text("print('staged')\n")
        git(repo, "add", "plots/plots.py")
    elif change == "add":
        (repo / "cells" / "rfd_extra.spice").write_text("* rfd_extra\n")
    else:
        script.unlink()
    with pytest.raises(simpoint.PointError, match="uncommitted changes in (plots|cells)/"):
        simpoint.clean_commit(GENERATOR, repo)


def test_changed_output_does_not_block_the_stamp(repo):
    (repo / "doc" / "sensitivity.png").write_text("new picture\n")
    assert simpoint.clean_commit(GENERATOR, repo) == git(repo, "rev-parse", "--short", "HEAD")


def test_folder_outside_a_repository_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path))
    (tmp_path / "loose").mkdir()
    with pytest.raises(simpoint.PointError, match="git status failed"):
        simpoint.clean_commit(GENERATOR, tmp_path / "loose")
