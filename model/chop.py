import re
import sys
from pathlib import Path

from measure.waves import MeasurementError

from . import amplifier as amp
from .bench import NOISE_GRID, block_runs, environment, loop_parameters, noise_fits
from .runs import Folder, RunError, point, series

CHOP_FREQUENCY = 100e3  # CLK of the chopped runs is 200 kHz, divided by two inside
SIGNAL = 5e3  # bridge signal of the chopped comparison run
GATE_POINTS = 3  # 100 Hz, 1 kHz and 10 kHz in the gate run
GATE_POINT = 1
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

# Devices whose flicker the choppers move to f_ch, by block run: everything of gm_in and gm_fb enters
# the fold nodes ahead of the bottom chopper, and the sinks and loads sit outside the cascodes.
# Cascodes, cmfb and the bias lines are not chopped.
CHOPPED = {
    "gm_in.sp": ("xin.",),
    "gm_fb.sp": ("xfb.",),
    "rt_stage.sp": ("xrt.xtrack", "xrt.xfixed", "xrt.xreplica", "xrt.xloadp", "xrt.xloadn", "xrt.xsplit"),
}


def feedback_chopper(path):
    """Width, fingers and length of the feedback chopper of pga_open, as .param values of the gate run."""
    line = re.search(r"^Xchopfb\s.*$", Path(path).read_text(), re.M | re.I)
    if not line:
        raise RunError(f"{path}: no Xchopfb")
    sizes = {}
    for name in ["w", "ng", "l"]:
        value = re.search(rf"\b{name}=([\d.]+)([munp]?)\b", line[0], re.I)
        if not value:
            raise RunError(f"{path}: Xchopfb has no {name}")
        sizes[f"chop_{name}"] = float(value[1]) * SCALE[value[2].lower()]
    return sizes


def gate_capacitance(gate):
    """C_e of one gm_fb gate alone and of one net that the feedback chopper swaps, the follower ratio
    of the pair's sources, and the gate's C_e worked out from the devices' own capacitances:
        C_e = sum over Msub and Mmain of C_gd + C_gdol + (1 - follow) (C_gs + C_gb + C_gsol)
    since the drains stay put while the sources and wells follow the gates."""
    for name in ["ce", "ce_net"]:
        values = series(gate, name, GATE_POINTS)
        if values.min() <= 0 or values.max() > 1.01 * values.min():
            raise amp.ModelError(f"the gate run's {name} is not one capacitance from 100 Hz to 10 kHz: {values}")
    follow = point(gate, "follow", GATE_POINT)
    if not gate.get("cgs"):
        raise RunError("the gate run printed no device capacitances")
    physics = 0.0
    for device in gate["cgs"]:
        part = {name: point(gate, name, device) for name in ["cgs", "cgd", "cgb", "cgsol", "cgdol"]}
        physics += part["cgd"] + part["cgdol"] + (1 - follow) * (part["cgs"] + part["cgb"] + part["cgsol"])
    return point(gate, "ce", GATE_POINT), point(gate, "ce_net", GATE_POINT), follow, physics


def chopped_noise(folder, fits, gin):
    """0.1 to 10 Hz input noise in chopped mode, from the continuous .noise fits with the chopped
    devices' share of each block's flicker moved to f_ch."""
    chopped = {}
    for block, deck in [("gm_in", "gm_in.sp"), ("gm_fb", "gm_fb.sp"), ("rt_stage", "rt_stage.sp")]:
        flicker, _ = folder.device_noise(deck, "_flicker")
        chopped[block] = amp.chopped_fit(fits[block], amp.kept_share(flicker, CHOPPED[deck]), CHOP_FREQUENCY)
    density = amp.input_noise(NOISE_GRID, chopped["gm_in"], [chopped["gm_fb"], chopped["rt_stage"]], gin)
    return amp.band_noise(NOISE_GRID, density)[0]


def evaluate(folder):
    gm_in, gm_fb, rt, fold, replica = block_runs(folder)
    gin = series(gm_in, "gin", 32)
    loop = loop_parameters(folder, gm_fb)

    # SWITCHED GATES
    # Every edge swaps the whole net between the feedback chopper and the gates, wiring included, so
    # the swapped net's C_e sets the load, not the gate's alone.
    sizes = feedback_chopper(folder.path / "pga_open.spice")
    gate, net, follow, physics = gate_capacitance(folder.run("gm_fb_gate.sp", fold=fold, **sizes))
    conductance = amp.switched_conductance(CHOP_FREQUENCY, net)
    shift = float(amp.chopped_shift(gin[31], loop["gfb_main"], loop["resistance"], loop["capacitance"],
                                    conductance, SIGNAL))
    loop_gain = loop["gfb_main"] * abs(amp.transimpedance(loop["resistance"], loop["capacitance"], SIGNAL))

    # NOISE
    # An estimate: ngspice has no periodic noise analysis, so the chopped noise is built from the
    # continuous .noise runs.
    noise_rms = chopped_noise(folder, noise_fits(folder), gin[31])

    return {
        "model_chop_shift_db": shift,
        "model_chop_conductance_us": conductance * 1e6,
        "model_chop_ce_ff": gate * 1e15,
        "model_chop_ce_net_ff": net * 1e15,
        "model_chop_ce_physics_ff": physics * 1e15,
        "model_chop_follow": follow,
        "model_chop_loop_gain": loop_gain,
        "model_chop_noise_nv": noise_rms * 1e9,
    }


def compare(folder, model):
    """The transistors' chopped and continuous gain at code 31 from one whole-amplifier run."""
    transistors = folder.run("chopped.sp")
    chopped, continuous = point(transistors, "chopped", 31), point(transistors, "continuous", 31)
    return {
        "chop_gain_db": chopped,
        "chop_continuous_gain_db": continuous,
        "chop_shift_db": chopped - continuous,
        "model_chop_shift_error_db": abs(model["model_chop_shift_db"] - (chopped - continuous)),
    }


def report(figures):
    for name, value in figures.items():
        if name == "model_chop_noise_nv":
            print("# estimate from .noise with the chopped flicker moved to f_ch, as ngspice has no"
                  " periodic noise analysis")
        print(f"{name} = {value:.6g}")


def main():
    try:
        folder, header, netlist = environment()
        folder = Folder(folder, header, netlist)
        model = evaluate(folder)
        report(model)
        report(compare(folder, model))
    except (RunError, amp.ModelError, MeasurementError, ValueError, RuntimeError) as error:
        print(f"model_chop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
