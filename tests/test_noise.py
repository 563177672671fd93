import math

import numpy as np
import pytest

from echelon import bench, noise
from echelon.ngspice import SimulationError

CASES = bench.ROOT / "tests" / "cases" / "noise"


def test_white_density_over_its_band():
    frequency = np.geomspace(1.0, 1e10, 181)
    density = np.full(frequency.size, 30e-9)
    power = noise.band_power(frequency, density, 100.0, 2e8)
    assert power == pytest.approx(30e-9 ** 2 * (2e8 - 100.0), rel=1e-4)
    assert noise.band_power(frequency, density, 100.0, 1e8) == pytest.approx(power / 2, rel=1e-4)


def test_flicker_density_gives_its_logarithm():
    frequency = np.geomspace(1.0, 1e10, 181)
    corner = 1e-12
    density = np.sqrt(corner / frequency)
    assert noise.band_power(frequency, density, 1e3, 1e6) == pytest.approx(corner * math.log(1e3), rel=1e-4)


def test_band_outside_the_spectrum_fails():
    frequency = np.geomspace(1e3, 1e9, 61)
    density = np.full(frequency.size, 1e-9)
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.band_power(frequency, density, 100.0, 1e8)
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.band_power(frequency, density, 1e8, 1e7)


def test_silent_or_broken_density_fails():
    frequency = np.geomspace(1e3, 1e9, 61)
    with pytest.raises(noise.NoiseError, match="no noise"):
        noise.band_power(frequency, np.zeros(frequency.size), 1e4, 1e8)
    density = np.full(frequency.size, 1e-9)
    density[10] = math.nan
    with pytest.raises(noise.NoiseError, match="not finite"):
        noise.band_power(frequency, density, 1e4, 1e8)
    with pytest.raises(noise.NoiseError, match="rising"):
        noise.band_power(frequency[::-1], np.full(frequency.size, 1e-9), 1e4, 1e8)


def test_edge_jitter_of_a_known_charge():
    # 4e-24 A^2/Hz over 1 ns is a charge of sqrt(2e-33) C, against 1 uA
    assert noise.edge_jitter_s(4e-24, 1e-6, 1e-9) == pytest.approx(math.sqrt(2e-33) / 1e-6, rel=1e-9)
    assert noise.edge_jitter_s(4e-24, 2e-6, 1e-9) == pytest.approx(math.sqrt(2e-33) / 2e-6, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter_s(4e-24, 0.0, 1e-9)


def test_loop_jitter_splits_the_loop_by_the_stage_delays():
    up, down = (4e-24, 1e-6), (1e-22, 1e-4)
    loop = noise.loop_jitter_s(2.5e-9, 0.3e-9, 0.2e-9, up, down)
    expected = math.hypot(noise.edge_jitter_s(*up, 1.5e-9), noise.edge_jitter_s(*down, 1.0e-9))
    assert loop == pytest.approx(expected, rel=1e-9)
    swapped = noise.loop_jitter_s(2.5e-9, 0.2e-9, 0.3e-9, up, down)
    assert swapped < loop


def test_referral_of_a_known_lead():
    assert noise.input_referred_mv(1.6e-12, 16e-12) == pytest.approx(0.1)
    assert noise.input_referred_mv(1.6e-12, 8e-12) == pytest.approx(0.2)
    with pytest.raises(noise.NoiseError, match="positive"):
        noise.input_referred_mv(1.6e-12, -16e-12)


def test_combination_is_root_sum_square():
    assert noise.combined(0.3, 0.4) == pytest.approx(0.5)
    assert noise.combined(0.4, 0.3) == pytest.approx(0.5)


def synthetic_edges(loop, lead_per_loop, start_lead, count=10):
    pt = 20e-9 + loop * np.arange(count)
    return {"pt": pt, "nt": pt + start_lead + lead_per_loop * np.arange(count)}


def test_lead_per_loop_of_known_rings():
    plus = synthetic_edges(2.5e-9, 3.2e-12, 12e-12)
    minus = synthetic_edges(2.5e-9, -3.2e-12, -12e-12)
    loop, lead = noise.lead_per_loop(plus, minus, 0.2)
    assert loop == pytest.approx(2.5e-9, rel=1e-6)
    assert lead == pytest.approx(16e-12, rel=1e-6)


def test_lead_cancels_what_the_input_does_not_make():
    plus = synthetic_edges(2.5e-9, 3.2e-12 + 1e-12, 0.0)
    minus = synthetic_edges(2.5e-9, -3.2e-12 + 1e-12, 0.0)
    assert noise.lead_per_loop(plus, minus, 0.2)[1] == pytest.approx(16e-12, rel=1e-6)


def test_lead_of_the_wrong_sign_fails():
    plus = synthetic_edges(2.5e-9, -3.2e-12, 0.0)
    minus = synthetic_edges(2.5e-9, 3.2e-12, 0.0)
    with pytest.raises(noise.NoiseError, match="does not gain"):
        noise.lead_per_loop(plus, minus, 0.2)


def test_spectrum_is_read_back():
    frequency, density = noise.read_spectrum(CASES / "spectrum.txt")
    assert frequency.tolist() == [100.0, 1e3, 1e4]
    assert density[1] == pytest.approx(3e-8)


def test_garbled_spectrum_fails():
    with pytest.raises(SimulationError, match="not a frequency and a density"):
        noise.read_spectrum(CASES / "spectrum_garbled.txt")


def test_missing_or_empty_spectrum_fails(tmp_path):
    with pytest.raises(SimulationError, match="no spectrum"):
        noise.read_spectrum(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(SimulationError, match="too few"):
        noise.read_spectrum(tmp_path / "empty.txt")


def test_missing_edge_fails():
    found = {"plus_pt_1": 1e-9, "plus_pt_2": 3.5e-9}
    with pytest.raises(SimulationError, match="plus_pt_3"):
        noise.edge_times(found, "plus_pt", 3)
    found["plus_pt_3"] = 2e-9
    with pytest.raises(SimulationError, match="do not follow"):
        noise.edge_times(found, "plus_pt", 3)


def core_text():
    return (CASES / "core.spice").read_text()


def test_ring_stage_and_pair_from_a_netlist():
    devices = noise.core_devices(core_text())
    inp, inn = noise.pair_devices(devices)
    assert [device.name for device in inp] == ["XMINP", "XMINP2"]
    assert (inp[0].drain, inn[0].drain) == ("dp", "dn")
    stage = noise.ring_stage(devices, "dp")
    assert (stage.starve.name, stage.switch.name, stage.pull_down.name, stage.down_starve.name) == \
        ("XMS2P", "XMP2P", "XMN2P", "XMT2P")
    assert (stage.input, stage.output, stage.down_rail) == ("pr1", "pr2", "mp")


def test_channels_written_the_other_way_are_turned():
    text = core_text()
    for written, turned in (("XMINN dn INN tail", "XMINN tail INN dn"), ("XMS2P prs2 dp VDD", "XMS2P VDD dp prs2"),
                            ("XMP2P pr2 pr1 prs2", "XMP2P prs2 pr1 pr2"), ("XMT2P prn2 mp VSS", "XMT2P VSS mp prn2")):
        assert written in text
        text = text.replace(written, turned)
    devices = noise.core_devices(text)
    inp, inn = noise.pair_devices(devices)
    assert (inn[0].drain, inn[0].source) == ("dn", "tail")
    stage = noise.ring_stage(devices, "dp")
    assert (stage.starve.drain, stage.starve.source) == ("prs2", "vdd")
    assert (stage.switch.drain, stage.switch.source) == ("pr2", "prs2")
    assert (stage.down_starve.drain, stage.down_starve.source) == ("prn2", "vss")
    assert [device.drain for device in devices] == [device.drain for device in noise.core_devices(core_text())]


def test_mirror_copy_is_no_starve_transistor():
    devices = noise.core_devices(core_text())
    with pytest.raises(bench.BenchError, match="no starve transistor on dn"):
        noise.ring_stage(devices, "dn")


def test_unlike_pull_down_starves_fail():
    text = core_text().replace("XMT1P prn1 mp VSS VSS sg13_lv_nmos w=2u", "XMT1P prn1 mp VSS VSS sg13_lv_nmos w=4u")
    with pytest.raises(bench.BenchError, match="pull-down starve transistors on mp differ"):
        noise.ring_stage(noise.core_devices(text), "dp")


def test_bare_pull_down_fails():
    text = core_text().replace("XMN2P pr2 pr1 prn2 VSS", "XMN2P pr2 pr1 VSS VSS")
    with pytest.raises(bench.BenchError, match="through a starve transistor"):
        noise.ring_stage(noise.core_devices(text), "dp")


def deck_devices(body):
    return {fields[0]: fields[1:5] for fields in (line.split() for line in body.splitlines())
            if fields and fields[0].startswith("x")}


def test_edge_deck_stacks_the_switch_on_the_biased_starve():
    stage = noise.ring_stage(noise.core_devices(core_text()), "dp")
    body = noise.edge_deck("p", stage, 0.71, 0.43, 0.6)
    devices = deck_devices(body)
    assert devices["xup_starve"] == ["up_middle", "up_gate", "vdd", "vdd"]
    assert devices["xup_switch"] == ["up_out", "0", "up_middle", "vdd"]
    assert devices["xdown_switch"] == ["down_out", "vdd", "down_middle", "0"]
    assert devices["xdown_starve"] == ["down_middle", "down_gate", "0", "0"]
    assert "xdown_starve down_middle down_gate 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1" in body
    assert "vup_gate up_gate 0 dc 0.71 ac 1" in body
    assert "vdown_gate down_gate 0 dc 0.43 ac 1" in body
    assert "vdown down_out 0 0.6" in body
    assert "let down_gm = @n.xdown_starve.nsg13_lv_nmos[gm]" in body
    assert "let up_gm = @n.xup_starve.nsg13_lv_pmos[gm]" in body


def test_edge_noise_above_the_floor_of_its_gm():
    frequency = np.geomspace(1e3, 1e11, 161)
    thermal, gm = 4 * noise.BOLTZMANN * 300.0, 50e-6
    white = thermal * 2 / 3 * gm
    spectrum = (frequency, np.full(frequency.size, math.sqrt(white)))
    assert noise.edge_psd(spectrum, gm, 3e-9, 0.3e-9, thermal, "pull-down") == pytest.approx(white, rel=1e-4)
    with pytest.raises(noise.NoiseError, match="pull-down makes too little noise"):
        noise.edge_psd(spectrum, 1.5 * gm, 3e-9, 0.3e-9, thermal, "pull-down")


def test_edge_noise_averaged_from_half_the_loop_rate_to_half_the_edge_rate():
    frequency = np.geomspace(1e3, 1e11, 161)
    corner = 1e-12
    spectrum = (frequency, np.sqrt(corner / frequency))
    low, high = 1 / 6e-9, 1 / 0.6e-9
    expected = corner * math.log(high / low) / (high - low)
    assert noise.edge_psd(spectrum, 1e-12, 3e-9, 0.3e-9, 1e-12, "pull-up") == pytest.approx(expected, rel=1e-3)


def test_input_fingers_on_two_drains_fail():
    devices = noise.core_devices(core_text().replace("XMINP2 dp", "XMINP2 dn"))
    with pytest.raises(bench.BenchError, match="do not share"):
        noise.pair_devices(devices)


def test_netlist_without_the_core_fails():
    with pytest.raises(bench.BenchError, match="no vco_core"):
        noise.core_devices(".subckt other A B\n.ends\n")
