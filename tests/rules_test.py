# Rule check tests

import os
import subprocess
import sys
import tempfile

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "rules.py")

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def tie(x, y):
    # Contacted P+ active, 1 um square, lower left corner at (x, y)
    return [(ACTIV, (x, y, x + 1, y + 1)),
            (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56))]


def pair(layer, width, gap, run=2.0, wide_left=True):
    # A wide line 4 um longer than its 0.2 um neighbour, whose length is the run
    if wide_left:
        line = (0.0, -2.0, width, run + 2.0)
        neighbour = (width + gap, 0.0, width + gap + 0.2, run)
    else:
        neighbour = (0.0, 0.0, 0.2, run)
        line = (0.2 + gap, -2.0, 0.2 + gap + width, run + 2.0)
    return [(layer, line), (layer, neighbour)]


def wide_pair(layer, width, gap, run, neighbour=None, wide_left=True):
    # A wide line and its neighbour, both as long as the run and as wide unless told otherwise
    neighbour = width if neighbour is None else neighbour
    if wide_left:
        return [(layer, (0.0, 0.0, width, run)), (layer, (width + gap, 0.0, width + gap + neighbour, run))]
    return [(layer, (0.0, 0.0, neighbour, run)), (layer, (neighbour + gap, 0.0, neighbour + gap + width, run))]


# Wide-line spacing cases as (name, shapes, rule expected or None)
CASES = [
    ("M1.e 0.21 beside 0.31 wide fails", pair(METAL1, 0.31, 0.21), "M1.e Metal1"),
    ("M1.e 0.21 beside 0.31 wide, wide right, fails", pair(METAL1, 0.31, 0.21, wide_left=False), "M1.e Metal1"),
    ("M1.e 0.23 beside 0.31 wide passes", pair(METAL1, 0.31, 0.23), None),
    ("M1.e 0.23 beside 0.31 wide, wide right, passes", pair(METAL1, 0.31, 0.23, wide_left=False), None),
    ("M1.e 0.21 beside 0.29 wide passes", pair(METAL1, 0.29, 0.21), None),
    ("M1.e 0.21 beside exactly 0.30 wide passes", pair(METAL1, 0.30, 0.21), None),
    ("M1.e run 0.9 passes", pair(METAL1, 0.31, 0.21, run=0.9), None),
    ("M1.e run 1.1 fails", pair(METAL1, 0.31, 0.21, run=1.1), "M1.e Metal1"),

    ("Mn.e Metal2 0.23 beside 0.40 wide fails", pair(METAL2, 0.40, 0.23), "Mn.e Metal2"),
    ("Mn.e Metal2 0.23 beside 0.40 wide, wide right, fails", pair(METAL2, 0.40, 0.23, wide_left=False), "Mn.e Metal2"),
    ("Mn.e Metal2 0.25 beside 0.40 wide passes", pair(METAL2, 0.40, 0.25), None),
    ("Mn.e Metal2 0.23 beside 0.38 wide passes", pair(METAL2, 0.38, 0.23), None),
    ("Mn.e Metal2 run 0.9 passes", pair(METAL2, 0.40, 0.23, run=0.9), None),
    ("Mn.e Metal5 0.23 beside 0.40 wide fails", pair(METAL5, 0.40, 0.23), "Mn.e Metal5"),
    ("Mn.e Metal5 0.25 beside 0.40 wide passes", pair(METAL5, 0.40, 0.25), None),

    ("M1.f 0.59 beside 10.1 wide, run 10.5, fails", wide_pair(METAL1, 10.1, 0.59, 10.5), "M1.f Metal1"),
    ("M1.f wide right fails", wide_pair(METAL1, 10.1, 0.59, 10.5, neighbour=0.5, wide_left=False), "M1.f Metal1"),
    ("M1.f 0.61 passes", wide_pair(METAL1, 10.1, 0.61, 10.5), None),
    ("M1.f 0.59 beside 9.9 wide passes", wide_pair(METAL1, 9.9, 0.59, 10.5), None),
    ("M1.f run 9.9 passes", pair(METAL1, 10.1, 0.59, run=9.9), None),
    ("M1.f run 10.1 fails", pair(METAL1, 10.1, 0.59, run=10.1), "M1.f Metal1"),
    ("Mn.f Metal3 0.59 fails", wide_pair(METAL3, 10.1, 0.59, 10.5), "Mn.f Metal3"),
    ("Mn.f Metal3 wide right fails", wide_pair(METAL3, 10.1, 0.59, 10.5, neighbour=0.5, wide_left=False), "Mn.f Metal3"),
    ("Mn.f Metal3 0.61 passes", wide_pair(METAL3, 10.1, 0.61, 10.5), None),
    ("Mn.f Metal3 run 9.9 passes", pair(METAL3, 10.1, 0.59, run=9.9), None),
    ("Mn.f Metal3 run 10.1 fails", pair(METAL3, 10.1, 0.59, run=10.1), "Mn.f Metal3"),

    ("TM2.bR 4.9 beside 5.1 wide, run 50.5, fails", wide_pair(TOPMETAL2, 5.1, 4.9, 50.5), "TM2.bR TopMetal2"),
    ("TM2.bR wide right fails", wide_pair(TOPMETAL2, 5.1, 4.9, 50.5, neighbour=2.0, wide_left=False), "TM2.bR TopMetal2"),
    ("TM2.bR 5.1 passes", wide_pair(TOPMETAL2, 5.1, 5.1, 50.5), None),
    ("TM2.bR 4.9 beside 4.9 wide passes", wide_pair(TOPMETAL2, 4.9, 4.9, 50.5), None),
    ("TM2.bR run 49.5 passes", pair(TOPMETAL2, 5.1, 4.9, run=49.5), None),
    ("TM2.bR run 50.5 fails", pair(TOPMETAL2, 5.1, 4.9, run=50.5), "TM2.bR TopMetal2"),
]

# N+ areas against ties, distances from the tie edge at x = 1 (or x = 0 on the right)
LATCHUP_CASES = [
    ("LU.b far edge at 19.9 um passes", tie(0, 0) + [(ACTIV, (10.0, 0.0, 20.9, 1.0))], None),
    ("LU.b far edge at 20.1 um fails", tie(0, 0) + [(ACTIV, (10.0, 0.0, 21.1, 1.0))], "LU.b Activ N+"),
    ("LU.b tie right, 19.9 um passes", tie(30, 0) + [(ACTIV, (10.1, 0.0, 20.0, 1.0))], None),
    ("LU.b tie right, 20.1 um fails", tie(30, 0) + [(ACTIV, (9.9, 0.0, 20.0, 1.0))], "LU.b Activ N+"),
    ("LU.b near edge close, far part beyond fails", tie(0, 0) + [(ACTIV, (2.0, 0.0, 32.0, 1.0))], "LU.b Activ N+"),
    ("LU.b diagonal 19.94 um passes", tie(0, 0) + [(ACTIV, (5.0, 5.0, 15.1, 15.1))], None),
    ("LU.b diagonal 20.08 um fails", tie(0, 0) + [(ACTIV, (5.0, 5.0, 15.2, 15.2))], "LU.b Activ N+"),
    ("LU.b N+ inside n-well far from ties passes",
     tie(0, 0) + [(NWELL, (40.0, -5.0, 80.0, 10.0)), (ACTIV, (45.0, 0.0, 75.0, 1.0))], None),
    ("LU.b active under nSD:block far from ties passes",
     tie(0, 0) + [(NSD_BLOCK, (40.0, -1.0, 52.0, 2.0)), (ACTIV, (41.0, 0.0, 51.0, 1.0))], None),
    ("LU.b tie without contact fails",
     [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1)), (ACTIV, (5.0, 0.0, 6.0, 1.0))], "LU.b Activ N+"),
    ("LU.b tie inside n-well fails",
     tie(0, 0) + [(NWELL, (-2.0, -2.0, 3.0, 3.0)), (ACTIV, (5.0, 0.0, 6.0, 1.0))], "LU.b Activ N+"),
]


RULES = ("LU.b", "M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR")


def run_rules(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def check_layout(folder, index, shapes, expected):
    path = os.path.join(folder, f"case{index}.gds")
    write_gds(path, shapes)
    code, output = run_rules(path)
    if expected is None:
        if code != 0 or "TOP: 0 violations" not in output:
            return f"expected clean, exit {code}\n{output}"
        return None
    if code != 1 or (expected + ":") not in output:
        return f"expected {expected}, exit {code}\n{output}"
    others = [line for line in output.splitlines()
              if line.startswith(RULES) and not line.startswith(expected + ":")]
    if others:
        return f"unexpected lines\n{output}"
    return None


def check_error(arguments, text):
    code, output = run_rules(*arguments)
    if code != 2 or text not in output:
        return f"expected exit 2 with '{text}', exit {code}\n{output}"
    return None


def main():
    passed = 0
    failed = 0
    with tempfile.TemporaryDirectory() as folder:

        # Prepare the broken inputs
        missing = os.path.join(folder, "missing.gds")
        text_file = os.path.join(folder, "notes.gds")
        with open(text_file, "w") as stream:
            stream.write("not a layout\n")
        empty = os.path.join(folder, "empty.gds")
        db.Layout().write(empty)
        empty_cell = os.path.join(folder, "empty_cell.gds")
        layout = db.Layout()
        layout.create_cell("TOP")
        layout.write(empty_cell)
        truncated = os.path.join(folder, "truncated.gds")
        write_gds(truncated, pair(METAL1, 0.31, 0.21))
        with open(truncated, "r+b") as stream:
            stream.truncate(40)
        good = os.path.join(folder, "good.gds")
        write_gds(good, pair(METAL1, 0.31, 0.23))

        tests = []
        for index, (name, shapes, expected) in enumerate(CASES + LATCHUP_CASES):
            tests.append((name, lambda i=index, s=shapes, e=expected: check_layout(folder, i, s, e)))
        tests += [
            ("missing file fails", lambda: check_error([missing], f"{missing}: cannot open")),
            ("text file fails", lambda: check_error([text_file], f"{text_file}: not a GDS file")),
            ("layout without cells fails", lambda: check_error([empty], f"{empty}: empty layout")),
            ("empty top cell fails", lambda: check_error([empty_cell], f"{empty_cell}: cell TOP is empty")),
            ("truncated GDS fails", lambda: check_error([truncated], f"{truncated}: unreadable GDS")),
            ("missing top cell fails", lambda: check_error([good, "--top", "NONE"], f"{good}: no cell named NONE")),
        ]

        # Run each case in turn
        for number, (name, test) in enumerate(tests, 1):
            problem = test()
            if problem is None:
                passed += 1
                print(f"[{number}/{len(tests)}] pass  {name}", flush=True)
            else:
                failed += 1
                print(f"[{number}/{len(tests)}] FAIL  {name}: {problem}", flush=True)

    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
