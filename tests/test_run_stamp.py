import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import run_stamp  # noqa: E402
from run_stamp import StampError  # noqa: E402


def git(root, *args):
    return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.com", *args],
                          cwd=root, capture_output=True, text=True, check=True).stdout


@pytest.fixture
def repository(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "doc").mkdir()
    (tmp_path / "spice" / "ring_osc.spice").write_text("* ring\n")
    (tmp_path / "doc" / "notes.md").write_text("notes\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_clean_tree_gives_the_short_commit(repository):
    commit = git(repository, "rev-parse", "--short", "HEAD").strip()
    assert run_stamp.stamp(repository) == commit

    # changes outside the design sources, and untracked files, leave it clean
    (repository / "doc" / "notes.md").write_text("more notes\n")
    (repository / "spice" / "scratch.spice").write_text("* scratch\n")
    assert run_stamp.stamp(repository) == commit


def test_changed_source_marks_the_tree_dirty(repository):
    commit = git(repository, "rev-parse", "--short", "HEAD").strip()
    (repository / "spice" / "ring_osc.spice").write_text("* ring, changed\n")
    assert run_stamp.stamp(repository) == commit + "-dirty"


def test_outside_a_repository_fails(tmp_path):
    with pytest.raises(StampError):
        run_stamp.stamp(tmp_path)
