#!/usr/bin/env python3
"""Write review/walk.sp, the walk through every test-mode transition."""

MODES = ["00", "01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00"]
DWELL = 10e-3
ENABLE = 50e-6
WINDOW = 1e-3


def level(bit):
    return "{vdd}" if bit == "1" else "0"


def pwl(index):
    points = [f"0 {level(MODES[0][index])}"]
    for k in range(1, len(MODES)):
        change = ENABLE + DWELL * k
        points.append(f"{change * 1e3:.3f}m {level(MODES[k - 1][index])}")
        points.append(f"{(change + 1e-6) * 1e3:.3f}m {level(MODES[k][index])}")
    return " ".join(points)


def main():
    stop = ENABLE + DWELL * len(MODES)
    lines = [
        "Intcia walk through every test-mode transition",
        "* Written by review/walk_deck.py",
        ".param fchop=4k ten=50u",
        ".param amp1=0 freq1=100 amp2=0 freq2=150",
        ".include $ROOT/cells/intcia.sp",
        ".include $ROOT/benches/environment.inc",
        "",
        "xdut inp inn out vref iref clk en tm1 tm0 vdd 0 intcia",
        "",
        f"* modes {' '.join(MODES)}, {DWELL * 1e3:g} ms each from EN",
        f"vtm1 tm1_src 0 pwl({pwl(0)})",
        f"vtm0 tm0_src 0 pwl({pwl(1)})",
        "",
        ".control",
        "save v(out) v(vref)",
        f"tran 1u {stop * 1e3:.3f}m 0 1u",
        "",
        "* output at the end of each dwell, over its last four chopping periods",
    ]
    for k, mode in enumerate(MODES):
        end = ENABLE + DWELL * (k + 1)
        window = f"from={(end - WINDOW) * 1e3:.3f}m to={end * 1e3:.3f}m"
        lines += [
            f"meas tran out{k:02d} avg v(out) {window}",
            f"meas tran ref{k:02d} avg v(vref) {window}",
            f"let visit{k:02d} = (out{k:02d} - ref{k:02d})*1e3",
            f'echo "visit{k:02d}_tm{mode}_mv = $&visit{k:02d}"',
        ]
    lines += ["", "* spread of the visits of each mode"]
    for mode in ["00", "01", "10", "11"]:
        visits = [k for k, other in enumerate(MODES) if other == mode]
        lines.append(f"let visits{mode} = vector({len(visits)})")
        lines += [f"let visits{mode}[{i}] = visit{k:02d}" for i, k in enumerate(visits)]
        lines.append(f"let spread{mode} = vecmax(visits{mode}) - vecmin(visits{mode})")
        lines.append(f'echo "spread_tm{mode}_mv = $&spread{mode}"')
    lines += [".endc", ".end"]
    with open("review/walk.sp", "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("wrote review/walk.sp")


if __name__ == "__main__":
    main()
