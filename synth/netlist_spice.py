#------------------------------------------------------------------------------
# netlist_spice.py  Yosys JSON netlist to a SPICE subcircuit of kit cells
#------------------------------------------------------------------------------
import json
import os
import re
import sys

KIT_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_cells(path):
    """Pin order and text of every cell in the kit's SPICE."""
    orders, texts, name = {}, {}, None
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                words = line.split()
                name = words[1]
                orders[name] = words[2:]
                texts[name] = []
            if name:
                texts[name].append(line)
            if line.lower().startswith(".ends"):
                name = None
    return orders, texts


def net_names(module):
    names = {}
    # public names win over generated ones
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        for index, bit in enumerate(net["bits"]):
            if bit in names or isinstance(bit, str):
                continue
            label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
            names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\$"))
    return names


def write_subckt(design, top, orders, texts, out):
    module = design["modules"][top]
    names = net_names(module)
    constant = {"0": "vss", "1": "vdd"}
    ports = [names[module["ports"][port]["bits"][0]] for port in module["ports"]]

    out.write(f"* {top}.spice  written by synth/netlist_spice.py from Yosys output\n")

    # only the cells in use: the whole kit file upsets the passive models' parameters
    for kind in sorted({cell["type"] for cell in module["cells"].values()}):
        if kind not in texts:
            raise SystemExit(f"cell {kind} is not in the kit's SPICE")
        out.writelines(texts[kind])
    out.write(f".subckt {top} {' '.join(ports)} vdd vss\n")
    for count, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"cell {kind} is not in the kit's SPICE")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            if pin not in cell["connections"]:
                raise SystemExit(f"{kind} pin {pin} is not connected")
            bit = cell["connections"][pin][0]
            nodes.append(constant[bit] if isinstance(bit, str) else names[bit])
        out.write(f"x{count} {' '.join(nodes)} {kind}\n")
    out.write(f".ends {top}\n")


def main():
    source, top, target = sys.argv[1:4]
    with open(source) as handle:
        design = json.load(handle)
    with open(target, "w") as out:
        write_subckt(design, top, *kit_cells(KIT_SPICE), out)


if __name__ == "__main__":
    main()
