# ============================================================================
# test_record_summary.py  Tests of the record summaries
# ============================================================================

import pytest

from meas import record_summary
from meas.record_summary import SummaryError

FIGURES = {"body_kohm": 60.1, "body_nv": 31.6, "body_ratio": 1.0,
           "segment_kohm": 17.0, "segment_nv": 16.8, "segment_ratio": 0.999}


def make_run(root, corner, status, post=None, log="resistor_noise tt: ...\n"):
    folder = root / "resistor_noise" / corner / "lone"
    spec = folder / "run" / "spec" / "resistor_noise" / corner
    spec.mkdir(parents=True)
    (folder / "command").write_text(f"signoff sim bench/records.toml "
                                    f"resistor_noise --corner {corner}\n")
    (folder / "run.log").write_text(log)
    (folder / "status").write_text(f"{status}\n")
    if post is not None:
        (spec / "post.log").write_text(post)
    return folder / "status"


def post_text(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def test_passed_run(tmp_path):
    run = record_summary.collect(make_run(tmp_path, "tt", 0, post_text(FIGURES)),
                                 record_summary.corners())
    assert run["failure"] is None
    assert run["label"] == "27 C"
    assert run["figures"]["segment_ratio"] == pytest.approx(0.999)


def test_failed_run_keeps_its_message(tmp_path):
    log = "resistor_noise ss_hot: the post of bench resistor_noise exited with 1\n" \
          "Not a sign-off. Configured netlists\n"
    run = record_summary.collect(make_run(tmp_path, "ss_hot", 1, log=log),
                                 record_summary.corners())
    assert run["failure"].startswith("resistor_noise ss_hot: the post")
    heading, body = record_summary.rows(
        record_summary.TABLES["resistor_noise"][0], [run])
    assert body[0][2] == "failed"


def test_garbled_post_log(tmp_path):
    post = post_text(FIGURES) + "Traceback (most recent call last):\n"
    run = record_summary.collect(make_run(tmp_path, "tt", 0, post),
                                 record_summary.corners())
    assert "not a figure" in run["failure"]


def test_figure_that_is_no_number(tmp_path):
    post = post_text(FIGURES) + "body_ratio = nan\n"
    run = record_summary.collect(make_run(tmp_path, "tt", 0, post),
                                 record_summary.corners())
    assert "not finite" in run["failure"]
    post = post_text(FIGURES).replace("= 1\n", "= one\n")
    run = record_summary.collect(make_run(tmp_path, "ss_cold", 0, post),
                                 record_summary.corners())
    assert "not a number" in run["failure"]


def test_missing_figure_is_a_failure(tmp_path):
    figures = dict(FIGURES)
    del figures["segment_ratio"]
    run = record_summary.collect(make_run(tmp_path, "tt", 0, post_text(figures)),
                                 record_summary.corners())
    heading, body = record_summary.rows(
        record_summary.TABLES["resistor_noise"][0], [run])
    assert body[0][-1] == "missing"
    assert run["failure"] == "figure segment_ratio not printed"


def test_missing_status(tmp_path):
    status = make_run(tmp_path, "tt", 0, post_text(FIGURES))
    status.unlink()
    with pytest.raises(SummaryError, match="file missing"):
        record_summary.collect(status, record_summary.corners())


def test_unknown_corner(tmp_path):
    with pytest.raises(SummaryError, match="corner"):
        record_summary.collect(make_run(tmp_path, "fast", 0, post_text(FIGURES)),
                               record_summary.corners())


def test_summary_exit_status(tmp_path):
    passed = make_run(tmp_path, "tt", 0, post_text(FIGURES))
    failed = make_run(tmp_path, "ff_hot", 2, log="SIGNOFF ERROR: no deck\n")
    out = tmp_path / "out"
    out.mkdir()
    assert record_summary.write("resistor_noise", [str(passed)], "make x",
                                str(out)) == 0
    assert record_summary.write("resistor_noise", [str(passed), str(failed)],
                                "make x", str(out)) == 1
    summary = (out / "resistor_noise.txt").read_text()
    assert "FAILED ff_hot lone: SIGNOFF ERROR: no deck" in summary
    assert "resistor_noise: 1 of 2 runs failed" in summary
    assert "exit 2" in (out / "resistor_noise.log").read_text()
