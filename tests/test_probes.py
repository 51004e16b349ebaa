import re

import pytest

from ciwave import cli, probes


def touch(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("")


def test_empty_build_names_the_table(tmp_path):
    table, _ = probes.inv_2_files(tmp_path / "build", "hd")
    with pytest.raises(probes.ProbeError, match=re.escape(f"{table} is missing: run `ciwave build` first")):
        probes.run(tmp_path, "build", "ciwave probes", "commit 0000000")


def test_table_without_its_netlist_fails(tmp_path):
    table, extracted = probes.inv_2_files(tmp_path / "build", "hd")
    touch(table)
    with pytest.raises(probes.ProbeError, match=re.escape(f"{extracted} is missing")):
        probes.run(tmp_path, "build", "ciwave probes", "commit 0000000")


def test_second_library_is_checked_too(tmp_path):
    for path in probes.inv_2_files(tmp_path / "build", "hd"):
        touch(path)
    table, _ = probes.inv_2_files(tmp_path / "build", "hdll")
    with pytest.raises(probes.ProbeError, match=re.escape(f"{table} is missing")):
        probes.run(tmp_path, "build", "ciwave probes", "commit 0000000")


def test_command_fails_on_an_empty_build(tmp_path, capsys):
    report = tmp_path / "probes.md"
    code = cli.main(["probes", "--root", str(tmp_path), "--report", str(report)])
    table, _ = probes.inv_2_files(tmp_path / "build", "hd")
    assert code == 1
    assert f"ciwave: {table} is missing: run `ciwave build` first" in capsys.readouterr().err
    assert not report.exists()
