"""sharebal.provenance: the commit and the uncommitted files named in generated files."""

import subprocess

import pytest

from sharebal.provenance import commit_note


def git(root, *args):
    subprocess.run(["git", *args], cwd=root, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@t", "GIT_COMMITTER_NAME": "t",
                        "GIT_COMMITTER_EMAIL": "t@t", "PATH": "/usr/bin:/bin", "HOME": str(root)})


def test_clean_then_changed_and_untracked(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "x.txt").write_text("1\n")
    (tmp_path / "b.txt").write_text("1\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-qm", "one")
    commit, note = commit_note(tmp_path, ["a"])
    assert len(commit) >= 7 and note == ""
    (tmp_path / "a" / "x.txt").write_text("2\n")
    (tmp_path / "a" / "new.txt").write_text("new\n")
    (tmp_path / "b.txt").write_text("2\n")  # outside the paths asked about: not named
    assert commit_note(tmp_path, ["a"])[1] == "; uncommitted then: a/new.txt, a/x.txt"


def test_no_repository_fails(tmp_path):
    with pytest.raises(RuntimeError, match="git rev-parse failed"):
        commit_note(tmp_path, ["."])
