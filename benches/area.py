"""Area estimate of each block from the device and capacitor sizes in spice/*.spice."""

import argparse
import glob
import math
import os
import re
import sys

BLOCKS = ("pll_bias", "pll_ldo", "pll_vco", "pll_phbuf", "pll_div", "pll_tadet", "pll_cp", "pll_lpf")
WIRING = 1.2
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
RESISTORS = ("sky130_fd_pr__res_high_po",)
CAPACITORS = ("sky130_fd_pr__cap_mim_m3_1",)


class AreaError(Exception):
    pass


# netlist

def logical_lines(text):
    """Lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_params(words):
    """Positional words and name=value pairs of one instance or header."""
    nodes, params = [], {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            params[name.lower()] = value
        else:
            nodes.append(word)
    return nodes, params


def read_subckts(paths):
    subckts = {}
    for path in paths:
        with open(path) as handle:
            lines = logical_lines(handle.read())
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                _, defaults = split_params(words[2:])
                current = {"defaults": defaults, "lines": []}
                subckts[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return subckts


def evaluate(text, scope):
    """A number, or a {expression} of numbers and parameters in scope."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    if not re.fullmatch(r"[\w.+\-*/() ]+", text):
        raise AreaError(f"cannot evaluate '{text}'")
    try:
        return float(eval(text, {"__builtins__": {}}, dict(scope)))
    except Exception:
        raise AreaError(f"cannot evaluate '{text}'") from None


# areas

def device_area(model, params, scope):
    """Footprint in um^2 of one device instance with its multiplier."""
    def number(name):
        if name not in params:
            raise AreaError(f"{model} lacks {name}")
        return evaluate(params[name], scope)

    count = evaluate(params.get("m", params.get("mult", "1")), scope)
    if model in MOS or model in RESISTORS:
        area = (number("w") + 0.5) * (number("l") + 1.0)
    elif model in CAPACITORS:
        area = (number("w") + 0.5) * (number("l") + 0.5)
    else:
        raise AreaError(f"unknown device {model}")
    if area <= 0 or count <= 0 or not math.isfinite(area * count):
        raise AreaError(f"{model} has no positive size")
    return area * count


def subckt_area(name, subckts, scope=None, depth=0):
    """Area of one instance of a subcircuit: devices, MIM plates and gate capacitors.

    A transistor whose drain, source and body share one net is a gate capacitor.
    """
    if name not in subckts:
        raise AreaError(f"no .subckt {name}")
    if depth > 20:
        raise AreaError(f"{name} nests too deep")
    cell = subckts[name]
    local = {key: evaluate(value, {}) for key, value in cell["defaults"].items()}
    local.update(scope or {})
    devices = plates = gates = 0.0
    for words in cell["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        nodes, params = split_params(words[1:])
        model = nodes[-1]
        if model in MOS or model in RESISTORS or model in CAPACITORS:
            area = device_area(model, params, local)
            if model in CAPACITORS:
                plates += area
            elif model in MOS and nodes[0] == nodes[2] == nodes[3]:
                gates += area
            else:
                devices += area
        else:
            passed = {key: evaluate(value, local) for key, value in params.items()}
            inner = subckt_area(model, subckts, passed, depth + 1)
            count = passed.get("m", 1.0)
            devices += count * inner[0]
            plates += count * inner[1]
            gates += count * inner[2]
    return devices, plates, gates


def block_table(spice_dir):
    return block_table_from(spice_dir, BLOCKS)


def block_table_from(spice_dir, blocks):
    """Rows of block, transistors and resistors with wiring, and capacitors, in mm2.

    MIM plates lie over a block's gate capacitors, so the larger of the two counts.
    """
    paths = sorted(glob.glob(os.path.join(spice_dir, "*.spice")))
    if not paths:
        raise AreaError(f"no netlists in {spice_dir}")
    subckts = read_subckts(paths)
    rows = []
    for block in blocks:
        devices, plates, gates = subckt_area(block, subckts)
        rows.append((block, WIRING * devices / 1e6, max(plates, gates) / 1e6))
    return rows


def rst(rows):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - block",
        "     - transistors and resistors (mm2)",
        "     - capacitors (mm2)",
        "     - total (mm2)",
    ]
    for block, devices, capacitors in rows:
        lines += [f"   * - ``{block}``", f"     - {devices:.4f}", f"     - {capacitors:.4f}",
                  f"     - {devices + capacitors:.4f}"]
    devices = sum(row[1] for row in rows)
    capacitors = sum(row[2] for row in rows)
    lines += ["   * - whole PLL", f"     - {devices:.4f}", f"     - {capacitors:.4f}",
              f"     - {devices + capacitors:.4f}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spice_dir", nargs="?", default=os.path.join(os.path.dirname(os.path.dirname(
        os.path.abspath(__file__))), "spice"))
    arguments = parser.parse_args()
    try:
        rows = block_table(arguments.spice_dir)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(rst(rows))
    print(f"area_total_mm2 = {sum(row[1] + row[2] for row in rows):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
