"""Balance case writer."""

# Writes the bbuf and blatch cases of tests/test_balance.py into this folder. Couplings
# are in aF. Run it from anywhere: python3 tests/cases/balance_cases.py

from pathlib import Path

HERE = Path(__file__).resolve().parent
WRITER = "tests/cases/balance_cases.py"

BUFFER_DEVICES = [
    "X1 VCC Y VEE rppd l=1.49u w=1u b=0",
    "X2 VCC Y_N VEE rppd l=1.49u w=1u b=0",
    "XQT t VB VEE VEE npn13g2 nx=7",
    "XQ1 Y_N A t VEE npn13g2 nx=1",
    "XQ2 Y A_N t VEE npn13g2 nx=1",
]
BUFFER_CAPS = {
    "A A_N": 7.52, "VEE t": 1577.0, "VEE net_4_78_28_2": 259.0, "VEE net_12_46_28_2": 259.0,
    "A_N Y": 17.17, "A Y_N": 17.17, "VEE Y": 700.0, "VEE Y_N": 700.0, "Y Y_N": 30.0,
    "Y t": 180.0, "Y_N t": 180.0, "Y net_4_78_28_2": 37.0, "Y_N net_12_46_28_2": 37.0,
}
BUFFER_TIES = ["Rfloat0 net_4_78_28_2 0 1e15", "Rfloat1 net_12_46_28_2 0 1e15"]

LATCH_DEVICES = [
    "X0 VCC Q_N VEE rppd l=1.78u w=1u b=0",
    "X1 VCC Q VEE rppd l=1.78u w=1u b=0",
    "XQT t VB VEE VEE npn13g2 nx=6",
    "XQC1 ed CK t VEE npn13g2 nx=1",
    "XQC2 eh CK_N t VEE npn13g2 nx=1",
    "XQD1 Q_N D ed VEE npn13g2 nx=1",
    "XQD2 Q D_N ed VEE npn13g2 nx=1",
    "XQH1 Q_N Q eh VEE npn13g2 nx=1",
    "XQH2 Q Q_N eh VEE npn13g2 nx=1",
]
LATCH_CAPS = {
    "Q Q_N": 1080.0, "Q VEE": 3200.0, "Q_N VEE": 3200.0, "Q ed": 260.0, "Q_N ed": 260.0,
    "Q eh": 440.0, "Q_N eh": 440.0, "D_N Q": 17.8, "D Q_N": 17.8,
}


def capacitors(caps, changes, flipped):
    caps = dict(caps)
    for key, amount in changes.items():
        caps[key] = round(caps.get(key, 0.0) + amount, 6)
    lines = []
    for number, (key, amount) in enumerate(caps.items()):
        first, second = key.split()
        if key in flipped:
            first, second = second, first
        lines.append(f"Cw{number} {first} {second} {amount:g}e-18")
    return lines


def write(name, cell, ports, title, body):
    text = [f"* {cell}, {title} (written by {WRITER})", f".subckt {cell} {ports}", *body, f".ends {cell}"]
    (HERE / f"balance_{name}.spice").write_text("\n".join(text) + "\n")
    print(f"wrote balance_{name}.spice")


def buffer(name, title, changes=None, flipped=(), edit=None):
    body = BUFFER_DEVICES + capacitors(BUFFER_CAPS, changes or {}, flipped) + BUFFER_TIES
    if edit:
        body = edit(body)
    write(name, "bbuf", "A A_N Y Y_N VB VCC VEE", title, body)


def latch(name, title, changes=None):
    write(name, "blatch", "D D_N CK CK_N Q Q_N VB VCC VEE", title,
          LATCH_DEVICES + capacitors(LATCH_CAPS, changes or {}, ()))


def replace(old, new):
    def edit(body):
        assert old in body, old
        return [new if line == old else line for line in body]
    return edit


def cut_at(prefix, rest):
    def edit(body):
        index = next(number for number, line in enumerate(body) if line.startswith(prefix))
        return body[:index] + [rest]
    return edit


def main():
    # Outputs drawn alike
    buffer("buffer", "both outputs drawn alike")
    latch("latch", "both outputs drawn alike")

    # One coupling just over or under 50 aF, the total kept equal through VEE
    buffer("coupling_over_y", "Y couples 50.5 aF more to t than Y_N does",
           {"Y t": 50.5, "VEE Y": -50.5})
    buffer("coupling_under_y", "Y couples 49.5 aF more to t than Y_N does",
           {"Y t": 49.5, "VEE Y": -49.5})
    buffer("coupling_over_y_n", "Y_N couples 50.5 aF more to t than Y does, written t first",
           {"Y_N t": 50.5, "VEE Y_N": -50.5}, ("Y_N t", "VEE Y_N"))
    buffer("coupling_under_y_n", "Y_N couples 49.5 aF more to t than Y does, written t first",
           {"Y_N t": 49.5, "VEE Y_N": -49.5}, ("Y_N t", "VEE Y_N"))

    # Totals just over or under 50 aF apart, no coupling 50 aF apart
    buffer("total_over_y", "Y carries 50.5 aF more in all", {"Y t": 30.0, "A_N Y": 20.5})
    buffer("total_under_y", "Y carries 49.5 aF more in all", {"Y t": 30.0, "A_N Y": 19.5})
    buffer("total_over_y_n", "Y_N carries 50.5 aF more in all", {"Y_N t": 30.0, "A Y_N": 20.5})
    buffer("total_under_y_n", "Y_N carries 49.5 aF more in all", {"Y_N t": 30.0, "A Y_N": 19.5})

    # Two differences within the tolerance, the larger one first or second
    buffer("worst_t", "t 40 aF and VEE 20 aF apart", {"Y t": 40.0, "VEE Y": -20.0})
    buffer("worst_vee", "t 20 aF and VEE 40 aF apart", {"Y t": 20.0, "VEE Y": -40.0})

    # Resistor bodies
    buffer("floating_over", "Y_N couples 51 aF more to the resistor bodies",
           {"Y_N net_12_46_28_2": 51.0, "VEE Y_N": -51.0})

    # Kept clock pair
    latch("latch_clock_crossed", "Q on CK and Q_N on CK_N by 60 aF each, so CK loads Q alone",
          {"Q CK": 60.0, "Q_N CK_N": 60.0})
    latch("latch_clock_shared", "Q and Q_N both on CK by 60 aF, none on CK_N",
          {"Q CK": 60.0, "Q_N CK": 60.0})

    # Inputs the check cannot read
    buffer("garbled", "the value of the Y to t capacitor garbled",
           edit=replace("Cw9 Y t 180e-18", "Cw9 Y t 1.8e-1x6"))
    buffer("truncated", "cut off inside a capacitor line", edit=cut_at("Cw9 ", "Cw9 Y"))
    buffer("wire_resistance", "with a wire resistance on Y, which the check does not read",
           edit=replace("Rfloat1 net_12_46_28_2 0 1e15", "R1 Y Y.1 12.5"))
    buffer("no_caps", "devices and no coupling capacitor, as an extraction without parasitics writes it",
           edit=lambda body: [line for line in body if not line.startswith(("Cw", "Rfloat"))])


if __name__ == "__main__":
    main()
