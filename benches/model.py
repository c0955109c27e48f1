#!/usr/bin/env python3
"""Model bench: the block simulations that give the real-number model its parameters,
the transistor access of a standby row, and the model's own access in Icarus.

Run by signoff once per corner and point, from the project's root.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import access  # noqa: E402
import read_margin as column  # noqa: E402
import standby  # noqa: E402
from benchgen import ADDRESS_BITS, DATA_BITS, ROWS, STDCELL_SPICE  # noqa: E402

# the control path reads the access bench's row and column select
ROW = access.ROW
SELECT = access.SELECT
EDGES = (2.0, 22.0)

# The control path, the row and the transistor read end once their last timed event has
# passed, and run on at most until just before the next rising edge, so that a late SAE
# is still measured and judged against the access limit.
CONTROL_STOP = EDGES[1] + 19.0
READ_STOP = access.edge_time(0) + 19.0
COLUMN_STOP = column.CLOCK_EDGE + 19.0

# The sense deck addresses this row, which has no instance, so that no row opens under
# the forced data lines: opening row 0 there stopped two sf runs with 'timestep too
# small' on VPWR even at reltol 1e-4.
SENSE_ROW = 1

# data-line split taken this long after WL rise, twice, for its rate and its lag
SPLIT_TIMES = (0.3, 0.8)

# sense amplifier timed at two forced splits (volts); the search deck's range caps them
SPLITS = (0.025, 0.1)
assert max(SPLITS) <= column.RANGE

# the lowest cell supply is found by sweeping a lone cell's VPWR down from the supply
HOLD_STEP = 0.002


def in_turn(tran, stop, events):
    """Control lines of a transient that pauses at each event in turn and ends at the
    last. An event is a pair of control lines to run first and the conditions of its
    stop breakpoint, which must all hold at once. An event that never comes leaves the
    run to go on to stop (ns), as it did before, and the events after it are skipped."""
    lines = []
    for index, (before, conditions) in enumerate(events):
        lines += before
        lines += ["delete all"] * (index > 0)
        lines.append("stop " + " ".join(f"when {condition}" for condition in conditions))
        if index == 0:
            lines.append(tran)
        else:
            lines += [f"if time[length(time) - 1] lt {stop:g}e-9 - 1e-12", "  resume", "end"]
    return lines


def control_deck(vdd):
    """sram_ctrl, timing, decoder and column, every SEL loaded by a row's rail switches
    and wordline driver; two clock edges, the second a read of ROW."""
    target = 4 * ROW + SELECT
    lines = ["* model: control path"] + standby.header()
    lines += [".include $ROOT/spice/decoder.spice",
              ".include $ROOT/spice/column.spice",
              ".include $ROOT/build/rtl/sram_ctrl.spice",
              ".include $ROOT/build/cells/rowrail.spice",
              ".include $ROOT/build/cells/wldriver.spice",
              ".include " + STDCELL_SPICE]
    aq = " ".join(f"aq{bit}" for bit in range(ADDRESS_BITS))
    dq = " ".join(f"dq{bit}" for bit in range(DATA_BITS))
    sel = " ".join(f"sel{row}" for row in range(ROWS))
    bl = " ".join(f"bl{index}" for index in range(16))
    blb = " ".join(f"blb{index}" for index in range(16))
    ins = " ".join(f"a{bit}" for bit in range(ADDRESS_BITS)) + " " + " ".join(f"d{bit}" for bit in range(DATA_BITS))
    lines += [f"XCTRL clk rst_n ce we {ins} ceq weq {aq} {dq} vdd 0 sram_ctrl",
              "XTIMING clk ceq weq acc preb wen sae vdd 0 timing",
              f"XDECODER {aq} acc {sel} cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 vdd 0 decoder",
              f"XCOLUMN {bl} {blb} preb cs0 cs1 cs2 cs3 csb0 csb1 csb2 csb3 wen sae {dq} "
              + " ".join(f"q{bit}" for bit in range(DATA_BITS)) + " vdd vdd 0 column"]

    # the rows' loads on SEL; their rails and wordlines carry their own wire
    for row in range(ROWS):
        lines += [f"XRAIL{row} sel{row} selb{row} vpwr{row} vgnd{row} vdd 0 rowrail",
                  f"XDRIVER{row} sel{row} wl{row} selb{row} vdd 0 wldriver",
                  f"CVPWR{row} vpwr{row} 0 50f",
                  f"CVGND{row} vgnd{row} 0 50f",
                  f"CWL{row} wl{row} 0 20f"]
    for index in range(16):
        lines += [f"CBL{index} bl{index} 0 100f", f"CBLB{index} blb{index} 0 100f"]

    # The deck starts from these levels with no operating point, because at ss and -40 C the
    # point found none even with gmin stepping; the first edge sets the registers, and the
    # second comes 20 ns later.
    for row in range(ROWS):
        lines.append(f".ic v(sel{row})=0 v(selb{row})={vdd:g} v(wl{row})=0 "
                     f"v(xdriver{row}.seld)=0 v(xdriver{row}.wlb)={vdd:g} v(xdriver{row}.wp)={vdd:g} "
                     f"v(xdriver{row}.dp1)={vdd:g} v(xdriver{row}.dp2)={vdd:g}")
    lines += ["CACC acc 0 4f", "CPREB preb 0 8f", "CWEN wen 0 8f", "CSAE sae 0 8f"]
    lines += [f"CAQ{bit} aq{bit} 0 4f" for bit in range(ADDRESS_BITS)]
    lines += [f"CDQ{bit} dq{bit} 0 4f" for bit in range(DATA_BITS)]

    # the first edge registers the complement of the address, so every AQ bit moves at the second
    first, second = EDGES
    half = (second - first) / 2
    lines += ["VDD vdd 0 {vdd}", "VBENCH vbench 0 {vdd}",
              f"VCLK in_clk 0 pwl(0 0 {first}n 0 {first + 0.1}n {{vdd}} {first + half}n {{vdd}} "
              f"{first + half + 0.1}n 0 {second}n 0 {second + 0.1}n {{vdd}})",
              f"VCE in_ce 0 pwl(0 0 {first + half}n 0 {first + half + 0.1}n {{vdd}})",
              "VWE in_we 0 0",
              "VRST_N in_rst_n 0 {vdd}"]
    for bit in range(ADDRESS_BITS):
        one = (target >> bit) & 1
        start, end = ("0", "{vdd}") if one else ("{vdd}", "0")
        lines.append(f"VA{bit} in_a{bit} 0 pwl(0 {start} {first + half}n {start} {first + half + 0.1}n {end})")
    lines += [f"VD{bit} in_d{bit} 0 0" for bit in range(DATA_BITS)]
    for name in ["clk", "ce", "we", "rst_n"] + [f"a{bit}" for bit in range(ADDRESS_BITS)] + [f"d{bit}" for bit in range(DATA_BITS)]:
        lines.append(f"XB{name} {name} in_{name} vbench 0 sg13g2_buf_1")
    for bit in range(DATA_BITS):
        lines.append(f"XL{bit} load{bit} loadb{bit} 0 q{bit} vbench vbench 0 sg13g2_dfrbp_1")

    # the run ends when ACC falls after the second edge, the last of the events timed
    after = f"td={second - 1:g}n"
    level = vdd / 2
    address = [f"v(aq{bit}) {'gt' if (target >> bit) & 1 else 'lt'} {level:g}" for bit in range(ADDRESS_BITS)]
    events = [([], [f"time gt {second - 1:g}e-9", f"v(clk) gt {level:g}"] + address),
              ([], [f"v(acc) gt {level:g}"]),
              ([], [f"v(sel{ROW}) gt {level:g}"]),
              ([], [f"v(sae) gt {level:g}"]),
              ([], [f"v(acc) lt {level:g}"])]
    lines += [".control", "set num_threads=1", access.READ_TOLERANCE,
              "save v(vbench) v(clk) v(acc) v(sae) v(sel{}) {}".format(ROW, " ".join(f"v(aq{bit})" for bit in range(ADDRESS_BITS)))]
    lines += in_turn(f"tran 10p {CONTROL_STOP:g}n 0 50p uic", CONTROL_STOP, events)
    lines += ["let half = v(vbench)[0] / 2",
              f"meas tran clk_edge when v(clk)=half rise=1 {after}",
              f"meas tran acc_rise when v(acc)=half rise=1 {after}",
              f"meas tran acc_fall when v(acc)=half fall=1 {after}",
              f"meas tran sel_rise when v(sel{ROW})=half rise=1 {after}",
              f"meas tran sae_rise when v(sae)=half rise=1 {after}"]
    lines.append("let aq_last = clk_edge")
    for bit in range(ADDRESS_BITS):
        direction = "rise" if (target >> bit) & 1 else "fall"
        lines += [f"meas tran aq{bit}_edge when v(aq{bit})=half {direction}=1 {after}",
                  f"let aq_last = (aq{bit}_edge gt aq_last) ? aq{bit}_edge : aq_last"]
    lines += ["let t_clk_aq = 1e9 * (aq_last - clk_edge)",
              "let t_clk_acc = 1e9 * (acc_rise - clk_edge)",
              "let t_acc_sel = 1e9 * (sel_rise - acc_rise)",
              "let t_clk_sae = 1e9 * (sae_rise - clk_edge)",
              "let t_clk_end = 1e9 * (acc_fall - clk_edge)",
              "print t_clk_aq t_clk_acc t_acc_sel t_clk_sae t_clk_end",
              ".endc", ".end"]
    return lines


def row_deck(relaxed, vdd):
    """The read margin's column: a row opened from its standby point; the wordline
    hold-back, the rails' recovery and the data-line split rate."""
    early, late = SPLIT_TIMES
    mid = vdd / 2

    # The run ends once each rail has passed its last timed level and the later split is
    # taken, each waited for in the order of the opening. VGND rises again under the read
    # currents once WL is up, so the rails cannot be waited for together.
    levels = [f"let pwr_stop = {vdd:g} - ({vdd:g} - $vpwr_op) / exp(3)",
              "let gnd_stop = $vgnd_op / exp(3)"]
    events = [([], [f"v(sel0) gt {mid:g}"]),
              (levels, ["v(vgnd) lt $&gnd_stop"]),
              ([], ["v(vpwr) gt $&pwr_stop"]),
              ([], [f"v(wl) gt {mid:g}"]),
              ([f"let split_stop = time[length(time) - 1] + {late:g}e-9"], ["time ge $&split_stop"])]
    lines = ["* model: row opened from standby"]
    lines += standby.header(klu=False) + column.circuit() + standby.nodesets(relaxed, column.SOURCE_NODES)
    lines += [standby.TOLERANCES, ".control", "set num_threads=1", standby.PLAIN_NEWTON, "op"]
    lines += column.held_check()
    lines += ["let vpwr_op = v(vpwr)", "let vgnd_op = v(vgnd)",
              "set vpwr_op = \"$&vpwr_op\"", "set vgnd_op = \"$&vgnd_op\"",
              "print lost vpwr_op vgnd_op",
              access.READ_TOLERANCE,
              "save v(vdd) v(sel0) v(wl) v(vpwr) v(vgnd) v(xcolumn.dl0) v(xcolumn.dlb0)"]
    lines += in_turn(f"tran 10p {COLUMN_STOP:g}n 0 50p", COLUMN_STOP, events)
    lines += ["let level = v(vdd)[0]",
              "let mid = level / 2",
              "let start_moved_mv = 1e3 * abs(v(vgnd)[0] - $vgnd_op)",
              "let split = v(xcolumn.dl0) - v(xcolumn.dlb0)",
              "let pwr_drop = level - v(vpwr)",
              "let pwr_first = (level - $vpwr_op) / exp(1)",
              "let pwr_third = (level - $vpwr_op) / exp(3)",
              "let gnd_first = $vgnd_op / exp(1)",
              "let gnd_third = $vgnd_op / exp(3)",
              "meas tran sel_rise when v(sel0)=mid rise=1",
              "meas tran wl_rise when v(wl)=mid rise=1",
              "meas tran pwr_at_first when pwr_drop=pwr_first fall=1",
              "meas tran pwr_at_third when pwr_drop=pwr_third fall=1",
              "meas tran gnd_at_first when v(vgnd)=gnd_first fall=1",
              "meas tran gnd_at_third when v(vgnd)=gnd_third fall=1",
              f"let early_at = wl_rise + {early:g}e-9",
              f"let late_at = wl_rise + {late:g}e-9",
              "meas tran split_early find split at=early_at",
              "meas tran split_late find split at=late_at",
              "let t_sel_wl = 1e9 * (wl_rise - sel_rise)",
              "let tau_vpwr = 1e9 * (pwr_at_third - pwr_at_first) / 2",
              "let tau_vgnd = 1e9 * (gnd_at_third - gnd_at_first) / 2",
              "let t_vpwr_delay = 1e9 * (pwr_at_first - sel_rise) - tau_vpwr",
              "let t_vgnd_delay = 1e9 * (gnd_at_first - sel_rise) - tau_vgnd",
              f"let split_rate = 1e3 * (split_late - split_early) / {late - early:g}",
              f"let split_lag = {early:g} - 1e3 * split_early / split_rate",
              "let cell_supply = $vpwr_op - $vgnd_op",
              "print t_sel_wl tau_vpwr tau_vgnd t_vpwr_delay t_vgnd_delay split_rate split_lag cell_supply start_moved_mv",
              ".endc", ".end"]
    return lines


def sense_deck(relaxed, vdd):
    """The read margin's column with DL0 and DLB0 forced and the address on SENSE_ROW, so
    no row opens; the sense amplifier's SAE-to-Q time is taken at each split."""
    lines = ["* model: sense amplifier at forced splits"]
    lines += standby.header() + column.circuit(search=True, address_row=SENSE_ROW) + standby.nodesets(relaxed, column.SOURCE_NODES)
    lines += [column.SEARCH_OPTIONS, ".control", "set num_threads=1", column.SEARCH_TOLERANCE]
    for index, split in enumerate(SPLITS):
        lines += ["destroy all",
                  "delete all",
                  f"alter vfdlb dc = {vdd - split:g}",
                  "save v(vdd) v(sae) v(q0)",
                  f"stop when v(q0) gt {vdd / 2:g}",
                  f"tran 10p {COLUMN_STOP:g}n 0 {column.SEARCH_MAX_STEP}",
                  "let mid = v(vdd)[0] / 2",
                  "meas tran sae_rise when v(sae)=mid rise=1",
                  "meas tran q_rise when v(q0)=mid rise=1",
                  f"let t_sense{index} = 1e9 * (q_rise - sae_rise)",
                  f"set t_sense{index} = \"$&t_sense{index}\""]
    lines += ["let t_sense_low = $t_sense0", "let t_sense_high = $t_sense1",
              "print t_sense_low t_sense_high", ".endc", ".end"]
    return lines


def hold_deck(vdd):
    """A lone cell on its own VPWR, swept down from the supply until it no longer holds
    half its supply between Q and QB."""
    lines = ["* model: lowest cell supply that holds"] + standby.header(klu=False)
    lines += [".include $ROOT/build/cells/bitcell.spice",
              "XCELL vdd vdd 0 vpwr 0 vdda 0 bitcell",
              "VDDA vdda 0 {vdd}", "VDD vdd 0 {vdd}", "VPWR vpwr 0 {vdd}",
              f".nodeset v(xcell.q)={vdd:g} v(xcell.qb)=0",
              standby.TOLERANCES, ".control", "set num_threads=1", standby.PLAIN_NEWTON,
              f"dc VPWR {vdd:g} {HOLD_STEP:g} -{HOLD_STEP:g}",
              "let margin = v(xcell.q) - v(xcell.qb) - v(vpwr) / 2",
              "meas dc v_hold find v(vpwr) when margin=0 fall=1",
              "print v_hold", ".endc", ".end"]
    return lines


def run_model(params, vdd):
    """Compile the model with the block figures and read a standby row in Icarus."""
    defines = []
    for name, value in params.items():
        defines.append(f"-D{name}={value:.6g}")
    defines += [f"-DVDD_BENCH={vdd:.6g}", f"-DROW={ROW}", f"-DSELECT={SELECT}"]
    build = ["iverilog", "-g2012", "-o", "model.vvp", *defines,
             os.path.join(ROOT, "model", "tisane.sv"), os.path.join(ROOT, "rtl", "sram_ctrl.sv"),
             os.path.join(ROOT, "benches", "model_tb.sv")]
    result = subprocess.run(build, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit("model: iverilog failed\n" + result.stdout + result.stderr)
    result = subprocess.run(["vvp", "-n", "model.vvp"], capture_output=True, text=True)
    with open("model.log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit("model: vvp failed, see model.log")
    found = standby.figures(result.stdout)
    keys = ("t_model_ns", "read_errors", "rail_hazards", "weak_reads", "lost_rows")
    missing = [key for key in keys if key not in found]
    if missing:
        sys.exit(f"model: {', '.join(missing)} not printed, see model.log")
    return found


def main():
    os.chdir(os.environ.get("SIGNOFF_DIR", os.getcwd()))
    vdd = float(os.environ["SIGNOFF_VDD"])

    control = standby.measure("control", control_deck(vdd),
                              ("t_clk_aq", "t_clk_acc", "t_acc_sel", "t_clk_sae", "t_clk_end"))

    # the column's standby point, as the read margin bench finds it
    ties = [("vpwr", "vdd"), ("vgnd", "0")]
    quiet = column.circuit(clock="low")
    settled = standby.settle("settle", quiet, ties, column.start_levels(vdd))
    relaxed = standby.relax("relax", quiet, ties, settled, column.SOURCE_NODES)
    row = standby.measure("row", row_deck(relaxed, vdd),
                          ("lost", "t_sel_wl", "tau_vpwr", "tau_vgnd", "t_vpwr_delay", "t_vgnd_delay", "split_rate", "split_lag",
                           "cell_supply", "start_moved_mv"))
    if row["lost"]:
        sys.exit(f"model: {row['lost']:g} cells of the column below half their cell supply at standby")
    if row["start_moved_mv"] > 1:
        sys.exit(f"model: the row opened {row['start_moved_mv']:.1f} mV of VGND away from its standby point")
    if row["split_rate"] <= 0:
        sys.exit("model: the data-line split does not grow after WL rise")
    sense = standby.measure("sense", sense_deck(relaxed, vdd), ("t_sense_low", "t_sense_high"),
                            gmin_stepping=True)
    hold = standby.measure("hold", hold_deck(vdd), ("v_hold",))

    params = {
        "T_CLK_AQ": control["t_clk_aq"],
        "T_CLK_ACC": control["t_clk_acc"],
        "T_ACC_SEL": control["t_acc_sel"],
        "T_SEL_WL": row["t_sel_wl"],
        "TAU_VPWR": row["tau_vpwr"],
        "TAU_VGND": row["tau_vgnd"],
        "T_VPWR_DELAY": row["t_vpwr_delay"],
        "T_VGND_DELAY": row["t_vgnd_delay"],
        "T_CLK_SAE": control["t_clk_sae"],
        "T_CLK_END": control["t_clk_end"],
        "SPLIT_RATE": row["split_rate"],
        "SPLIT_LAG": row["split_lag"],
        "SPLIT_LOW": 1e3 * SPLITS[0],
        "SPLIT_HIGH": 1e3 * SPLITS[1],
        "T_SENSE_LOW": sense["t_sense_low"],
        "T_SENSE_HIGH": sense["t_sense_high"],
        "V_CHAR": vdd,
        "V_CELL_SB": row["cell_supply"],
        "V_HOLD": hold["v_hold"],
    }
    cpu_blocks = standby.child_cpu_seconds()
    model = run_model(params, vdd)
    if model["read_errors"] or model["lost_rows"]:
        sys.exit(f"model: the model read {model['read_errors']:g} wrong bits and lost "
                 f"{model['lost_rows']:g} rows, see model.log")

    transistor, _ = access.read_standby_row(vdd, READ_STOP)
    measured = transistor["t_access_ns"]

    for name, value in params.items():
        print(f"{name.lower()} = {value:.4g}")
    print(f"t_model_ns = {model['t_model_ns']:.4f}")
    print(f"t_transistor_ns = {measured:.4f}")
    print(f"error_pct = {100 * abs(model['t_model_ns'] - measured) / measured:.2f}")
    print(f"split_at_sae_mv = {model['split_at_sae_mv']:.2f}")
    print(f"rail_hazards = {model['rail_hazards']:g}")
    print(f"weak_reads = {model['weak_reads']:g}")
    print(f"cpu_blocks_s = {cpu_blocks:.1f}")
    print(f"cpu_s = {standby.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
