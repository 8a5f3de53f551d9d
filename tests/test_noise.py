import math
import shutil
import subprocess

import pytest

from hiltor import noise
from hiltor.post import read_columns

K = 1.380649e-23


def test_equal_noise_doubles_the_floor():
    density = math.sqrt(4 * K * 290 * 50)
    assert noise.noise_figure_db(density) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_factor_of_two_in_power_is_seen():
    density = math.sqrt(4 * K * 290 * 50)
    assert noise.noise_figure_db(math.sqrt(2) * density) == pytest.approx(10 * math.log10(3), abs=1e-9)


@pytest.mark.parametrize("bad", [float("nan"), -1e-9, float("inf")])
def test_bad_density_fails(bad):
    with pytest.raises(ValueError):
        noise.noise_figure_db(bad)


PAD = """matched 6 dB pad
.temp {celsius}
Vsrc esrc 0 dc 0 ac 1
Rsrc esrc in 50 noisy=0
R1 in 0 150.48
R2 in out 37.35
R3 out 0 150.48
Rload out 0 50 noisy=0
.control
set num_threads=1
noise v(out) vsrc lin 1 73.5e9 73.5e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("celsius", [16.85, 85.0])
def test_matched_pad_through_ngspice(tmp_path, celsius):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "pad.sp").write_text(PAD.format(celsius=celsius))
    subprocess.run(["ngspice", "-b", "pad.sp"], cwd=tmp_path, check=True, capture_output=True)
    _, columns = read_columns(tmp_path / "noise.txt", ["inoise"], rows=1)
    loss = 10 ** (6.0 / 10)
    expected = 10 * math.log10(1 + (loss - 1) * (273.15 + celsius) / 290)
    assert noise.noise_figure_db(columns["inoise"][0]) == pytest.approx(expected, abs=0.02)
