import math
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "src"))

from pember_peak.simulation import ngspice  # noqa: E402
from pember_peak.simulation import stage_points as points  # noqa: E402
from pember_peak.simulation.figures import WINDOWS  # noqa: E402

ME = "tests/cases/make_cases.py"
CAPACITANCE = 50e-15


def grid(points_per_decade: int = 20) -> np.ndarray:
    return 10.0 ** np.linspace(7.0, 11.0, 4 * points_per_decade + 1)


def write_response(name: str, what: str, frequency, gain, conductance=0.0) -> None:
    admittance = conductance + 2j * math.pi * frequency * CAPACITANCE
    lines = [f"# made by {ME}: {what}", "frequency gain gain yin yin"]
    for f, g, y in zip(frequency, gain, admittance):
        lines.append(f"{f:.8e} {g.real:.8e} {g.imag:.8e} {y.real:.8e} {y.imag:.8e}")
    path = HERE / "responses" / f"{name}.txt"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def from_knots(frequency, knots) -> np.ndarray:
    """A real gain whose dB level runs straight in log frequency between (Hz, dB) knots."""
    log_f = np.log10(frequency)
    level = np.interp(log_f, [math.log10(f) for f, _ in knots], [db for _, db in knots])
    return (10.0 ** (level / 20.0)).astype(complex)


def responses() -> None:
    frequency = grid()

    s = 1j * frequency
    pole = 7.3e9 / math.sqrt(math.sqrt(2.0) - 1.0)
    resonance, quality, height = 58.4e9, 4.0, 1.2
    band = (s / (quality * resonance)) / (1 + s / (quality * resonance) + (s / resonance) ** 2)
    gain = 10.0 * (1.0 / (1 + s / pole) ** 2 + height * band)
    write_response("oob_peak", "two poles at 11.34 GHz and a resonance at 58.4 GHz (Q 4, 1.2 times the dc gain); "
                   "it first crosses -3 dB at 6.756 GHz and is back above from 50.0 to 69.0 GHz", frequency, gain)

    # grid points 1.0000 and 1.1220 GHz straddle the -3 dB level by 1 mdB either way
    write_response("straddle", "20 dB, -2.999 dB at 1 GHz and -3.001 dB at the next grid point, then falling",
                   frequency, from_knots(frequency, [(1e7, 20), (1e8, 20), (1e9, 17.001),
                                                     (frequency[41], 16.999), (1e11, -20)]))

    write_response("dip_past", "20 dB, a dip to -3.01 dB at 1 GHz, back to 20 dB, then -3 dB near 20 GHz",
                   frequency, from_knots(frequency, [(1e7, 20), (1e8, 20), (1e9, 16.99), (3.16227766e9, 20),
                                                     (1e10, 20), (1e11, 0)]))
    write_response("dip_short", "20 dB, a dip to -2.99 dB at 1 GHz, back to 20 dB, then -3 dB near 20 GHz",
                   frequency, from_knots(frequency, [(1e7, 20), (1e8, 20), (1e9, 17.01), (3.16227766e9, 20),
                                                     (1e10, 20), (1e11, 0)]))

    lower_first = [(1e7, 10), (1e8, 10), (3.16227766e8, 10.5), (1e9, 10), (3.16227766e9, 10.8), (1e10, 10),
                   (2e10, 6), (3.16227766e10, 5), (3.98107171e10, 3), (5.01187234e10, 8), (6.30957344e10, 3),
                   (7.94328235e10, 5), (1e11, -10)]
    write_response("peaks_lower_first", "10 dB, in-band peaks of +0.5 then +0.8 dB, out-of-band peaks of -5 then -2 dB",
                   frequency, from_knots(frequency, lower_first))
    higher_first = [(1e7, 10), (1e8, 10), (3.16227766e8, 10.8), (1e9, 10), (3.16227766e9, 10.5), (1e10, 10),
                    (2e10, 6), (3.16227766e10, 8), (3.98107171e10, 3), (5.01187234e10, 5), (6.30957344e10, 3),
                    (7.94328235e10, 4), (1e11, -10)]
    write_response("peaks_higher_first", "10 dB, in-band peaks of +0.8 then +0.5 dB, out-of-band peaks of -2 then -5 dB",
                   frequency, from_knots(frequency, higher_first))

    write_response("flat", "10 dB from 10 MHz to 100 GHz, never falling 3 dB",
                   frequency, from_knots(frequency, [(1e7, 10), (1e11, 9)]))


def conductances() -> None:
    frequency = grid()
    log_f = np.log10(frequency)

    def dips(*pairs):
        """0.5 mS with a dip to each (grid index, mS) given, a quarter decade wide."""
        level = np.full_like(frequency, 0.5e-3)
        for index, depth_ms in pairs:
            shape = np.exp(-(((log_f - log_f[index]) / 0.25) ** 2))
            level += (depth_ms * 1e-3 - 0.5e-3) * shape
        return level

    flat = from_knots(frequency, [(1e7, 10), (1e8, 10), (1e10, 10), (1e11, -10)])
    # grid indices 46 and 70 are 1.995 and 31.62 GHz
    write_response("gin_deeper_first", "10 dB, input conductance 0.5 mS with dips to -0.3 mS at 1.995 GHz and "
                   "-0.1 mS at 31.62 GHz", frequency, flat, dips((46, -0.3), (70, -0.1)))
    write_response("gin_deeper_last", "10 dB, input conductance 0.5 mS with dips to -0.1 mS at 1.995 GHz and "
                   "-0.3 mS at 31.62 GHz", frequency, flat, dips((46, -0.1), (70, -0.3)))
    write_response("gin_just_negative", "10 dB, input conductance 0.5 mS with a dip to -0.001 mS at 31.62 GHz",
                   frequency, flat, dips((70, -0.001)))
    write_response("gin_just_positive", "10 dB, input conductance 0.5 mS with a dip to 0.001 mS at 31.62 GHz",
                   frequency, flat, dips((70, 0.001)))
    write_response("gin_last_point", "10 dB, input conductance 0.5 mS with a dip to -0.2 mS at 100 GHz, the last "
                   "point", frequency, flat, dips((len(frequency) - 1, -0.2)))

    rows = (HERE / "responses" / "gin_deeper_first.txt").read_text().splitlines()
    fields = rows[48].split()
    fields[3] = "-3.0e-04mS"
    rows[48] = " ".join(fields)
    rows[0] = f"# made by {ME}: gin_deeper_first.txt with the real part of yin garbled at 1.995 GHz"
    (HERE / "responses" / "gin_garbled.txt").write_text("\n".join(rows) + "\n")
    rows = (HERE / "responses" / "gin_deeper_first.txt").read_text().splitlines()
    cut = [" ".join(row.split()[:3]) for row in rows[1:]]
    cut[0] = "frequency gain gain"
    (HERE / "responses" / "gain_only.txt").write_text(
        f"# made by {ME}: gin_deeper_first.txt without its yin columns\n" + "\n".join(cut) + "\n")


def bench_table(bench: str, what: str, edit) -> str:
    """A bench at tt on the committed schematics, its deck edited by edit, with the table it wrote."""
    corner = ngspice.load_corners(ROOT / "signoff/cml_la.limits.toml")["tt"]
    cells = [*sorted((ROOT / "cells").glob("cml_stage*.spice")), ROOT / "models/inductor2.spice"]
    deck = edit(ngspice.bench_deck(ROOT / "benches" / f"{bench}.sp", corner, cells))
    run = ngspice.run(deck, timeout=1200)
    name = "ac_response.txt" if bench.endswith("_ac") else "tran_response.txt"
    text = (run.folder / name).read_text()
    shutil.rmtree(run.folder)
    return f"# made by {ME}: {what}\n{text}"


def edited(text: str, old: str, new: str) -> str:
    if text.count(old) != 1:
        raise SystemExit(f"make_cases: the deck does not hold {old!r} once")
    return text.replace(old, new)


def tied_outputs() -> None:
    what = "benches/stage1_ac.sp at tt with out1p and out1n tied by a 0 V source, 20 points per decade"

    def tie(deck):
        deck = edited(deck, "\n.control\n", "\nvtie out1p out1n 0\n.control\n")
        return deck.replace("ac dec 200 ", "ac dec 20 ")

    (HERE / "responses" / "tied_outputs.txt").write_text(bench_table("stage1_ac", what, tie))


def cut_short() -> None:
    # ngspice ends a sweep on its stop frequency, which lies past the stage's bandwidth here
    what = "benches/stage3_ac.sp at tt, 40 points per decade, its sweep stopped at 9.44 GHz"
    text = bench_table("stage3_ac", what,
                       lambda deck: deck.replace("ac dec 200 10meg 100g", "ac dec 40 10meg 9.44g"))
    (HERE / "responses" / "cut_short.txt").write_text(text)


def write_transient(name: str, what: str, time, vdiff, vcm, window) -> None:
    lines = [f"# made by {ME}: {what}", "time vdiff vcm window"]
    for row in zip(time, vdiff, vcm, window):
        lines.append(" ".join(f"{value:.8e}" for value in row))
    path = HERE / "transients" / f"{name}.txt"
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def transient(rings: dict):
    """Eight 200 ps steps with a 400 mV differential edge each, ringing late in step k by rings[k] mV.

    rings maps a step to the peak to peak of its (differential, common-mode) ringing; other steps are quiet.
    """
    period = 200
    sample = np.arange(len(WINDOWS) * period)
    time = sample * 1e-12
    since = (sample % period) * 1e-12
    level = np.where((sample // period) % 2 == 0, 0.2, -0.2)
    vdiff = level * (1 - np.exp(-since / 10e-12))
    vcm = np.full_like(time, 0.95)
    window = np.zeros_like(time)
    # 25 GHz puts the crests exactly on the 1 ps samples, so the peak to peak is exact
    ringing = np.sin(2 * math.pi * 25e9 * time)
    for step in WINDOWS:
        start = step * period - 50
        diff_mv, cm_mv = rings.get(step, (0.0, 0.0))
        late = slice(start - 20, start + 50)
        vdiff[late] += diff_mv * 1e-3 / 2 * ringing[late]
        vcm[late] += cm_mv * 1e-3 / 2 * ringing[late]
        window[start:start + 50] = step
    # a marker sample that linearize interpolated across the jump from 0 to 2
    window[2 * period - 51] = 1.0
    return time, vdiff, vcm, window


def transients() -> None:
    write_transient("ring_larger_first", "window 1 rings 0.7 mV differential, window 2 0.3 mV common mode",
                    *transient({1: (0.7, 0.0), 2: (0.0, 0.3)}))
    write_transient("ring_larger_second", "window 1 rings 0.3 mV differential, window 2 0.7 mV common mode",
                    *transient({1: (0.3, 0.0), 2: (0.0, 0.7)}))
    write_transient("ring_larger_last", "window 1 rings 0.3 mV differential, window 7 0.7 mV common mode",
                    *transient({1: (0.3, 0.0), 7: (0.0, 0.7)}))
    write_transient("ring_past_limit", "window 2 rings 1.001 mV common mode, window 1 0.5 mV differential",
                    *transient({1: (0.5, 0.0), 2: (0.0, 1.001)}))


def small_step(final: float, late=(), ringing: float = 0.0, steps: int = len(WINDOWS)):
    """Quiet steps of 3 ns at 20 ps a sample, the last a step to final (V) with a 50 ps time constant.

    late lists (ns after the last edge, deviation as a fraction of final) added at one sample each; ringing is the
    amplitude, as a fraction of final, of a 4 GHz ring that lasts to the end with a crest on the last sample.
    """
    per_step, sample = 150, 20e-12
    index = np.arange(steps * per_step + 1)
    time = index * sample
    edge = (steps - 1) * per_step
    since = np.maximum(index - edge, 0) * sample
    vdiff = np.where(index >= edge, final * (1 - np.exp(-since / 50e-12)), 0.0)
    for after_ns, deviation in late:
        vdiff[edge + round(after_ns * 1e-9 / sample)] += deviation * final
    if ringing:
        vdiff += np.where(index >= edge, ringing * final * np.cos(2 * math.pi * 4e9 * (time - time[-1])), 0.0)
    vcm = np.full_like(time, 0.95)
    window = np.zeros_like(time)
    for step in range(1, steps + 1):
        window[step * per_step - 50:step * per_step] = step
    return time, vdiff, vcm, window


def settling() -> None:
    write_transient("settle_past", "last step to 200 mV, 1.01 % above its final value 1.000 ns after its edge",
                    *small_step(0.2, [(1.0, 0.0101)]))
    write_transient("settle_short", "last step to 200 mV, 1.01 % below its final value 0.980 ns after its edge",
                    *small_step(0.2, [(0.98, -0.0101)]))
    write_transient("settle_inside_band", "last step to 200 mV, 0.99 % above its final value 1.5 ns after its edge",
                    *small_step(0.2, [(1.5, 0.0099)]))
    write_transient("settle_larger_first", "last step to -200 mV, 3 % off its final value 0.6 ns after its edge and "
                    "1.5 % off 0.8 ns after", *small_step(-0.2, [(0.6, 0.03), (0.8, -0.015)]))
    write_transient("settle_larger_last", "last step to -200 mV, 1.5 % off its final value 0.6 ns after its edge and "
                    "3 % off 0.8 ns after", *small_step(-0.2, [(0.6, 0.015), (0.8, -0.03)]))
    write_transient("settle_never", "last step to 200 mV, ringing 5 % to its last sample",
                    *small_step(0.2, ringing=0.05))
    write_transient("settle_no_step", "eight quiet steps, the last without its step", *small_step(0.0))
    write_transient("settle_seven_steps", "seven steps, the last to 200 mV", *small_step(0.2, steps=7))


def short_stop() -> None:
    # a 21 ns stop with hold = 4 ns ends inside step 6, so only windows 1 to 5 show
    what = "benches/stage1_tran.sp at tt with hold = 4 ns and a 21 ns stop, printed every 20 ps"

    def shorten(deck):
        deck = edited(deck, ".param hold=3n ", ".param hold=4n ")
        return edited(deck, "tran 1p $&stop 0 1p", "tran 20p 21n 0 1p")

    (HERE / "transients" / "short_stop.txt").write_text(bench_table("stage1_tran", what, shorten))


def broken() -> None:
    folder = HERE / "responses"
    (folder / "header_only.txt").write_text(f"# made by {ME}: a data file with no table\n")
    rows = (HERE / "responses" / "flat.txt").read_text().splitlines()
    rows[20] = rows[20][:30] + " nan-ish"
    rows[0] = f"# made by {ME}: flat.txt with its 19th data row cut and garbled"
    (folder / "garbled.txt").write_text("\n".join(rows) + "\n")


def points_rows() -> list:
    """Rows of one point, landed, at every stage and corner, each figure a plain number that names its place."""
    rows = []
    for stage in points.STAGES:
        for index, corner in enumerate(points.CORNERS):
            values = [f"{stage}.{index}{figure:02d}" for figure in range(len(points.FIGURES))]
            rows.append(",".join(["landed", str(stage), corner, *values]))
    return rows


def stage_points() -> None:
    folder = HERE / "stage_points"
    folder.mkdir(exist_ok=True)
    header = ",".join(points.COLUMNS)
    rows = points_rows()

    def write(name, what, lines):
        (folder / f"{name}.csv").write_text("\n".join([f"# made by {ME}: {what}", *lines]) + "\n")

    write("good", "point landed at every stage and corner", [header, *rows])
    write("short", "good.csv without its last row, stage 3 at fast", [header, *rows[:-1]])
    write("cut_row", "good.csv with its fifth row cut after the tenth field", [header, *rows[:4],
                                                                              ",".join(rows[4].split(",")[:10]),
                                                                              *rows[5:]])
    dropped = points.COLUMNS.index("oob_peak_db")
    write("no_oob_peak", "good.csv without its oob_peak_db column",
          [",".join(line.split(",")[:dropped] + line.split(",")[dropped + 1:]) for line in [header, *rows]])
    garbled = rows[4].split(",")
    garbled[points.COLUMNS.index("tail_vds")] = "0.33x"
    write("garbled", "good.csv with tail_vds of stage 2 at slow garbled", [header, *rows[:4], ",".join(garbled),
                                                                          *rows[5:]])
    nan = rows[8].split(",")
    nan[points.COLUMNS.index("bw_ghz")] = "nan"
    write("nan", "good.csv with bw_ghz of stage 3 at fast nan", [header, *rows[:8], ",".join(nan)])
    write("repeated", "good.csv with its second row twice", [header, *rows[:2], rows[1], *rows[2:]])
    typical = rows[0].replace(",tt,", ",typical,")
    write("unknown_corner", "good.csv with its first row at corner typical", [header, typical, *rows[1:]])
    write("no_rows", "a header and no row", [header])
    write("empty", "nothing after this line", [])

    # an op bench's log as ngspice prints it, and signoff's values of its rows
    log = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "in_cm = 9.1762252655e-01",
           "out_cm = 9.1762250558e-01", "tail_vds = 3.3672508939e-01", "tail_margin = 1.8783907387e-01",
           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "idd_ma = 2.3105900000e+00",
           "idd_ma_ctle_lo = 2.1754800000e+00"]

    # kept as .txt, because logs are never committed
    def write_log(name, what, lines):
        (folder / f"{name}.txt").write_text("\n".join([f"* made by {ME}: {what}", *lines]) + "\n")

    write_log("op", "every figure of an op bench once", log)
    write_log("op_twice", "tail_vds printed twice", [*log, "tail_vds = 3.1e-01"])
    write_log("op_no_idd", "no idd_ma, only idd_ma_ctle_lo", [line for line in log if not line.startswith("idd_ma ")])
    write_log("op_nan", "tail_margin printed as nan", [line if not line.startswith("tail_margin") else
                                                       "tail_margin = nan" for line in log])
    values = [points.VALUES_HEADER, "stage1_tail_vds,tt,0.33672508939,V,layout",
              "stage1_idd,tt,2.31059,mA,layout"]
    for name, lines in (("values_layout", values),
                        ("values_mixed", [*values, "stage1_tail_vds,slow,0.26666583359,V,schematic"]),
                        ("values_garbled", [*values, "stage1_idd,slow,2.1x,mA,layout"])):
        (folder / name).mkdir(exist_ok=True)
        (folder / name / "values.csv").write_text("\n".join(lines) + "\n")


def sizes_files() -> None:
    """Bad sizes files, each the writer's file of the landed stage point with one fault."""
    from pember_peak.inputs import sizes_file
    from pember_peak.inputs import spec

    folder = HERE / "sizes_file"
    folder.mkdir(exist_ok=True)
    source = "data/stage_points/landed.toml"
    stages = spec.load(HERE.parents[1] / source).stages
    base = sizes_file.sizes_text(stages, sizes_file.PeakingChoice("B", 0.0, 0.0), "generated by x")
    body = base.split("\n", 1)[1]
    third = body[body.index("# stage 3"):]

    def write(name, what, text, first=True):
        line = f"# generated by {ME} from the stages of {source}: {what}\n" if first else ""
        (folder / f"{name}.toml").write_text(line + text)

    write("coil_off_grid", "the sizes file with stage 3's coil d of 56.005 um, off the 10 nm grid of a centred coil",
          body[::-1].replace('d = "56 um"'[::-1], 'd = "56.005 um"'[::-1], 1)[::-1])
    write("extra_table", "the sizes file with the specification's [supply] table in it",
          '\n[supply]\nnominal = "1.2 V"\nmin = "1.14 V"\nmax = "1.26 V"\n' + body)
    write("garbled", "the sizes file with stage 2's pair_w left unterminated",
          edited_nth(body, 'pair_w = "80u"', 'pair_w = "80u', 2))
    write("missing_field", "the sizes file without stage 1's tail_w", body.replace('tail_w = "320u"\n', "", 1))
    write("no_first_line", "", body.lstrip("\n"), first=False)
    write("off_grid", "the sizes file with stage 2's pair_l of 0.132u, off the kit's 5 nm grid",
          edited_nth(body, 'pair_l = "0.13u"', 'pair_l = "0.132u"', 2))
    write("over", "the sizes file with stage 3 given twice, four stages", body + "\n" + third)
    write("short", "the sizes file with two stages", body[:body.index("\n# stage 3")])
    write("unknown_field", "the sizes file with a pair_m in stage 3",
          body[:body.index("# stage 3")] + third.replace('pair_fingers = 20\n', 'pair_fingers = 20\npair_m = 2\n', 1))


def edited_nth(text: str, old: str, new: str, count: int) -> str:
    """text with the count-th occurrence of old replaced by new; old must occur at least count times."""
    start = -1
    for _ in range(count):
        start = text.index(old, start + 1)
    return text[:start] + new + text[start + len(old):]


if __name__ == "__main__":
    responses()
    conductances()
    tied_outputs()
    cut_short()
    transients()
    settling()
    short_stop()
    broken()
    stage_points()
    sizes_files()
