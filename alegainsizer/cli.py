"""Command line of alegainsizer."""

import argparse
import json
import math
import shutil
import sys
import time
from pathlib import Path

from . import cells, curve, devices, figures, gain, lookup, ngspice, predict, prove, record, reduce, saturation, size, stage, tables, theory

TABLES = Path("build/tables")
# predictions of chosen corners or temperatures, which the committed one never holds
SELECTED = Path("build/predict/vga.prediction.csv")


def stage_curve(args):
    """Simulated stage gain beside eq. (1) and the weak-inversion ratio."""
    sizing = record.load(args.record)
    k = sizing["gain_cell"]["k"]
    points, run = stage.parse(Path(args.log).read_text())
    print(f"stage curve from {args.log}, K = {k:g}")
    print(f"{'x':>6} {'simulated':>10} {'eq. (1)':>8} {'weak inv.':>10}  dB")
    for point in sorted(points, key=lambda p: p.x):
        print(f"{point.x:6.2f} {point.gain_db:10.2f} {theory.eq1_gain_db(point.x, k):8.2f} "
              f"{theory.weak_inversion_gain_db(point.x, k):10.2f}")
    low, high = min(p.x for p in points), max(p.x for p in points)
    figures = stage.figures(points, run)
    print(f"span {figures['span_db']:.2f} dB simulated, "
          f"{theory.span_db(theory.eq1_gain_db, low, high, k):.2f} dB by eq. (1), "
          f"{theory.span_db(theory.weak_inversion_gain_db, low, high, k):.2f} dB in weak inversion")
    return 0


def check_netlist(args):
    found = devices.check(Path(args.netlist).read_text())
    print(f"{args.netlist}: {len(found)} devices, all of the allowed kit set")
    return 0


def theory_report(args):
    """eq. (1) to (3), the three-cell curve, the loop corner, at the record's K and at K = 1."""
    sizing = record.load(args.record)
    cell = sizing["gain_cell"]
    k, ib = cell["k"], cell["ib_ua"] * 1e-6
    found = lookup.Tables(args.tables)
    corner_list = predict.corners(args.limits)
    typical = next((corner for corner in corner_list if corner.name == "tt"), corner_list[0])
    x_low, x_high = -0.6, k - 0.5

    # everything that needs the tables comes first, so that a missing table prints nothing
    law = predict.square_laws(sizing, found, typical)[0]
    r_load = found.resistor(typical.res, typical.temp).ohms(cell["sense"]["w"], cell["sense"]["l"], typical.temp, sizing["vcm"])
    w_over_l = cell["input"]["w"] * cell["input"]["units"] / cell["input"]["l"]
    rows = predict.curves(sizing, found, corner_list, [x_low, x_high])
    gm1 = {(corner.name, x): cells.GainCell(sizing, found, corner).operating_point(x)["m1"].gm
           for corner in corner_list for x in (x_low, x_high)}

    print(f"theory of the gain cell for {args.record}, K = {k:g}, I_B = {ib * 1e6:g} uA")
    print()
    print("eq. (1) gain = sqrt((1/K)(1+x)/(K-x)) and its approximation (1/K) exp((1+K) x / 2K)")
    print(f"{'x':>6} {'eq. (1)':>9} {'approx.':>9}  dB")
    for x in (-0.6, -0.3, 0.0, (k - 1) / 2, k - 1, k - 0.5):
        print(f"{x:6.2f} {theory.eq1_gain_db(x, k):9.2f} {theory.exp_approx_gain_db(x, k):9.2f}")
    for limit in (0.5, 1.0):
        below, above = theory.departure_x(k, limit, -1), theory.departure_x(k, limit, +1)
        print(f"the approximation departs from eq. (1) by {limit:g} dB at x = {below:.3f} and x = {above:.3f}")
    print()

    gm_max = theory.gm_square_law(law.kp, w_over_l, (k + 1) * ib)
    gm_printed = theory.gm_as_printed(law.kp, w_over_l, (k + 1) * ib)
    print(f"eq. (2) and (3) with the square law fitted at tt (kp = {law.kp * 1e6:.1f} uA/V2 at L = {law.length:g} um), "
          f"W/L = {w_over_l:.1f}, R_L = {r_load / 1e3:.1f} kOhm")
    print(f"  gm = sqrt(2 kp (W/L) (K+1) I_B) = {gm_max * 1e3:.3f} mS: gain_max {theory.eq2_gain_max_db(r_load, gm_max):.1f} dB, "
          f"range {theory.eq3_range_db(k, r_load, gm_max):.1f} dB per cell")
    print(f"  gm as the paper prints it, sqrt(kp (W/L) I) = {gm_printed * 1e3:.3f} mS: gain_max "
          f"{theory.eq2_gain_max_db(r_load, gm_printed):.1f} dB, range {theory.eq3_range_db(k, r_load, gm_printed):.1f} dB per cell")
    print("  both leave out the output conductance of the sources and sinks, which the table model keeps")
    print()

    print(f"three cells of eq. (1) on x = {x_low:g} to {x_high:g}, x stopped at K - 0.3 by the controller")
    for value in (k, 1):
        report = theory.window_report(value, x_low, x_high)
        span = report["range"]
        print(f"  K = {value:g}: range {span.span_db:.2f} dB within 2 dB of its own line, over x = "
              f"{span.start:.3f} to {span.stop:.3f}; gain error over the window {report['error_db']:+.2f} dB")
    print()

    f_int = theory.integrator_unity_hz(theory.INTEGRATOR_R, theory.INTEGRATOR_C)
    print(f"integrator: 1/(2 pi R C) = {f_int / 1e3:.2f} kHz for R = {theory.INTEGRATOR_R / 1e3:g} kOhm and "
          f"C = {theory.INTEGRATOR_C * 1e12:g} pF")
    print(f"  the paper states {theory.PAPER_INTEGRATOR_HZ / 1e3:g} kHz for 1/(RC), which is "
          f"{theory.integrator_rad_per_s(theory.INTEGRATOR_R, theory.INTEGRATOR_C) / 1e3:.0f} krad/s; "
          f"this tool uses {f_int / 1e3:.2f} kHz")
    gains = {(row["corner"], row["x"]): 3 * row["gain_db"] for row in rows}

    def allowed(corner):
        return theory.gm_fb_for(100e3, f_int, 10 ** (gains[(corner.name, x_high)] / 20), gm1[(corner.name, x_high)])

    # f_hp follows A_total / gm1, which peaks hot even where the top gain is lower
    binding = min(corner_list, key=allowed)
    gm_fb = allowed(binding)
    print(f"high-pass corner f_hp = f_int A_total gm_fb / gm1 with three cells from the tables; gm_fb = "
          f"{gm_fb * 1e6:.3f} uS holds it at 100 kHz at the top of the window at {binding.name}, the worst corner")
    print(f"{'corner':>8} {'A at x=' + format(x_low, 'g'):>12} {'f_hp':>10} {'A at x=' + format(x_high, 'g'):>12} {'f_hp':>10}")
    for corner in corner_list:
        low = theory.highpass_hz(f_int, 10 ** (gains[(corner.name, x_low)] / 20), gm_fb, gm1[(corner.name, x_low)])
        high = theory.highpass_hz(f_int, 10 ** (gains[(corner.name, x_high)] / 20), gm_fb, gm1[(corner.name, x_high)])
        print(f"{corner.name:>8} {gains[(corner.name, x_low)]:9.1f} dB {low / 1e3:7.2f} kHz "
              f"{gains[(corner.name, x_high)]:9.1f} dB {high / 1e3:7.2f} kHz")
    if "offset_loop" in sizing:
        low_v, high_v = sizing["controller"]["window"]
        print(f"the built loop (the record's offset_loop) at VCTRL = {low_v:g} and {high_v:g} V; f_int from the "
              "resistor table and the kit's MIM density")
        print(f"{'corner':>8} {'f_int':>10} {'gm_fb':>9} {'A at low':>9} {'f_hp':>10} {'A at top':>9} {'f_hp':>10}")
        for corner in corner_list:
            low, high = (cells.loop_highpass(sizing, found, corner, value) for value in (low_v, high_v))
            print(f"{corner.name:>8} {low['f_int'] / 1e3:6.2f} kHz {low['gm_fb'] * 1e6:6.1f} uS "
                  f"{20 * math.log10(low['a_total']):6.1f} dB {low['f_hp']:7.1f} Hz "
                  f"{20 * math.log10(high['a_total']):6.1f} dB {high['f_hp'] / 1e3:6.2f} kHz")
    return 0


def predict_vga(args):
    """The VGA's gain against VCTRL at every corner, from the controller and gain cell models."""
    sizing = record.load(args.record)
    lookup.Tables(args.tables)
    corner_list = predict.select(predict.corners(args.limits), args.corner, args.temp)
    chosen = args.corner or args.temp is not None
    out = args.out or str(SELECTED if chosen else gain.PREDICTION)
    started = time.perf_counter()
    rows = predict.vga_curves(sizing, args.tables, corner_list)
    elapsed = time.perf_counter() - started
    text = predict.render_vga(rows, args.record)
    curves = gain.read_prediction(text)
    keys = [(corner.name, corner.temp) for corner in corner_list]

    print(f"VGA gain at 1 MHz from the tables, dB, for {args.record} ({elapsed:.1f} s for {len(corner_list)} corners)")
    print(f"{'VCTRL':>6} " + " ".join(f"{f'{name} {temp:g} C':>14}" for name, temp in keys))
    for index in range(0, gain.POINTS, 3):
        print(f"{curves[keys[0]][index][0]:6.3f} " + " ".join(f"{curves[key][index][1]:14.2f}" for key in keys))
    for name, temp in keys:
        control, values = zip(*curves[(name, temp)])
        span = figures.range_db(control, values)
        print(f"{name} at {temp:g} C: range {span.span_db:.2f} dB, error {abs(figures.error_db(control, values)):.2f} dB, "
              f"slope {figures.line_fit(control, values)[0]:.1f} dB/V")

    if args.timing:
        netlists = [Path(args.timing) / "gain_cell.spice", Path(args.timing) / "vga.spice"]
        predicted, simulated = predict.vga_timing(sizing, args.tables, netlists, Path(args.png) / "runs", corner_list)
        print(f"time of the VGA curve, {gain.POINTS} points: the tables on one process, benches/gain.sp in ngspice "
              f"with the deck header of signoff sim ({args.timing}, one thread, one corner after another)")
        print(f"{'corner':>8} {'tables':>9} {'ngspice':>9} {'ratio':>7}")
        for name in predicted:
            print(f"{name:>8} {predicted[name]:7.2f} s {simulated[name]:7.1f} s {simulated[name] / predicted[name]:7.1f}")
        total, spice = sum(predicted.values()), sum(simulated.values())
        print(f"{'all':>8} {total:7.2f} s {spice:7.1f} s {spice / total:7.1f}")

    if args.check:
        committed = gain.read_prediction(Path(out).read_text())
        differences = []
        for name, temp in sorted(set(curves) | set(committed)):
            fresh, kept = curves.get((name, temp), []), committed.get((name, temp), [])
            if len(fresh) != len(kept):
                differences.append(f"{name} at {temp:g} C: {len(kept)} points committed, {len(fresh)} predicted")
                continue
            for (control, new), (_, old) in zip(fresh, kept):
                if abs(new - old) > 0.01:
                    differences.append(f"{name} at {temp:g} C, VCTRL = {control:.3f} V: {old:.3f} dB committed, "
                                       f"{new:.3f} dB now")
        if differences:
            print(f"{out} differs from the tables:", *differences, sep="\n  ", file=sys.stderr)
            return 1
        print(f"{out} agrees with the tables within 0.01 dB")
    else:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(text)
        print(f"written {out}")
    return 0


def predict_cell(args):
    """Stage gain against x at every corner from the tables, beside the square law."""
    if args.cell == "vga":
        return predict_vga(args)
    if args.cell != "gain_cell":
        raise lookup.TableError(f"no table model of {args.cell}; gain_cell and vga are the ones built")
    if args.corner or args.temp is not None:
        raise lookup.TableError("--corner and --temp choose the corners of predict vga only")
    sizing = record.load(args.record)
    found = lookup.Tables(args.tables)
    corner_list = predict.corners(args.limits)
    xs = predict.window(sizing)
    rows = predict.curves(sizing, found, corner_list, xs)
    text = predict.render(rows, args.record)

    print(f"stage gain at 1 MHz from the tables (square law in brackets), dB, for {args.record}")
    print(f"{'x':>6} " + " ".join(f"{corner.name:>16}" for corner in corner_list))
    by_key = {(row["corner"], row["x"]): row for row in rows}
    for x in xs:
        print(f"{x:6.2f} " + " ".join(
            f"{by_key[(c.name, x)]['gain_db']:7.2f} ({by_key[(c.name, x)]['square_law_db']:6.2f})" for c in corner_list))
    print(f"{'span':>6} " + " ".join(
        f"{by_key[(c.name, xs[-1])]['gain_db'] - by_key[(c.name, xs[0])]['gain_db']:7.2f} "
        f"({by_key[(c.name, xs[-1])]['square_law_db'] - by_key[(c.name, xs[0])]['square_law_db']:6.2f})"
        for c in corner_list))
    for corner in corner_list:
        x, gain = predict.composite(rows, corner.name)
        span = figures.range_db(x, gain)
        print(f"three cells at {corner.name}: range {span.span_db:.2f} dB within 2 dB of the line, over x = "
              f"{span.start:g} to {span.stop:g}")
    for corner in corner_list:
        top = by_key[(corner.name, xs[-1])]
        print(f"output pole at x = {xs[-1]:g}, {corner.name}: {top['pole_mhz']:.0f} MHz unloaded, "
              f"{top['loaded_pole_mhz']:.0f} MHz loaded by the next cell")

    if args.check:
        differences = predict.compare(Path(args.out).read_text(), rows)
        if differences:
            print(f"{args.out} differs from the tables:", *differences, sep="\n  ", file=sys.stderr)
            return 1
        print(f"{args.out} agrees with the tables within 0.01 dB")
    elif args.out:
        Path(args.out).write_text(text)
        print(f"written {args.out}")

    typical = next((corner for corner in corner_list if corner.name == "tt"), corner_list[0])
    lengths = sorted({0.15} | {cell[part]["l"] for cell in [sizing["gain_cell"]] for part in
                               ("input", "mirror", "source", "cmfb_pair", "cmfb_load", "trim_mirror")})
    print(f"square law fitted at gm/ID 5 to 10 /V against the tables, {typical.name}, VDS = {predict.FIT_VDS:g} V, "
          "VSB = 0: gm at equal current, and the current at VGS = 1.8 V")
    for device in (cells.NMOS, cells.PMOS):
        table = found.mos(device, typical.process, typical.temp)
        for length in lengths:
            row = predict.square_law_departure(table, length)
            errors = ", ".join(f"{error * 100:+.0f}% at {level:g}" for level, error in zip(row["levels"], row["gm_errors"]))
            print(f"  {device} L = {length:g} um: VT {row['vt']:.3f} V, kp {row['kp'] * 1e6:.0f} uA/V2; gm {errors} /V; "
                  f"current at 1.8 V {row['current_error'] * 100:+.0f}%")

    scratch = Path(args.png) / "runs"
    shutil.rmtree(scratch, ignore_errors=True)
    if args.pole:
        result = predict.pole_check(sizing, found, args.pole, scratch / "pole", typical)
        ratio = result["predicted_hz"] / result["simulated_hz"]
        print(f"output pole of the unloaded cell at x = {result['x']:g}, {typical.name}: "
              f"{result['predicted_hz'] / 1e6:.0f} MHz from the tables, {result['simulated_hz'] / 1e6:.0f} MHz in "
              f"ngspice ({args.pole}), ratio {ratio:.3f}; gain {result['predicted_gain_db']:.2f} against "
              f"{result['simulated_gain_db']:.2f} dB")
        if not 0.85 <= ratio <= 1.15:
            print("the predicted pole misses the simulated one by more than 15%", file=sys.stderr)
            return 1
    if args.timing:
        predicted, simulated = predict.timing(sizing, found, args.timing, scratch / "timing", corner_list)
        print(f"stage curve at {len(corner_list)} corners, {len(xs)} points each: {predicted:.2f} s from the tables, "
              f"{simulated:.1f} s in ngspice ({args.timing}, one thread)")
    if args.plot:
        simulated = {}
        for corner in corner_list:
            log = Path(args.plot) / corner.name / "run.log"
            if log.is_file():
                simulated[corner.name] = curve.parse(log.read_text())
        if not simulated:
            raise lookup.TableError(f"{args.plot}: no stage_curve logs of any corner")
        for path in predict.plot(rows, simulated, args.png):
            print(f"written {path}")
    return 0


def size_vga(args):
    """Search of the controller and the window; writes the record and its prediction, and reports a change."""
    if args.block != "vga":
        raise size.SizeError(f"no search for {args.block}; vga is the one")
    sizing = record.load(args.record)
    found = lookup.Tables(args.tables)
    corner_list = predict.corners(args.limits)
    supply = size.read_supply(Path(args.supply).read_text())
    started = time.perf_counter()
    scores = size.search(sizing, args.tables, corner_list, supply)
    chosen, tier = size.best(scores)
    elapsed = time.perf_counter() - started
    candidate = chosen.candidate
    print(f"{len(scores)} candidates in {elapsed:.0f} s; chosen by the {tier}: R_C of {candidate.r_c_parallel} units in "
          f"parallel, V_MID at {candidate.mid_units} of {sizing['bias']['ladder_units']} units, window "
          f"{candidate.window[0]:g} to {candidate.window[1]:g} V")
    names = ("range_db", "error_db", "top_gain_db", "psrr_db", "bandwidth_mhz", "current_ma", "margin_v", "slope_db_per_v")
    print(f"{'figure':<16}" + "".join(f"{corner.name:>10}" for corner in corner_list))
    for name in names:
        print(f"{name:<16}" + "".join(f"{chosen.corners[corner.name][name]:10.3g}" for corner in corner_list))
    for line in chosen.shortfalls(size.DESIGN):
        print(f"short of the design budget: {line}")

    generator = (f"alegainsizer size vga from {args.record}, the device tables and {args.supply}: R_C, V_MID and the "
                 "window searched at every corner; the gain cell, K and I_B as given")
    sized = size.sized_record(sizing, candidate, generator)
    record.check(sized)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(sized, indent=2) + "\n")
    rows = predict.vga_curves(sized, args.tables, corner_list)
    prediction = out.with_name(out.name.replace(".sizing.json", ".prediction.csv"))
    prediction.write_text(predict.render_vga(rows, str(out)))
    print(f"written {out} and {prediction}")

    committed = Path(args.record)
    if out.resolve() != committed.resolve():
        before, after = json.loads(committed.read_text()), sized
        changes = [f"{path}: {old!r} committed, {new!r} now" for path, old, new in record.differences(before, after)
                   if path != "generator"]
        if changes:
            print(f"{out} differs from {committed}:", *changes, sep="\n  ")
            return 1 if args.check else 0
        print(f"{out} agrees with {committed}")
    return 0


def tables_command(args):
    argv = ["--out", args.out, "--kit", args.kit] + (["--jobs", str(args.jobs)] if args.jobs else [])
    return tables.main(argv + (["--fixture"] if args.fixture else []))


def prove_block(args):
    """Every bench of the block at every corner, through signoff sim, in one table."""
    if args.saturation:
        folder = Path(args.netlists)
        return saturation.prove(args.block, record_path=args.record, limits=args.limits,
                                netlists=(folder / "gain_cell.spice", folder / "vga.spice"))
    return prove.prove(args.block)


def reduce_extraction(args):
    """The compact RC view of the top cell from Magic's two extractions."""
    started = time.perf_counter()
    result, total, kept = reduce.run(args.rc, args.c, args.pieces, args.schematic, args.out, args.cell,
                                     args.merge_ohms, args.shorted)
    counts = result.counts
    print(f"reduce: {counts['input_devices']} devices, {counts['input_resistors']} resistors and "
          f"{counts['pieces']} pieces in; {counts['devices']} device instances, {counts['resistors']} resistors, "
          f"{counts['capacitors']} capacitors and {counts['nodes']} nodes out")
    print(f"reduce: capacitance {total * 1e15:.1f} fF in, {kept * 1e15:.1f} fF out")
    print(f"reduce: first pass merged below {args.merge_ohms:g} Ohm into {counts['first_devices']} device instances; "
          f"second pass merged links below {reduce.SECOND_OHMS:g} Ohm that drop at most "
          f"{reduce.LINK_VOLTS * 1e6:g} uV, into sets that span at most {counts['widest_span_volts'] * 1e3:.3g} mV "
          f"(bound {reduce.SPREAD_VOLTS * 1e3:g} mV); the largest link that carries no DC current merged is "
          f"{counts['largest_stripped_ohms']:.1f} Ohm; {counts['dropped_links']} links weaker than "
          f"{reduce.DROP_OHMS:g} Ohm dropped")
    if result.counts.get("first_pass_only"):
        print(f"reduce: NOTE the pieces are merged by resistance alone, since {result.counts['first_pass_only']}")
    if result.counts["shorted"]:
        print(f"reduce: shorted ports {', '.join(result.counts['shorted'])} keep no wire resistance")
    print(f"reduce: wrote {args.out} in {time.perf_counter() - started:.1f} s")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alegainsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("stage", help="stage bench curve against eq. (1)")
    bench.add_argument("log", help="ngspice log of the stage bench")
    bench.add_argument("--record", default=str(record.DEFAULT))
    bench.set_defaults(run=stage_curve)
    names = commands.add_parser("check-netlist", help="device names of a generated netlist")
    names.add_argument("netlist")
    names.set_defaults(run=check_netlist)
    build = commands.add_parser("tables", help="device tables from ngspice sweeps")
    build.add_argument("--out", default=str(TABLES))
    build.add_argument("--kit", default="sky130A")
    build.add_argument("--jobs", type=int)
    build.add_argument("--fixture", action="store_true", help="the small grid of the unit tests")
    build.set_defaults(run=tables_command)
    report = commands.add_parser("theory", help="eq. (1) to (3), the three-cell curve and the loop corner")
    report.add_argument("--record", default=str(record.DEFAULT))
    report.add_argument("--tables", default=str(TABLES))
    report.add_argument("--limits", default=str(predict.LIMITS))
    report.set_defaults(run=theory_report)
    model = commands.add_parser("predict", help="a cell's curve at every corner from the tables")
    model.add_argument("cell", help="gain_cell or vga")
    model.add_argument("--record", default=str(record.DEFAULT))
    model.add_argument("--tables", default=str(TABLES))
    model.add_argument("--limits", default=str(predict.LIMITS))
    model.add_argument("--out", default="", help="write the prediction here (vga: design/vga.prediction.csv, or "
                       f"{SELECTED} for chosen corners)")
    model.add_argument("--corner", action="append", default=[], help="vga: this corner of the limits only (repeatable)")
    model.add_argument("--temp", type=float, help="vga: the chosen corners at this temperature in C, tables swept on "
                       "demand")
    model.add_argument("--check", action="store_true", help="compare with the prediction at --out instead")
    model.add_argument("--pole", metavar="NETLIST", help="check the output pole against an .ac run of NETLIST")
    model.add_argument("--timing", metavar="NETLIST", help="time the prediction against the ngspice sweep "
                       "(gain_cell: the cell's netlist; vga: the folder of gain_cell.spice and vga.spice)")
    model.add_argument("--plot", metavar="RUNS", help="stage_curve runs by corner, to plot beside the prediction")
    model.add_argument("--png", default="build/predict", help="folder of the plots")
    model.set_defaults(run=predict_cell)
    check = commands.add_parser("prove", help="the block's benches at every corner through signoff sim, as one table")
    check.add_argument("block", help="vga")
    check.add_argument("--saturation", action="store_true",
                       help="saturation margin of every MOS device at every corner instead of the benches")
    check.add_argument("--limits", default=str(saturation.LIMITS),
                       help="corners of the saturation check; the crossings' file holds the locked five and six more")
    check.add_argument("--record", default=str(record.DEFAULT), help="the window of the saturation check")
    check.add_argument("--netlists", default=str(saturation.NETLISTS[0].parent),
                       help="folder of gain_cell.spice and vga.spice for the saturation check")
    check.set_defaults(run=prove_block)
    sizer = commands.add_parser("size", help="search the controller and the window from the tables")
    sizer.add_argument("block", help="vga")
    sizer.add_argument("--record", default=str(record.DEFAULT))
    sizer.add_argument("--tables", default=str(TABLES))
    sizer.add_argument("--limits", default=str(predict.LIMITS))
    sizer.add_argument("--supply", default=str(size.SUPPLY), help="measured supply gain by corner")
    sizer.add_argument("--out", default="build/sizing/vga.sizing.json")
    sizer.add_argument("--check", action="store_true", help="exit 1 when the result differs from --record")
    sizer.set_defaults(run=size_vga)
    compact = commands.add_parser("reduce", help="the compact RC view of the top cell from Magic's extractions")
    compact.add_argument("--rc", required=True, help="ext2spice netlist written after extresist")
    compact.add_argument("--c", required=True, help="ext2spice netlist written without resistance")
    compact.add_argument("--pieces", required=True, help="the .res.ext file of the resistance extraction")
    compact.add_argument("--schematic", required=True, help="the schematic netlist, for the port order")
    compact.add_argument("--cell", default="vga")
    compact.add_argument("--merge-ohms", type=float, default=reduce.MERGE_OHMS)
    compact.add_argument("--shorted", help="pairs of ports that Magic found shorted, one pair a line")
    compact.add_argument("--out", required=True)
    compact.set_defaults(run=reduce_extraction)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (OSError, record.RecordError, stage.FigureError, devices.NetlistError, lookup.TableError,
            curve.CurveError, gain.GainError, reduce.ReduceError, size.SizeError, ngspice.SpiceError, ngspice.KitError, figures.FigureError, ValueError) as error:
        print(f"alegainsizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
