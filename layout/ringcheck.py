"""Check the net of every nBuLay tub's NWell ring against the isolated p-well inside it."""
import sys

import klayout.db as db

# nBuLay to p-substrate junction at zero bias, from the kit's isolbox diode model (ddnwpsub, doutcaparea_mod:
# cj 70.13e-18 F/um^2 over the whole box, cjsw 471.3e-18 F/um of its perimeter at xd = 0)
NBL_AREA_FF_UM2 = 0.07013
NBL_PERIMETER_FF_UM = 0.4713

LAYERS = {"nbulay": (32, 0), "nwell": (31, 0), "activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "cont": (6, 0),
          "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
          "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0)}
TEXTS = {(8, 25): "metal1", (10, 25): "metal2", (30, 25): "metal3", (50, 25): "metal4",
         (67, 25): "metal5", (126, 25): "topmetal1", (134, 25): "topmetal2"}


def nets(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    region = {name: netlist.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    for key, metal in TEXTS.items():
        region[f"{metal}_text"] = netlist.make_text_layer(layout.layer(*key), f"{metal}_text")
    nactiv = region["activ"] - region["psd"] - region["poly"]
    pactiv = region["activ"] & region["psd"]
    netlist.register(nactiv, "nactiv")
    netlist.register(pactiv, "pactiv")
    chain = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5",
             "topvia1", "topmetal1", "topvia2", "topmetal2"]
    for name in chain + ["cont", "nwell", "nbulay"]:
        netlist.connect(region[name])
    for lower, upper in zip(chain, chain[1:]):
        netlist.connect(region[lower], region[upper])
    for metal in TEXTS.values():
        netlist.connect(region[metal], region[f"{metal}_text"])
    netlist.connect(nactiv)
    netlist.connect(pactiv)
    netlist.connect(nactiv, region["cont"])
    netlist.connect(pactiv, region["cont"])
    netlist.connect(region["cont"], region["metal1"])
    netlist.connect(nactiv, region["nwell"])
    netlist.connect(region["nwell"], region["nbulay"])
    netlist.extract_netlist()
    return layout, top, netlist, region, pactiv, nactiv


def name_of(netlist, net, labels):
    """The net's name among the top cell's labels; the device generators label their own pins too."""
    if net is None or not net.name:
        return None
    names = sorted(set(net.name.split(",")) & labels)
    return names[0] if names else None


def isolated_devices(path):
    """(source and drain nets, bulk net) of every sg13_hv_nmos off vss in the extracted netlist."""
    devices = []
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) > 5 and fields[0][0] in "xX" and fields[5] == "sg13_hv_nmos" and fields[4] != "vss":
                devices.append(({fields[1], fields[3]}, fields[4]))
    return devices


def main(path, netlist_path):
    try:
        layout, top, netlist, region, pactiv, nactiv = nets(path)
        devices = isolated_devices(netlist_path)
    except Exception as error:
        print(f"ringcheck: cannot read {path} or {netlist_path}: {error}")
        return 2
    if not devices:
        print(f"ringcheck: no isolated NMOS in {netlist_path}")
        return 2
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    tubs = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["nbulay"]))).merged()
    rings = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["nwell"]))).merged()
    active = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["activ"])))
    implant = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["psd"])))
    ptaps = (active & implant).merged()
    mismatches = 0
    unnamed = 0
    totals = {}
    for index, tub in enumerate(tubs.each()):
        ring = rings.interacting(db.Region(tub))
        hole = db.Region(tub) - ring
        taps = ptaps.inside(hole)
        ring_net = netlist.probe_net(region["nwell"], ring.bbox().p1 + db.Vector(50, 50)) if not ring.is_empty() else None
        well_net = None
        if not taps.is_empty():
            point = next(taps.each()).bbox().p1 + db.Vector(20, 20)
            well_net = netlist.probe_net(pactiv, point)
        ring_name, well_name = name_of(netlist, ring_net, labels), name_of(netlist, well_net, labels)
        box = tub.bbox()
        place = f"({box.left * layout.dbu:.2f}, {box.bottom * layout.dbu:.2f})"
        if ring_name is None or well_name is None:
            print(f"tub {index} at {place}: no net (ring {ring_name}, p-well {well_name})")
            unnamed += 1
            continue
        # the tub's net is the bulk of the extracted devices whose labelled source and drain nets
        # lie in the tub: lvs has matched those bulks to the schematic's
        channels = nactiv.inside(hole)
        found = {name_of(netlist, netlist.probe_net(nactiv, piece.bbox().center()), labels) for piece in channels.each()}
        bulks = {bulk for pins, bulk in devices if pins & found and pins & labels <= found}
        if len(bulks) != 1:
            print(f"tub {index} at {place}: devices inside give bulk nets {sorted(bulks)}")
            unnamed += 1
            continue
        wanted = bulks.pop()
        ok = ring_name == well_name == wanted
        mismatches += not ok
        area = tub.area() * layout.dbu ** 2
        perimeter = tub.perimeter() * layout.dbu
        farads = area * NBL_AREA_FF_UM2 + perimeter * NBL_PERIMETER_FF_UM
        totals[ring_name] = totals.get(ring_name, 0.0) + farads
        print(f"tub {index} at {place}: ring {ring_name}, p-well {well_name}, schematic {wanted}, "
              f"{'ok' if ok else 'MISMATCH'}; nBuLay {area:.1f} um^2, {perimeter:.1f} um, {farads:.1f} fF")
    for net, farads in sorted(totals.items()):
        print(f"tub_cap_ff_{net} = {farads:.1f}")
    print(f"ring_mismatches = {mismatches}")
    return 1 if unnamed else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ringcheck.py LAYOUT.gds EXTRACTED.spice")
    sys.exit(main(sys.argv[1], sys.argv[2]))
