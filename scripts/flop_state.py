"""Initial state of the gate-level logic."""

import argparse
import re
import sys

FLOPS = ("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfrtn_1")
# slave latch of the kit flop: a_1108_47# follows Q, a_1283_21# drives Q through an inverter
FOLLOWS_Q = "a_1108_47#"
DRIVES_Q = "a_1283_21#"


class StateError(ValueError):
    """A state that the netlist cannot take."""


def read_flops(text):
    """Map each flop's Q net to its instance name."""
    text = text.replace("\n+", " ")
    flops = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in FLOPS:
            flops[fields[-2]] = fields[0]
    if not flops:
        raise StateError("the netlist has no kit flip-flops")
    return flops


def ic_lines(flops, ones, prefix, high):
    """.ic lines that set every flop to 0 except the nets in ones."""
    unknown = sorted(set(ones) - set(flops))
    if unknown:
        raise StateError(f"no flip-flop drives {', '.join(unknown)}")
    settings = []
    for net, instance in sorted(flops.items()):
        value = high if net in ones else 0
        inverse = 0 if net in ones else high
        settings += [f"v({prefix}.{instance}.{FOLLOWS_Q})={value}",
                     f"v({prefix}.{instance}.{DRIVES_Q})={inverse}"]
    lines = []
    for start in range(0, len(settings), 4):
        lines.append(("+ " if lines else ".ic ") + " ".join(settings[start:start + 4]))
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--prefix", required=True, help="hierarchical name of the logic instance")
    parser.add_argument("--high", type=float, required=True, help="voltage of a one")
    parser.add_argument("--one", action="append", default=[], help="Q net of a flop that starts at one")
    parser.add_argument("--count", default="", help="NAME=VALUE: flops NAME_0, NAME_1 and on hold VALUE")
    args = parser.parse_args(argv)

    ones = list(args.one)
    if args.count:
        match = re.fullmatch(r"(\w+)=(\d+)", args.count)
        if not match:
            print(f"flop_state: --count must be NAME=VALUE, not {args.count!r}", file=sys.stderr)
            return 1
        value = int(match[2])
        ones += [f"{match[1]}_{bit}" for bit in range(value.bit_length()) if value >> bit & 1]
    try:
        with open(args.netlist) as netlist:
            flops = read_flops(netlist.read())
        lines = ic_lines(flops, ones, args.prefix, args.high)
    except (OSError, StateError) as error:
        print(f"flop_state: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as output:
        output.write("* Initial flip-flop state, written by scripts/flop_state.py\n")
        output.write("\n".join(lines) + "\n")
    print(f"flop_state: {len(ones)} of {len(flops)} flip-flops start at one, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
