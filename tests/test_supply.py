import numpy as np
import pytest

from measure import supply, waveform
from tests import synthetic


def supply_waves(tmp_path, vdd_current, bias_current):
    """Macro currents as ngspice reports them: negative where a source delivers."""
    time = synthetic.timeline(100e-9, step=0.1e-9)
    columns = {
        "time": time,
        "vdd": np.full_like(time, 1.8),
        "vpwb": np.full_like(time, 0.3),
        "i_vdd": -vdd_current(time),
        "i_vpwb": -bias_current(time),
    }
    path = tmp_path / "supply.txt"
    synthetic.write(path, columns)
    return waveform.load(path)


def test_standby_current_is_the_window_average(tmp_path):
    # 1 uA until 50 ns, then 3 uA; the window 60 to 90 ns sees only 3 uA from vdd and 0.2 uA from vpwb
    waves = supply_waves(tmp_path, lambda t: np.where(t < 50e-9, 1e-6, 3e-6), lambda t: np.full_like(t, 0.2e-6))
    currents = supply.supply_currents(waves, 60e-9, 90e-9)
    assert currents["vdd"] == pytest.approx(3e-6, rel=1e-3)
    assert currents["vpwb"] == pytest.approx(0.2e-6, rel=1e-3)


def test_power_weights_each_supply_by_its_voltage(tmp_path):
    # 100 uA from 1.8 V and 10 uA from 0.3 V: 183 uW
    waves = supply_waves(tmp_path, lambda t: np.full_like(t, 100e-6), lambda t: np.full_like(t, 10e-6))
    assert supply.supply_power(waves, 10e-9, 90e-9) == pytest.approx(183e-6, rel=1e-3)


def test_power_of_a_triangular_current(tmp_path):
    # a current ramping from 0 to 200 uA over the window averages 100 uA
    waves = supply_waves(tmp_path, lambda t: 200e-6 * t / 100e-9, lambda t: np.zeros_like(t))
    assert supply.supply_power(waves, 0.0, 99.9e-9) == pytest.approx(1.8 * 99.9e-6, rel=2e-3)


def test_window_outside_the_waveform_fails(tmp_path):
    waves = supply_waves(tmp_path, lambda t: np.full_like(t, 1e-6), lambda t: np.zeros_like(t))
    with pytest.raises(waveform.WaveformError):
        supply.supply_currents(waves, 50e-9, 150e-9)


def test_balanced_storage_nodes_are_counted(tmp_path):
    time = synthetic.timeline(2e-9, step=0.1e-9)
    columns = {"time": time, "vdd": np.full_like(time, 1.8)}
    levels = {"xram.xarray.xr0c0.q": 1.8, "xram.xarray.xr0c0.qb": 0.0,
              "xram.xarray.xr3c7.q": 0.9, "xram.xarray.xr3c7.qb": 0.9,
              "xram.xslice0.xsa.qlat": 1.5, "xram.xslice0.xsa.qlat_b": 0.2,
              "xram.xtiming.n1": 0.9}
    columns.update({name: np.full_like(time, level) for name, level in levels.items()})
    path = tmp_path / "start.txt"
    synthetic.write(path, columns)
    count, total = supply.balanced_nodes(waveform.load(path), 1e-9, 6)
    assert (count, total) == (2, 6)


def test_missing_latch_node_fails_the_count(tmp_path):
    # the second slice's output latch lost its name, so only one of its nodes is saved
    time = synthetic.timeline(2e-9, step=0.1e-9)
    columns = {"time": time, "vdd": np.full_like(time, 1.8)}
    levels = {"xram.xarray.xr0c0.q": 1.8, "xram.xarray.xr0c0.qb": 0.0,
              "xram.xslice0.qlat": 1.5, "xram.xslice0.qlat_b": 0.2, "xram.xslice1.qlat": 0.0}
    columns.update({name: np.full_like(time, level) for name, level in levels.items()})
    path = tmp_path / "start.txt"
    synthetic.write(path, columns)
    with pytest.raises(waveform.WaveformError):
        supply.balanced_nodes(waveform.load(path), 1e-9, 6)
    assert supply.balanced_nodes(waveform.load(path), 1e-9, 5) == (0, 5)


def test_start_waveform_without_storage_nodes_fails(tmp_path):
    time = synthetic.timeline(2e-9, step=0.1e-9)
    path = tmp_path / "start.txt"
    synthetic.write(path, {"time": time, "vdd": np.full_like(time, 1.8)})
    with pytest.raises(waveform.WaveformError):
        supply.balanced_nodes(waveform.load(path), 1e-9, 520)


def test_windows_are_read_and_a_missing_one_fails(tmp_path):
    case = tmp_path / "case.reads"
    case.write_text("# window_ns 155.000 205.000\n# clocked_window_ns 250 300\n50.000 0101 1 0 0\n")
    windows = supply.load_windows(case)
    assert windows["window_ns"] == pytest.approx((155e-9, 205e-9))
    assert windows["clocked_window_ns"] == pytest.approx((250e-9, 300e-9))
    case.write_text("# clocked_window_ns 250 300\n")
    with pytest.raises(waveform.WaveformError):
        supply.load_windows(case)
