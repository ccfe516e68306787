#!/usr/bin/env python3
"""Writes model/params/<corner>.txt (the real-number models' and the loop model's parameters,
model/loop.py's PARAM_KEYS) from the block benches' run folders.

Usage: python3 model/make_params.py [--corner tt|ss|ff ...] [--build build/signoff] [--out model/params]

Inputs, each from the run folder of its bench at the corner (signoff run leaves
build/signoff/oscsampclk/spec/<bench>/<corner...>/, signoff sim build/signoff/oscsampclk.sim.<bench>/
spec/<bench>/<corner...>/; the signoff run's is taken where both exist); a run folder's temperature
is read from its header.spice (.temp):
  tuning  dco_table.csv (which,temp_c,lp,band,fine,prop,f_hz,vctrl_v): per band the periods at fine
          0 and 1023 (lp 0, prop 0) -> t0, tfine; at the 4 GHz band also prop 1 and lp 1 -> tprop
          of both modes and lp 1's t0, tfine there. Other bands' lp 1 figures: lp 0's times lp 1's
          period ratio at the 4 GHz band (fine 0 and 1023, linear in the code), written so.
          Where the tuning bench ran at the corner's own temperature, that run alone is read (at
          the other end there it makes no lp 1 or prop rows: benches/tuning.py params_read_here);
          where it ran at two temperatures around the corner's, both are read and the figures
          interpolated linearly in temperature to the corner's (written so).
  fll     fll_bw.txt (fll_bw_hz_lp0, fll_bw_hz_lp1)
  offset  offset_meta.txt (pfd_offset_ps, pfd_meta_ps)
  model   model_figures.json (benches/pll.py): jitter_ref_ps per mode (the noise budget's DCO
          wander a reference cycle, an estimate), div_delay_ps (the divider's p0-to-fb delay), and
          the prop step when no tuning run gives it, from the model bench's own measurement at the
          4 GHz band (written so in a comment). The FLL's bandwidth comes from the fll bench only.
A figure that none of these gives is not written and the generator fails: it never invents one.
A tuning row (which, lp, band, fine, prop) or a figure file's key given twice fails too: the benches
write each once, so a repeat is a garbled input, not a choice. So does a tuning row whose frequency is not
a finite positive number.
The corner's temperature is the locked limits' corner definition (signoff/oscsampclk.limits.toml).
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.loop import BANDS, FINE_MAX, PARAM_KEYS, read_key_values  # noqa: E402

F_4GHZ_HZ = 4e9


class GenError(RuntimeError):
    pass


def rel(path):
    """A path as the project names it (relative to its root) where it lies inside the project."""
    try:
        return str(Path(path).resolve().relative_to(ROOT.resolve()))
    except ValueError:
        p = Path(path)
        return f"{p.parent.name}/{p.name} (a run folder outside the project)"


def corner_temps(limits=ROOT / "signoff/oscsampclk.limits.toml"):
    data = tomllib.loads(Path(limits).read_text())
    return {c["name"]: float(c["temp"]) for c in data["corner"]}


def run_temp(folder):
    header = folder / "header.spice"
    if not header.exists():
        raise GenError(f"{header} is missing: the run folder's temperature is unknown")
    m = re.search(r"(?m)^\.temp\s+([-+0-9.eE]+)", header.read_text())
    if not m:
        raise GenError(f"{header} holds no .temp")
    return float(m.group(1))


def run_folders(build, bench, corner):
    """The bench's run folders at this corner: the signoff run's, else signoff sim's."""
    for base in (build / "oscsampclk" / "spec" / bench, build / f"oscsampclk.sim.{bench}" / "spec" / bench):
        if base.is_dir():
            found = sorted(p for p in base.iterdir() if p.is_dir() and re.match(rf"^{corner}(\b|_|$)", p.name))
            if found:
                return found
    return []


def read_keyvals(path):
    """{key: its first value} of a bench's `key value ...` file (fll_bw.txt, offset_meta.txt), by
    the project's one reader (model/loop.py read_key_values). A missing file fails, naming it."""
    if not Path(path).is_file():
        raise GenError(f"{path} is missing: its bench's run folder holds no figures")
    return read_key_values(path, GenError, "{where} is not `key value ...`: {raw!r}", "{where} gives {key} twice",
                           more_words=True)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise GenError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise GenError(f"{where}: {text!r} is not finite")
    return value


def read_table(path):
    rows, seen = [], set()     # the tuning bench writes each point once: a repeat is a garbled table
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        need = {"which", "temp_c", "lp", "band", "fine", "prop", "f_hz"}
        if not reader.fieldnames or not need <= set(reader.fieldnames):
            raise GenError(f"{path} lacks the columns {sorted(need)}")
        for i, r in enumerate(reader, 2):
            try:
                rows.append({"which": r["which"], "temp_c": float(r["temp_c"]), "lp": int(r["lp"]), "band": int(r["band"]),
                             "fine": int(r["fine"]), "prop": int(r["prop"]), "f_hz": float(r["f_hz"])})
            except (ValueError, TypeError):
                raise GenError(f"{path}:{i} is garbled: {r}")
            if not math.isfinite(rows[-1]["f_hz"]):
                raise GenError(f"{path}:{i} has a frequency that is not finite")
            if not rows[-1]["f_hz"] > 0:
                raise GenError(f"{path}:{i} has a non-positive frequency")
            point = tuple(rows[-1][k] for k in ("which", "lp", "band", "fine", "prop"))
            if point in seen:
                raise GenError(f"{path}:{i} gives {point} twice")
            seen.add(point)
    if not rows:
        raise GenError(f"{path} holds no row")
    return rows


def period_ps(rows, which, lp, band, fine, prop):
    hits = [r for r in rows if r["which"] == which and r["lp"] == lp and r["band"] == band and r["fine"] == fine
            and r["prop"] == prop]
    if not hits:
        return None
    return 1e12 / hits[0]["f_hz"]


def tuning_figures(rows):
    """The per-band periods of one tuning run (its "corner" rows): t0/tfine for lp 0 at every band,
    the 4 GHz band's lp 1 and both modes' prop step."""
    out, notes = {}, []
    for b in range(BANDS):
        p0, p1 = period_ps(rows, "corner", 0, b, 0, 0), period_ps(rows, "corner", 0, b, FINE_MAX, 0)
        if p0 is None or p1 is None:
            raise GenError(f"the tuning table has no lp 0 fine 0 and {FINE_MAX} rows for band {b}")
        out[f"t0_ps_lp0_band{b}"] = p0
        out[f"tfine_ps_lp0_band{b}"] = (p1 - p0) / FINE_MAX
    # the 4 GHz band: the one with prop and lp 1 rows
    b4s = sorted({r["band"] for r in rows if r["which"] == "corner" and r["lp"] == 1})
    if len(b4s) != 1:
        raise GenError(f"the tuning table holds lp 1 rows for bands {b4s}, not one 4 GHz band")
    b4 = b4s[0]
    per = {}
    for lp in (0, 1):
        for prop in (0, 1):
            for fine in (0, FINE_MAX):
                p = period_ps(rows, "corner", lp, b4, fine, prop)
                if p is None:
                    raise GenError(f"the tuning table lacks band {b4} lp {lp} fine {fine} prop {prop}")
                per[(lp, prop, fine)] = p
    t0_1, tf_1 = per[(1, 0, 0)], (per[(1, 0, FINE_MAX)] - per[(1, 0, 0)]) / FINE_MAX
    # the code for 4 GHz in this band, and the prop step there (linear in the code between the ends)
    code = (1e12 / F_4GHZ_HZ - out[f"t0_ps_lp0_band{b4}"]) / out[f"tfine_ps_lp0_band{b4}"]
    w = min(max(code / FINE_MAX, 0.0), 1.0)
    for lp in (0, 1):
        d0 = per[(lp, 1, 0)] - per[(lp, 0, 0)]
        d1 = per[(lp, 1, FINE_MAX)] - per[(lp, 0, FINE_MAX)]
        out[f"tprop_ps_lp{lp}"] = d0 + w * (d1 - d0)
    r0 = t0_1 / per[(0, 0, 0)]
    r1 = per[(1, 0, FINE_MAX)] / per[(0, 0, FINE_MAX)]
    for b in range(BANDS):
        if b == b4:
            out[f"t0_ps_lp1_band{b}"], out[f"tfine_ps_lp1_band{b}"] = t0_1, tf_1
            continue
        p0 = out[f"t0_ps_lp0_band{b}"] * r0
        p1 = (out[f"t0_ps_lp0_band{b}"] + FINE_MAX * out[f"tfine_ps_lp0_band{b}"]) * r1
        out[f"t0_ps_lp1_band{b}"], out[f"tfine_ps_lp1_band{b}"] = p0, (p1 - p0) / FINE_MAX
    notes.append(f"lp 1 at bands other than {b4}: lp 0's periods times lp 1's ratio at band {b4} "
                 f"({r0:.5f} at fine 0, {r1:.5f} at fine {FINE_MAX}); tprop at the 4 GHz code of band {b4}")
    return out, notes, b4


def interpolate(figs, temps, target):
    """Linear interpolation in temperature between the two runs that bracket the target."""
    order = sorted(range(len(temps)), key=lambda i: temps[i])
    ts = [temps[i] for i in order]
    fs = [figs[i] for i in order]
    if target <= ts[0]:
        return fs[0] if math.isclose(target, ts[0], abs_tol=1e-9) else None
    for (ta, fa), (tb, fb) in zip(zip(ts, fs), zip(ts[1:], fs[1:])):
        if ta <= target <= tb:
            w = (target - ta) / (tb - ta)
            return {k: fa[k] + w * (fb[k] - fa[k]) for k in fa}
    return fs[-1] if math.isclose(target, ts[-1], abs_tol=1e-9) else None


def generate(corner, build=ROOT / "build/signoff"):
    build = Path(build)
    temp = corner_temps()[corner]
    values, notes, sources = {"corner": corner, "temp_c": temp}, [], []
    # tuning
    tun = run_folders(build, "tuning", corner)
    if tun:
        figs, temps, tnotes = [], [], []
        # the run at the corner's own temperature alone where there is one: the tuning bench makes
        # no low-power or prop-unit rows at the other end there (benches/tuning.py params_read_here)
        at = [run_temp(folder) for folder in tun]
        if any(math.isclose(t, temp, abs_tol=1e-9) for t in at):
            tun = [f for f, t in zip(tun, at) if math.isclose(t, temp, abs_tol=1e-9)]
        for folder in tun:
            table = folder / "dco_table.csv"
            if not table.exists():
                raise GenError(f"{table} is missing")
            f, n, b4 = tuning_figures(read_table(table))
            figs.append(f)
            temps.append(run_temp(folder))
            tnotes.append([f"{folder.name}: {x}" for x in n])
        exact = [i for i, t in enumerate(temps) if math.isclose(t, temp, abs_tol=1e-9)]
        if exact:
            values.update(figs[exact[0]])
            notes += tnotes[exact[0]]
            used = [p for p, t in zip(tun, temps) if math.isclose(t, temp, abs_tol=1e-9)]
            sources.append(f"tuning {rel(used[0])} (at {temp:g} C)")
        else:
            mid = interpolate(figs, temps, temp)
            notes += [x for n in tnotes for x in n]
            if mid is None:
                raise GenError(f"the tuning runs at {corner} are at {temps} C, which do not bracket {temp:g} C")
            values.update(mid)
            sources.append(f"tuning {', '.join(rel(p) for p in tun)}")
            notes.append(f"tuning ran at {', '.join(f'{t:g}' for t in sorted(temps))} C: its figures are interpolated "
                         f"linearly in temperature to {temp:g} C (an estimate between two simulated temperatures)")
    # at tt the tuning bench's "typical" rows are this corner itself (TT models, 0.70 V, 25 C) at
    # fine 0 and 1023 of band 2: those two are simulated, not interpolated
    if tun and corner == "tt":
        rows = read_table(tun[0] / "dco_table.csv")
        typ = [r for r in rows if r["which"] == "typical" and r["lp"] == 0 and r["prop"] == 0]
        ends = {r["fine"]: 1e12 / r["f_hz"] for r in typ if r["band"] == 2}
        if 0 in ends and FINE_MAX in ends and math.isclose(typ[0]["temp_c"], temp, abs_tol=1e-9):
            values["t0_ps_lp0_band2"] = ends[0]
            values["tfine_ps_lp0_band2"] = (ends[FINE_MAX] - ends[0]) / FINE_MAX
            notes.append("t0/tfine lp 0 band 2: the tuning bench's typical rows (tt, 25 C), simulated")
    # fll
    fll = run_folders(build, "fll", corner)
    if fll:
        kv = read_keyvals(fll[0] / "fll_bw.txt")
        for lp in (0, 1):
            key = f"fll_bw_hz_lp{lp}"
            if key not in kv:
                raise GenError(f"{fll[0] / 'fll_bw.txt'} lacks {key}")
            values[key] = number(kv[key], f"{fll[0] / 'fll_bw.txt'} {key}")
        sources.append(f"fll {rel(fll[0])}")
    # offset
    off = run_folders(build, "offset", corner)
    if off:
        kv = read_keyvals(off[0] / "offset_meta.txt")
        for key in ("pfd_offset_ps", "pfd_meta_ps"):
            if key not in kv:
                raise GenError(f"{off[0] / 'offset_meta.txt'} lacks {key}")
            values[key] = number(kv[key], f"{off[0] / 'offset_meta.txt'} {key}")
        sources.append(f"offset {rel(off[0])}")
    # the model bench
    mod = run_folders(build, "model", corner)
    if mod:
        path = mod[0] / "model_figures.json"
        if not path.exists():
            raise GenError(f"{path} is missing")
        try:
            fig = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise GenError(f"{path} is not JSON: {error}")
        sources.append(f"model {rel(mod[0])}")
        for lp in (0, 1):
            try:
                values[f"jitter_ref_ps_lp{lp}"] = float(fig[f"lp{lp}"]["jitter_ref_ps"])
            except (KeyError, TypeError, ValueError):
                raise GenError(f"{path} lacks lp{lp}.jitter_ref_ps")
        if "div_delay_ps" in fig:
            values["div_delay_ps"] = float(fig["div_delay_ps"])
            notes.append("div_delay_ps: the model bench's p0-to-fb delay of the divider at 4 GHz (low-noise mode)")
        band = fig.get("band")
        for lp in (0, 1):
            d = fig.get(f"lp{lp}", {})
            # the prop step only: the model bench takes the FLL's bandwidth from the params itself
            key = f"tprop_ps_lp{lp}"
            if key not in values and "tprop_ps" in d:
                values[key] = float(d["tprop_ps"])
                notes.append(f"{key}: no tuning run; the model bench's own measurement at band {band} (transistors)")
    missing = [k for k in PARAM_KEYS if k not in values]
    if missing:
        raise GenError(f"{corner}: no run folder gives {', '.join(missing[:6])}{' ...' if len(missing) > 6 else ''} "
                       f"(tuning {'found' if tun else 'missing'}, fll {'found' if fll else 'missing'}, offset "
                       f"{'found' if off else 'missing'}, model {'found' if mod else 'missing'})")
    return values, notes, sources


def format_params(values, notes, sources):
    lines = ["# generated by model/make_params.py from the block benches' run folders; do not edit by hand",
             f"# from: {'; '.join(sources)}"]
    lines += [f"# {n}" for n in dict.fromkeys(notes)]
    lines.append("# jitter_ref_ps: the noise budget's estimate (model/budget.py), not a simulated jitter")
    for key in PARAM_KEYS:
        v = values[key]
        lines.append(f"{key} {v}" if isinstance(v, str) else f"{key} {v:.6g}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write model/params/<corner>.txt from the run folders")
    parser.add_argument("--corner", action="append", choices=["tt", "ss", "ff"])
    parser.add_argument("--build", default=str(ROOT / "build/signoff"))
    parser.add_argument("--out", default=str(ROOT / "model/params"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    status = 0
    for corner in args.corner or ["tt", "ss", "ff"]:
        try:
            values, notes, sources = generate(corner, args.build)
        except GenError as error:
            print(f"make_params: {error}", file=sys.stderr)
            status = 1
            continue
        (out / f"{corner}.txt").write_text(format_params(values, notes, sources))
        print(f"make_params: wrote {out / f'{corner}.txt'}")
    return status


if __name__ == "__main__":
    sys.exit(main())
