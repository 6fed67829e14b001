import math

import pytest

from ganmatch import sweeps


# TONES

def samples(amplitudes, frequencies, window=100e-9, count=2001):
    step = window / (count - 1)
    return [(index * step, sum(a * math.sin(2 * math.pi * f * index * step) for a, f in zip(amplitudes, frequencies)))
            for index in range(count)]


def test_tone_reads_each_amplitude_of_two():
    wave = samples([0.3, 0.01], [2.445e9, 2.435e9])
    assert sweeps.tone(wave, 2.445e9, 100e-9) == pytest.approx(0.3, rel=1e-3)
    assert sweeps.tone(wave, 2.435e9, 100e-9) == pytest.approx(0.01, rel=1e-2)


def test_tone_refuses_too_few_samples():
    with pytest.raises(sweeps.SweepError):
        sweeps.tone([(0.0, 1.0)] * 4, 1e9, 1e-9)


def test_dbm_of_one_volt_into_50_ohm():
    assert sweeps.dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert sweeps.dbm(0.5) == pytest.approx(10.0 - 20 * math.log10(2), abs=1e-9)


def test_dbm_refuses_no_tone():
    with pytest.raises(sweeps.SweepError):
        sweeps.dbm(0.0)


def test_tone_amplitude_makes_its_available_power():
    # half the open-circuit amplitude reaches a matched 50 ohm load
    assert sweeps.dbm(sweeps.tone_amplitude(-20.0) / 2) == pytest.approx(-20.0)


def test_intercept_from_one_point():
    assert sweeps.intercept_dbm(-40.0, -20.0, -80.0) == pytest.approx(-10.0)
    assert sweeps.intercept_dbm(-40.0, -80.0, -20.0) == pytest.approx(-70.0)


# INPUTS

def test_model_card_reads_the_bench_deck():
    values = sweeps.model_card("* deck\n.model lna_model ganmatch_lna (iu=3.1e-06 fixed=48.2 code=16)\nnlna a b 0 lna_model\n")
    assert values == {"iu": 3.1e-06, "fixed": 48.2, "code": 16.0}


@pytest.mark.parametrize("text", ["* no model here\n", ".model lna_model ganmatch_lna (iu=x code=16)\n",
                                  ".model lna_model ganmatch_lna (iu=3e-6)\n"])
def test_model_card_refuses_a_missing_or_garbled_card(text):
    with pytest.raises(sweeps.SweepError):
        sweeps.model_card(text)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* slow_hot\n.temp 85\n.param vdd=1.71\n")
    assert sweeps.header_temperature(header) == 85.0
    header.write_text("* slow_hot\n.param vdd=1.71\n")
    with pytest.raises(sweeps.SweepError):
        sweeps.header_temperature(header)
