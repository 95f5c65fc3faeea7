import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell("npn13G2", "SG13_dev", {"Nx": int(nx)})
device = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
layout.delete_cell(variant.cell_index())
device.name = f"npn13G2_nx{nx}"


def region(layer, datatype):
    return pya.Region(device.shapes(layout.layer(layer, datatype))).merged()


def microns(box):
    return "{" + " ".join(f"{value * layout.dbu:g}" for value in (box.left, box.bottom, box.right, box.top)) + "}"


# TERMINALS
# The collector and base strips are the two Metal1 pins, collector on top.
pins = sorted(region(8, 2).each(), key=lambda pin: pin.bbox().bottom)
ring = pya.Region(max(region(1, 0).each(), key=lambda shape: shape.area()))
terminals = {
    "cell": device.name,
    "collector": microns(pins[1].bbox()),
    "base": microns(pins[0].bbox()),
    "emitter": microns(region(10, 0).bbox()),
    "ring": microns(ring.bbox()),
    "ring_width": f"{(ring.holes().bbox().left - ring.bbox().left) * layout.dbu:g}",
}

options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
with open(out.replace(".gds", ".tcl"), "w") as tcl:
    tcl.write("# written by layout/npn13g2.py\n")
    tcl.writelines(f"set npn({key}) {value}\n" for key, value in terminals.items())
