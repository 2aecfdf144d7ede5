"""Pending list."""

from pathlib import Path

import pytest

from unwound_rc.pending import PendingError, accuracy_rows, main, read_pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_are_read_with_their_reasons(tmp_path):
    path = write(tmp_path, "# comment\n\nplan:cell:sg13g2_dfrbp_2   not characterised yet\n")
    assert read_pending(path) == [("plan:cell:sg13g2_dfrbp_2", "not characterised yet")]


def test_row_without_reason_is_refused(tmp_path):
    path = write(tmp_path, "plan:bench:linear\n")
    with pytest.raises(PendingError, match=":1: row has no reason"):
        read_pending(path)


def test_missing_list_is_refused(tmp_path):
    with pytest.raises(PendingError, match="not found"):
        read_pending(tmp_path / "pending")
    assert main([str(tmp_path / "pending")]) == 1


@pytest.mark.parametrize("key", [
    "unwound:arcs:sg13g2_inv_1/typ_1p20V_25C/delay/A-Y/fall",
    "unwound:reference:typ_1p20V_25C/plain",
    "unwound:spec:stage_dlhq_1_delay",
    "unwound:spec:ring3_metal1_period",
    "unwound:spec:reduction_delay",
    "unwound:spec:reduction_playback",
])
def test_accuracy_rows_fail(tmp_path, key):
    path = write(tmp_path, f"unwound:liberty:slow_1p08V_125C/present  not characterised yet\n{key}  missed\n")
    assert accuracy_rows(read_pending(path)) == [(key, "missed")]
    assert main([str(path)]) == 1


@pytest.mark.parametrize("key", [
    "unwound:liberty:fast_1p32V_m40C/present",
    "unwound:spec:linear_be_fixed",
    "unwound:spec:reduction_krylov",
    "plan:arcs:constraints",
    "unwound:rebuilt",
])
def test_other_rows_pass(tmp_path, key):
    path = write(tmp_path, f"{key}  not built yet\n")
    assert accuracy_rows(read_pending(path)) == []
    assert main([str(path)]) == 0


def test_committed_list_holds_no_accuracy_row():
    assert accuracy_rows(read_pending(Path(__file__).resolve().parents[1] / "signoff" / "pending")) == []
