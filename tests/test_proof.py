import json

import pytest

from chrel import cli, proof

PREDICTED = """\
[corners.tt]
td_od20_ns = [5.0, 4.0]
idd_ua = 40.0
offset_mv = -2.0

[mismatch]
offset_mv = 15.0
"""


def signoff_folder(tmp_path, delays=(5.0, 4.0), supply=40.0, offset=-2.0, samples=(-4.0, 1.0, 6.0)):
    folder = tmp_path / "signoff"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": []}}}))

    def log(bench, run, text):
        path = folder / "spec" / bench / run / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(text)

    log("delay", "tt", "".join(f"td_od20_ns = {value}\n" for value in delays))
    log("supply", "tt", f"idd_ua = {supply}\n")
    log("ramp", "tt", f"offset_mv = {offset}\n")
    for number, value in enumerate(samples, 1):
        log("ramp", f"tt_sample_{number}", f"offset_mv = {value}\n")
    return folder


def prediction(tmp_path, text=PREDICTED):
    folder = tmp_path / "out"
    folder.mkdir()
    (folder / "predicted.toml").write_text(text)
    return folder


def rows_of(tmp_path, **extracted):
    return proof.compare(proof.load_prediction(prediction(tmp_path) / "predicted.toml"), signoff_folder(tmp_path, **extracted))


def test_every_figure_within_thirty_percent_is_met(tmp_path):
    rows = rows_of(tmp_path)
    assert [row.verdict for row in rows] == ["met"] * 5
    assert rows[-1].extracted == pytest.approx(1.0 + 3 * 5.0)


@pytest.mark.parametrize(("delay", "verdict"), [(5.0 / 1.3, "met"), (5.0 / 1.301, "missed"), (5.0 / 0.7, "met"),
                                                 (5.0 / 0.699, "missed")])
def test_a_delay_just_past_thirty_percent_is_missed(tmp_path, delay, verdict):
    assert rows_of(tmp_path, delays=(delay, 4.0))[0].verdict == verdict


def test_the_second_pulse_is_held_to_its_own_figure(tmp_path):
    rows = rows_of(tmp_path, delays=(5.0, 8.0))
    assert [row.verdict for row in rows[:2]] == ["met", "missed"]


def test_a_supply_and_an_offset_past_the_bar_are_missed(tmp_path):
    rows = rows_of(tmp_path, supply=30.0, offset=-1.0)
    assert {row.figure: row.verdict for row in rows[2:4]} == {"idd_ua": "missed", "offset_mv": "missed"}


@pytest.mark.parametrize(
    ("damage", "text"),
    [
        (lambda folder: (folder / "report.json").unlink(), "no such report"),
        (lambda folder: (folder / "report.json").write_text("{"), "not a signoff report"),
        (lambda folder: (folder / "spec" / "supply" / "tt" / "run.log").unlink(), "no such run log"),
        (lambda folder: (folder / "spec" / "supply" / "tt" / "run.log").write_text("idd_ua = lots\n"), "not a number"),
        (lambda folder: (folder / "spec" / "delay" / "tt" / "run.log").write_text("td_od20_ns = 5\n"), "1 values"),
        (lambda folder: (folder / "spec" / "ramp" / "tt" / "run.log").write_text("hyst_mv = 5\n"), "no figure offset_mv"),
    ],
)
def test_a_missing_or_garbled_input_fails(tmp_path, damage, text, capsys):
    out = prediction(tmp_path)
    folder = signoff_folder(tmp_path)
    damage(folder)
    assert cli.main(["proof", str(out), str(folder)]) == 2
    assert text in capsys.readouterr().err


def test_fewer_than_two_samples_fail(tmp_path):
    folder = signoff_folder(tmp_path, samples=(1.0,))
    with pytest.raises(proof.ProofError, match="fewer than two"):
        proof.compare(proof.load_prediction(prediction(tmp_path) / "predicted.toml"), folder)


@pytest.mark.parametrize(("text", "error"), [(None, "no such prediction"), ("[corners", "not valid TOML"),
                                             ("[corners.tt]\nidd_ua = 1.0\n", "no delay, supply or offset")])
def test_a_missing_or_garbled_prediction_fails(tmp_path, text, error):
    folder = tmp_path / "out"
    folder.mkdir()
    if text is not None:
        (folder / "predicted.toml").write_text(text)
    with pytest.raises(proof.ProofError, match=error):
        proof.load_prediction(folder / "predicted.toml")


def test_the_printed_table_lists_every_miss(tmp_path, capsys):
    assert cli.main(["proof", str(prediction(tmp_path)), str(signoff_folder(tmp_path, supply=20.0))]) == 0
    printed = capsys.readouterr().out
    assert "4 of 5 figures within 30 % of the extraction" in printed
    assert "missed: idd_ua at tt" in printed
