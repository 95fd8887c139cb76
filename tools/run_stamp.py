"""Prints the commit that a run is made at, with -dirty when a tracked design source differs from it."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["spice", "benches", "model", "rtl", "firmware", "layout"]


class StampError(RuntimeError):
    pass


def git(root, *args):
    try:
        result = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    except OSError as error:
        raise StampError(f"cannot start git ({error})")
    if result.returncode != 0:
        raise StampError(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout


def stamp(root=ROOT):
    commit = git(root, "rev-parse", "--short", "HEAD").strip()
    if not commit:
        raise StampError("git gave no commit")

    # untracked files are left out, so scratch files in the tree do not mark the run
    changed = git(root, "status", "--porcelain", "--untracked-files=no", "--", *SOURCES)
    return commit + ("-dirty" if changed.strip() else "")


if __name__ == "__main__":
    try:
        print(stamp())
    except StampError as error:
        sys.exit(f"run_stamp: {error}")
