import math

import pytest

from ganmatch import noise, spice
from ganmatch.size import BOLTZMANN, KELVIN

PAD = """* matched 6 dB pad, power ratio 4
.temp {temp}
vsrc src 0 dc 0 ac 1
rsrc src in 50
rshunt1 in 0 150
rseries in out 37.5
rshunt2 out 0 150
rload out 0 50 noisy=0
.control
noise v(out) vsrc lin 1 2.45e9 2.45e9
let density = inoise_spectrum
print density
.endc
.end
"""


@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
def test_pad_reads_its_known_noise_figure(tmp_path, temp_c):
    # A passive pad of loss L at temperature T has F = 1 + (L - 1) T / 290.
    text = spice.run(PAD.format(temp=temp_c), tmp_path, "pad")
    density = spice.value(text, "density")
    expected = 10 * math.log10(1 + 3 * (temp_c + KELVIN) / 290)
    assert noise.noise_figure_db(density ** 2, 50.0, temp_c) == pytest.approx(expected, abs=0.002)


def test_source_alone_is_0_db():
    source = 4 * BOLTZMANN * (27 + KELVIN) * 50
    assert noise.noise_figure_db(source, 50.0, 27.0) == pytest.approx(0.0, abs=1e-9)


def test_reference_is_290_k_not_circuit_temperature():
    # doubling the added noise at 290 K equivalence: added = source noise at 290 K gives 3.01 dB
    source = 4 * BOLTZMANN * (85 + KELVIN) * 50
    added = 4 * BOLTZMANN * 290 * 50
    assert noise.noise_figure_db(source + added, 50.0, 85.0) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_hotter_bench_with_same_added_noise_reads_same():
    added = 4 * BOLTZMANN * 290 * 50 * 0.5
    cold = noise.noise_figure_db(4 * BOLTZMANN * (233.15) * 50 + added, 50.0, -40.0)
    hot = noise.noise_figure_db(4 * BOLTZMANN * (358.15) * 50 + added, 50.0, 85.0)
    assert cold == pytest.approx(hot, abs=1e-9)
    assert cold == pytest.approx(10 * math.log10(1.5), abs=1e-9)


@pytest.mark.parametrize("inoise, rs, temp", [
    (float("nan"), 50.0, 27.0),
    (-1e-18, 50.0, 27.0),
    (1e-18, 0.0, 27.0),
    (1e-18, 50.0, -300.0),
    ("1e-18", 50.0, 27.0),
    (1e-22, 50.0, 27.0),
])
def test_garbled_input_fails(inoise, rs, temp):
    with pytest.raises(noise.NoiseError):
        noise.noise_factor(inoise, rs, temp)
