# ============================================================================
# test_power.py           Average power arithmetic
# ============================================================================
import pytest

from fuksa import power
from fuksa.readout import RecordError


def test_average_of_known_waveforms():
    times = [0.0, 1.0, 2.0, 3.0]
    assert power.average(times, [2.0, 2.0, 2.0, 2.0], 0.0, 3.0) == pytest.approx(2.0)
    assert power.average(times, [0.0, 1.0, 2.0, 3.0], 0.0, 2.0) == pytest.approx(1.0)
    assert power.average(times, [0.0, 1.0, 2.0, 3.0], 0.5, 1.5) == pytest.approx(1.0)
    assert power.average(times, [0.0, 0.0, 10.0, 0.0], 0.0, 3.0) == pytest.approx(10.0 / 3)


def test_channel_power_counts_each_supply():
    times = [0.0, 1e-3, 2.1e-3]
    vdd_current = [30e-6] * 3
    vref_current = [1e-6] * 3
    watts = power.channel_power(times, vdd_current, vref_current, 1.8, 1.0, start=0.0)
    assert watts == pytest.approx(1.8 * 30e-6 + 1.0 * 1e-6)
    swapped = power.channel_power(times, vref_current, vdd_current, 1.8, 1.0, start=0.0)
    assert swapped != pytest.approx(watts)


def test_sign_of_supply_current(tmp_path):
    record = tmp_path / "power.txt"
    record.write_text("time i(vdd) i(vvref)\n0 -3e-05 -1e-06\n1e-3 -3e-05 -1e-06\n2.1e-3 -3e-05 -1e-06\n")
    times, vdd_current, vref_current = power.load_currents(str(record))
    assert vdd_current[0] == pytest.approx(30e-6)
    assert vref_current[0] == pytest.approx(1e-6)


def test_short_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(RecordError):
        power.load_currents(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time i(vdd) i(vvref)\n0 x 1\n1 2 3\n")
    with pytest.raises(RecordError):
        power.load_currents(str(garbled))
    with pytest.raises(RecordError):
        power.average([0.0, 1e-3], [1.0, 1.0], 0.0, 2e-3)


def test_main_prints_the_vref_current(tmp_path, monkeypatch, capsys):
    record = tmp_path / "power.txt"
    record.write_text("time i(vdd) i(vvref)\n0 -3e-05 -2e-09\n1.1e-3 -3e-05 -2e-09\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    power.main()
    printed = capsys.readouterr().out
    assert "power_uw = 54.002" in printed
    assert "vref_current_na = 2\n" in printed
