"""Initial state of the gate-level logic."""

import argparse
import re
import sys

# The latch that holds with the clock pin low, and the one that is open
FLOPS = {
    "sky130_fd_sc_hd__dfrtp_1": ("slave", "master"),
    "sky130_fd_sc_hd__dfrtn_1": ("master", "slave"),
}
GATES = ("sky130_fd_sc_hd__dlclkp_1",)

# inner nodes of the kit cells: the node that takes the stored bit, then its inverse
LATCHES = {
    "master": ("a_761_289#", "a_543_47#"),
    "slave": ("a_1108_47#", "a_1283_21#"),
    "gate": ("a_642_307#", "a_476_413#"),
}
# inverted and buffered clock inside every flop and clock gate
CLOCK = ("a_27_47#", "a_193_47#")
# NAND of clock and enable inside a clock gate
GATE_NAND = "a_957_369#"


class StateError(ValueError):
    """A state that the netlist cannot take."""


def read_cells(text, names):
    """Map the output net of each instance of the named cells to its instance name."""
    text = text.replace("\n+", " ")
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in names:
            cells[fields[-2]] = (fields[0], fields[-1])
    return cells


def read_flops(text):
    """Map each flop's Q net to its instance name and cell."""
    flops = read_cells(text, FLOPS)
    if not flops:
        raise StateError("the netlist has no kit flip-flops")
    return flops


def settings(flops, gates, ones, open_gates, high):
    """Node voltages of every flop and clock gate, held and guessed, with the clock low."""
    for names, cells, kind in ((ones, flops, "flip-flop"), (open_gates, gates, "clock gate")):
        unknown = sorted(set(names) - set(cells))
        if unknown:
            raise StateError(f"no {kind} drives {', '.join(unknown)}")

    def latch(instance, name, bit):
        return [(instance, node, high if value else 0) for node, value in zip(LATCHES[name], (bit, not bit))]

    def clock(instance):
        return [(instance, CLOCK[0], high), (instance, CLOCK[1], 0)]

    held, guessed = [], []
    for net, (instance, cell) in sorted(flops.items()):
        holding, transparent = FLOPS[cell]
        held += latch(instance, holding, net in ones)
        guessed += latch(instance, transparent, net in ones) + clock(instance)
    for net, (instance, cell) in sorted(gates.items()):
        guessed += latch(instance, "gate", net in open_gates) + clock(instance) + [(instance, GATE_NAND, high)]
    return held, guessed


def card_lines(card, values, prefix):
    """One SPICE card over several lines, four settings a line."""
    fields = [f"v({prefix}.{instance}.{node})={value}" for instance, node, value in values]
    lines = []
    for start in range(0, len(fields), 4):
        lines.append(("+ " if lines else f"{card} ") + " ".join(fields[start:start + 4]))
    return lines


def ic_lines(flops, ones, prefix, high, gates=None, open_gates=()):
    """.ic lines for the holding latches and .nodeset lines for the open ones."""
    held, guessed = settings(flops, gates or {}, ones, open_gates, high)
    return card_lines(".ic", held, prefix) + card_lines(".nodeset", guessed, prefix)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--prefix", required=True, help="hierarchical name of the logic instance")
    parser.add_argument("--high", required=True, help="voltage of a one, a number or a {parameter}")
    parser.add_argument("--one", action="append", default=[], help="Q net of a flop that starts at one")
    parser.add_argument("--open", action="append", default=[], help="gated clock net whose gate starts enabled")
    parser.add_argument("--count", default="", help="NAME=VALUE: flops NAME_0, NAME_1 and on hold VALUE")
    args = parser.parse_args(argv)

    if not re.fullmatch(r"\d+(\.\d*)?|\{\w+\}", args.high):
        print(f"flop_state: --high must be a voltage or a {{parameter}}, not {args.high!r}", file=sys.stderr)
        return 1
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
            text = netlist.read()
        flops = read_flops(text)
        gates = read_cells(text, GATES)
        lines = ic_lines(flops, ones, args.prefix, args.high, gates, args.open)
    except (OSError, StateError) as error:
        print(f"flop_state: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as output:
        output.write("* Initial flip-flop state, written by scripts/flop_state.py\n")
        output.write("\n".join(lines) + "\n")
    print(f"flop_state: {len(ones)} of {len(flops)} flip-flops start at one, "
          f"{len(args.open)} of {len(gates)} clock gates start enabled, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
