from swbus.cli import main


def test_an_unknown_report_fails_before_writing(capsys):
    assert main(["report", "characterisation", "nokit"]) == 1
    assert "no report nokit" in capsys.readouterr().err
