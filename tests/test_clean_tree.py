"""The working-tree check behind `make test` (dovetail.cleantree): a planted file, a planted edit of a tracked file
and a further edit of an already modified file each fail; an unchanged tree and a write under build/ pass."""
import json
import subprocess

import pytest

from dovetail import cleantree


@pytest.fixture
def repo(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / ".gitignore").write_text("build/\n")
    (tmp_path / "a.md").write_text("one\n")
    subprocess.run(["git", "-C", str(tmp_path), "add", "."], check=True)
    subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "x"],
                   check=True)
    return tmp_path


def test_unchanged_and_build_writes_pass(repo):
    before = cleantree.state(repo)
    (repo / "build").mkdir()
    (repo / "build" / "r.json").write_text("{}")
    assert cleantree.changed(before, cleantree.state(repo)) == []


@pytest.mark.parametrize("plant", ["new file", "tracked edit", "edit of a modified file", "deleted"])
def test_planted_change_fails(repo, plant):
    if plant == "edit of a modified file":
        (repo / "a.md").write_text("two\n")
    before = cleantree.state(repo)
    if plant == "new file":
        (repo / "report.md").write_text("x")
    elif plant == "tracked edit":
        (repo / "a.md").write_text("two\n")
    elif plant == "edit of a modified file":
        (repo / "a.md").write_text("three\n")
    else:
        (repo / "a.md").unlink()
    assert cleantree.changed(before, cleantree.state(repo))


def test_main_check_exit_codes(repo, tmp_path_factory, monkeypatch):
    monkeypatch.setattr(cleantree, "ROOT", repo)
    snap = tmp_path_factory.mktemp("snap") / "snap.json"
    assert cleantree.main(["snapshot", str(snap)]) == 0
    assert cleantree.main(["check", str(snap)]) == 0
    (repo / "x.txt").write_text("x")
    assert cleantree.main(["check", str(snap)]) == 1
    assert cleantree.main(["check", str(snap.with_name("missing.json"))]) == 1
