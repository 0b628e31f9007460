import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.08
END_NS = 11.0
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run(tmp_path, bench, lo, hi, ramp="10n", cells=True):
    """Figures that a bench prints with stand-in ties whose distance from their rails is given as pwl points."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().replace(".param ramp = 10n\n", "")
    stand_ins = (CASES / "tie_stand_ins.sp.in").read_text().format(ramp=ramp, lo=lo, hi=hi)
    if not cells:
        stand_ins = re.sub(r"\.subckt efi_tielo_1.*?\.ends efi_tielo_1\n", "", stand_ins, flags=re.S)
    title, body = deck.split("\n", 1)
    (tmp_path / "deck.sp").write_text(f"{title}\n{stand_ins}{body}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}, done


def bump(peak, tail, hold_ns):
    """0 V until the supply is final, a peak there, a tail 1 ns later that holds until hold_ns, then 0 V."""
    points = [(0, 0), (END_NS, peak), (END_NS + 1, tail), (END_NS + hold_ns, tail), (END_NS + hold_ns + 0.01, 0)]
    return " ".join(f"{t}n {v}" for t, v in points)


# ramp bench

def test_ramp_figures_of_a_known_waveform(tmp_path):
    figures, _ = run(tmp_path, "tie_ramp", bump(0.5, 0.02, 50), bump(0.3, 0.005, 50))
    assert figures["lo_peak_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["lo_peak_share"] == pytest.approx(0.5 / VDD, abs=1e-6)
    assert figures["lo_settle_ns"] == pytest.approx(50, abs=0.2)
    assert figures["lo_late_pct"] < 1e-3
    assert figures["hi_peak_v"] == pytest.approx(0.3, abs=1e-6)
    assert figures["hi_settle_ns"] == pytest.approx(1, abs=0.2)


@pytest.mark.parametrize("hold_ns, late", [(99.5, False), (100.5, True)])
def test_tail_just_past_100_ns_breaks_the_settled_row(tmp_path, hold_ns, late):
    figures, _ = run(tmp_path, "tie_ramp", bump(0.5, 0.02, hold_ns), bump(0.3, 0.02, hold_ns))
    for tie in ("lo", "hi"):
        assert (figures[f"{tie}_late_pct"] > 1) is late
        assert figures[f"{tie}_late_pct"] == pytest.approx(100 * 0.02 / VDD if late else 0, abs=1e-3)
        assert figures[f"{tie}_settle_ns"] == pytest.approx(hold_ns, abs=0.2)


@pytest.mark.parametrize("peak, over", [(0.8 * VDD - 0.005, False), (0.8 * VDD + 0.005, True)])
def test_excursion_just_past_0_8_of_the_supply(tmp_path, peak, over):
    figures, _ = run(tmp_path, "tie_ramp", bump(peak, 0, 2), bump(peak, 0, 2))
    assert (figures["lo_peak_share"] > 0.8) is over
    assert (figures["hi_peak_share"] > 0.8) is over


@pytest.mark.parametrize("first, second", [(-0.6, 0.3), (0.3, -0.6)])
def test_excursion_is_the_greatest_distance_on_either_side(tmp_path, first, second):
    lo = f"0 0 5n {first} 6n 0 8n {second} 9n 0"
    figures, _ = run(tmp_path, "tie_ramp", lo, "0 0")
    assert figures["lo_peak_v"] == pytest.approx(0.6, abs=1e-6)


def test_l_hi_is_measured_from_the_ramping_supply(tmp_path):
    tracking, _ = run(tmp_path, "tie_ramp", "0 0", "0 0")
    assert tracking["hi_peak_v"] < 1e-9
    grounded, _ = run(tmp_path, "tie_ramp", "0 0", f"0 0 1n 0 {END_NS}n {VDD}")
    assert grounded["hi_peak_share"] == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("ramp", ["1u", "1m"])
def test_slow_ramps_take_their_own_end(tmp_path, ramp):
    end_ns = 1 + {"1u": 1e3, "1m": 1e6}[ramp]
    lo = f"0 0 {end_ns}n 0.5 {end_ns + 1}n 0.02 {end_ns + 50}n 0.02 {end_ns + 50.01}n 0"
    figures, _ = run(tmp_path, "tie_ramp", lo, "0 0", ramp=ramp)
    assert figures["lo_settle_ns"] == pytest.approx(50, abs=0.2)
    assert figures["lo_peak_v"] == pytest.approx(0.5, abs=1e-6)


def test_missing_tie_gives_no_figures(tmp_path):
    figures, done = run(tmp_path, "tie_ramp", "0 0", "0 0", cells=False)
    assert "lo_peak_v" not in figures
    assert "efi_tielo_1" in done.stdout + done.stderr


# dc bench

@pytest.mark.parametrize("distance_mv", [9, 11])
def test_dc_distance_on_both_sides_of_10_mv(tmp_path, distance_mv):
    figures, _ = run(tmp_path, "tie_dc", f"0 {distance_mv / 1000}", f"0 {distance_mv / 1000}")
    assert figures["lo_dc_mv"] == pytest.approx(distance_mv, abs=1e-6)
    assert figures["hi_dc_mv"] == pytest.approx(distance_mv, abs=1e-6)
