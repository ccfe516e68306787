"""Short tests of scripts/ripple_sweep.py: six synthetic run folders of make ripple-sweep with known
figures, TIE records and records, written as benches/ripple.py and the Makefile write them; the
document must carry those figures, and a missing, garbled or mismatched input must fail."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ripple_sweep  # noqa: E402

PARAMS = ROOT / "tests/cases/ripple_sweep/params_tt.txt"   # its own copy: the committed ones move with make params
START_NS = 37.2036
BUMP_PS = 3.0          # added to one edge of the first measured period


def windows(mhz):
    measure = max(2, math.ceil(40e-9 * mhz * 1e6 - 1e-6)) / (mhz * 1e6) * 1e9
    return 20.0, measure


def edges(mhz, amplitude_ps, ramp=0.0):
    """A TIE of amplitude_ps at the ripple's frequency over the measured window, every 250 ps,
    with BUMP_PS added to one edge 1 ns into the window, and ramp ps a ns."""
    _, measure = windows(mhz)
    count = int(round(measure / 0.25)) + 1
    times = [START_NS + 0.25 * k for k in range(count)]
    values = [amplitude_ps * math.sin(2 * math.pi * mhz * 1e-3 * (t - START_NS) + 0.4) + ramp * (t - START_NS)
              for t in times]
    values[4] += BUMP_PS
    return times, values


def write_point(runs, mhz, lp, dj=None, tone=6.5, amplitude=4.0, fine=618, cpu=600.0, exit_code=0,
                preset_mhz=None, preset_lp=None, figures=True, lock=None, record_drop=None, ramp=0.0):
    name = ripple_sweep.point_name(mhz, lp)
    folder = Path(runs) / name / "spec" / "ripple" / "tt_temp_25.0"
    folder.mkdir(parents=True)
    settle, measure = windows(mhz)
    times, values = edges(mhz, amplitude, ramp)
    pp = max(values) - min(values)
    dj = pp if dj is None else dj
    cal = 14 if lp == 0 else 24
    stop = 17.2 + settle + measure + 0.5
    log = [f"ripple bench: running preset{'_lp1' if lp else ''}_b2_f256.sp, {cal} ns simulated",
           f"ripple bench: running preset{'_lp1' if lp else ''}_b2_f768.sp, {cal} ns simulated",
           "ripple bench: running ripple_preset_phase.sp, 22 ns simulated",
           f"ripple bench: running ripple.sp, {stop:.1f} ns simulated"]
    log += [f"dj_pp_ps = {dj:.3f}", f"tone_pp_ps = {tone:.3f}"] if figures else \
           ["ripple bench failed: the phase error at the first acting edge is 12.40 ps, not within +-10 ps"]
    (folder / "command.log").write_text("\n".join(log) + "\n")
    lock = lock or ("no cycle slip; phase error at the detector in the window -8.752 to -1.545 ps (within the loop "
                    "bench's 25 ps lock window)")
    (folder / "ripple_preset.txt").write_text(
        f"corner tt: band 2 fine {fine} rband 1 vctrl 0.3666 V vs 0.1340 V kdco 0.707 MHz/LSB\n"
        f"ripple 5 mV at {preset_mhz or mhz:g} MHz, lp {lp if preset_lp is None else preset_lp}; settling {settle:g} ns "
        f"and measured {measure:g} ns from the first acting edge; run {stop:.4f} ns\n"
        "reference from 1.0 ns (its edges 15.06 ps later at the detector), its period before the first acting edge 4 "
        "stretched by 188.542 ps (placed from the feedback edge at 17.2006 ns), first acting edge at 17.2036 ns; "
        "feedback edges before its source's start within 0.0000 ps of the preset-phase run's; phase error there -3.059 ps\n"
        f"gains kp0 0 kp1 0 ki0 4 ki1 4 (1/256 LSB); fine code {fine - 1} to {fine + 1} over the run\n"
        f"supply: 5.000 mV fitted at {mhz:g} MHz about vdd 0.7000 V\n"
        f"measured window {START_NS:.4f} to {START_NS + measure:.4f} ns, {len(times)} rising edges of clk_adc; grid "
        "offset 78.831 ps after the reference\n"
        f"{lock}; cal_fail low\n"
        f"dj_pp {dj:.3f} ps, tone_pp {tone:.3f} ps\n")
    (folder / "ripple_runs.txt").write_text(
        "deck time_points wall_s cpu_s (one ngspice run a line, one thread each; cpu_s its user + system seconds)\n"
        f"ripple.sp 20000 {cpu * 1.5:.1f} {cpu:.1f}\n"
        f"total cpu_s {cpu:.1f} wall_s {cpu * 1.5:.1f} runs 1\n")
    (folder / "ripple_edges.csv").write_text(
        "time_ns,tie_ps\n" + "".join(f"{t:.5f},{v:.4f}\n" for t, v in zip(times, values)))
    record = {"commit": "0123456789abcdef0123456789abcdef01234567", "changes": "0",
              "started": "2026-12-22T09:50:00Z",
              "command": f"OSC_RIPPLE_HZ={mhz}e6 OSC_RIPPLE_LP={lp} signoff sim signoff/oscsampclk.toml ripple "
                         f"--corner tt -j 1 --out {runs}/{name}",
              "ended": "2026-12-22T10:05:00Z", "exit": str(exit_code)}
    if record_drop:
        del record[record_drop]
    (Path(runs) / f"{name}.txt").write_text("".join(f"{k} {v}\n" for k, v in record.items()))
    return folder


def write_sweep(runs, special=None):
    """All six points; special maps (mhz, lp) to write_point's keywords for that point."""
    special = special or {}
    for mhz in ripple_sweep.POINTS_MHZ:
        for lp in ripple_sweep.MODES:
            write_point(runs, mhz, lp, **special.get((mhz, lp), {}))


def run(tmp_path, *extra):
    doc = tmp_path / "ripple-sweep.md"
    code = ripple_sweep.main(["--runs", str(tmp_path / "runs"), "--doc", str(doc), "--params", str(PARAMS), *extra])
    return code, (doc.read_text() if doc.exists() else None)


def row_of(doc, mhz, lp):
    rows = [line for line in doc.splitlines() if line.startswith(f"| {mhz} MHz | lp {lp} ")]
    assert len(rows) == 1, rows
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


def test_known_figures(tmp_path):
    runs = tmp_path / "runs"
    write_sweep(runs, {(10, 1): {"tone": 3.25, "fine": 593, "cpu": 720.0, "amplitude": 2.0},
                       (200, 0): {"tone": 1.5, "amplitude": 1.0}})
    code, doc = run(tmp_path)
    assert code == 0
    assert doc.startswith("# Supply ripple at 10, 50, 200 MHz in both bias modes (tt)")
    assert "Generated by scripts/ripple_sweep.py (make ripple-sweep)" in doc and "do not edit by hand" in doc
    assert "schematic" in doc and "not random jitter" in doc
    cells = row_of(doc, 10, 1)
    # the TIE: 2 ps amplitude, and a 3 ps bump 1 ns in (where the sine stands at 2 sin(0.4 + 2 pi 0.01))
    # in the first period: the bump's top less the trough over the run, 4 ps in the last period
    assert float(cells[2]) == pytest.approx(2.0 * math.sin(0.4 + 2 * math.pi * 0.01) + BUMP_PS + 2.0, abs=0.01)
    assert float(cells[3]) == 3.25
    first, last = (float(x) for x in cells[4].split(" / "))
    assert first == pytest.approx(float(cells[2]), abs=1e-3)       # the bump lies in the first period
    assert last == pytest.approx(4.0, abs=0.05)                     # twice the amplitude, not 2 or 8
    assert cells[6] == "-8.752 to -1.545 ps"
    assert cells[7] == "2, 593 (593.1)"                             # the model's lp 1 code at band 2
    assert cells[8] == "592 to 594"
    assert cells[9] == "20 / 200 ns"
    assert cells[10] == f"{2 * 24 + 22 + 237.7:.1f} ns"
    assert cells[11] == "12.0"                                      # 720 one-core seconds
    assert row_of(doc, 10, 0)[7] == "2, 618 (618.1)"                # lp 0's code
    assert row_of(doc, 200, 0)[9] == "20 / 40 ns"
    assert float(row_of(doc, 200, 0)[4].split(" / ")[1]) == pytest.approx(2.0, abs=0.05)
    assert row_of(doc, 50, 0)[1] == "lp 0 (low noise)" and row_of(doc, 50, 1)[1] == "lp 1 (low power)"
    assert "0123456789abcdef0123456789abcdef01234567" in doc and "2026-12-22T09:50:00Z" in doc
    assert "`OSC_RIPPLE_HZ=200e6 OSC_RIPPLE_LP=1 signoff sim signoff/oscsampclk.toml ripple" in doc
    assert f"In all {(5 * 600 + 720) / 60:.1f} one-core minutes" in doc
    # every lp 1 point but 10 MHz holds fine 618 against the model's 593.1: named, +24.9 LSB
    assert "more than 4 fine LSB apart at: 10 MHz lp 0" not in doc
    assert "apart at: 50 MHz lp 1 (+24.9 LSB), 200 MHz lp 1 (+24.9 LSB)." in doc


def test_a_lost_lock_and_uncommitted_changes_are_said(tmp_path):
    runs = tmp_path / "runs"
    write_sweep(runs, {(50, 1): {"lock": "the feedback does not pair with the reference (a lost lock): a gap"},
                       (200, 1): {"lock": "no cycle slip; phase error at the detector in the window -80.195 to -22.963 ps "
                                          "(outside the loop bench's 25 ps lock window)", "ramp": -0.25}})
    record = runs / "ripple_50mhz_lp1.txt"
    record.write_text(record.read_text().replace("changes 0", "changes 3"))
    code, doc = run(tmp_path)
    assert code == 0
    assert row_of(doc, 50, 1)[6].startswith("lost lock: the feedback does not pair")
    assert row_of(doc, 200, 1)[6] == "-80.195 to -22.963 ps (outside the loop bench's +-25 ps lock window)"
    assert row_of(doc, 200, 0)[6] == "-8.752 to -1.545 ps"
    # the trend: -0.25 ps a ns, not -0.125 or -0.5 (the sine over whole periods adds little)
    assert float(row_of(doc, 200, 1)[5]) == pytest.approx(-0.25, abs=0.03)     # the sine adds about -0.022
    assert abs(float(row_of(doc, 200, 0)[5])) < 0.03
    assert "out of lock in the measured window: 50 MHz lp 1, 200 MHz lp 1." in doc
    assert "+ 3 uncommitted changes" in doc


def test_a_point_with_no_figure_is_listed_and_fails(tmp_path):
    write_sweep(tmp_path / "runs", {(10, 0): {"figures": False, "exit_code": 1}})
    code, doc = run(tmp_path)
    assert code == 1
    assert row_of(doc, 10, 0)[2] == "no figure"
    assert "not within +-10 ps" in doc.split("## Points with no figure", 1)[1]


def test_a_failed_run_with_no_folder_is_listed_and_fails(tmp_path):
    runs = tmp_path / "runs"
    write_sweep(runs, {(200, 1): {"exit_code": 2}})
    folder = runs / "ripple_200mhz_lp1"
    for path in sorted(folder.rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    code, doc = run(tmp_path)
    assert code == 1
    assert row_of(doc, 200, 1)[2] == "no figure"
    assert "200 MHz, lp 1: signoff sim exited 2; signoff sim left no" in doc


@pytest.mark.parametrize("spoil", ["missing point", "missing record", "record key", "garbled figure", "one figure",
                                   "twice", "frequency", "mode", "dj against edges", "exit with figures",
                                   "garbled edges", "no total", "not whole periods", "another temperature too"])
def test_bad_inputs_fail_with_no_document(tmp_path, spoil):
    runs = tmp_path / "runs"
    special = {"frequency": {"preset_mhz": 10}, "mode": {"preset_lp": 1}, "dj against edges": {"dj": 20.0},
               "exit with figures": {"exit_code": 1}, "record key": {"record_drop": "commit"}}
    write_sweep(runs, {(50, 0): special[spoil]} if spoil in special else {})
    folder = runs / "ripple_50mhz_lp0" / "spec" / "ripple" / "tt_temp_25.0"
    log = folder / "command.log"
    if spoil == "missing point":
        for path in sorted(folder.parents[2].rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
        folder.parents[2].rmdir()
    elif spoil == "missing record":
        (runs / "ripple_50mhz_lp0.txt").unlink()
    elif spoil == "garbled figure":
        log.write_text(log.read_text().replace("dj_pp_ps = ", "dj_pp_ps = x"))
    elif spoil == "one figure":
        log.write_text(log.read_text().replace("tone_pp_ps", "tone_ps"))
    elif spoil == "twice":
        log.write_text(log.read_text() + "dj_pp_ps = 1.000\n")
    elif spoil == "garbled edges":
        csv = folder / "ripple_edges.csv"
        csv.write_text(csv.read_text().replace(",", ";", 5))
    elif spoil == "no total":
        runs_txt = folder / "ripple_runs.txt"
        runs_txt.write_text(runs_txt.read_text().replace("total", "sum"))
    elif spoil == "another temperature too":
        (folder.parent / "tt_temp_-40.0").mkdir()
    elif spoil == "not whole periods":
        preset = folder / "ripple_preset.txt"
        preset.write_text(preset.read_text().replace(f"to {START_NS + 40:.4f} ns,", f"to {START_NS + 30:.4f} ns,"))
    code, doc = run(tmp_path)
    assert code == 2 and doc is None


def test_bad_params_fail(tmp_path):
    write_sweep(tmp_path / "runs")
    code, doc = run(tmp_path, "--params", str(tmp_path / "none.txt"))
    assert code == 2 and doc is None


def test_the_record_is_read_whole(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("commit abc\nchanges 0\nstarted s\ncommand c d\nended e\nexit 0\n")
    assert ripple_sweep.read_record(path)["command"] == "c d"
    for bad in ("commit abc\ncommit abd\nchanges 0\nstarted s\ncommand c\nended e\nexit 0\n",
                "commit abc\nchanges x\nstarted s\ncommand c\nended e\nexit 0\n",
                "commit abc\nchanges 0\nstarted s\ncommand c\nended e\nexit 0\nverdict ok\n"):
        path.write_text(bad)
        with pytest.raises(ripple_sweep.SweepError):
            ripple_sweep.read_record(path)
