#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# opamp_fd_sch.py : types out the folded-cascode op-amp schematic
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from switch_cells import Schematic  # noqa: E402

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"), ("opin", "OUTP"),
         ("opin", "OUTN"), ("iopin", "IBIAS"), ("ipin", "VCMA"), ("ipin", "VCMB"), ("ipin", "VCMC"),
         ("ipin", "PH1"), ("ipin", "PH2")]

# Every current is a multiple of the 0.25 uA that one NMOS unit carries at the
# IBIAS gate, and every PMOS unit at vbp carries the same.
N_UNIT    = ("n", 1, 2)
P_UNIT    = ("p", 1, 1)
LOAD_UNIT = ("p", 1, 2)
M2_UNIT   = ("p", 1.6, 1)

TAIL_UNITS = 6
FOLD_UNITS = 9
LOAD_UNITS = 6
SINK_UNITS = 10
M2_UNITS   = 10

CC_SIDE    = 16      # Miller capacitor
CS_SIDE    = 9.9     # CMFB sense capacitor, 0.2 pF
CT_SIDE    = 2.09    # CMFB target unit


def units(prefix, count, unit, drain, gate, source, body, why):
    kind, w, l = unit
    return [(f"{prefix}{k}", kind, w, l, drain, gate, source, body, why) for k in range(1, count + 1)]


# ------------------------------------------------------------------------------
# Devices, one section each
# ------------------------------------------------------------------------------
# Rows are (name, kind, W, L, drain, gate, source, body, reason). A capacitor
# row is (name, "cap", side, top, bottom, reason).

BIAS = (
    units("MB", 2, N_UNIT, "bd", "IBIAS", "VSS", "VSS", "input diode, two units for 0.5 uA")
    + [("MBC", "n", 1, 1, "IBIAS", "vcn", "bd", "VSS", "holds the diode at the sink Vds"),
       ("MNB", "n", 1, 2, "nbd", "IBIAS", "VSS", "VSS", "one unit, 0.25 uA"),
       ("MNBC", "n", 1, 1, "vbp", "vcn", "nbd", "VSS", "same Vds as the sinks"),
       ("MPB", "p", 1, 1, "vbp", "vbp", "VDD", "VDD", "tail bias diode, one unit")]
    + units("MPT", TAIL_UNITS, P_UNIT, "tail", "vbp", "VDD", "VDD", f"tail unit, {TAIL_UNITS} for {TAIL_UNITS / 4:g} uA")
    + [("MPN1", "p", 1, 1, "vcnm", "vbp", "VDD", "VDD", "two units in series, about 0.12 uA"),
       ("MPN2", "p", 1, 1, "vcn", "vbp", "vcnm", "VDD", "two units in series, about 0.12 uA"),
       ("MNC1", "n", 1, 1, "vcn", "vcn", "vcns", "VSS", "cascode replica"),
       ("MNC2", "nlvt", 2, 1, "vcns", "vcns", "VSS", "VSS", "low-Vt diode, sets sink headroom"),
       ("MSU", "n", 0.42, 4, "IBIAS", "IBIAS", "vcn", "VSS",
        "start-up: lifts vcn when IBIAS floats high, off once biased")]
)

# The fold sinks carry more than the whole tail, so neither cascode cuts off
# when one input device takes all of it while slewing.
FIRST_STAGE = (
    [("M1P", "plvt", 16, 1, "fp", "INP", "tail", "tail", "own well, wide for gm/Id"),
     ("M1N", "plvt", 16, 1, "fn", "INN", "tail", "tail", "own well, wide for gm/Id")]
    + units("MSP", FOLD_UNITS, N_UNIT, "fp", "IBIAS", "VSS", "VSS", f"fold sink unit, {FOLD_UNITS} for {FOLD_UNITS / 4:g} uA")
    + units("MSN", FOLD_UNITS, N_UNIT, "fn", "IBIAS", "VSS", "VSS", f"fold sink unit, {FOLD_UNITS} for {FOLD_UNITS / 4:g} uA")
    + [("MKP", "n", 1, 1, "xp", "vcn", "fp", "VSS", "NMOS cascode, L=1 for gain"),
       ("MKN", "n", 1, 1, "xn", "vcn", "fn", "VSS", "NMOS cascode, L=1 for gain")]
    + units("MTP", LOAD_UNITS, LOAD_UNIT, "xp", "vbpc", "VDD", "VDD", f"load unit, {LOAD_UNITS} for {LOAD_UNITS / 4:g} uA")
    + units("MTN", LOAD_UNITS, LOAD_UNIT, "xn", "vbpc", "VDD", "VDD", f"load unit, {LOAD_UNITS} for {LOAD_UNITS / 4:g} uA")
)

# The CMFB gate vctrl drives the output sinks directly, about 50 uS a side, and
# trims the first-stage loads through MC, which sets their common mode.
SECOND_STAGE = (
    units("M2P", M2_UNITS, M2_UNIT, "OUTP", "xp", "VDD", "VDD", "output unit, 10 for 2.5 uA")
    + units("M2N", M2_UNITS, M2_UNIT, "OUTN", "xn", "VDD", "VDD", "output unit, 10 for 2.5 uA")
    + units("MLP", SINK_UNITS, N_UNIT, "OUTP", "vctrl", "VSS", "VSS", "sink unit on the CMFB gate")
    + units("MLN", SINK_UNITS, N_UNIT, "OUTN", "vctrl", "VSS", "VSS", "sink unit on the CMFB gate")
    + [("CCP", "cap", CC_SIDE, "zp", "OUTP", "Miller cap, 0.52 pF"),
       ("CCN", "cap", CC_SIDE, "zn", "OUTN", "Miller cap, 0.52 pF")]
)

# Rz is an NMOS in triode whose gate sits one replica Vgs above a copy of the
# first-stage output level. In weak inversion its conductance is then set by
# the replica current, as gm2 is by the output current, so Rz*gm2 holds near 3
# across corners. A PMOS Rz would need its gate two Vsg below VDD, which is
# not there at ss_cold.
ZERO = (
    [("MRD", *M2_UNIT, "rz1", "rz1", "VDD", "VDD", "output unit replica, copies the xp level"),
     ("MRP", *P_UNIT, "rzg", "vbp", "VDD", "VDD", "0.25 uA into the Vgs replica"),
     ("MRZ", "nlvt", 1, 1, "rzg", "rzg", "rz1", "VSS", "Vgs replica at 0.25 uA")]
    + units("MRS", 2, N_UNIT, "rz1", "IBIAS", "VSS", "VSS", "takes both replica currents")
    + [("MZP", "nlvt", 2.2, 1, "xp", "rzg", "zp", "VSS", "triode Rz, 3.1/gm2 at ss_cold to 4.4/gm2 at ff_hot"),
       ("MZN", "nlvt", 2.2, 1, "xn", "rzg", "zn", "VSS", "triode Rz, 3.1/gm2 at ss_cold to 4.4/gm2 at ff_hot")]
)

CMFB = (
    [("MC", "n", 1, 2, "mcd", "vctrl", "VSS", "VSS", "unit replica of the input diode"),
     ("MCC", "n", 1, 1, "vbpc", "vcn", "mcd", "VSS", "same Vds as the sinks"),
     ("MPC", *LOAD_UNIT, "vbpc", "vbpc", "VDD", "VDD", "CMFB diode, one unit"),
     ("CSP", "cap", CS_SIDE, "vcs", "OUTP", "sense cap, 0.2 pF"),
     ("CSN", "cap", CS_SIDE, "vcs", "OUTN", "sense cap, 0.2 pF")]
    + [(f"CA{side}{k}", "cap", CT_SIDE, "cst", f"sa{side.lower()}", "unit of the 3:2:1 target weights")
       for side in "PN" for k in range(1, 4)]
    + [(f"CB{side}{k}", "cap", CT_SIDE, "cst", f"sb{side.lower()}", "unit of the 3:2:1 target weights")
       for side in "PN" for k in range(1, 3)]
    + [(f"CC{side}1", "cap", CT_SIDE, "cst", f"sc{side.lower()}", "unit of the 3:2:1 target weights")
       for side in "PN"]
)


def gate(name, a, b, why):
    return [(f"{name}N", "nlvt", 0.42, 0.15, a, "s1" if name[1] == "R" else "s2", b, "VSS", why),
            (f"{name}P", "plvt", 0.42, 0.35, b, "s1b" if name[1] == "R" else "s2b", a, "VDD", why)]


SWITCHES = []
for side, out in (("P", "OUTP"), ("N", "OUTN")):
    for weight, level in (("A", "VCMA"), ("B", "VCMB"), ("C", "VCMC")):
        bottom = f"s{weight.lower()}{side.lower()}"
        SWITCHES += gate(f"MR{weight}{side}", bottom, level, "low-Vt gate, min size")
        SWITCHES += gate(f"MS{weight}{side}", bottom, out, "low-Vt gate, min size")
SWITCHES += gate("MRT", "cst", "IBIAS", "top plates to the replica gate")
SWITCHES += gate("MST", "cst", "vcs", "top plates to the sense node")
SWITCHES += [
    ("MG1N", "nlvt", 0.42, 0.15, "vcs", "s1", "vctrl", "VSS", "opens with both phases low"),
    ("MG1P", "plvt", 0.42, 0.35, "vctrl", "s1b", "vcs", "VDD", "opens with both phases low"),
    ("MG2N", "nlvt", 0.42, 0.15, "vcs", "s2", "vctrl", "VSS", "opens with both phases low"),
    ("MG2P", "plvt", 0.42, 0.35, "vctrl", "s2b", "vcs", "VDD", "opens with both phases low"),
]


def driver(phase, number):
    """Break-before-make driver of one phase: off at once, on 3 ns later."""
    a, b, m, gate_bar, gate_on = f"d{number}a", f"d{number}b", f"d{number}m", f"s{number}b", f"s{number}"
    return [
        (f"MD{number}AN", "n", 0.42, 4, a, phase, "VSS", "VSS", "long L for the 3 ns delay"),
        (f"MD{number}AP", "p", 0.42, 4, a, phase, "VDD", "VDD", "long L for the 3 ns delay"),
        (f"CD{number}", "cap", 3, a, "VSS", "delay load"),
        (f"MD{number}BN", "n", 0.42, 4, b, a, "VSS", "VSS", "long L for the 3 ns delay"),
        (f"MD{number}BP", "p", 0.42, 4, b, a, "VDD", "VDD", "long L for the 3 ns delay"),
        (f"MD{number}CN", "n", 0.42, 0.15, gate_bar, phase, m, "VSS", "NAND, minimum size"),
        (f"MD{number}DN", "n", 0.42, 0.15, m, b, "VSS", "VSS", "NAND, minimum size"),
        (f"MD{number}CP", "p", 0.84, 0.15, gate_bar, phase, "VDD", "VDD", "NAND, minimum size"),
        (f"MD{number}DP", "p", 0.84, 0.15, gate_bar, b, "VDD", "VDD", "NAND, minimum size"),
        (f"MD{number}EN", "n", 0.42, 0.15, gate_on, gate_bar, "VSS", "VSS", "gate driver, minimum size"),
        (f"MD{number}EP", "p", 0.84, 0.15, gate_on, gate_bar, "VDD", "VDD", "gate driver, minimum size"),
    ]


SECTIONS = [
    ("Bias: IBIAS diode, tail mirror, cascode bias, start-up", BIAS),
    ("First stage: PMOS pair, fold sinks, NMOS cascodes, loads", FIRST_STAGE),
    ("Second stage: PMOS units, sinks on the CMFB gate, Miller caps", SECOND_STAGE),
    ("Tracking Rz: replica of the xp level and of a Vgs, triode NMOS", ZERO),
    ("CMFB: load trim, sense and 3:2:1 target capacitors", CMFB),
    ("CMFB switches", SWITCHES),
    ("Break-before-make drivers", driver("PH1", 1) + driver("PH2", 2)),
]

# ------------------------------------------------------------------------------
# Sheet
# ------------------------------------------------------------------------------

COLUMN, ROW, PER_COLUMN, SECTION_GAP = 420, 160, 10, 400


def opamp_fd():
    sheet = Schematic("opamp_fd")
    sheet.text("Generated by cells/opamp_fd_sch.py. Edit the script, not this sheet.", -600, -560, 0.4)
    for kind, net in PORTS:
        sheet.pin(kind, net)

    x0 = 0
    for title, rows in SECTIONS:
        sheet.text(title, x0 - 40, -120, 0.3)
        sheet.table(rows, x0, COLUMN, ROW, PER_COLUMN)
        x0 += COLUMN * ((len(rows) - 1) // PER_COLUMN + 1) + SECTION_GAP
    return sheet.write(note=False)


if __name__ == "__main__":
    built = opamp_fd()
    print(built.relative_to(built.parent.parent))
