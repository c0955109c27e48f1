#!/usr/bin/env python3
"""Read margin of one column: the first read of a row from standby, less the
offset of the same sense amplifier in the same mismatch sample.

Run by signoff once per corner and sample, from the project's root.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import standby  # noqa: E402
from benchgen import ADDRESS_BITS, COLUMNS, DATA_BITS, STDCELL_SPICE  # noqa: E402

ROW = 0
SELECT = 1
COLUMN = SELECT
OTHER_ROWS = 15


# the read starts at CLK; Q is taken 1 ns after SAE, and the search steps stop there
CLOCK_EDGE = 1.0
STOP = 8.0
SETTLE = 1.0

# At reltol 1e-3 one search step at fs stopped with 'timestep too small' on VPWR as the
# wordline rose, so the read runs at 1e-4, as the access bench does. The search starts
# after the row has opened and runs at 1e-3, the tolerance of every search so far.
READ_TOLERANCE = "option reltol=1e-4"
SEARCH_TOLERANCE = "option reltol=1e-3"

# The search reads no standby current, so it keeps the usual 1 pA abstol. At ss and
# -40 C the bench's 1e-21 A doubled the Newton iterations of every step.
SEARCH_OPTIONS = ".option gmin=1e-21 abstol=1e-12"

# offset grid: -RANGE to +RANGE in 2**STEPS intervals, 0.8 mV apart
RANGE = 0.1
STEPS = 8
GRID = 2 ** STEPS

# the search starts on the middle quarter of the grid (+-25 mV) and widens to an end of
# the grid only when a probe of its own end finds the offset beyond it
START_LOW = 3 * GRID // 8
START_HIGH = 5 * GRID // 8

# A probe that leaves Q further than a third of the supply from both rails lies on the
# offset within a fraction of the grid, and is taken at mid-supply as the bisection took
# it. A second such probe means a latch that does not decide, and fails the search.
DECIDED = 1 / 3

# at most six halvings of the middle quarter, its end, seven halvings of the widened
# part and the end of the grid
PROBE_LIMIT = 16

# A 50 ps limit turned the latch's decision at zero split at ff sample 25, and
# 25 ps and 10 ps agree within 0.8 mV, so the search steps keep 25 ps.
SEARCH_MAX_STEP = "25p"

# The read saves its state when SPB starts to fall, three gates ahead of SAE, and every
# search step starts from that state with the sense amplifier and the data lines
# left free to settle on the forced levels. Saved one gate ahead (SAEB), the state had SAE
# far enough up that the probe's own operating point latched at ss, before any step.
LEAD_NODE = "xtiming.spb"
LEAD_LEVEL = 0.9
FREE_NODES = {"xcolumn.dl0", "xcolumn.dlb0"} | {f"xcolumn.xsense0.{node}" for node in ("s", "sb", "t", "si", "sbi")}
LEAD_FILE = "lead.txt"

# a read or a probe has settled once S, SB and Q are within 5 % of their rails
SENSE = "xcolumn.xsense0"
SETTLED = 0.05


def bitline_wire_ff(column=COLUMN):
    """Wire capacitance of one bitline across one row, summed from the extracted row."""
    total = 0.0
    inside = False
    scale = {"a": 1e-3, "f": 1.0, "p": 1e3}
    with open(os.environ["SIGNOFF_NETLIST"]) as netlist:
        for line in netlist:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == "row"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "cC" and f"BL{column}" in words[1:3]:
                value = words[3].lower()
                if value[-1] in scale:
                    total += float(value[:-1]) * scale[value[-1]]
                else:
                    total += float(value) * 1e15
    if total <= 0:
        sys.exit(f"read_margin: no wire capacitance on BL{column} in the extracted row")
    return total


def holds_one(column, row=ROW):
    return (row + column) % 2 == 1


def bus(name, count=COLUMNS):
    return " ".join(f"{name}{index}" for index in range(count))


def address_bits(row=ROW):
    address = 4 * row + SELECT
    return [(address >> bit) & 1 for bit in range(ADDRESS_BITS)]


def circuit(clock="edge", search=False, address_row=ROW):
    """The column between its bench buffers, with the clock rising at CLOCK_EDGE, held
    "low" or held "high", and the address on address_row. With search set, DL0 and DLB0
    are forced."""
    lines = [".include $ROOT/build/cells/bitcell.spice",
             ".include $ROOT/spice/decoder.spice",
             ".include $ROOT/spice/column.spice",
             ".include " + STDCELL_SPICE]

    lines.append(f"XROW sel0 {bus('bl')} {bus('blb')} wl vpwr vgnd vdda vdd 0 row")

    # the other rows stand by with the opposite data on the read column, whose
    # access devices then leak against the bitline that must stay high; their
    # cells sit on full rails, which leak more than their standby rails would. They are
    # schematic bitcells, with each row's bitline wire from the extracted row beside them.
    load = f"{OTHER_ROWS * bitline_wire_ff():.4g}f"
    for column in range(COLUMNS):
        lines.append(f"CBL{column} bl{column} 0 {load}")
        lines.append(f"CBLB{column} blb{column} 0 {load}")
    for row in range(1, OTHER_ROWS + 1):
        lines.append(f"XIDLE{row} bl{COLUMN} blb{COLUMN} 0 vdda 0 vdda 0 bitcell")

    lines += [f"XDECODER {bus('a', ADDRESS_BITS)} acc {bus('sel')} cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 vdd 0 decoder",
              f"XCOLUMN {bus('bl')} {bus('blb')} preb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 wen sae "
              f"{bus('d', DATA_BITS)} {bus('q', DATA_BITS)} vddb vdd 0 column",
              "XTIMING clk ceq weq acc preb wen sae vdd 0 timing",
              "CACC acc 0 4f",
              "CPREB preb 0 8f",
              "CWEN wen 0 8f",
              "CSAE sae 0 8f"]
    for bit in range(ADDRESS_BITS):
        lines.append(f"CA{bit} a{bit} 0 4f")
    for bit in range(DATA_BITS):
        lines.append(f"CD{bit} d{bit} 0 4f")

    # CEQ, WEQ and the address are registered before ACC in the macro, so the
    # bench holds them at the read's values from the start
    edge = {"edge": f"pwl(0 0 {CLOCK_EDGE:g}n 0 {CLOCK_EDGE + 0.1:g}n {{vdd}})",
            "low": "0", "high": "{vdd}"}[clock]
    lines += ["VDDA vdda 0 {vdd}",
              "VDD vdd 0 {vdd}",
              "VDDB vddb 0 {vdd}",
              "VBENCH vbench 0 {vdd}",
              f"VCLK in_clk 0 {edge}",
              "VCEQ in_ceq 0 {vdd}",
              "VWEQ in_weq 0 0",
              "XBCLK clk in_clk vbench 0 sg13g2_buf_1",
              "XBCEQ ceq in_ceq vbench 0 sg13g2_buf_1",
              "XBWEQ weq in_weq vbench 0 sg13g2_buf_1"]
    for bit, level in enumerate(address_bits(address_row)):
        lines.append(f"VA{bit} in_a{bit} 0 {'{vdd}' if level else '0'}")
        lines.append(f"XBA{bit} a{bit} in_a{bit} vbench 0 sg13g2_buf_1")
    for bit in range(DATA_BITS):
        lines.append(f"VD{bit} in_d{bit} 0 0")
        lines.append(f"XBD{bit} d{bit} in_d{bit} vbench 0 sg13g2_buf_1")
        lines.append(f"XL{bit} load{bit} loadb{bit} 0 q{bit} vbench vbench 0 sg13g2_dfrbp_1")

    # the search sets the forced levels with alter, which keeps the deck and its options loaded
    force = "1" if search else "1e17"
    lines += ["VFDL fdl 0 {vdd}",
              "VFDLB fdlb 0 {vdd}",
              f"RFDL fdl xcolumn.dl0 {force}",
              f"RFDLB fdlb xcolumn.dlb0 {force}"]
    return lines


def cell_pairs():
    """(high node, low node) of every cell that must hold its level."""
    pairs = []
    for column in range(COLUMNS):
        high, low = ("q", "qb") if holds_one(column) else ("qb", "q")
        pairs.append((f"xrow.xcell{column}_{high}", f"xrow.xcell{column}_{low}"))
    for row in range(1, OTHER_ROWS + 1):
        pairs.append((f"xidle{row}.qb", f"xidle{row}.q"))
    return pairs


def start_levels(vdd):
    # the row starts deselected with its bitlines precharged, so that no wordline
    # pulse at power-up writes the bitlines' start levels into its cells
    levels = {"vpwr": vdd, "vgnd": 0.0, "sel0": 0.0, "wl": 0.0, "xrow.selb": vdd,
              "xrow.xdriver_seld": 0.0, "xrow.xdriver_wlb": vdd}
    for column in range(COLUMNS):
        levels[f"bl{column}"] = vdd
        levels[f"blb{column}"] = vdd
    for high, low in cell_pairs():
        levels[high] = vdd
        levels[low] = 0.0
    # the sense amplifiers' Q latches start opposite to the word read
    for bit in range(DATA_BITS):
        sense = f"xcolumn.xsense{bit}"
        one = bit == 0 and holds_one(COLUMN)
        levels[f"{sense}.y"] = vdd if one else 0.0
        levels[f"{sense}.x"] = 0.0 if one else vdd
    return levels


def held_check():
    """Counts in lost every cell below half its rails; a check that cannot run counts them all."""
    pairs = cell_pairs()
    lines = ["let half = 0.5 * (v(vpwr) - v(vgnd))",
             f"let lost = {len(pairs)}"]
    for high, low in pairs:
        lines.append(f"let lost = lost - ((v({high}) - v({low})) ge half)")
    return lines


def read_deck(relaxed, vdd):
    stop = f"{STOP:g}n"
    saves = (f"save v(vdd) v(clk) v(sae) v(wl) v(vpwr) v(vgnd) v(bl{COLUMN}) v(blb{COLUMN}) "
             f"v(xcolumn.dl0) v(xcolumn.dlb0) v(q0) v({LEAD_NODE}) v({SENSE}.s) v({SENSE}.sb)")
    lines = ["* read_margin: first read of a standby row"]
    lines += standby.header(klu=False) + circuit() + standby.nodesets(relaxed, SOURCE_NODES)
    lines += [standby.TOLERANCES, ".control", "set num_threads=1", standby.PLAIN_NEWTON, "op"]
    lines += held_check()
    lines += ["let standby_supply_mv = 1e3 * (v(vpwr) - v(vgnd))",
              "let vgnd_op = v(vgnd)",
              "set vgnd_op = \"$&vgnd_op\"",
              "print lost standby_supply_mv",

              # the read leaves its state for the search, and ends once Q has been sampled or has settled
              READ_TOLERANCE, saves,
              f"stop when v({LEAD_NODE}) lt {LEAD_LEVEL * vdd:g}",
              f"tran 10p {stop} 0 50p",
              f"wrnodev {LEAD_FILE}",
              "let lead_at_ns = 1e9 * time[length(time) - 1]",
              "let lead_sae = v(sae)[length(time) - 1]",
              "print lead_at_ns lead_sae",
              "delete all",
              f"stop when v(sae) gt {vdd / 2:g}",
              "resume",
              "delete all",
              f"let read_end = time[length(time) - 1] + {SETTLE + 0.1:g}e-9",
              "stop when time ge $&read_end",
              *settled_stops(vdd),
              "resume",
              "let start_moved_mv = 1e3 * abs(v(vgnd)[0] - $vgnd_op)",
              "let level = v(vdd)[0]",
              "let mid = level / 2",
              "meas tran clk_edge when v(clk)=mid rise=1",
              "meas tran wl_rise when v(wl)=mid rise=1",
              "meas tran sae_rise when v(sae)=mid rise=1",
              "meas tran dl_sae find v(xcolumn.dl0) at=sae_rise",
              "meas tran dlb_sae find v(xcolumn.dlb0) at=sae_rise",
              f"meas tran bl_sae find v(bl{COLUMN}) at=sae_rise",
              f"meas tran blb_sae find v(blb{COLUMN}) at=sae_rise",
              "meas tran vgnd_sae find v(vgnd) at=sae_rise",
              "meas tran vpwr_sae find v(vpwr) at=sae_rise",
              f"let sample_at = sae_rise + {SETTLE:g}e-9",
              "let q_read = v(q0)[length(time) - 1]",
              "if time[length(time) - 1] ge sample_at",
              "  meas tran q_read find v(q0) at=sample_at",
              "end",
              "let split_mv = 1e3 * (dl_sae - dlb_sae)",
              "let bitline_split_mv = 1e3 * (bl_sae - blb_sae)",
              "let wl_to_sae_ps = 1e12 * (sae_rise - wl_rise)",
              "let clk_to_sae_ps = 1e12 * (sae_rise - clk_edge)",
              "let vgnd_at_sae_mv = 1e3 * vgnd_sae",
              "let vpwr_at_sae_mv = 1e3 * (level - vpwr_sae)",
              "let read_one = q_read gt mid",
              "print split_mv bitline_split_mv wl_to_sae_ps clk_to_sae_ps vgnd_at_sae_mv vpwr_at_sae_mv",
              "print read_one start_moved_mv",
              "let sample_at_ns = 1e9 * sample_at",
              "print mid sample_at_ns",
              *USAGE, ".endc", ".end"]
    return lines


def settled_stops(vdd, before=None):
    """Stops for a read or a probe whose first stage has latched to the rails with Q already
    on the same side. The latch cannot turn back while SAE is high, so Q then is Q at the
    sampling time. A stop at the first point would leave one point, which ngspice cannot
    index, so none is taken there. A stop met at the last point of a run stays pending and
    halts the next run at its first point, so with before (s), the end of each probe, none
    is taken from there on either."""
    low = f"{SETTLED * vdd:.6g}"
    high = f"{(1 - SETTLED) * vdd:.6g}"
    window = " when time gt 0" + (f" when time lt {before:.6g}" if before is not None else "")
    return [f"stop when v({SENSE}.sb) lt {low} when v({SENSE}.s) gt {high} when v(q0) gt {high}{window}",
            f"stop when v({SENSE}.s) lt {low} when v({SENSE}.sb) gt {high} when v(q0) lt {low}{window}"]


def search_deck(lead, mid, sample_at_ns, lead_at_ns, vdd):
    """The offset search, in a deck of its own: every step starts from the read's state
    at lead_at_ns with DL0 and DLB0 held through 1 ohm, the clock high and the row open,
    and reads Q 1 ns after SAE. The probes bracket the offset on the grid of a
    bisection of +-RANGE in STEPS halvings, so a decision that changes once gives the
    bisection's figure. Set variables carry the bracket past destroy."""
    missing = sorted(node for node in FREE_NODES | {LEAD_NODE, "sae"} if node not in lead)
    if missing:
        sys.exit(f"read_margin: the read's state lacks {', '.join(missing)}")
    start = [f".ic v({node})={value:.6g}" for node, value in sorted(lead.items())
             if node not in FREE_NODES and node not in SOURCE_NODES and "#" not in node]
    free = standby.nodesets({node: lead[node] for node in FREE_NODES})
    width = 2 * RANGE / GRID
    lines = ["* read_margin: offset search of the same sense amplifier"]
    lines += standby.header() + circuit(clock="high", search=True) + start + free
    lines += [SEARCH_OPTIONS, ".control", "set num_threads=1", SEARCH_TOLERANCE,
              f"set mid = {mid:.6g}",
              f"set low_rail = {DECIDED * vdd:.6g}",
              f"set high_rail = {(1 - DECIDED) * vdd:.6g}",
              f"set sample_at = {sample_at_ns - lead_at_ns:.6g}n",
              f"set low = {START_LOW}",
              f"set high = {START_HIGH}",
              "set low_read = 0",
              "set high_read = 0",
              "set probes = 0",
              "set undecided = 0",
              "set outside = 0",
              "set finished = 0",
              *settled_stops(vdd, 1e-9 * (sample_at_ns - lead_at_ns)),
              f"repeat {PROBE_LIMIT}",
              "  if $finished = 0",
              "    destroy all",

              # halve the bracket, else probe an end that no step has read
              "    let probe = $low",
              "    if $high - $low > 1",
              "      let probe = floor(($low + $high) / 2)",
              "    else",
              "      if $low_read = 1",
              "        let probe = $high",
              "      end",
              "    end",
              "    set probe = \"$&probe\"",
              f"    let trial = {-RANGE:g} + $probe * {width:.8g}",
              f"    let dl_level = {vdd:g} - (abs(trial) - trial) / 2",
              f"    let dlb_level = {vdd:g} - (abs(trial) + trial) / 2",
              "    alter vfdl dc = dl_level",
              "    alter vfdlb dc = dlb_level",
              f"    save v(q0) v({SENSE}.s) v({SENSE}.sb)",
              f"    tran 10p $sample_at 0 {SEARCH_MAX_STEP}",
              "    let q_forced = v(q0)[length(time) - 1]",
              "    let count = $probes + 1",
              "    set probes = \"$&count\"",
              "    if q_forced > $low_rail",
              "      if q_forced < $high_rail",
              "        let stalled = $undecided + 1",
              "        set undecided = \"$&stalled\"",
              "        if $undecided > 1",
              "          set finished = 1",
              "        end",
              "      end",
              "    end",

              # A 1 moves the high end down and a 0 the low end up. An end that reads against
              # the bracket widens it to the end of the grid, and the end of the grid fails.
              "    if q_forced > $mid",
              "      if $probe = $low",
              "        if $low = 0",
              "          set outside = 1",
              "          set finished = 1",
              "        end",
              "        set low = 0",
              "      end",
              "      set high = $probe",
              "      set high_read = 1",
              "    else",
              "      if $probe = $high",
              f"        if $high = {GRID}",
              "          set outside = 1",
              "          set finished = 1",
              "        end",
              f"        set high = {GRID}",
              "      end",
              "      set low = $probe",
              "      set low_read = 1",
              "    end",
              "    if $high - $low = 1",
              "      if $low_read = 1",
              "        if $high_read = 1",
              "          set finished = 1",
              "        end",
              "      end",
              "    end",
              "  end",
              "end",
              f"let offset_mv = 1e3 * ({-RANGE:g} + ($low + 0.5) * {width:.8g})",
              "let search_probes = $probes",
              "let search_width = $high - $low",
              "let search_bracketed = $low_read * $high_read",
              "let search_undecided = $undecided",
              "let search_outside = $outside",
              "print offset_mv search_probes search_width search_bracketed search_undecided search_outside",
              *USAGE, ".endc", ".end"]
    return lines


# nodes that the bench's own sources drive take no nodeset
SOURCE_NODES = {"vbench", "vdd", "vdda", "vddb", "tie_decades", "fdl", "fdlb",
                "in_clk", "in_ceq", "in_weq"} | {f"in_a{bit}" for bit in range(ADDRESS_BITS)} \
    | {f"in_d{bit}" for bit in range(DATA_BITS)}

FIGURES = ("lost", "standby_supply_mv", "split_mv", "bitline_split_mv", "wl_to_sae_ps",
           "clk_to_sae_ps", "vgnd_at_sae_mv", "vpwr_at_sae_mv", "read_one", "start_moved_mv",
           "mid", "sample_at_ns", "lead_at_ns", "lead_sae")

SEARCH_FIGURES = ("offset_mv", "search_probes", "search_width", "search_bracketed",
                  "search_undecided", "search_outside")


# every deck ends with its Newton iterations and time points, for the cost by deck
USAGE = ("rusage totiter tranpoints",)
DECKS = ("settle", "relax", "read", "search")


def deck_usage(log):
    """Newton iterations and transient time points that a deck's rusage printed last."""
    usage = {}
    for key, label in (("iterations", "Total iterations"), ("points", "Transient timepoints")):
        counts = re.findall(rf"^{label} = (\d+)\s*$", log, re.MULTILINE)
        usage[key] = int(counts[-1]) if counts else None
    return usage


def search_failure(found):
    """Why the search's figures give no offset, or None when they do."""
    if found["search_undecided"] > 1:
        return "met two steps that left Q between a third and two thirds of the supply"
    if found["search_outside"]:
        return f"found the offset beyond +-{1e3 * RANGE:g} mV"
    if found["search_width"] != 1 or not found["search_bracketed"]:
        return f"ended after {found['search_probes']:g} probes without bracketing the offset"
    return None


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    vdd = float(os.environ["SIGNOFF_VDD"])
    ties = [("vpwr", "vdd"), ("vgnd", "0")]

    # standby point: periphery settled on tied rails, ties opened, then a true op
    quiet = circuit(clock="low")
    settled = standby.settle("settle", quiet, ties, start_levels(vdd), usage=USAGE)
    relaxed = standby.relax("relax", quiet, ties, settled, SOURCE_NODES, usage=USAGE)
    standby_cpu = standby.child_cpu_seconds()

    found = standby.measure("read", read_deck(relaxed, vdd), FIGURES)
    read_cpu = standby.child_cpu_seconds() - standby_cpu
    if found["lost"]:
        sys.exit(f"read_margin: {found['lost']:g} cells below half their cell supply at the standby point")
    # the transient solves its own operating point, which must be the one checked
    if found["start_moved_mv"] > 1:
        sys.exit(f"read_margin: the read started {found['start_moved_mv']:.1f} mV of VGND away from the standby point")
    if not found["read_one"]:
        sys.exit("read_margin: the read returned 0 where the cell holds 1")

    # the search starts from the read's state before SAE, so SAE must not have begun to rise
    if found["lead_sae"] > 0.1 * vdd or found["lead_at_ns"] < CLOCK_EDGE + 1:
        sys.exit(f"read_margin: the read's state at {found['lead_at_ns']:.3f} ns, with SAE at "
                 f"{found['lead_sae']:.3f} V, cannot start the search")
    lead = standby.read_levels(LEAD_FILE)

    # the search runs only for a read that stands
    search = search_deck(lead, found["mid"], found["sample_at_ns"], found["lead_at_ns"], vdd)
    found.update(standby.measure("search", search, SEARCH_FIGURES, gmin_stepping=True))
    failure = search_failure(found)
    if failure:
        sys.exit(f"read_margin: the offset search {failure}")

    # a 1 is read, so the margin is the split above the offset
    print(f"margin_mv = {found['split_mv'] - found['offset_mv']:.2f}")
    print(f"split_mv = {found['split_mv']:.2f}")
    print(f"offset_mv = {found['offset_mv']:.2f}")
    for name in ("bitline_split_mv", "wl_to_sae_ps", "clk_to_sae_ps", "vgnd_at_sae_mv",
                 "vpwr_at_sae_mv", "standby_supply_mv"):
        print(f"{name} = {found[name]:.2f}")
    print(f"search_probes = {found['search_probes']:g}")
    print(f"search_undecided = {found['search_undecided']:g}")
    for deck in DECKS:
        with open(f"{deck}.log") as handle:
            for key, count in deck_usage(handle.read()).items():
                if count:
                    print(f"{key}_{deck} = {count}")
    total_cpu = standby.child_cpu_seconds()
    print(f"cpu_standby_s = {standby_cpu:.1f}")
    print(f"cpu_read_s = {read_cpu:.1f}")
    print(f"cpu_search_s = {total_cpu - standby_cpu - read_cpu:.1f}")
    print(f"cpu_s = {total_cpu:.1f}")


if __name__ == "__main__":
    main()
