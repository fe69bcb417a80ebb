#!/usr/bin/env python3
"""The model testbench: block runs, the gain-law model, and the channel at five control points."""

import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gainlaw  # noqa: E402
import lawfit  # noqa: E402

DECKS = Path("benches/model")
LAW_POINTS = 21
TOP_CODE = 31
SEED_LINE = re.compile(r"\s*\.options?\s+seed\s*=\s*(\S+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def expand(path, root):
    """The deck's lines with every .include $ROOT/... replaced by the file that it names."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if match:
            lines += expand(root / match.group(1), root)
        else:
            lines.append(line)
    return lines


# SEEDS
# The kit draws each device's mismatch in the order of the deck, so block decks run on
# one seed give the k-th device of every block the same draw. Each block deck of a
# sample therefore gets its own seed, made from the sample's seed and the block's name.

def block_seed(seed, name):
    digest = hashlib.sha256(f"{seed}/{name}".encode()).digest()
    return int.from_bytes(digest[:4], "big") % (2 ** 31 - 2) + 1


def seeded_header(header, name, seed, folder):
    """A copy of the corner's header with the block's own seed in place of the sample's."""
    lines = Path(header).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if SEED_LINE.match(line)]
    if len(found) != 1:
        raise BenchError(f"{header}: {len(found)} seed lines under SIGNOFF_SEED={seed}, expected one")
    sample_seed = SEED_LINE.match(lines[found[0]]).group(1)
    if sample_seed != str(seed):
        raise BenchError(f"{header}: seed {sample_seed}, but SIGNOFF_SEED is {seed}")
    lines[found[0]] = f".option seed={block_seed(seed, name)}"
    path = Path(folder) / f"{name}_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(name, folder, header, netlist, root, params=None, csparams=None):
    """Run one deck of benches/model in the run folder, with the corner's header and cells."""
    body = expand(root / DECKS / f"{name}.sp", root)
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value:.6g}" for key, value in (params or {}).items()]
    lines += [f".csparam {key}={value:.6g}" for key, value in (csparams or {}).items()]
    lines += body[1:]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")

    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice exit {result.returncode}, "
                         f"{errors[0] if errors else 'no error line'} (see {log})")
    return text


def echoed(text, tag, name):
    """Lines of the form `tag value value ...` in a run's log, as rows of numbers."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            try:
                rows.append([float(item) for item in fields[1:]])
            except ValueError:
                raise BenchError(f"{name}: garbled line {line!r}")
    if not rows:
        raise BenchError(f"{name}: no {tag} line in its log")
    return rows


def lowest_pole(rows, name):
    """The lowest pole over a block's poles; a failed measure keeps the deck's marker of -1."""
    if not rows or any(len(row) != 3 or row[2] <= 0 for row in rows):
        raise BenchError(f"{name}: a pole was not measured: {rows}")
    return min(row[2] for row in rows)


def trim_run(run, folder, control, core):
    """The trim string's law, measured at the IE of mid control in vi_tail's own run."""
    vexp, ie, _ = gainlaw.read_tail_lines(folder)
    middle = np.array([0.0])
    vexp_mid = core.vexp(control.x(middle), control.scale(middle))[0]
    if not vexp.min() <= vexp_mid <= vexp.max():
        raise BenchError(f"vi_tail: VEXP {vexp_mid:.4g} V at mid control is outside its run")
    run("trim_dac", params={"string_current": float(np.interp(vexp_mid, vexp, ie))})
    return gainlaw.trim_from_folder(folder)


def channel_gain(path, points):
    """The gain of a channel run, at the model's control points."""
    channel_points, gain_db = gainlaw.read_vectors(path, 1)
    if channel_points.shape != points.shape or not np.allclose(channel_points, points):
        raise BenchError(f"{path.name}: control points {channel_points} are not the model's")
    return gain_db


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"modelbench: {missing.args[0]} is not set; run it as signoff's command bench", file=sys.stderr)
        return 1
    root = Path.cwd()
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    sampled = bool(seed)
    seeds = {}

    def run(name, params=None, csparams=None):
        deck_header = header
        if sampled:
            deck_header = seeded_header(header, name, seed, folder)
            seeds[name] = block_seed(seed, name)
        return simulate(name, folder, deck_header, netlist, root, params, csparams)

    try:
        # BLOCK RUNS
        run("vi_ctrl")
        control = gainlaw.law_from_folder("control", folder)
        nbias = {"nbias_level": gainlaw.read_nbias(folder)}
        run("pexp_core", params={"core_sum": control.current_sum})
        core = gainlaw.law_from_folder("core", folder)
        run("vi_tail", params=nbias)
        trim = trim_run(run, folder, control, core)
        tail = gainlaw.law_from_folder("tail", folder)
        _, _, ie_top, _ = gainlaw.Channel(control, core, tail, None, None).currents(np.array([0.5]))
        cell_log = run("gain_cell", params=nbias, csparams={"noise_current": float(ie_top[0])})
        cell = gainlaw.law_from_folder("cell", folder)
        buffer_log = run("out_buf", params=nbias, csparams={"noise_level": float(cell.output_level(ie_top)[0])})
        buffer = gainlaw.law_from_folder("buffer", folder)
        model = gainlaw.Channel(control, core, tail, cell, buffer, gainlaw.noise_from_folder(folder))

        # MODEL'S LAW
        sweep = np.linspace(-0.5, 0.5, LAW_POINTS)
        span, error, slope, _ = lawfit.fit_law(sweep, model.gain_db(sweep))
        noise = model.input_noise_uvrms()
        cell_poles = echoed(cell_log, "cell_pole", "gain_cell")
        buffer_poles = echoed(buffer_log, "buffer_pole", "out_buf")
        cell_pole = lowest_pole(cell_poles, "gain_cell")
        buffer_pole = lowest_pole(buffer_poles, "out_buf")
        points = np.array(gainlaw.CONTROL_POINTS)
        model_db = model.gain_db(points)

        # CHANNEL RUNS
        # Under mismatch each ngspice run draws its own devices, so a channel run would
        # be another sample than the block runs, and is left out.
        channel_db = trim_model_db = trim_channel_db = None
        if not sampled:
            channel_log = run("channel")
            channel_db = channel_gain(folder / "channel.txt", points)
            ac_check = echoed(channel_log, "channel_ac_check", "channel")
            agreement = gainlaw.worst_difference(model_db, channel_db)

            # TOP CODE
            trim_model_db = model.at_code(trim, TOP_CODE).gain_db(points)
            trim_log = run("channel_trim")
            code = echoed(trim_log, "channel_trim_code", "channel_trim")
            if code != [[TOP_CODE]]:
                raise BenchError(f"channel_trim: the pins read code {code}, not {TOP_CODE:+d}")
            trim_channel_db = channel_gain(folder / "channel_trim.txt", points)
            trim_agreement = gainlaw.worst_difference(trim_model_db, trim_channel_db)
    except (gainlaw.ModelError, lawfit.LawError, BenchError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1

    # RECORD
    record = {
        "parameters": {block: getattr(model, block).parameters() for block in gainlaw.BLOCKS},
        "control_points": list(points),
        "model_db": list(model_db),
        "channel_db": None if channel_db is None else list(channel_db),
        "trim": {"codes": trim.codes.tolist(), "resistance": trim.resistance.tolist()},
        "trim_model_db": None if trim_model_db is None else list(trim_model_db),
        "trim_channel_db": None if trim_channel_db is None else list(trim_channel_db),
        "cell_poles": cell_poles,
        "buffer_poles": buffer_poles,
    }
    if sampled:
        record["seeds"] = {"sample": seed, **seeds}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    if channel_db is None:
        print(f"block seeds of sample seed {seed}: " + ", ".join(f"{name} {value}" for name, value in seeds.items()))
        print("VCTL - VMID (V)   model (dB)   (mismatch sample, no channel run)")
        for point, left in zip(points, model_db):
            print(f"{point:+14.2f}   {left:10.3f}")
    else:
        print("VCTL - VMID (V)   model (dB)   channel (dB)")
        for point, left, right in zip(points, model_db, channel_db):
            print(f"{point:+14.2f}   {left:10.3f}   {right:12.3f}")
        print(f"agreement_db = {agreement:.4f}")
        print(f"channel_ac_check_db = {ac_check[0][0]:.3g}")
        print(f"VCTL - VMID (V)   model (dB)   channel (dB)   at code {TOP_CODE:+d}")
        for point, left, right in zip(points, trim_model_db, trim_channel_db):
            print(f"{point:+14.2f}   {left:10.3f}   {right:12.3f}")
        print(f"trim_agreement_db = {trim_agreement:.4f}")
    print(f"model_span_db = {span:.4f}")
    print(f"model_error_db = {error:.4f}")
    print(f"model_slope_db_per_v = {slope:.3f}")
    print(f"model_noise_uvrms = {noise:.3f}")
    _, vexp_mid, ie_mid, _ = model.currents(np.array([0.0]))
    print(f"vexp_mid_mv = {1e3 * vexp_mid[0]:.2f}")
    print(f"ie_mid_ua = {1e6 * ie_mid[0]:.4f}")
    print(f"n_rd_ib_v = {control.n_rd_ib:.4f}")
    print(f"two_n_ut_mv = {1e3 * control.two_n_ut:.3f}")
    print(f"vs_mv = {1e3 * core.vs:.3f}")
    print(f"core_zero = {core.zero:.4f}")
    print(f"core_offset_mv = {1e3 * core.offset:.3f}")
    print(f"rt_kohm = {1e-3 * tail.rt:.2f}")
    print(f"rtrim_zero_kohm = {1e-3 * trim.rtrim(0):.3f}")
    print(f"rtrim_top_kohm = {1e-3 * trim.rtrim(TOP_CODE):.3f}")
    print(f"tail_offset_mv = {1e3 * tail.offset:.3f}")
    print(f"cell_pole_mhz = {1e-6 * cell_pole:.3f}")
    print(f"buffer_pole_mhz = {1e-6 * buffer_pole:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
