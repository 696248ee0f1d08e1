import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nunatak import model  # noqa: E402

# 0.5 dB Chebyshev of second order, normalised to its ripple band: poles at -0.7128 +- j1.0040,
# so w0 = 1.2313 and Q = 0.8637, and the gain is 3 dB under its peak at 1.3897.
Q = 0.8637
F0 = 1.2313 / 1.3897 * 1e6
GM = 20e-6
FREQ = np.logspace(np.log10(5e3), np.log10(4e6), 600)


def prototype_biquad(**changes):
    """Lossless biquad with the prototype's f0 and Q: CA/CB = Q^2 and Gm^2 / (CA CB) = w0^2."""
    omega = 2 * math.pi * F0
    cell = model.Transconductor(GM)
    values = dict(gm1=cell, gm2=cell, gm3=cell, gm4=cell, loss_a=0.0, loss_b=0.0,
                  ca=Q * GM / omega, cb=GM / (Q * omega))
    return model.Biquad(**(values | changes))


def lossy_biquad():
    return model.Biquad(model.Transconductor(18e-6), model.Transconductor(19e-6), model.Transconductor(21e-6),
                        model.Transconductor(17e-6), loss_a=1.4e-6, loss_b=0.75e-6, ca=3.2e-12, cb=3.6e-12)


def formula(freq, gm1, gm2, gm3, gm4, loss_a, loss_b, ca, cb):
    s = 2j * np.pi * freq
    return gm1 * gm3 / (s ** 2 * ca * cb + s * (ca * loss_b + cb * (gm2 + loss_a)) + gm3 * gm4 + (gm2 + loss_a) * loss_b)


def lossy_formula(freq, loss_a_sign=1, loss_b_sign=1, scale_gm=1.0, scale_ca=1.0):
    return formula(freq, 18e-6 * scale_gm, 19e-6 * scale_gm, 21e-6 * scale_gm, 17e-6 * scale_gm,
                   loss_a_sign * 1.4e-6, loss_b_sign * 0.75e-6, 3.2e-12 * scale_ca, 3.6e-12)


# LINEAR RESPONSE

def test_known_biquad_gives_f0_q_and_cutoff():
    biquad = prototype_biquad()
    assert biquad.natural_frequency() == pytest.approx(F0, rel=1e-9)
    assert biquad.quality() == pytest.approx(Q, rel=1e-9)
    figures = biquad.cutoff(FREQ)
    assert figures["f3db_mhz"] == pytest.approx(1.0, rel=2e-3)
    assert figures["ripple_db"] == pytest.approx(0.5, abs=0.01)
    assert figures["dev_db"] < 0.02


def test_response_is_the_loss_aware_biquad():
    assert np.allclose(lossy_biquad().response(FREQ), lossy_formula(FREQ), rtol=1e-12, atol=0)


@pytest.mark.parametrize("slip", [dict(scale_gm=2.0), dict(scale_gm=0.5), dict(scale_ca=2.0), dict(scale_ca=0.5)])
def test_factor_of_two_in_gm_or_c_is_caught(slip):
    wrong = lossy_formula(FREQ, **slip)
    assert not np.allclose(lossy_biquad().response(FREQ), wrong, rtol=0.03, atol=0)
    assert abs(model.measure.response(FREQ, wrong)["f3db_mhz"] / lossy_biquad().cutoff(FREQ)["f3db_mhz"] - 1) > 0.03


@pytest.mark.parametrize("slip", [dict(loss_a_sign=-1), dict(loss_b_sign=-1)])
def test_swapped_loss_sign_is_caught(slip):
    wrong = lossy_formula(FREQ, **slip)
    difference = np.abs(lossy_biquad().response(FREQ) / wrong - 1)
    assert difference.max() > 0.1


def test_swapped_loss_sign_moves_q():
    biquad = lossy_biquad()
    swapped = dataclasses.replace(biquad, loss_a=-biquad.loss_a)
    assert swapped.quality() > 1.05 * biquad.quality()


def test_transconductor_fit_finds_zero_and_pole():
    freq = np.logspace(np.log10(5e3), 8, 120)
    cell = model.Transconductor(18e-6, zero_hz=90e6, pole_hz=190e6)
    fitted = model.Transconductor.fit(freq, cell.at(freq))
    assert fitted.gm == pytest.approx(18e-6, rel=1e-3)
    assert fitted.zero_hz == pytest.approx(90e6, rel=0.02)
    assert fitted.pole_hz == pytest.approx(190e6, rel=0.02)


# DISTORTION

def test_cubic_law_cell_gives_its_own_coefficient():
    transfer = model.Transfer.cubic_law(GM, -0.5)
    assert transfer.cubic(0.1) == pytest.approx(-0.5, rel=1e-3)
    assert transfer.cubic(0.3) == pytest.approx(-0.5, rel=1e-3)
    assert transfer.intermodulation(0.1, 0.2) == pytest.approx(-0.5, rel=1e-3)


def test_hd3_rises_12_db_for_twice_the_amplitude():
    biquad = prototype_biquad(transfer=model.Transfer.cubic_law(GM, -0.5))
    assert biquad.hd3(0.2) - biquad.hd3(0.1) == pytest.approx(20 * math.log10(4), abs=0.05)
    assert biquad.im3(0.2) - biquad.im3(0.1) == pytest.approx(20 * math.log10(4), abs=0.05)


def test_transfer_outside_its_sweep_fails():
    with pytest.raises(model.RecordError, match="covers"):
        model.Transfer.cubic_law(GM, -0.5, span=0.2).cubic(0.3)


# BLOCK RECORDS

def write_records(folder, biquad):
    freq = np.logspace(np.log10(5e3), 8, 60)
    s = 2j * np.pi * freq
    model.write_record(folder, "cell", frequency=freq, gm1=biquad.gm1.at(freq),
                       y_aa=biquad.gm2.at(freq) + biquad.loss_a + s * biquad.ca, y_ba=-biquad.gm3.at(freq),
                       y_ab=biquad.gm4.at(freq), y_bb=biquad.loss_b + s * biquad.cb)
    supply = np.logspace(3, 7, 41)
    model.write_record(folder, "supply", frequency=supply, a=np.full(41, 1e-9 + 0j), b=np.full(41, 2e-9 + 0j),
                       ca=np.full(41, 1e-7 + 0j), cb=np.full(41, 1e-7 + 0j))
    common = {term: np.zeros(41, dtype=complex) for term in model.COMMON_TERMS}
    common["y_ca_ca"] = common["y_cb_cb"] = np.full(41, 1e-4 + 0j)
    model.write_record(folder, "common", frequency=supply, **common)
    voltage = np.linspace(-0.6, 0.6, 1201)
    model.write_record(folder, "transfer", input=voltage, current=GM * (voltage - 0.3 * voltage ** 3))
    model.write_record(folder, "noise", frequency=supply, a=np.full(41, 2e-12), b=np.full(41, 1e-12))
    model.write_capacitance(folder, {"mim": biquad.ca * 0.9, "wiring": biquad.ca * 0.05, "devices": biquad.ca * 0.05},
                            {"mim": biquad.cb - model.LOAD / 2, "wiring": 0.0, "devices": 0.0})
    model.write_conditions(folder, temperature=27, code=12, supply_current=160e-6)


def test_records_rebuild_the_biquad(tmp_path):
    biquad = lossy_biquad()
    write_records(tmp_path, biquad)
    rebuilt = model.from_records(tmp_path)
    assert rebuilt.ca == pytest.approx(biquad.ca, rel=1e-9)
    assert rebuilt.cb == pytest.approx(biquad.cb, rel=1e-9)
    assert rebuilt.loss_b == pytest.approx(biquad.loss_b, rel=1e-6)
    # Gm2 is the mean of the other three cells, so node A's loss takes up the rest of Y_AA
    assert rebuilt.gm2.gm + rebuilt.loss_a == pytest.approx(biquad.gm2.gm + biquad.loss_a, rel=1e-6)
    assert rebuilt.transfer.cubic(0.15) == pytest.approx(-0.3, rel=1e-3)
    assert np.isfinite(rebuilt.integrated_noise())
    assert np.all(np.isfinite(rebuilt.rejection(np.logspace(3, 7, 9))))


@pytest.mark.parametrize("name", ["cell.csv", "common.csv", "supply.csv", "transfer.csv", "noise.csv", "capacitance.csv"])
def test_missing_record_fails(tmp_path, name):
    write_records(tmp_path, lossy_biquad())
    (tmp_path / name).unlink()
    with pytest.raises(model.RecordError, match=name):
        model.from_records(tmp_path)


@pytest.mark.parametrize("name", ["cell.csv", "common.csv", "transfer.csv", "noise.csv", "capacitance.csv"])
def test_garbled_record_fails(tmp_path, name):
    write_records(tmp_path, lossy_biquad())
    path = tmp_path / name
    lines = path.read_text().splitlines()
    fields = lines[2].split(",")
    fields[1] = "1.2.3"
    lines[2] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.RecordError, match=name):
        model.from_records(tmp_path)


@pytest.mark.parametrize("text", ["", "frequency,gm1_re\n1,2\n3,4\n", "input,current\n0,nan\n1,2\n",
                                  "input,current\n1,0\n0,1\n", "input,current\n0,1\n"])
def test_truncated_or_wrong_records_fail(tmp_path, text):
    (tmp_path / "transfer.csv").write_text(text)
    with pytest.raises(model.RecordError, match="transfer.csv"):
        model.read_record(tmp_path, "transfer")


# SUPPLY REJECTION

def supply_biquad(common_to_differential=0.0):
    """Lossy biquad whose supply reaches node B's common mode only, which a mismatch turns differential."""
    freq = np.logspace(3, 7, 41)
    ports = np.zeros((41, 4, 4), dtype=complex)
    ports[:, 2, 2] = ports[:, 3, 3] = 1e-4
    ports[:, 1, 3] = common_to_differential
    supply = np.zeros((41, 4), dtype=complex)
    supply[:, 1] = 1e-9
    supply[:, 3] = 1e-6
    return dataclasses.replace(lossy_biquad(), port_frequency=freq, supply=supply, common=ports)


def test_rejection_of_differential_supply_current():
    freq = np.logspace(3, 6, 7)
    biquad = supply_biquad()
    output = np.linalg.inv(biquad.admittance(freq))[:, 1, 1] * 1e-9
    passband = abs(biquad.response(10e3))
    assert biquad.rejection(freq) == pytest.approx(20 * np.log10(passband / np.abs(output)), abs=1e-9)


def test_rejection_carries_common_mode_into_the_output():
    freq = np.logspace(3, 6, 7)
    # 1 uA into node B's common mode over 100 uS is 10 mV; 1 uS of conversion pushes 10 nA back, against 1 nA direct
    converted = np.linalg.inv(lossy_biquad().admittance(freq))[:, 1, 1] * (1e-9 - 1e-6 * 1e-6 / 1e-4)
    biquad = supply_biquad(common_to_differential=1e-6)
    assert biquad.rejection(freq) == pytest.approx(
        20 * np.log10(abs(biquad.response(10e3)) / np.abs(converted)), abs=1e-9)
    assert np.all(biquad.rejection(freq) < supply_biquad().rejection(freq) - 15)


def test_noise_outside_its_record_fails(tmp_path):
    write_records(tmp_path, lossy_biquad())
    with pytest.raises(model.RecordError, match="noise record covers"):
        model.from_records(tmp_path).noise_density(np.array([100.0, 1e3]))


# KNOWN ANSWERS FOR DISTORTION AND NOISE

def settled_output(biquad, cubic, tones, amplitude, periods, base):
    """vB of the weakly nonlinear biquad integrated in time, each cell's current Gm (v + cubic v^3)."""
    from scipy.integrate import solve_ivp

    def cell(transconductor, voltage):
        return transconductor.gm * (voltage + cubic * voltage ** 3)

    def slope(time, state):
        node_a, node_b = state
        vin = amplitude * sum(np.cos(2 * np.pi * tone * time) for tone in tones)
        current_a = (cell(biquad.gm1, vin) - cell(biquad.gm2, node_a) - cell(biquad.gm4, node_b)
                     - biquad.loss_a * node_a)
        current_b = cell(biquad.gm3, node_a) - biquad.loss_b * node_b
        return [current_a / biquad.ca, current_b / biquad.cb]

    settle = 20 / base
    samples = 4096
    time = settle + np.arange(samples) * periods / base / samples
    solution = solve_ivp(slope, (0, time[-1]), [0.0, 0.0], t_eval=time, method="LSODA", rtol=1e-10, atol=1e-14)
    assert solution.success
    spectrum = np.fft.rfft(solution.y[1]) / samples * 2
    return lambda frequency: abs(spectrum[int(round(frequency * periods / base))])


def test_hd3_matches_the_nonlinear_biquad_in_time():
    biquad = dataclasses.replace(lossy_biquad(), transfer=model.Transfer.cubic_law(18e-6, -0.5))
    output = settled_output(biquad, -0.5, [200e3], 0.15, 4, 200e3)
    expected = 20 * np.log10(output(600e3) / output(200e3))
    assert biquad.hd3(0.15, 200e3) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("tones", [(200e3, 250e3), (250e3, 200e3)])
def test_im3_takes_the_larger_product_in_either_order(tones):
    biquad = dataclasses.replace(lossy_biquad(), transfer=model.Transfer.cubic_law(18e-6, -0.5))
    output = settled_output(biquad, -0.5, tones, 0.05, 4, 50e3)
    low, high = sorted(tones)
    products = [20 * np.log10(output(2 * low - high) / output(low)), 20 * np.log10(output(2 * high - low) / output(high))]
    assert abs(products[0] - products[1]) > 1
    assert biquad.im3(0.05, tones) == pytest.approx(max(products), abs=0.2)


def test_noise_of_node_a_refers_to_the_input_through_gm1():
    freq = np.logspace(4, 6, 9)
    biquad = dataclasses.replace(lossy_biquad(), noise_frequency=np.array([1e3, 1e7]), noise_a=np.full(2, 2e-12),
                                 noise_b=np.full(2, 1e-30))
    assert biquad.noise_density(freq) == pytest.approx(2e-12 / 18e-6, rel=1e-6)


def test_noise_of_node_b_refers_to_the_input_through_node_a():
    freq = np.logspace(4, 6, 9)
    biquad = dataclasses.replace(lossy_biquad(), noise_frequency=np.array([1e3, 1e7]), noise_a=np.full(2, 1e-30),
                                 noise_b=np.full(2, 2e-12))
    # vB = Z_BB iB and H = Gm1 Gm3 / det, so iB refers to the input as iB |s CA + Gm2 + gA| / (Gm1 Gm3)
    node_a = np.abs(2j * np.pi * freq * 3.2e-12 + 19e-6 + 1.4e-6)
    assert biquad.noise_density(freq) == pytest.approx(2e-12 * node_a / (18e-6 * 21e-6), rel=1e-6)
