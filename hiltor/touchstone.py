import argparse
import sys
from pathlib import Path

from hiltor import sparams

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
STATES = {
    "full": ("sp_full", "receive, full gain (PD 0, TXEN 0, MODE 1)"),
    "low": ("sp_low", "receive, low power (PD 0, TXEN 0, MODE 0)"),
    "tx": ("sp_tx", "transmit (PD 0, TXEN 1)"),
}


def network(runs, corner, state):
    bench, description = STATES[state]
    folder = runs / corner / "spec" / bench / corner
    result = sparams.read_wrdata(folder / "sp.txt", 3)
    header = (folder / "run.sp").read_text().splitlines()[0]
    if not header.startswith("* run at "):
        raise ValueError(f"{folder / 'run.sp'}: no corner line")
    result.name = f"hiltor_{corner}_{state}"
    result.comments = "\n".join([
        f" Hiltor {corner}, {description}, extracted core, capacitance only",
        f" {header[2:]}",
        " ports: 1 ANT, 2 RFOUT, 3 TX, 50 ohm",
        f" from {folder / 'sp.txt'}",
    ])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Touchstone files of the extracted core from signoff runs")
    parser.add_argument("--runs", type=Path, default=Path("build/touchstone/runs"))
    parser.add_argument("--out", type=Path, default=Path("build/touchstone"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--states", nargs="+", default=list(STATES), choices=list(STATES))
    args = parser.parse_args(argv)

    # Read everything before writing anything, so a bad run leaves no partial set behind.
    networks = []
    try:
        for corner in args.corners:
            for state in args.states:
                networks.append(network(args.runs, corner, state))
    except (OSError, ValueError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for result in networks:
        result.write_touchstone(result.name, dir=args.out)
        print(args.out / f"{result.name}.s3p")
    return 0


if __name__ == "__main__":
    sys.exit(main())
