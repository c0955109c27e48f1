#!/usr/bin/env python3
"""Type out cells/timing.sch, the self-timed access pulse.

The pulse flop is a transmission-gate master-slave flop of the project, sized so
that RUN rises with the register clock-to-Q. The wordline replica contains a
copy of build/cells/wldriver.spice, so rerun this script (after `make netlists`)
whenever the wordline driver changes.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WLDRIVER = os.path.join(ROOT, "build/cells/wldriver.spice")

PORTS = [("ipin", "CLK"), ("ipin", "CEQ"), ("ipin", "WEQ"), ("opin", "ACC"),
         ("opin", "PREB"), ("opin", "WEN"), ("opin", "SAE"),
         ("iopin", "VDD"), ("iopin", "VSS")]

# stacked minimum stages in each delay
MARGIN_STAGES = 2
BITLINE_STAGES = 12
SENSE_STAGES = 4

devices = []
groups = []


def group(title):
    groups.append((title, len(devices)))


def fet(name, kind, drain, gate, source, width, reason):
    body = "VDD" if kind == "p" else "VSS"
    if any(device[0] == name for device in devices):
        sys.exit(f"device {name} exists")
    devices.append((name, kind, drain, gate, source, body, width, reason))


def inverter(name, inp, out, wn, wp, reason):
    fet(name + "P", "p", out, inp, "VDD", wp, reason)
    fet(name + "N", "n", out, inp, "VSS", wn, reason)


def stacked_inverter(name, inp, out, reason):
    fet(name + "PA", "p", name + "_P", inp, "VDD", 0.15, reason)
    fet(name + "PB", "p", out, inp, name + "_P", 0.15, reason)
    fet(name + "NA", "n", out, inp, name + "_N", 0.15, reason)
    fet(name + "NB", "n", name + "_N", inp, "VSS", 0.15, reason)


def nand(name, inputs, out, wn, wp, reason):
    node = out
    for index, inp in enumerate(inputs):
        fet(f"{name}P{index}", "p", out, inp, "VDD", wp, reason)
        lower = "VSS" if index == len(inputs) - 1 else f"{name}_{index}"
        fet(f"{name}N{index}", "n", node, inp, lower, wn, reason)
        node = lower


def load(name, kind, node, width, reason):
    rail = "VDD" if kind == "p" else "VSS"
    fet(name, kind, rail, node, rail, width, reason)


def transmission_gate(name, a, b, on, off, wn, wp, reason):
    fet(name + "N", "n", a, on, b, wn, reason)
    fet(name + "P", "p", a, off, b, wp, reason)


def clocked_inverter(name, inp, out, on, off, wn, wp, reason):
    fet(name + "PA", "p", name + "_P", inp, "VDD", wp, reason)
    fet(name + "PB", "p", out, off, name + "_P", wp, reason)
    fet(name + "NA", "n", out, on, name + "_N", wn, reason)
    fet(name + "NB", "n", name + "_N", inp, "VSS", wn, reason)


def copy_subckt(path, cell, prefix, net_prefix, ports, reason):
    """Copy the transistors of a subcircuit, renaming its inner nets."""
    text = open(path).read()
    match = re.search(r"^\.subckt\s+%s\s+([^\n]*)\n(.*?)^\.ends" % cell, text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        sys.exit(f"no subcircuit {cell} in {path}")
    pins = match.group(1).split()
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        nets = []
        for net in fields[1:5]:
            if net in pins:
                nets.append(ports[net])
            else:
                nets.append(net_prefix + net.upper())
        model = fields[5]
        width = re.search(r"\bw=([0-9.]+)(n|u)", line)
        value = float(width.group(1)) * (1e-3 if width.group(2) == "n" else 1)
        kind = "p" if "pmos" in model else "n"
        base = fields[0][1:].upper()
        if base.startswith("M"):
            base = base[1:]
        fet(prefix + base, kind, nets[0], nets[1], nets[2], round(value, 3), reason)


# pulse flop with D tied high. RUN must rise with AQ and CEQ, so every stage
# from CLK to RUN is sized as a replica of the register clock-to-Q. The reset
# closes a loop through RUND, and with smaller clock inverters (0.5/0.8) or
# keepers (0.15) the ss operating point was found by neither gmin nor source
# stepping, so keep these sizes unless the operating point is checked again.
group("pulse flop, replica of the register clock-to-Q")
REPLICA = "sized as a replica of the register clock-to-Q"
inverter("MFC1", "CLK", "FCLKB", 0.74, 1.12, REPLICA)
inverter("MFC2", "FCLKB", "FCLKI", 0.74, 1.12, REPLICA)
nand("MFD", ["VDD", "RSTB"], "FDB", 0.3, 0.3, "D input, forced high by the reset")
transmission_gate("MFT1", "FDB", "FM", "FCLKB", "FCLKI", 0.3, 0.3, "master input, open while CLK is low")
inverter("MFX", "FM", "FX", 0.42, 0.7, "master output into the slave gate")
fet("MFMPA", "p", "FMK_P", "FCLKB", "VDD", 0.42, "master keeper")
fet("MFMPB", "p", "FM", "FX", "FMK_P", 0.42, "master keeper")
fet("MFMPC", "p", "FM", "RSTB", "VDD", 0.42, "reset pulls the master high in either clock phase")
fet("MFMNA", "n", "FM", "FCLKI", "FMK_N", 0.42, "master keeper")
fet("MFMNB", "n", "FMK_N", "FX", "FMK_M", 0.42, "master keeper")
fet("MFMNC", "n", "FMK_M", "RSTB", "VSS", 0.42, "master keeper")
transmission_gate("MFT2", "FX", "FS", "FCLKI", "FCLKB", 0.42, 0.42, REPLICA)
nand("MFR", ["FS", "RSTB"], "FSR", 0.42, 0.42, "slave reset gate")
clocked_inverter("MFL", "FSR", "FS", "FCLKB", "FCLKI", 0.42, 0.42, "slave keeper, clears the slave while CLK is low")
inverter("MFS", "FS", "FSB", 0.6, 0.9, REPLICA)
inverter("MFQ", "FSB", "RUN", 0.74, 1.12, REPLICA)

group("address margin")
previous = "RUN"
for stage in range(MARGIN_STAGES):
    node = "RUND" if stage == MARGIN_STAGES - 1 else f"RM{stage}"
    stacked_inverter(f"MM{stage}", previous, node, "stacked minimum stage: AQ settles in the predecoders")
    previous = node
if MARGIN_STAGES % 2:
    sys.exit("the margin needs an even number of stages")

group("access enable")
nand("MAC", ["CEQ", "RUN", "RUND"], "ACCB", 1.5, 1.0, "sized to drive ACC's inverter")
inverter("MACC", "ACCB", "ACC", 2.0, 4.0, "three predecoder enables, about 40 fF")

group("pulse reset")
inverter("MCEQ", "CEQ", "CEQB", 0.3, 0.6, "minimum inverter")
fet("MRSPA", "p", "RS_P", "STOP", "VDD", 0.6, "aoi21 pull-up")
fet("MRSPB", "p", "RSTB", "RUND", "RS_P", 0.6, "aoi21 pull-up")
fet("MRSPC", "p", "RSTB", "CEQB", "RS_P", 0.6, "aoi21 pull-up")
fet("MRSNA", "n", "RSTB", "STOP", "VSS", 0.4, "aoi21 pull-down")
fet("MRSNB", "n", "RSTB", "RUND", "RS_N", 0.4, "aoi21 pull-down")
fet("MRSNC", "n", "RS_N", "CEQB", "VSS", 0.4, "aoi21 pull-down")

group("wordline replica: predecoder")
nand("MRP", ["ACC", "VDD", "VDD"], "RPB", 1.2, 0.5, "copy of the predecoder nand3")
inverter("MRPO", "RPB", "RPL", 1.0, 2.0, "copy of the predecoder output")
for index in range(4):
    load(f"MRLN{index}", "n", "RPL", 1.0, "row gate input load")
    load(f"MRLP{index}", "p", "RPL", 0.6, "row gate input load")
load("MRLW", "n", "RPL", 3.0, "30 um of predecoded line")

group("wordline replica: row gate")
nand("MRG", ["RPL", "VDD"], "RSELN", 1.0, 0.6, "copy of the row gate nand2")
inverter("MRGO", "RSELN", "RSEL", 1.0, 2.5, "copy of the row gate output")
load("MRFS1", "n", "RSEL", 2.0, "foot switch gate load")
load("MRFS2", "n", "RSEL", 2.0, "foot switch gate load")

group("wordline replica: wordline driver")
# inner nets get a prefix of their own, so they cannot join a net of the block
copy_subckt(WLDRIVER, "wldriver", "MR", "RW_",
            {"SEL": "RSEL", "WL": "RWL", "SELB": "RSELB", "VDD": "VDD", "VSS": "VSS"},
            "copy of wldriver, so the replica tracks the hold-back")
load("MRHS1", "p", "RSELB", 1.5, "head switch gate load")
load("MRHS2", "p", "RSELB", 1.5, "head switch gate load")
load("MRWL", "n", "RWL", 8.0, "32 access gates and 40 um of wordline")

group("data phase")
inverter("MWD1", "RWL", "RWLB", 0.3, 0.6, "keeps WEN and SAE up until the wordline has fallen")
inverter("MWD2", "RWLB", "DATA", 0.5, 1.0, "keeps WEN and SAE up until the wordline has fallen")

group("write enable")
nand("MWE", ["WEQ", "DATA"], "WENB", 1.0, 1.0, "sized to drive WEN's inverter")
inverter("MWEN", "WENB", "WEN", 1.5, 3.0, "eight write-driver gates of 2 um")

group("bitline margin")
previous = "DATA"
for stage in range(BITLINE_STAGES):
    node = "BLD" if stage == BITLINE_STAGES - 1 else f"BM{stage}"
    stacked_inverter(f"MB{stage}", previous, node, "stacked minimum stage: bitline split before SAE")
    previous = node
if BITLINE_STAGES % 2:
    sys.exit("the bitline margin needs an even number of stages")
nand("MSP", ["DATA", "BLD"], "SPB", 0.6, 0.6, "sense phase, falls with the replica wordline")
inverter("MSPH", "SPB", "SENSE", 0.5, 1.0, "drives the sense enable gate and the sense delay")

group("sense enable")
inverter("MWEQ", "WEQ", "WEQB", 0.3, 0.6, "minimum inverter")
nand("MSE", ["WEQB", "SENSE"], "SAEB", 1.0, 1.0, "sized to drive SAE's inverter")
inverter("MSAE", "SAEB", "SAE", 2.0, 4.0, "four sense amplifiers, about 30 fF")

group("sense time")
previous = "SENSE"
for stage in range(SENSE_STAGES):
    node = "STOP" if stage == SENSE_STAGES - 1 else f"SM{stage}"
    stacked_inverter(f"MS{stage}", previous, node, "stacked minimum stage: Q latched before the pulse ends")
    previous = node
if SENSE_STAGES % 2:
    sys.exit("the sense time needs an even number of stages")

group("precharge release")
inverter("MR1", "RUN", "RUNB", 0.3, 0.6, "minimum inverter")
inverter("MR2", "RUNB", "RUN1", 0.3, 0.6, "minimum inverter")
inverter("MP1", "DATA", "DATAB", 0.3, 0.6, "PREB falls after SAE and WEN")
inverter("MP2", "DATAB", "HOLD", 0.3, 0.6, "PREB falls after SAE and WEN")
fet("MPRPA", "p", "PREBB", "CEQ", "VDD", 1.0, "oai21 pull-up")
fet("MPRPB", "p", "PR_P", "RUN1", "VDD", 1.0, "oai21 pull-up")
fet("MPRPC", "p", "PREBB", "HOLD", "PR_P", 1.0, "oai21 pull-up")
fet("MPRNA", "n", "PREBB", "CEQ", "PR_N", 1.0, "oai21 pull-down")
fet("MPRNB", "n", "PR_N", "RUN1", "VSS", 1.0, "oai21 pull-down")
fet("MPRNC", "n", "PR_N", "HOLD", "VSS", 1.0, "oai21 pull-down")
inverter("MPRE", "PREBB", "PREB", 3.0, 6.0, "16 precharge cells and 4 data-line precharges, about 120 fF")


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def main():
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {generated by scripts/gen_timing.py} -400 -700 0 0 0.4 0.4 {}"]
    for index, (kind, label) in enumerate(PORTS):
        out.append(f"C {{{kind}.sym}} -400 {-600 + 40 * index} 0 0 {{name=p{index + 1} lab={label}}}")

    labels = 0
    starts = {start: title for title, start in groups}
    column = -1
    row = 0
    for index, (name, kind, drain, gate, source, body, width, reason) in enumerate(devices):
        if index in starts or row == 6:
            column += 1
            row = 0
            if index in starts:
                out.append(f"T {{{starts[index]}}} {column * 400} -80 0 0 0.3 0.3 {{}}")
        x = column * 400
        y = row * 160
        row += 1
        symbol = "sym/nfet.sym" if kind == "n" else "sym/pfet.sym"
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        area = number(width * 0.34)
        perimeter = number(2 * (width + 0.34))
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} model={model} spiceprefix=X "
                   f"w={number(width)}u l=0.13u ng=1 as={area}p ad={area}p ps={perimeter}u pd={perimeter}u}}")
        for dx, dy, flip, net in ((20, -30, 1, drain), (-20, 0, 0, gate),
                                  (20, 30, 1, source), (20, 0, 1, body)):
            labels += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{labels} lab={net}}}")
        out.append(f"T {{{reason}}} {x + 40} {y + 40} 0 0 0.15 0.15 {{}}")
    print("\n".join(out))


if __name__ == "__main__":
    main()
