import shutil
import subprocess
from pathlib import Path

CASE = Path(__file__).parent / "cases" / "operating_point.sp"


def simulate(tmp_path, optran):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = tmp_path / "deck.sp"
    deck.write_text(CASE.read_text().replace("OPTRAN", optran))
    done = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    return done.stdout + done.stderr


def test_plan_line_takes_a_transient_operating_point(tmp_path):
    """With its first three fields at 0, optran skips every DC method and runs the 10 us transient."""
    log = simulate(tmp_path, "optran 0 0 0 100n 10u 0")
    assert "Transient op started" in log


def test_zero_step_turns_the_fallback_off(tmp_path):
    log = simulate(tmp_path, "optran 0 0 0 0 10u 0")
    assert "Transient op started" not in log
    assert "simulation(s) aborted" in log


def test_bench_line_solves_by_dc_methods(tmp_path):
    log = simulate(tmp_path, "optran 1 1 1 0 10u 0")
    assert "Transient op started" not in log
    assert "v(clamp) = 9.96" in log


def test_whole_amplifier_line_starts_at_gmin_stepping(tmp_path):
    """The whole amplifier's benches skip the direct Newton attempt and still solve by DC methods alone."""
    log = simulate(tmp_path, "optran 0 1 1 0 10u 0")
    assert "Transient op started" not in log
    assert "v(clamp) = 9.96" in log
