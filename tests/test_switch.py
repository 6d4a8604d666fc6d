"""meas.post switch: sigma of each core pulse after a finger switch against the settled sigma."""
import numpy as np
import pytest

from meas import post
from test_meas import core_gaussian, logic, triangle, write_wave

REF_SIGMA = 4e-9
FIRES = (35e-9, 215e-9, 615e-9, 1015e-9)


def record(path, fires, errors, switch=15e-9, length=1100e-9, chatter=()):
    time = np.arange(0, length, 50e-12)
    core = np.full_like(time, 0.0003)
    vtri = np.full_like(time, 0.4)
    for fire, error in zip(fires, errors):
        center = fire + 35e-9
        core = core + core_gaussian(time, center, REF_SIGMA * (1 + error / 100), rest=0.0, peak=0.09)
        vtri = np.maximum(vtri, triangle(time, center, 0.4, 0.4, 30e6, 30e6))
    trig = logic(time, [(fire, fire + 10e-9) for fire in fires])
    segl = logic(time, list(chatter) + [(switch, length + 1)])
    write_wave(path, time, [core, vtri, trig, segl])


def run(tmp_path, errors, capsys, switch=15e-9, chatter=()):
    record(tmp_path / "wave.txt", FIRES, errors, switch=switch, chatter=chatter)
    record(tmp_path / "wave_ref.txt", FIRES[:1], [0.0], switch=0.5e-9, length=110e-9)
    status = post.main(["switch", "--dir", str(tmp_path)])
    out = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.out.strip().splitlines() if " = " in line), out.err


@pytest.mark.parametrize("errors, settle_ns", [
    ((10.0, 5.0, 2.0, 0.5), 600.0),    # settles at the third fire
    ((-1.0, 4.0, 1.0, -1.0), 600.0),   # inside at first, out again at the second
    ((2.0, -2.5, 1.0, 0.0), 20.0),     # inside from the first fire
])
def test_settle_time(tmp_path, capsys, errors, settle_ns):
    status, figures, _ = run(tmp_path, errors, capsys)
    assert status == 0
    assert float(figures["settle_ns"]) == pytest.approx(settle_ns, abs=0.5)
    assert float(figures["settled_sigma_ns"]) == pytest.approx(4.0, rel=0.01)
    for index, error in enumerate(errors):
        assert float(figures[f"sigma_err{index}_pct"]) == pytest.approx(error, abs=0.3)
    assert float(figures["sigma_err_max_pct"]) == pytest.approx(max(errors, key=abs), abs=0.3)


def test_not_settled_at_the_last_fire_fails(tmp_path, capsys):
    status, figures, err = run(tmp_path, (10.0, 8.0, 6.0, 4.0), capsys)
    assert status == 1 and "settle_ns" not in figures
    assert "last pulse" in err


def test_switch_after_first_fire_fails(tmp_path, capsys):
    status, _, err = run(tmp_path, (0.0, 0.0, 0.0, 0.0), capsys, switch=100e-9)
    assert status == 1 and "before the switch" in err


def test_missing_reference_fails(tmp_path, capsys):
    record(tmp_path / "wave.txt", FIRES, (0.0, 0.0, 0.0, 0.0))
    assert post.main(["switch", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_chatter_takes_the_last_rise(tmp_path, capsys):
    status, figures, _ = run(tmp_path, (1.0, 1.0, 1.0, 1.0), capsys, switch=12e-9,
                             chatter=[(4e-9, 6e-9), (8e-9, 10e-9)])
    assert status == 0
    assert float(figures["segl_rises"]) == 3
    assert float(figures["chatter_ns"]) == pytest.approx(8.0, abs=0.1)
    assert float(figures["switch_ns"]) == pytest.approx(12.0, abs=0.1)
    assert float(figures["fire0_after_switch_ns"]) == pytest.approx(23.0, abs=0.1)


def test_fall_after_first_fire_fails(tmp_path, capsys):
    record(tmp_path / "wave.txt", FIRES, (0.0, 0.0, 0.0, 0.0), switch=100e-9, chatter=[(15e-9, 50e-9)])
    record(tmp_path / "wave_ref.txt", FIRES[:1], [0.0], switch=0.5e-9, length=110e-9)
    assert post.main(["switch", "--dir", str(tmp_path)]) == 1
    assert "falls again" in capsys.readouterr().err
