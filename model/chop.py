import sys

import numpy as np

from . import amplifier as amp
from .bench import NOISE_GRID, block_runs, environment, loop_parameters, noise_fits
from .runs import Folder, RunError, series

CHOP_FREQUENCY = 100e3  # CLK of the chopped runs is 200 kHz, divided by two inside
SIGNAL = 5e3  # bridge signal of the chopped comparison run
GATE_POINT = 1  # 1 kHz, the middle of the gate run's three frequencies

# Devices whose flicker the choppers move to f_ch, by block run: everything of gm_in and gm_fb enters
# the fold nodes ahead of the bottom chopper, and the sinks and loads sit outside the cascodes.
# Cascodes, cmfb and the bias lines are not chopped.
CHOPPED = {
    "gm_in.sp": ("xin.",),
    "gm_fb.sp": ("xfb.",),
    "rt_stage.sp": ("xrt.xtrack", "xrt.xfixed", "xrt.xreplica", "xrt.xloadp", "xrt.xloadn", "xrt.xsplit"),
}


def gate_capacitance(gate):
    """C_e of one gm_fb gate alone and of one gate net of the core as drawn, the follower ratio of the
    pair's sources, and C_e worked out from the devices' own capacitances:
        C_e = sum over Msub and Mmain of C_gdol + (1 - follow) (C_gs + C_gb + C_gsol)
    since the drains stay put while the sources and wells follow the gates."""
    follow = gate["follow"][GATE_POINT]
    physics = 0.0
    for device in gate["cgs"]:
        physics += gate["cgdol"][device] + gate["cgd"][device]
        physics += (1 - follow) * (gate["cgs"][device] + gate["cgb"][device] + gate["cgsol"][device])
    return gate["ce"][GATE_POINT], gate["ce_core"][GATE_POINT], follow, physics


def chopped_noise(folder, fits, gin):
    """0.1 to 10 Hz input noise in chopped mode, from the continuous .noise fits with the chopped
    devices' share of each block's flicker moved to f_ch."""
    chopped = {}
    for block, deck in [("gm_in", "gm_in.sp"), ("gm_fb", "gm_fb.sp"), ("rt_stage", "rt_stage.sp")]:
        flicker, _ = folder.device_noise(deck, "_flicker")
        chopped[block] = amp.chopped_fit(fits[block], amp.kept_share(flicker, CHOPPED[deck]), CHOP_FREQUENCY)
    density = amp.input_noise(NOISE_GRID, chopped["gm_in"], [chopped["gm_fb"], chopped["rt_stage"]], gin)
    return amp.band_noise(NOISE_GRID, density)[0], chopped


def evaluate(folder):
    gm_in, gm_fb, rt, fold, replica = block_runs(folder)
    gin = series(gm_in, "gin", 32)
    loop = loop_parameters(folder, gm_fb)

    # SWITCHED GATES
    # The whole net between the feedback chopper and the gates is swapped at each edge, so the core
    # run's C_e, with its wiring, sets the load.
    gate, core, follow, physics = gate_capacitance(folder.run("gm_fb_gate.sp", fold=fold))
    conductance = amp.switched_conductance(CHOP_FREQUENCY, core)
    shift = float(amp.chopped_shift(gin[31], loop["gfb_main"], loop["resistance"], loop["capacitance"],
                                    conductance, SIGNAL))

    # NOISE
    # An estimate: ngspice has no periodic noise analysis, so the chopped noise is built from the
    # continuous .noise runs.
    noise_rms, chopped = chopped_noise(folder, noise_fits(folder), gin[31])

    # WHOLE AMPLIFIER
    transistors = folder.run("chopped.sp")
    transistor_shift = transistors["chopped"][31] - transistors["continuous"][31]

    return {
        "shift": shift, "conductance": conductance, "gate": gate, "core": core, "follow": follow,
        "physics": physics, "gfb_main": loop["gfb_main"], "resistance": loop["resistance"],
        "capacitance": loop["capacitance"], "noise_rms": noise_rms, "chopped_fits": chopped,
        "chopped_db": transistors["chopped"][31], "continuous_db": transistors["continuous"][31],
        "transistor_shift": transistor_shift,
    }


def main():
    try:
        folder, header, netlist = environment()
        result = evaluate(Folder(folder, header, netlist))
    except (RunError, amp.ModelError, ValueError, RuntimeError) as error:
        print(f"model_chop: {error}", file=sys.stderr)
        return 1
    figures = {
        "model_chop_shift_db": result["shift"],
        "model_chop_conductance_us": result["conductance"] * 1e6,
        "model_chop_ce_ff": result["gate"] * 1e15,
        "model_chop_ce_core_ff": result["core"] * 1e15,
        "model_chop_ce_physics_ff": result["physics"] * 1e15,
        "model_chop_follow": result["follow"],
        "model_chop_loop_gain": result["gfb_main"] * abs(amp.transimpedance(result["resistance"], result["capacitance"], SIGNAL)),
        "chop_gain_db": result["chopped_db"],
        "chop_continuous_gain_db": result["continuous_db"],
        "chop_shift_db": result["transistor_shift"],
        "model_chop_shift_error_db": abs(result["shift"] - result["transistor_shift"]),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("# model_chop_noise_nv is an estimate from .noise with the chopped flicker moved to f_ch;"
          " ngspice has no periodic noise analysis")
    print(f"model_chop_noise_nv = {result['noise_rms'] * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
