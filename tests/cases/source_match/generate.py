import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
MARK = "! Written by tests/cases/source_match/generate.py"
GRID = (72.0, 73.5, 75.0)

# (S11, S21, S12, S22) as (magnitude, degrees), the same at every frequency unless a row says
DEVICE = ((0.9, 30.0), (2.5, 70.0), (0.0, 0.0), (0.5, -40.0))
BILATERAL = ((0.65, -145.0), (1.6, 85.0), (0.12, 35.0), (0.25, -165.0))


def touchstone(title, rows):
    lines = [MARK, f"! {title}", "# GHz S MA R 50"]
    for frequency, parameters in rows:
        fields = [f"{frequency:g}"] + [f"{value:g}" for pair in parameters for value in pair]
        lines.append(" ".join(fields))
    return "\n".join(lines) + "\n"


def flat(parameters, grid=GRID):
    return [(frequency, parameters) for frequency in grid]


def with_entry(parameters, index, value, at):
    rows = flat(parameters)
    changed = list(rows[at][1])
    changed[index] = value
    rows[at] = (rows[at][0], tuple(changed))
    return rows


def noise_print(sources):
    """`print @rsrc[resistance] @lsrc[inductance] @csrc[capacitance] inoise_spectrum` as ngspice writes it."""
    lines = []
    for r, l, c, density in sources:
        lines += [f"@rsrc[resistance] = {r:.6e}", f"@lsrc[inductance] = {l:.6e}",
                  f"@csrc[capacitance] = {c:.6e}", f"inoise_spectrum = {density:.6e}"]
    return "\n".join(lines) + "\n"


def cases():
    # Touchstone orders a two-port row S11 S21 S12 S22, as DEVICE and BILATERAL do.
    density = math.sqrt(4 * 1.380649e-23 * 290 * 50)
    omega = 2 * math.pi * 73.5e9
    return {
        "device.s2p": touchstone("S11 = 0.9 at 30 degrees, unilateral", flat(DEVICE)),
        "bilateral.s2p": touchstone("stable, bilateral, no symmetry", flat(BILATERAL)),
        "s11_unity.s2p": touchstone("|S11| = 1.0 at 72 GHz", with_entry(BILATERAL, 0, (1.0, -145.0), 0)),
        "s22_above_one.s2p": touchstone("|S22| = 1.05 at 75 GHz", with_entry(BILATERAL, 3, (1.05, -165.0), 2)),
        "no_73p5.s2p": touchstone("no point at 73.5 GHz", flat(BILATERAL, (72.0, 73.0, 74.0, 75.0))),
        "empty.s2p": touchstone("option line and no data", []),
        "noise_good.txt": noise_print([(50.0, 1e-15, 1.0, density),
                                       (25.0, 25 / omega, 1.0, 2 * density)]),
        "noise_garbled.txt": noise_print([(50.0, 1e-15, 1.0, density)]).replace("inoise_spectrum = ", "inoise_spectrum  "),
        "noise_short.txt": noise_print([(50.0, 1e-15, 1.0, density)]).rsplit("\n", 2)[0] + "\n",
    }


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
