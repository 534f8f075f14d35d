# ============================================================================
# test_adc.py             ADC transfer, fit, mismatch and noise of the model
# ============================================================================
import os
import re

import numpy as np
import pytest

from fuksa import adc
from fuksa.records import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ----------------------------------------------------------------------------
# Transfer
# ----------------------------------------------------------------------------
def test_ideal_transfer_is_floor():
    converter = adc.Adc(1.0)
    volts = np.array([0.0, 0.2561, 0.5, 0.5 - 1e-9, 0.9999, 1.2])
    assert converter.convert(volts).tolist() == [0, 262, 512, 511, 1023, 1023]


def test_gain_offset_and_comparator_offset_signs():
    assert adc.Adc(1.0, gain=1.01).convert(0.5) == 517
    assert adc.Adc(1.0, offset=3.0).convert(0.5) == 515
    assert adc.Adc(1.0, offset=-3.0).convert(0.5) == 509
    assert adc.Adc(1.0).convert(0.5, comparator_offset=12e-3) == 524
    assert adc.Adc(1.0).convert(0.5, comparator_offset=-12e-3) == 499
    assert adc.Adc(2.0).convert(0.5) == 256


def test_weights_set_the_code_edges():
    weights = adc.ideal_weights(1.0)
    weights[9] += 1 / 1024
    converter = adc.Adc(1.0, weights=weights)
    assert converter.convert(512.5 / 1024) == 511
    assert converter.convert(513.5 / 1024) == 512
    dnl, inl = adc.linearity(weights, 1.0)
    assert dnl == pytest.approx(1.0, abs=1e-9)
    assert inl == pytest.approx(1.0, abs=1e-9)
    assert adc.linearity(adc.ideal_weights(1.0), 1.0) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_noise_is_drawn_only_with_a_generator():
    noisy = adc.Adc(1.0, sampling_noise=2e-3, comparator_noise=1e-3)
    volts = np.full(2000, 0.5 + 0.5 / 1024)
    assert np.all(noisy.convert(volts) == 512)
    spread = noisy.convert(volts, rng=np.random.default_rng(5)).std()
    assert 1.5 < spread < 3.0
    again = noisy.convert(volts, rng=np.random.default_rng(5))
    assert np.array_equal(again, noisy.convert(volts, rng=np.random.default_rng(5)))


# ----------------------------------------------------------------------------
# Fit through transient conversions
# ----------------------------------------------------------------------------
def deck_inputs():
    """The inputs of the model bench's ADC transient in LSB, in their order."""
    with open(os.path.join(ROOT, "benches", "model_adc.sp")) as deck:
        text = deck.read()
    source = text[text.index("Vin "):text.index("Rin ")]
    values = [float(value) for value in re.findall(r"\{([0-9.]+)\*lsb\}", source)]
    return np.array(values[:1] + values[2::2])


def test_deck_inputs_spread_their_fractions():
    inputs = deck_inputs()
    assert len(inputs) == 12
    fractions = inputs % 1
    assert sorted(fractions) == pytest.approx(sorted([0.125, 0.375, 0.625, 0.875] * 3))
    for centre in (262, 512, 921):
        group = fractions[np.abs(inputs - centre) < 4]
        assert sorted(group) == pytest.approx([0.125, 0.375, 0.625, 0.875])
    # neighbours in time never share a group, and no fraction rises with the code
    assert np.all(np.abs(np.diff(inputs)) > 100)
    assert abs(np.corrcoef(inputs, fractions)[0, 1]) < 0.3


def test_fit_recovers_gain_and_offset():
    volts = deck_inputs() / 1024
    codes = adc.Adc(1.0, gain=0.99, offset=-2.3).convert(volts)
    gain, offset, residual = adc.fit_transfer(volts, codes, 1.0)
    assert gain == pytest.approx(0.99, abs=2e-4)
    assert offset == pytest.approx(-2.3, abs=0.2)
    assert residual < 0.6


def test_fit_places_the_code_edges_within_a_fifth_of_an_lsb():
    # The old inputs, whose fractions rose with the code, missed by up to 0.43 LSB
    volts = deck_inputs() / 1024
    worst = 0.0
    for gain in np.linspace(0.99, 1.01, 21):
        for offset in np.linspace(-4, 4, 33):
            codes = adc.Adc(1.0, gain=gain, offset=offset).convert(volts)
            fitted_gain, fitted_offset, _ = adc.fit_transfer(volts, codes, 1.0)
            for code in (262, 921):
                worst = max(worst, abs((code - fitted_offset) / fitted_gain - (code - offset) / gain))
    assert worst < 0.2


def test_fit_refuses_clipped_or_too_few_conversions():
    with pytest.raises(RecordError):
        adc.fit_transfer([0.1, 0.5], [102, 512], 1.0)
    with pytest.raises(RecordError):
        adc.fit_transfer([0.1, 0.5, 1.1], [102, 512, 1023], 1.0)


# ----------------------------------------------------------------------------
# Mismatch from the kit
# ----------------------------------------------------------------------------
def write_kit(folder, coefficient="4.700e-03", growth="{1.5e-07+corner_factor*9.5e-08}"):
    (folder / "models_global.spice").write_text(
        ".param\n+ sw_mm_cvpp = 9.000e-03\n+ sw_mm_cmim = %s ;  MIM\n" % coefficient)
    (folder / "parameters_cap_high.spice").write_text(
        ".param sw_cap_mim_dw = %s + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n" % growth)
    header = folder / "header.spice"
    header.write_text(".param corner_factor=1\n.include %s\n.include %s\n"
                      % (folder / "parameters_cap_high.spice", folder / "models_global.spice"))
    return str(header)


def test_mim_sigma_from_the_kit(tmp_path):
    header = write_kit(tmp_path)
    assert adc.mim_unit_sigma(header) == pytest.approx(4.7e-3 / 1.245, rel=1e-9)
    header = write_kit(tmp_path, growth="{1.5e-07+corner_factor*-9.5e-08}")
    assert adc.mim_unit_sigma(header) == pytest.approx(4.7e-3 / 1.055, rel=1e-9)


def test_mim_sigma_fails_without_its_figures(tmp_path):
    header = write_kit(tmp_path, coefficient="unknown")
    with pytest.raises(RecordError):
        adc.mim_unit_sigma(header)
    header = write_kit(tmp_path)
    (tmp_path / "header.spice").write_text(".param corner_factor=1\n")
    with pytest.raises(RecordError):
        adc.mim_unit_sigma(header)


def test_mismatched_weights():
    assert adc.mismatched_weights(0.0, 1.0) == pytest.approx(adc.ideal_weights(1.0), rel=1e-12)
    drawn = adc.mismatched_weights(0.004, 1.0)
    assert drawn.sum() < 1.0
    assert np.array_equal(drawn, adc.mismatched_weights(0.004, 1.0))
    spread = np.std(drawn[:6] / adc.ideal_weights(1.0)[:6] - 1)
    assert 0.0005 < spread < 0.01


# ----------------------------------------------------------------------------
# ENOB and noise records
# ----------------------------------------------------------------------------
def test_enob_of_quantization_and_of_noise():
    # an ideal quantizer gives 10 bits for a full-scale sine, which the 0.1 dB
    # below full scale of the test sine must not lower by 0.017 bit
    assert adc.enob(adc.Adc(1.0)) == pytest.approx(10.0, abs=0.01)
    noisy = adc.Adc(1.0, sampling_noise=1 / 1024)
    # one LSB of noise against 0.29 LSB of quantization takes about 1.9 bit
    assert adc.enob(noisy, rng=np.random.default_rng(3)) == pytest.approx(8.1, abs=0.15)


@pytest.mark.parametrize("sigma_lsb", [0.25, 0.5])
def test_enob_of_comparator_noise_alone(sigma_lsb):
    # Noise of sigma beside quantization of 1/12 LSB^2 costs log2(1 + 12 sigma^2) / 2 bits
    noisy = adc.Adc(1.0, comparator_noise=sigma_lsb / 1024)
    expected = 10 - 0.5 * np.log2(1 + 12 * sigma_lsb ** 2)
    assert adc.enob(noisy, rng=np.random.default_rng(2)) == pytest.approx(expected, abs=0.08)
    assert adc.enob(noisy) == pytest.approx(10.0, abs=0.01)


def test_noise_records(tmp_path):
    (tmp_path / "noise.txt").write_text(" onoise_total  onoise_total\n 5.4e-05  5.4e-05\n")
    assert adc.load_total(str(tmp_path / "noise.txt")) == pytest.approx(5.4e-5)
    (tmp_path / "noise.txt").write_text(" onoise_total  onoise_total\n 0  0\n")
    with pytest.raises(RecordError):
        adc.load_total(str(tmp_path / "noise.txt"))
    with pytest.raises(RecordError):
        adc.load_total(str(tmp_path / "none.txt"))
    (tmp_path / "gain.txt").write_text(" frequency  vm(a,b)\n 1e3  119.9\n 2e3  119.8\n")
    assert adc.load_gain(str(tmp_path / "gain.txt"), "vm(a,b)") == pytest.approx(119.9)
    (tmp_path / "gain.txt").write_text(" frequency  vm(a,b)\n 1e3  0.5\n 2e3  0.5\n")
    with pytest.raises(RecordError):
        adc.load_gain(str(tmp_path / "gain.txt"), "vm(a,b)")
