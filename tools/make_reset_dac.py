#!/usr/bin/env python3
"""Write xschem/reset_dac.sch, the rppd string and pass-switch tree of the reset DAC."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "xschem" / "reset_dac.sch"

BITS = 5
TAPS = 2 ** BITS

# String sections, all rppd at one width
RES_WIDTH = "1u"
UNIT_LENGTH = "8u"
BOTTOM_LENGTH = "5.32u"
TOP_LENGTH = "83.63u"
TOP_UNITS = 8

# Decoder devices
SWITCH_WIDTH = 0.3
SWITCH_LENGTH = 0.13
INV_NMOS_WIDTH = 0.3
INV_PMOS_WIDTH = 0.6
INV_LENGTH = 0.13

PORTS = [("vdd", "iopin"), ("vss", "iopin")] + \
    [(f"code{bit}", "ipin") for bit in reversed(range(BITS))] + [("vdac", "opin"), ("vsource", "opin")]

# The tap that also feeds the pixels' vsource line, 0.2101 vdd
SOURCE_TAP = 23

MOS_FORMAT = ('format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m '
              'as=@as ad=@ad ps=@ps pd=@pd"')

# Pin offsets from the instance origin
MOS_PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
}


def tap_net(tap):
    return "vsource" if tap == SOURCE_TAP else f"tap{tap}"


def number(value):
    return f"{value:.4g}"


def label(lines, x, y, net, right=True):
    flip = 1 if right else 0
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{len(lines)} sig_type=std_logic lab={net}}}")


def text(lines, x, y, words, size=0.2):
    lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def mos(lines, kind, name, x, y, drain, gate, source, bulk, width, length):
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    lines.append(
        f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} "
        f"l={number(length)}u w={number(width)}u ng=1 m=1 model=sg13_lv_{kind} spiceprefix=X\n"
        f"{MOS_FORMAT}\n"
        f"as={number(area)}p ad={number(area)}p ps={number(perimeter)}u pd={number(perimeter)}u}}")
    nets = {"d": drain, "g": gate, "s": source, "b": bulk}
    for pin, (dx, dy) in MOS_PINS[kind].items():
        label(lines, x + dx, y + dy, nets[pin], right=(pin != "g"))


def rppd(lines, name, x, y, plus, minus, length, body="vss"):
    lines.append(
        f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={RES_WIDTH} l={length} "
        f"model=rppd body={body} spiceprefix=X b=0 m=1}}")
    label(lines, x, y - 30, plus, right=False)
    label(lines, x, y + 30, minus, right=False)


def string(lines):
    text(lines, -420, -80, "rppd string, 240 kOhm, 5 uA at 1.2 V", 0.3)
    text(lines, -420, -50, "taps ratiometric to vdd, code 0 at 0.006 vdd and code 31 at 0.2811 vdd")
    y = 0
    nodes = ["vdd"] + [f"top{unit}" for unit in range(1, TOP_UNITS)] + ["tap31"]
    for unit in range(TOP_UNITS):
        rppd(lines, f"RTOP{unit + 1}", -300, y, nodes[unit], nodes[unit + 1], TOP_LENGTH, body="vdd")
        y += 80
    text(lines, -250, 0, "top 0.7189 of the string, 8 units of 21.6 kOhm, over an n-well on vdd")
    text(lines, -250, 20, "On the substrate these see up to the whole supply, and the row's runs stopped there with "
                          "timestep too small")
    for tap in range(TAPS - 1, 0, -1):
        rppd(lines, f"RU{tap}", -300, y, tap_net(tap), tap_net(tap - 1), UNIT_LENGTH)
        if tap == TAPS - 1:
            text(lines, -250, y, "unit 2.13 kOhm, 0.00887 of the string per code")
        y += 80
    rppd(lines, "RBOT", -300, y, "tap0", "vss", BOTTOM_LENGTH)
    text(lines, -250, y, "bottom 0.006 of the string, 1.44 kOhm, so that the fast corner's level lies above code 2")
    y += 120
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} -300 {y} 0 0 {{name=CSOURCE model=cap_cmim w=57.7u l=57.7u m=4 spiceprefix=X}}")
    label(lines, -300, y - 30, "vsource", right=False)
    label(lines, -300, y + 30, "vss", right=False)
    text(lines, -250, y, "20 pF on vsource, which takes the branch current of every event until the series device cuts it")


def tree(lines):
    text(lines, 0, -80, "binary tree of NMOS pass switches, LSB next to the string", 0.3)
    text(lines, 0, -50, f"W {SWITCH_WIDTH} um, L {SWITCH_LENGTH} um, small because vdac drives only a gate "
                        "and on-resistance sets only the settling")
    inputs = [tap_net(tap) for tap in range(TAPS)]
    for bit in range(BITS):
        outputs = ["vdac"] if bit == BITS - 1 else [f"sel{bit + 1}_{node}" for node in range(len(inputs) // 2)]
        x = 100 + 260 * bit
        for index, net in enumerate(inputs):
            high = index % 2 == 1
            gate = f"code{bit}" if high else f"code{bit}_b"
            y = index * 80 * 2 ** bit
            mos(lines, "nmos", f"MS{bit}_{index}", x, y, net, gate, outputs[index // 2], "vss",
                SWITCH_WIDTH, SWITCH_LENGTH)
        inputs = outputs


def inverters(lines):
    x0 = 100
    y0 = TAPS * 80 + 200
    text(lines, x0 - 60, y0 - 90, "local complements of the code bits, small inverters with PMOS twice as wide", 0.3)
    for bit in range(BITS):
        x = x0 + 260 * bit
        mos(lines, "pmos", f"MIP{bit}", x, y0, f"code{bit}_b", f"code{bit}", "vdd", "vdd",
            INV_PMOS_WIDTH, INV_LENGTH)
        mos(lines, "nmos", f"MIN{bit}", x, y0 + 100, f"code{bit}_b", f"code{bit}", "vss", "vss",
            INV_NMOS_WIDTH, INV_LENGTH)


def ports(lines):
    for index, (net, kind) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -600 {index * 40} 0 0 {{name=p{index} lab={net}}}")


def main():
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    text(lines, -600, -160, "Generated by tools/make_reset_dac.py, edit the script and run it again", 0.4)
    ports(lines)
    string(lines)
    tree(lines)
    inverters(lines)
    OUTPUT.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
