"""The stage and ring commands."""

from unwound_rc import cli


def test_stage_command_runs_outside_the_project(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    status = cli.main(["stage", "--cell", "sg13g2_inv_1", "--pin", "Y", "--related-pin", "A", "--edge", "rise",
                       "--slew", "100", "--wire", "TopMetal1", "1000"])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "own Liberty" in out
    assert "A1           sg13g2_dlhq_1/D" in out


def test_stage_command_names_a_missing_arc(capsys):
    status = cli.main(["stage", "--cell", "sg13g2_inv_1", "--pin", "Y", "--related-pin", "B", "--edge", "rise",
                       "--slew", "100", "--wire", "TopMetal1", "1000"])
    assert status == 1
    assert "no combinational arc to pin Y from B" in capsys.readouterr().err


def test_stage_command_reads_the_kit_liberty(capsys):
    status = cli.main(["stage", "--cell", "sg13g2_dlhq_1", "--pin", "Q", "--related-pin", "D", "--edge", "fall",
                       "--slew", "100", "--tree", "3", "400", "1", "--liberty", "kit",
                       "--receiver", "A2=sg13g2_inv_1/A"])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "kit Liberty" in out
    assert "A2           sg13g2_inv_1/A" in out


def test_ring_command_writes_three_views(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    status = cli.main(["ring", "--stages", "1", "--layer", "TopMetal1", "--length", "500", "--out", "views"])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "ring1_topmetal1_500 at typ_1p20V_25C: period" in out
    assert sorted(path.suffix for path in (tmp_path / "views").iterdir()) == [".sdf", ".spef", ".v"]


def test_garbled_and_unknown_receivers_fail(capsys):
    base = ["stage", "--cell", "sg13g2_inv_1", "--pin", "Y", "--related-pin", "A", "--edge", "rise", "--slew", "100",
            "--tree", "3", "400", "1"]
    assert cli.main(base + ["--receiver", "nokit"]) == 1
    assert "is not CELL/PIN or SINK=CELL/PIN" in capsys.readouterr().err
    assert cli.main(base + ["--receiver", "A9=sg13g2_inv_1/A"]) == 1
    assert "no sink A9" in capsys.readouterr().err


def test_stage_command_times_a_clock_arc_by_its_output_edge(capsys):
    arguments = ["stage", "--cell", "sg13g2_dfrbp_2", "--pin", "Q", "--related-pin", "CLK", "--timing-type",
                 "rising_edge", "--edge", "rise", "--slew", "100", "--wire", "TopMetal1", "1000"]
    assert cli.main(arguments) == 1
    assert "name the output edge" in capsys.readouterr().err
    assert cli.main(arguments + ["--output-edge", "fall"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "input      rise, slew 100 ps; output fall" in printed
