"""The reduce command."""

from unwound_rc import cli, prima

CASES = cli.Path(__file__).resolve().parent / "cases"


def test_reduce_writes_every_net_of_the_spef(tmp_path, capsys):
    out = tmp_path / "models.sp"
    assert cli.main(["reduce", str(CASES / "inv_to_latch.spef"), "--receiver-ff", "2", "--spice", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    text = out.read_text()
    assert text.startswith("* reduced models of inv_to_latch.spef")
    assert ".subckt n1 p0 p1 p2" in text and ".subckt n2 p0 p1" in text
    assert "* pin p1 is u2:D" in text
    assert not (tmp_path / "models.sp.tmp").exists()


def test_rejected_model_writes_nothing(tmp_path, capsys, monkeypatch):
    out = tmp_path / "models.sp"
    failing = prima.check

    def check(system, model):
        report = failing(system, model)
        if system.name == "n2":
            report.moments = 1e-3
        return report

    monkeypatch.setattr(prima, "check", check)
    assert cli.main(["reduce", str(CASES / "inv_to_latch.spef"), "--spice", str(out)]) == 1
    assert "net n2: reduced model rejected: moment error 0.001 above 1e-10" in capsys.readouterr().err
    assert not out.exists()
    assert not (tmp_path / "models.sp.tmp").exists()


def test_unknown_net_is_refused(capsys):
    assert cli.main(["reduce", str(CASES / "inv_to_latch.spef"), "--net", "n9"]) == 1
    assert "no net n9" in capsys.readouterr().err
