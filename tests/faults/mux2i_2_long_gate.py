# Deliberate test bug: one transistor of sky130_fd_sc_hd__mux2i_2 is drawn at twice the kit's
# length in the netlist copy that every simulation of the cell reads, so the rebuilt tables no
# longer match the kit's own netlist.
import sys

NETLIST = "build/netlists/sky130_fd_sc_hd__mux2i_2.spice"
DEVICE = b"X15"  # pull-up of the inverter on S, chosen by `hulltab study long-gate`

try:
    with open(NETLIST, "rb") as file:
        lines = file.read().split(b"\n")
except OSError as error:
    sys.exit(f"mux2i_2_long_gate: {error}")

found = [index for index, line in enumerate(lines) if line.split()[:1] == [DEVICE]]
if len(found) != 1:
    sys.exit(f"mux2i_2_long_gate: {len(found)} lines for {DEVICE.decode()} in {NETLIST}, where one is needed")

# Words split on single spaces, so the join gives back every other byte as it was
words = lines[found[0]].split(b" ")
lengths = [index for index, word in enumerate(words) if word.startswith(b"l=")]
if len(lengths) != 1 or words[lengths[0]] != b"l=150000u":
    sys.exit(f"mux2i_2_long_gate: {DEVICE.decode()} is not at the kit's l=150000u: {lines[found[0]].decode()}")
words[lengths[0]] = b"l=300000u"
lines[found[0]] = b" ".join(words)

with open(NETLIST, "wb") as file:
    file.write(b"\n".join(lines))
