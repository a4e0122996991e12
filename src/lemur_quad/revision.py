"""The commit that a report names for its runs."""

import subprocess


class RevisionError(RuntimeError):
    pass


def commit(root):
    """Short hash of the checkout at root, marked when tracked files differ from it."""
    found = subprocess.run(["git", "-C", str(root), "log", "-1", "--format=%h"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    if found.returncode != 0 or not found.stdout.strip():
        raise RevisionError(f"{root} is not a git checkout, so the commit of the runs cannot be named")
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
