import numpy as np
import pytest

from model import amplifier as amp
from model import chop
from model.runs import RunError, parse_data, parse_device_noise

ZETA3 = 1.2020569031595942


# SWITCHED GATES

def test_switched_conductance_by_hand():
    assert amp.switched_conductance(100e3, 250e-15) == pytest.approx(0.1e-6, rel=1e-12)
    assert amp.switched_conductance(200e3, 250e-15) == pytest.approx(0.2e-6, rel=1e-12)


def test_switched_conductance_from_charge_per_edge():
    # Two nets of C swapped between outputs at +v and -v: each edge moves C (v_p - v_n) out of each
    # output, two edges a chopping period.
    capacitance, voltage, chop_frequency = 300e-15, 0.2, 100e3
    current = 2 * chop_frequency * capacitance * (voltage - -voltage)
    assert current / voltage == pytest.approx(amp.switched_conductance(chop_frequency, capacitance), rel=1e-12)


def test_transimpedance_takes_the_extra_conductance():
    assert amp.transimpedance(1e9, 1e-12, 0.0, 1e-9) == pytest.approx(0.5e9, rel=1e-12)
    assert amp.transimpedance(1e9, 1e-12, 1e3) == amp.transimpedance(1e9, 1e-12, 1e3, 0.0)


def test_shift_by_hand():
    gfb, resistance, capacitance, frequency = 4e-6, 5e8, 18e-12, 5e3
    conductance = amp.switched_conductance(100e3, 300e-15)
    continuous = gfb + 1 / resistance + 2j * np.pi * frequency * capacitance
    chopped = continuous + 1.2e-7
    expected = 20 * np.log10(abs(continuous) / abs(chopped))
    assert amp.chopped_shift(5e-4, gfb, resistance, capacitance, conductance, frequency) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(-0.2517, abs=1e-4)


def test_shift_does_not_depend_on_the_input_stage():
    low = amp.chopped_shift(1e-4, 4e-6, 5e8, 18e-12, 1e-7, 5e3)
    high = amp.chopped_shift(5e-4, 4e-6, 5e8, 18e-12, 1e-7, 5e3)
    assert low == pytest.approx(high, rel=1e-12)


def test_shift_at_low_frequency_is_the_loss_of_loop_gain():
    gfb, resistance, conductance = 4e-6, 5e8, 1e-7
    expected = 20 * np.log10((gfb + 1 / resistance) / (gfb + 1 / resistance + conductance))
    assert amp.chopped_shift(5e-4, gfb, resistance, 18e-12, conductance, 1e-3) == pytest.approx(expected, rel=1e-9)


GATE_TEXT = "".join(
    f"data {name} n.xfb.{device}.nsg13_hv_pmos {value}\n"
    for device, values in [("xsubp", (9e-13, 0.0, 6e-13, 4e-14, 4e-14)), ("xmainp", (3e-13, 0.0, 2e-13, 1e-14, 1e-14))]
    for name, value in zip(["cgs", "cgd", "cgb", "cgsol", "cgdol"], values)
) + "".join(f"data ce {index} 2e-13\ndata ce_net {index} 3.5e-13\ndata follow {index} 0.9\n" for index in range(3))


def test_gate_capacitance_from_the_devices():
    gate, net, follow, physics = chop.gate_capacitance(parse_data(GATE_TEXT))
    assert (gate, net, follow) == (2e-13, 3.5e-13, 0.9)
    assert physics == pytest.approx(5e-14 + 0.1 * (9e-13 + 6e-13 + 4e-14 + 3e-13 + 2e-13 + 1e-14), rel=1e-12)


@pytest.mark.parametrize("line", ["data ce_net 1\n", "data ce_net 1 3.5e-13 fF\n", "data ce_net 1 nan\n"])
def test_gate_run_with_a_garbled_line_fails(line):
    with pytest.raises(RunError):
        chop.gate_capacitance(parse_data(GATE_TEXT + line))


def test_gate_run_missing_a_figure_fails():
    text = "".join(line + "\n" for line in GATE_TEXT.splitlines() if not line.startswith("data ce_net 1 "))
    with pytest.raises(RunError, match="'ce_net' misses index 1"):
        chop.gate_capacitance(parse_data(text))
    with pytest.raises(RunError, match="no device capacitances"):
        chop.gate_capacitance(parse_data("".join(line + "\n" for line in GATE_TEXT.splitlines() if " n.xfb." not in line)))


def test_gate_capacitance_that_moves_with_frequency_fails():
    with pytest.raises(amp.ModelError, match="not one capacitance"):
        chop.gate_capacitance(parse_data(GATE_TEXT + "data ce_net 2 4e-13\n"))


def test_feedback_chopper_size_from_the_netlist(tmp_path):
    netlist = tmp_path / "pga_open.spice"
    netlist.write_text("Xchopfb FBP FBN FBCP FBCN PHI1 PHI1B PHI2 PHI2B VDD VSS chopper w=2u ng=1 l=0.45u  $ small\n")
    assert chop.feedback_chopper(netlist) == pytest.approx({"chop_w": 2e-6, "chop_ng": 1, "chop_l": 0.45e-6})
    netlist.write_text("Xchopin INP INN GATEP GATEN PHI1 PHI1B PHI2 PHI2B VDD VSS chopper w=24u ng=4 l=0.45u\n")
    with pytest.raises(RunError, match="no Xchopfb"):
        chop.feedback_chopper(netlist)


# WHOLE AMPLIFIER

class Printed:
    def __init__(self, text):
        self.text = text

    def run(self, deck, **parameters):
        return parse_data(self.text, deck)


def test_transistor_shift_and_error():
    figures = chop.compare(Printed("data chopped 31 40.62\ndata continuous 31 40.93\n"), {"model_chop_shift_db": -0.28})
    assert figures["chop_shift_db"] == pytest.approx(-0.31)
    assert figures["model_chop_shift_error_db"] == pytest.approx(0.03)


@pytest.mark.parametrize("text", ["data chopped 31 40.62\n", "data chopped 31 40.62\ndata continuous 31\n",
                                  "data chopped 31 40.62\ndata continuous 31 $&gain\n", ""])
def test_transistor_run_garbled_or_missing_fails(text):
    with pytest.raises(RunError):
        chop.compare(Printed(text), {"model_chop_shift_db": -0.28})


# NOISE

def test_folded_flicker_of_a_one_over_f_density():
    assert amp.folded_flicker(1e-12, 1.0, 100e3) == pytest.approx(7 * ZETA3 / np.pi ** 2 * 1e-12 / 100e3, rel=1e-6)


def test_kept_share_by_hand():
    flicker = {"xin.xinp": 3.0, "xbias.xb0": 4.0}
    assert amp.kept_share(flicker, ("xin.",)) == pytest.approx(16 / 25)
    loads = {"xrt.xloadp": 1.0, "xrt.xloadcasp": 1.0, "xrt.xtrackp": 2.0}
    assert amp.kept_share(loads, chop.CHOPPED["rt_stage.sp"]) == pytest.approx(1 / 6)
    with pytest.raises(amp.ModelError):
        amp.kept_share({"xin.xinp": 0.0}, ("xin.",))


def test_band_noise_with_the_flicker_moved_out():
    white, flicker, gin = 1e-16, 1e-12, 1e-3
    folded = amp.folded_flicker(flicker, 1.0, 100e3)
    fits = [amp.chopped_fit((white, flicker, 1.0), kept, 100e3) for kept in [0.0, 0.25]]
    assert fits[0] == pytest.approx((white + folded, 0.0, 1.0))
    for kept, fit in zip([0.0, 0.25], fits):
        density = amp.input_noise(chop.NOISE_GRID, fit, [(0.0, 0.0, 1.0)], gin)
        expected = np.sqrt((white + (1 - kept) * folded) * 9.9 + kept * flicker * np.log(100))
        assert amp.band_noise(chop.NOISE_GRID, density)[0] == pytest.approx(expected, rel=2e-3)
    continuous = amp.input_noise(chop.NOISE_GRID, (white, flicker, 1.0), [], gin)
    assert amp.band_noise(chop.NOISE_GRID, continuous)[0] == pytest.approx(np.sqrt(white * 9.9 + flicker * np.log(100)), rel=2e-3)


def test_device_flicker_sums_repeated_parts():
    text = ("onoise_spectrum = 1e-4\ninoise_spectrum = 2e-12\n"
            "onoise_n.xrt.xtrackp.nsg13_hv_nmos = 5e-5\n"
            "onoise_n.xrt.xtrackp.nsg13_hv_nmos_flicker = 0.0\n"
            "onoise_n.xrt.xtrackp.nsg13_hv_nmos_flicker = 3e-5\n"
            "onoise_n.xrt.xtrackp.nsg13_hv_nmos_idid = 4e-5\n"
            "onoise_n.xrt.xcascodep.nsg13_hv_nmos_flicker = 4e-7\n")
    flicker, totals = parse_device_noise(text, part="_flicker")
    assert flicker == pytest.approx({"xrt.xtrackp": 3e-5, "xrt.xcascodep": 4e-7})
    devices, _ = parse_device_noise(text)
    assert devices == {"xrt.xtrackp": 5e-5}
    assert totals == {"onoise": 1e-4, "inoise": 2e-12}
