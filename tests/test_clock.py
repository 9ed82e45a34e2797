import pytest

from jalstim import clock


def parse(lines):
    rows = []
    for line in lines:
        time, value = line.split()
        rows.append((float(time), value))
    return rows


def test_clock_period_and_first_edge():
    rows = parse(clock.lines(1.0))
    assert rows[0] == (0.0, "0s")
    rises = [time for time, value in rows if value == "1s"]
    falls = [time for time, value in rows if value == "0s" and time > 0]
    assert rises[0] == pytest.approx(5e-6)
    assert falls[0] == pytest.approx(10e-6)
    assert rises[1] - rises[0] == pytest.approx(10e-6)
    assert len(rises) == 100


def test_clock_file(tmp_path):
    path = tmp_path / "clock.vec"
    assert clock.main(["clock", str(path), "0.05"]) == 0
    assert len(path.read_text().splitlines()) == 11


def test_clock_usage():
    assert clock.main(["clock"]) == 2
