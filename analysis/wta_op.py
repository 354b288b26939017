import argparse
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

from analysis.kit import ROOT, corners, figures, header, run_deck
from analysis.mirror import read_subckt
from analysis.wta_loop import PORTS, STARVE_A

DECK = """{header}
.include {netlist}
vdd vdd 0 {vdd}

* pixel sources: long pfet mirrors as the input mirror will be
iref1 g1 0 dc {winner}
xr1 g1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=18
xs1 a1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=18
iref2 g2 0 dc {loser}
xr2 g2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=18
xs2 a2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=18

* clamp follower bias, as in the loop benches
istarve vsp 0 dc {starve}
xstarve vsp vsp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4

* the elements' own supply, so that their clamp current is read alone
velem velem 0 {vdd}
x1 a1 d1 sink vsp velem 0 wta_element
x2 a2 d2 sink vsp velem 0 wta_element
xo1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xo2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
isink sink 0 dc {sink}

.control
op
echo "sink_v = $&v(sink)"
echo "winner_a_v = $&v(a1)"
echo "loser_a_v = $&v(a2)"
let margin = v(d1) - v(sink)
let headroom = {vdd} - v(a1)
echo "mf_margin_v = $&margin"
echo "headroom_v = $&headroom"
let element = -i(velem) / 2 * 1e6
echo "element_ua = $&element"
.endc
.end
"""


NAMES = ("sink_v", "winner_a_v", "loser_a_v", "mf_margin_v", "headroom_v", "element_ua")
SINK_MAX_V = 0.5
MF_MARGIN_MIN_V = 0.15


def problems(values):
    found = []
    if values["sink_v"] > SINK_MAX_V:
        found.append(f"group net at {values['sink_v']:.3f} V, above {SINK_MAX_V} V")
    if values["mf_margin_v"] < MF_MARGIN_MIN_V:
        found.append(f"M_F has {values['mf_margin_v']:.3f} V, less than {MF_MARGIN_MIN_V} V")
    return found


def check_ports(netlist):
    """The deck connects wta_element by position, so a netlist with other ports is refused."""
    ports, _ = read_subckt(Path(netlist).read_text(), "wta_element")
    if ports != PORTS:
        raise ValueError(f"{netlist}: wta_element has ports {' '.join(ports)}, expected {' '.join(PORTS)}")


def simulate(corner, netlist, winner, loser, sink, folder):
    check_ports(netlist)
    deck = DECK.format(header="\n".join(header(corner, "wta_element operating points")), vdd=corner["vdd"],
                       netlist=Path(netlist).resolve(), winner=winner, loser=loser, sink=sink, starve=STARVE_A)
    output = run_deck(folder, f"{corner['name']}_{winner}_{sink}.sp", deck)
    return figures(output, NAMES)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/wta_element.spice"))
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    netlist = Path(args.netlist)
    if not netlist.is_file():
        sys.exit(f"wta_op: {netlist} is missing (make extracted writes it)")
    try:
        check_ports(netlist)
    except ValueError as error:
        sys.exit(f"wta_op: {error}")
    table = corners()
    names = args.corners or list(table)
    folder = ROOT / "build" / "wta_op"

    # maximum mode carries all five sinks through one winner, centroid mode one
    cases = [(name, mode, sink) for name in names for mode, sink in (("maximum", 7.5e-6), ("centroid", 1.5e-6))]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda case: simulate(table[case[0]], netlist, 12e-9, 10e-9, case[2], folder), cases))

    print(f"{'corner':8} {'mode':9} {'sink_v':>7} {'winner_a':>9} {'loser_a':>8} {'mf_margin':>9} {'headroom':>8} {'element_ua':>10}")
    found = []
    for (name, mode, sink), values in zip(cases, results):
        print(f"{name:8} {mode:9} {values['sink_v']:7.3f} {values['winner_a_v']:9.3f} {values['loser_a_v']:8.3f} "
              f"{values['mf_margin_v']:9.3f} {values['headroom_v']:8.3f} {values['element_ua']:10.4f}")
        if mode == "maximum":
            found += [f"{name}: {problem}" for problem in problems(values)]
    if found:
        sys.exit("wta_op: " + "; ".join(found))


if __name__ == "__main__":
    main()
