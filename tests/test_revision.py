import subprocess

import pytest

from lemur_quad.revision import RevisionError, commit


def checkout(folder):
    folder.mkdir()
    for command in (["init", "-q"], ["config", "user.email", "bench@example.com"], ["config", "user.name", "bench"]):
        subprocess.run(["git", "-C", str(folder), *command], check=True)
    (folder / "design.toml").write_text("w_um = 18\n")
    subprocess.run(["git", "-C", str(folder), "add", "design.toml"], check=True)
    subprocess.run(["git", "-C", str(folder), "commit", "-q", "-m", "sizes"], check=True)
    return subprocess.run(["git", "-C", str(folder), "log", "-1", "--format=%h"], capture_output=True, text=True,
                          check=True).stdout.strip()


def test_clean_checkout_gives_its_hash(tmp_path):
    short = checkout(tmp_path / "project")
    assert commit(tmp_path / "project") == short


def test_changed_tracked_file_is_marked(tmp_path):
    short = checkout(tmp_path / "project")
    (tmp_path / "project" / "design.toml").write_text("w_um = 9\n")
    assert commit(tmp_path / "project") == f"{short} with uncommitted changes"


def test_untracked_file_is_not_marked(tmp_path):
    short = checkout(tmp_path / "project")
    (tmp_path / "project" / "run.log").write_text("ngspice\n")
    assert commit(tmp_path / "project") == short


def test_folder_outside_git_fails(tmp_path):
    with pytest.raises(RevisionError, match="not a git checkout"):
        commit(tmp_path)
