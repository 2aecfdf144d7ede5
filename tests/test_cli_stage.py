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


def test_stage_command_times_the_conditional_twin_of_a_clock_arc(capsys):
    arguments = ["stage", "--cell", "sg13g2_sdfbbp_1", "--pin", "Q", "--related-pin", "CLK", "--timing-type",
                 "rising_edge", "--edge", "rise", "--output-edge", "rise", "--slew", "100", "--wire", "Metal1", "1000"]

    # the plain arc carries CCS vectors, its twin with when SCE does not
    assert cli.main(arguments) == 0
    plain = capsys.readouterr().out
    print(plain)
    assert "current source from the CCS tables" in plain and "when SCE" not in plain
    assert cli.main(arguments + ["--when", "SCE"]) == 0
    conditional = capsys.readouterr().out
    print(conditional)
    assert "(rising_edge, non_unate, when SCE)" in conditional
    assert "so the Thevenin driver times it" in conditional

    # a condition that the library does not hold is refused with the arcs it has
    assert cli.main(arguments + ["--when", "!SCE"]) == 1
    error = capsys.readouterr().err
    assert "no rising_edge arc to pin Q from CLK when !SCE" in error
    assert "its arcs to Q are CLK rising_edge when SCE, CLK rising_edge, RESET_B clear, SET_B preset" in error
