"""Stimulus and netlist pieces shared by the macro benches."""

PERIOD = 20.0
FIRST_EDGE = 10.0
EDGE = 0.1

# Q is sampled before the clock falls, so that a clock parked high changes nothing
SAMPLE = 9.0

ADDRESS_BITS = 6
DATA_BITS = 4
ROWS = 16
COLUMNS = 16
CORE = "xm.xcore"
STDCELL_SPICE = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MACRO_FILES = ["array", "decoder", "column", "tisane"]


def edge_time(cycle):
    return FIRST_EDGE + PERIOD * cycle


def word(row, column):
    return 4 * row + column


class Cycle:
    """Port values set up for one rising clock edge."""

    def __init__(self, ce=0, we=0, address=0, data=0, rst_n=1):
        self.ce = ce
        self.we = we
        self.address = address
        self.data = data
        self.rst_n = rst_n

    def port(self, name):
        if name == "CE":
            return self.ce
        if name == "WE":
            return self.we
        if name == "RST_N":
            return self.rst_n
        if name.startswith("A"):
            return (self.address >> int(name[1:])) & 1
        return (self.data >> int(name[1:])) & 1


def write(address, data, **extra):
    return Cycle(ce=1, we=1, address=address, data=data, **extra)


def read(address, **extra):
    return Cycle(ce=1, we=0, address=address, **extra)


def idle(**extra):
    return Cycle(**extra)


INPUTS = (["CLK", "CE", "WE"] + [f"A{i}" for i in range(ADDRESS_BITS)]
          + [f"D{i}" for i in range(DATA_BITS)] + ["RST_N"])


def pwl(points):
    """A PWL source from (time in ns, level) steps with 100 ps edges.

    A step may carry a third item, an expression in ns that replaces its time.
    """
    text = []
    level = points[0][1]
    text.append(f"0 {level}")
    for time, value, *expression in points[1:]:
        if value == level:
            continue
        if expression and expression[0]:
            text.append(f"{{({expression[0]})*1n}} {level}")
            text.append(f"{{({expression[0]} + {EDGE:g})*1n}} {value}")
        else:
            text.append(f"{time:g}n {level}")
            text.append(f"{time + EDGE:g}n {value}")
        level = value
    rows = [" ".join(text[start:start + 12]) for start in range(0, len(text), 12)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def level(bit):
    return "{vdd}" if bit else "0"


def sources(cycles, park_high=False, extra=None):
    """PWL sources for every input; inputs change half a cycle before their edge.

    extra maps an input to additional (time, bit, expression) steps, such as a
    reset pulse inside a cycle; the time orders the steps.
    """
    lines = []
    clock = [(0.0, "0")]
    for index in range(len(cycles)):
        clock.append((edge_time(index), "{vdd}"))
        if not (park_high and index == len(cycles) - 1):
            clock.append((edge_time(index) + PERIOD / 2, "0"))
    lines.append(f"VCLK in_clk 0 {pwl(clock)}")
    for name in INPUTS[1:]:
        steps = [(0.0, level(cycles[0].port(name)))]
        for index, cycle in enumerate(cycles[1:], start=1):
            steps.append((edge_time(index) - PERIOD / 2, level(cycle.port(name))))
        for time, bit, expression in (extra or {}).get(name, []):
            steps.append((time, level(bit), expression))
        steps.sort(key=lambda step: step[0])
        lines.append(f"V{name} in_{name.lower()} 0 {pwl(steps)}")
    return lines


def includes(root="$ROOT"):
    lines = [f".include {root}/spice/{name}.spice" for name in MACRO_FILES]
    lines.append(f".include {root}/build/rtl/sram_ctrl.spice")
    lines.append(f".include {STDCELL_SPICE}")
    return lines


def macro(instance="XM", core=False, probes=False):
    """The macro between its input buffers and its flip-flop loads.

    The bench supply vbench feeds the buffers and loads; the macro runs from vdd
    (and, for the core, from vdda, vddb and vddw). With probes, a 0 V source
    VP<input> between each buffer and its pin carries the pin's own current.
    """
    lines = ["VBENCH vbench 0 {vdd}"]
    for name in INPUTS:
        pin = name.lower()
        if probes:
            lines.append(f"XB{name} drive_{pin} in_{pin} vbench 0 sg13g2_buf_1")
            lines.append(f"VP{name} drive_{pin} {pin} 0")
        else:
            lines.append(f"XB{name} {pin} in_{pin} vbench 0 sg13g2_buf_1")
    ports = (["clk", "ce", "we"] + [f"a{i}" for i in range(ADDRESS_BITS)]
             + [f"d{i}" for i in range(DATA_BITS)] + [f"q{i}" for i in range(DATA_BITS)]
             + ["rst_n"])
    if core:
        lines.append(f"{instance} " + " ".join(ports) + " vdda vddb vddw vdd 0 tisane_core")
    else:
        lines.append(f"{instance} " + " ".join(ports) + " vdd 0 tisane")
    for bit in range(DATA_BITS):
        lines.append(f"XL{bit} load{bit} loadb{bit} 0 q{bit} vbench vbench 0 sg13g2_dfrbp_1")
    return lines


def read_checks(reads, counters):
    """Measure Q late in each read cycle and add its wrong bits to the counters.

    reads holds (cycle, expected word, counters that the read adds to).
    """
    lines = ["meas tran vbench_level find v(vbench) at=1n",
             "let half = vbench_level / 2"]
    for name in counters:
        lines.append(f"let {name} = 0")
    for cycle, expected, names in reads:
        at = edge_time(cycle) + SAMPLE
        for bit in range(DATA_BITS):
            value = f"r{cycle}q{bit}"
            lines.append(f"meas tran {value} find v(q{bit}) at={at:g}n")
            wrong = f"({value} lt half)" if (expected >> bit) & 1 else f"({value} gt half)"
            for name in names:
                lines.append(f"let {name} = {name} + {wrong}")
    return lines


def cell_node(row, column, node, prefix=CORE):
    return f"{prefix}.xarray.xrow{row}.xcell{column}_{node}"


def rail(prefix, kind, row):
    return f"{prefix}.xarray.{kind}{row}"


def hold_checks(prefix, written, point=""):
    """Control lines that count, in weak_cells, every cell whose |Q - QB| is under
    half its rails or whose sign differs from written(row, column), and keep in
    cell_supply the least VPWR - VGND. point indexes a sweep, e.g. "[0]"."""
    lines = ["let weak_cells = 0", "let cell_supply = 10"]
    for row in range(ROWS):
        vpwr, vgnd = rail(prefix, "vpwr", row), rail(prefix, "vgnd", row)
        lines.append(f"let rails = v({vpwr}){point} - v({vgnd}){point}")
        lines.append("let cell_supply = (rails lt cell_supply) ? rails : cell_supply")
        for column in range(COLUMNS):
            q, qb = cell_node(row, column, "q", prefix), cell_node(row, column, "qb", prefix)
            split = (f"v({q}){point} - v({qb}){point}" if written(row, column)
                     else f"v({qb}){point} - v({q}){point}")
            lines.append(f"let weak_cells = weak_cells + (({split}) lt (rails / 2))")
    return lines


def storage_nodes(prefix):
    """Every storage node and rail of the array, for a save line."""
    nodes = []
    for row in range(ROWS):
        nodes += [rail(prefix, "vpwr", row), rail(prefix, "vgnd", row)]
        for column in range(COLUMNS):
            nodes += [cell_node(row, column, "q", prefix), cell_node(row, column, "qb", prefix)]
    return nodes


def held_cells(holds_one, prefix=CORE):
    """.ic lines that start every cell at full levels, Q high where holds_one(row, column).

    The macro's operating point from scratch puts every cell at Q = QB, and a row that
    then opens resolves 16 metastable cells at once, where the transient stopped.
    """
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            high, low = ("q", "qb") if holds_one(row, column) else ("qb", "q")
            lines.append(f".ic v({cell_node(row, column, high, prefix)})={{vdd}} "
                         f"v({cell_node(row, column, low, prefix)})=0")
    return lines


def opposite_to_first_writes(cycles):
    """holds_one for held_cells: every cell starts opposite to the first word written into it,
    so each first write flips it; cells never written start as the checkerboard."""
    first = {}
    for cycle in cycles:
        if cycle.ce and cycle.we and cycle.rst_n:
            first.setdefault(cycle.address, cycle.data)

    def holds_one(row, column):
        address, bit = word(row, column % 4), column // 4
        if address in first:
            return not (first[address] >> bit) & 1
        return (row + column) % 2 == 1
    return holds_one


# Where a row opens from standby (its rails recovering, its wordline rising) a large step
# gave a NaN Newton iterate that no smaller step recovered from, and so did the sense
# amplifier firing and the cells flipping in a write. The step is held to OPENING_STEP over
# OPENING (ns after each edge that opens a row) and over FALL (ns from the clock's fall in
# that cycle), and is left to the circuit's edges elsewhere. OPENING runs from before SEL
# rises at ff (0.8 ns) to past the sense amplifier at ss (5.0 ns) and the end of a write's
# rail disturbance at ss (5.5 ns). The wordline's fall and the precharge (3.2 to 3.5 ns at
# ff, 6.7 to 7.6 ns at ss) take free steps, which cost fewer iterations there than the held
# step. FALL keeps the step held over the registers' response to the fall, where the
# truncation error holds it under 25 ps for 0.25 ns, and past the 0.67 ns after the fall
# where a free step once stopped the function bench at ss.
OPENING_STEP = 0.025
OPENING = (0.3, 5.6)
FALL = (-0.2, 1.0)
SOLVER = ".option klu"


def openings(cycles):
    """Edge times (ns) of the cycles that open a row."""
    return [edge_time(index) for index, cycle in enumerate(cycles) if cycle.ce]


def transient(stop, edges, opening=OPENING, parked=None):
    """Control lines of a transient to stop (ns) with the step held to OPENING_STEP only
    over opening after each edge in edges, and around the clock's fall in that cycle
    unless the clock stays high after the edge parked.

    ngspice has no maximum step by window. Its maximum step is tstep unless the variable
    nostepsizelimit is set, and it reads the variable again on every resume, so the run
    pauses at each end of a window and resumes with the variable cleared or set. A
    'stop when time = t' can miss its point by rounding, so each pause is a 'ge'
    condition, deleted once met. short counts the pauses, and the end, that a stopped run
    never reached.
    """
    windows = []
    for edge in edges:
        windows.append([edge + opening[0], edge + opening[1]])
        if edge != parked:
            windows.append([edge + PERIOD / 2 + FALL[0], edge + PERIOD / 2 + FALL[1]])

    # an opening that reaches the fall's window runs on into it
    merged = []
    for window in sorted(windows):
        if merged and window[0] <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], window[1])
        else:
            merged.append(window)
    pauses = [time for window in merged for time in window]
    pauses = [time for time in pauses if time < stop]
    assert all(first < second for first, second in zip(pauses, pauses[1:]))
    assert OPENING_STEP < stop / 50
    if not pauses:
        return [f"tran {OPENING_STEP:g}n {stop:g}n",
                f"let short = time[length(time) - 1] lt {stop:g}e-9 - 1e-12", "rusage time traniter"]

    # the list goes in the const plot, which an earlier op or the transient's own plot
    # cannot hide
    lines = ["setplot const",
             "compose pauses values " + " ".join(f"{time:g}e-9" for time in pauses),
             "let next = pauses[0]", "stop when time ge $&next",
             "set nostepsizelimit", f"tran {OPENING_STEP:g}n {stop:g}n",
             "let pause = 0", "let short = 0",
             "while pause lt length(pauses)",
             "  let short = short + (time[length(time) - 1] lt next - 1e-12)",
             "  delete all",
             "  if pause % 2 eq 0",
             "    unset nostepsizelimit",
             "  else",
             "    set nostepsizelimit",
             "  end",
             "  let pause = pause + 1",
             "  if pause lt length(pauses)",
             "    let next = pauses[pause]",
             "    stop when time ge $&next",
             "  end",
             "  resume",
             "end",
             "let short = short + (pause lt length(pauses))",
             f"let short = short + (time[length(time) - 1] lt {stop:g}e-9 - 1e-12)",
             "rusage time traniter"]
    return lines


def figures(stop, cycles, names):
    """Echo the figures, and the cycle count that cpu_post reads, only for a run that
    reached its end, since an aborted transient leaves them unmeasured."""
    lines = [f"if time[length(time) - 1] ge {stop * 0.999:g}e-9 and short eq 0",
             f"  echo \"bench_cycles = {cycles}\""]
    lines += [f"  echo \"{name} = $&{name}\"" for name in names]
    return lines + ["end"]
