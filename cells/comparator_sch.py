#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# comparator_sch.py : types out the comparator schematic
# ------------------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from switch_cells import Schematic  # noqa: E402

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"), ("ipin", "IBIAS"),
         ("ipin", "AZ"), ("ipin", "EQ"), ("ipin", "STROBE"), ("opin", "OUTP"), ("opin", "OUTN"),
         ("opin", "VALID")]

# nfet_01v8 at W=0.42, L=20 has no operating point at ss and -20 C, so every
# long NMOS unit is 0.5 um wide.
UNIT_W, UNIT_L = 0.5, 20

# Each output carries one common-mode sink on CCN and one on CCP. While
# tracking, CCN follows PN and CCP follows PP, so both outputs see the same
# common-mode current and the auxiliary pair alone stores the offset, over
# about +-30 mV at the input. A single hold node on PN would mirror its share
# onto PP and cut the range on that side to about -15 mV.

# ------------------------------------------------------------------------------
# Devices, one section each
# ------------------------------------------------------------------------------
# Rows are (name, kind, W, L, drain, gate, source, body, reason). A capacitor
# row is (name, "cap", side, top, bottom, reason).

BIAS = (
    [(f"MBD{k}", "n", UNIT_W, UNIT_L, "IBIAS", "IBIAS", "VSS", "VSS", "diode unit, 0.1 uA, L=20 for ro")
     for k in range(1, 6)]
    + [(f"MBS{k}", "n", UNIT_W, UNIT_L, "PB", "IBIAS", "VSS", "VSS", "0.2 uA into PMOS diode")
       for k in range(1, 3)]
    + [(f"MBP{k}", "p", 1, 4, "PB", "PB", "VDD", "VDD", "PMOS diode unit, 0.1 uA") for k in range(1, 3)]
    + [(f"MT{k}", "p", 1, 4, "TAIL", "PB", "VDD", "VDD", "tail unit, 1.1 uA in all") for k in range(1, 12)]
    + [("MVC", "plvt", 0.42, 8, "VC", "VC", "TAIL", "TAIL", "cascode gate tracks the tail"),
       ("MVS", "n", UNIT_W, UNIT_L, "VC", "IBIAS", "VSS", "VSS", "0.1 uA for the cascode bias")]
)

PREAMP = [
    ("M1", "plvt", 10, 2, "D1", "INP", "TAIL", "TAIL", "20 um2 for 2.4 mV sigma"),
    ("M2", "plvt", 10, 2, "D2", "INN", "TAIL", "TAIL", "20 um2 for 2.4 mV sigma"),
    ("MC1", "plvt", 4, 1, "PN", "VC", "D1", "TAIL", "cascode for 50 dB"),
    ("MC2", "plvt", 4, 1, "PP", "VC", "D2", "TAIL", "cascode for 50 dB"),
] + [
    (f"ML{k}{side}", "n", UNIT_W, UNIT_L, f"P{side}", "IBIAS", "VSS", "VSS", "load unit, L=20 for ro")
    for k in range(1, 3) for side in "NP"
] + [
    ("MA1", "nlvt", 0.42, 20, "PN", "CN", "VSS", "VSS", "auxiliary, gm about a seventh of M1"),
    ("MA2", "nlvt", 0.42, 20, "PP", "CP", "VSS", "VSS", "auxiliary, gm about a seventh of M2"),
    ("CSN", "cap", 10, "CN", "VSS", "0.2 pF offset storage"),
    ("CSP", "cap", 10, "CP", "VSS", "0.2 pF offset storage"),
    ("MSN", "n", 0.84, 0.15, "PN", "AZG", "CN", "VSS", "storage switch"),
    ("MSP", "n", 0.84, 0.15, "PP", "AZG", "CP", "VSS", "storage switch"),
    ("MSDN", "n", 0.42, 0.15, "CN", "AZGB", "CN", "VSS", "half dummy against injection"),
    ("MSDP", "n", 0.42, 0.15, "CP", "AZGB", "CP", "VSS", "half dummy against injection"),
    ("MCMNA", "n", UNIT_W, UNIT_L, "PN", "CCN", "VSS", "VSS", "common-mode sink, one half on each hold"),
    ("MCMNB", "n", UNIT_W, UNIT_L, "PN", "CCP", "VSS", "VSS", "common-mode sink, one half on each hold"),
    ("MCMPA", "n", UNIT_W, UNIT_L, "PP", "CCN", "VSS", "VSS", "common-mode sink, one half on each hold"),
    ("MCMPB", "n", UNIT_W, UNIT_L, "PP", "CCP", "VSS", "VSS", "common-mode sink, one half on each hold"),
    ("CCN", "cap", 7, "CCN", "VSS", "0.1 pF common-mode hold"),
    ("CCP", "cap", 7, "CCP", "VSS", "0.1 pF common-mode hold"),
    ("MSCAN", "n", 0.42, 0.15, "PN", "AZG", "CCN", "VSS", "sets CCN while tracking"),
    ("MSCAP", "n", 0.42, 0.15, "PP", "AZG", "CCP", "VSS", "sets CCP while tracking"),
    ("MSCN", "n", 0.84, 0.15, "PN", "EQG", "CCN", "VSS", "sets CCN while equalised"),
    ("MSCP", "n", 0.84, 0.15, "PP", "EQG", "CCP", "VSS", "sets CCP while equalised"),
    ("MSDCN", "n", 0.42, 0.15, "CCN", "EQGB", "CCN", "VSS", "half dummy against injection"),
    ("MSDCP", "n", 0.42, 0.15, "CCP", "EQGB", "CCP", "VSS", "half dummy against injection"),
    ("MEN", "nlvt", 0.42, 0.5, "PN", "EQG", "PP", "VSS", "equaliser, L for off resistance"),
    ("MEP", "plvt", 0.42, 0.5, "PN", "EQGB", "PP", "VDD", "equaliser, L for off resistance"),
]


def drivers(line):
    """Break-before-make gate driver: off at once, on after two long inverters."""
    upper = line.upper()
    b1, late, middle, gate_bar, gate = f"{upper}B1", f"{upper}DL", f"{upper}M", f"{upper}GB", f"{upper}G"
    on_late = "off at once, on when delayed copy rises"
    return [
        (f"M{upper}D1N", "n", 0.42, 2, b1, upper, "VSS", "VSS", "long L for 3 ns delay"),
        (f"M{upper}D1P", "p", 0.42, 2, b1, upper, "VDD", "VDD", "long L for 3 ns delay"),
        (f"M{upper}D2N", "n", 0.42, 2, late, b1, "VSS", "VSS", "long L for 3 ns delay"),
        (f"M{upper}D2P", "p", 0.42, 2, late, b1, "VDD", "VDD", "long L for 3 ns delay"),
        (f"M{upper}GNA", "n", 0.42, 0.15, gate_bar, upper, middle, "VSS", on_late),
        (f"M{upper}GNB", "n", 0.42, 0.15, middle, late, "VSS", "VSS", on_late),
        (f"M{upper}GPA", "p", 0.42, 0.15, gate_bar, upper, "VDD", "VDD", on_late),
        (f"M{upper}GPB", "p", 0.42, 0.15, gate_bar, late, "VDD", "VDD", on_late),
        (f"M{upper}GN", "n", 0.42, 0.15, gate, gate_bar, "VSS", "VSS", "minimum inverter"),
        (f"M{upper}GP", "p", 0.84, 0.15, gate, gate_bar, "VDD", "VDD", "minimum inverter"),
    ]


# MDK holds DS high while STROBE is low. Left at 0 V, MDS sat in triode, and
# its channel charge kicked IBIAS by 10 mV when STROBE rose. The preamplifier
# loads followed, and the outputs drifted 0.4 V in common mode before the
# latch fired.
DELAY = [
    ("MDP", "p", 0.42, 0.15, "DN", "STROBE", "VDD", "VDD", "fast precharge in reset"),
    ("MDN", "n", 0.42, 0.15, "DN", "STROBE", "DS", "VSS", "starved discharge switch"),
    ("MDS", "n", UNIT_W, UNIT_L, "DS", "IBIAS", "VSS", "VSS", "0.1 uA sets 400 ns"),
    ("MDK", "p", 0.42, 0.15, "DS", "STROBE", "VDD", "VDD", "keeps MDS saturated in reset"),
    ("CD", "cap", 4.4, "DN", "VSS", "40 fF with 0.1 uA for 400 ns"),
    ("MDIN", "n", 0.42, 1, "DLY", "DN", "VSS", "VSS", "long L limits crowbar current"),
    ("MDIP", "p", 0.42, 1, "DLY", "DN", "VDD", "VDD", "long L limits crowbar current"),
    ("MFNA", "n", 0.42, 0.15, "FIREB", "STROBE", "FM", "VSS", "strobe low resets at once"),
    ("MFNB", "n", 0.42, 0.15, "FM", "DLY", "VSS", "VSS", "strobe low resets at once"),
    ("MFPA", "p", 0.42, 0.15, "FIREB", "STROBE", "VDD", "VDD", "strobe low resets at once"),
    ("MFPB", "p", 0.42, 0.15, "FIREB", "DLY", "VDD", "VDD", "strobe low resets at once"),
]

LATCH = [
    ("MLT", "p", 1, 0.15, "LT", "FIREB", "VDD", "VDD", "latch tail"),
    ("MLIP", "p", 1, 0.5, "XP", "PN", "LT", "VDD", "input, area for offset"),
    ("MLIN", "p", 1, 0.5, "XN", "PP", "LT", "VDD", "input, area for offset"),
    ("MLCP", "p", 0.84, 0.15, "LP", "LN", "XP", "VDD", "cross-coupled"),
    ("MLCN", "p", 0.84, 0.15, "LN", "LP", "XN", "VDD", "cross-coupled"),
    ("MLNP", "n", 0.42, 0.15, "LP", "LN", "VSS", "VSS", "cross-coupled"),
    ("MLNN", "n", 0.42, 0.15, "LN", "LP", "VSS", "VSS", "cross-coupled"),
] + [
    (f"MR{node}", "n", 0.42, 0.15, node, "FIREB", "VSS", "VSS", "reset") for node in ("LP", "LN", "XP", "XN")
]


def inverter(prefix, a, y):
    return [(f"{prefix}N", "n", 0.42, 0.15, y, a, "VSS", "VSS", "minimum inverter"),
            (f"{prefix}P", "p", 0.84, 0.15, y, a, "VDD", "VDD", "minimum inverter")]


OUTPUT = (
    inverter("MOP1", "LP", "LPB") + inverter("MOP2", "LPB", "OUTP")
    + inverter("MON1", "LN", "LNB") + inverter("MON2", "LNB", "OUTN")
    + [
        ("MXNA", "n", 0.42, 0.15, "XY", "OUTP", "XM1", "VSS", "XNOR of the outputs"),
        ("MXNB", "n", 0.42, 0.15, "XM1", "LNB", "VSS", "VSS", "XNOR of the outputs"),
        ("MXNC", "n", 0.42, 0.15, "XY", "LPB", "XM2", "VSS", "XNOR of the outputs"),
        ("MXND", "n", 0.42, 0.15, "XM2", "OUTN", "VSS", "VSS", "XNOR of the outputs"),
        ("MXPA", "p", 0.84, 0.15, "XM3", "OUTP", "VDD", "VDD", "XNOR of the outputs"),
        ("MXPB", "p", 0.84, 0.15, "XM3", "LNB", "VDD", "VDD", "XNOR of the outputs"),
        ("MXPC", "p", 0.84, 0.15, "XY", "LPB", "XM3", "VDD", "XNOR of the outputs"),
        ("MXPD", "p", 0.84, 0.15, "XY", "OUTN", "XM3", "VDD", "XNOR of the outputs"),
    ]
    + inverter("MV", "XY", "VALID")
)

SECTIONS = [
    ("Bias: IBIAS diode, PMOS mirror, tail", BIAS),
    ("Preamplifier: main pair, cascodes, loads, auxiliary pair", PREAMP),
    ("Break-before-make drivers", drivers("az") + drivers("eq")),
    ("Starved strobe delay", DELAY),
    ("StrongARM latch, PMOS input", LATCH),
    ("Output buffers and VALID", OUTPUT),
]

# ------------------------------------------------------------------------------
# Sheet
# ------------------------------------------------------------------------------

COLUMN, ROW, PER_COLUMN, SECTION_WIDTH = 360, 160, 10, 1800


def comparator():
    sheet = Schematic("comparator")
    sheet.text("Generated by cells/comparator_sch.py. Edit the script, not this sheet.", -600, -560, 0.4)
    for kind, net in PORTS:
        sheet.pin(kind, net)

    for number, (title, rows) in enumerate(SECTIONS):
        x0 = SECTION_WIDTH * number
        sheet.text(title, x0 - 40, -120, 0.3)
        sheet.table(rows, x0, COLUMN, ROW, PER_COLUMN)
    return sheet.write(note=False)


if __name__ == "__main__":
    built = comparator()
    print(built.relative_to(built.parent.parent))
