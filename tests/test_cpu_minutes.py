import pytest

from misty_lens.cpu_minutes import minutes
from misty_lens.records import RecordError


def test_user_and_system_added():
    assert minutes("12m30.000s 1m30.600s\n") == pytest.approx(14.01)
    assert minutes("0m0.000s 0m6.000s") == pytest.approx(0.1)


def test_garbled_line_fails():
    for line in ["", "12m30s", "12:30 1:00", "1m2.3s 4m5.6s 7m8.9s", "m2s 0m1s"]:
        with pytest.raises(RecordError):
            minutes(line)
