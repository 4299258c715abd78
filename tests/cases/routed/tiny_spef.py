"""Writes the SPEF of the small design tiny.v for the tests of model.routed: a test input written here, typed as
data, so that no extraction output is committed. text() gives the SPEF; run alone, it prints it."""

HEADER = ['*SPEF "ieee 1481-1999"', '*DESIGN "tiny"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER []",
          "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"]
NAMES = ["clkb", "clkn", "ff\\$q", "clkbuf_0", "clkinv", "ff\\$_DFF_NN0_", "g1", "out", "y"]
PORTS = [("clk", "I"), ("q", "O"), ("y", "O"), ("d[0]", "I"), ("d[1]", "I")]

# net, total capacitance, connections (*P port or *I pin, direction, cell), capacitances (nodes and value),
# resistances (two nodes and value); a capacitance with two nodes couples them
NETS = [
    ("*1", "0.003",
     [("*I", "*4:X", "O", "sg13g2_buf_4"), ("*I", "*5:A", "I", "sg13g2_inv_1")],
     [("*4:X", "0.001"), ("*1:1", "0.0015"), ("*5:A *2:1", "0.0005")],
     [("*4:X *1:1", "10.5"), ("*1:1 *5:A", "12.0")]),
    ("*2", "0.0025",
     [("*I", "*5:Y", "O", "sg13g2_inv_1"), ("*I", "*6:CLK", "I", "sg13g2_dfrbpq_1")],
     [("*5:Y", "0.001"), ("*6:CLK", "0.001"), ("*2:1 *5:A", "0.0005")],
     [("*5:Y *2:1", "8.0"), ("*2:1 *6:CLK", "9.0")]),
    ("*3", "0.002",
     [("*I", "*6:Q", "O", "sg13g2_dfrbpq_1"), ("*I", "*7:A", "I", "sg13g2_nand2_1"),
      ("*I", "*8:A", "I", "sg13g2_buf_1")],
     [("*6:Q", "0.0008"), ("*7:A", "0.0004"), ("*8:A", "0.0008")], []),
    ("*9", "0.0012",
     [("*P", "y", "O", None), ("*I", "*7:Y", "O", "sg13g2_nand2_1")],
     [("*7:Y", "0.0002"), ("y", "0.001")], []),
    ("clk", "0.0006",
     [("*P", "clk", "I", None), ("*I", "*4:A", "I", "sg13g2_buf_4")],
     [("clk", "0.0004"), ("*4:A", "0.0002")], []),
    ("q", "0.0003",
     [("*P", "q", "O", None), ("*I", "*8:X", "O", "sg13g2_buf_1")],
     [("q", "0.0003")], []),
    ("d[0]", "0.0001",
     [("*P", "d[0]", "I", None), ("*I", "*6:D", "I", "sg13g2_dfrbpq_1")],
     [("*6:D", "0.0001")], []),
    ("d[1]", "0.0001",
     [("*P", "d[1]", "I", None), ("*I", "*7:B", "I", "sg13g2_nand2_1")],
     [("*7:B", "0.0001")], []),
    ("n1", "0.0002",
     [("*I", "tie:L_HI", "O", "sg13g2_tiehi"), ("*I", "*6:RESET_B", "I", "sg13g2_dfrbpq_1")],
     [("tie:L_HI", "0.00005"), ("*6:RESET_B", "0.00015")], []),
]


def text():
    lines = HEADER + ["", "*NAME_MAP"] + [f"*{k} {name}" for k, name in enumerate(NAMES, start=1)]
    lines += ["", "*PORTS"] + [f"{name} {direction}" for name, direction in PORTS]
    for net, total, connections, caps, resistances in NETS:
        lines += ["", f"*D_NET {net} {total}", "*CONN"]
        lines += [f"{kind} {node} {direction}" + (f" *D {cell}" if cell else "")
                  for kind, node, direction, cell in connections]
        lines += ["*CAP"] + [f"{k} {nodes} {value}" for k, (nodes, value) in enumerate(caps, start=1)]
        if resistances:
            lines += ["*RES"] + [f"{k} {nodes} {value}" for k, (nodes, value) in enumerate(resistances, start=1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(text(), end="")
