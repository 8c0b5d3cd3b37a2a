import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("pn_post", ROOT / "benches" / "pn_post.py")
pn_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pn_post)

FREQUENCY = np.array([1e5, 1e6])


def varactor_devices(head=2e-9):
    return {
        "r.xvco.xvaractor.x0.x0.rbody": np.array([6e-9, 6e-9]),
        "r.xvco.xvaractor.x0.x0.rhead": np.array([head, head]),
        "r.xvco.xvaractor.x1.x0.rbody": np.array([3e-9, 3e-9]),
        "r.xvco.xvaractor.x1.x0.rhead": np.array([1e-9, 1e-9]),
        "m.xvco.xvaractor.x20.msky130_fd_pr__pfet_01v8": np.array([4e-9, 4e-9]),
        "r.xvco.xcoil.rp": np.array([5e-9, 5e-9]),
    }


def total_of(devices):
    return np.sqrt(sum(density ** 2 for density in devices.values()))


def test_poly_share():
    devices = varactor_devices()
    count, power, share = pn_post.poly_share(devices, "varactor", FREQUENCY, total_of(devices), "the probe")
    assert count == 2
    assert power == pytest.approx((36 + 4 + 9 + 1) * 1e-18)
    assert share == pytest.approx(50 / (50 + 16 + 25))


def test_silent_poly_resistor_fails():
    devices = varactor_devices(head=0.0)
    with pytest.raises(SystemExit, match="no noise"):
        pn_post.poly_share(devices, "varactor", FREQUENCY, total_of(devices), "the probe")


def test_block_without_poly_resistors_fails():
    devices = varactor_devices()
    with pytest.raises(SystemExit, match="no poly resistor"):
        pn_post.poly_share(devices, "bank", FREQUENCY, total_of(devices), "the bias node")


def test_missing_run_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(FileNotFoundError):
        pn_post.main()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(SystemExit, match="SIGNOFF_TEMP"):
        pn_post.main()
