from efidle.geometry import Rect, centred


class LayoutError(Exception):
    pass


def contact_stack(rules, x, y_low, y_high, count=None):
    """Cont boxes centred on x, inside Activ that runs from y_low to y_high."""
    size, space, enclosure = rules["Cnt.a"], rules["Cnt.b"], rules["Cnt.c"]
    low, high = y_low + enclosure, y_high - enclosure
    if high - low < size:
        raise LayoutError(f"Activ from {y_low} to {y_high} nm is too short for a contact")
    fit = (high - low + space) // (size + space)
    number = fit if count is None else min(count, fit)
    if number == 1:
        bottoms = [low]
    else:
        step = rules.snap_down((high - low - size) // (number - 1))
        bottoms = [low + index * step for index in range(number)]
    return [Rect(x - size // 2, bottom, x - size // 2 + size, bottom + size) for bottom in bottoms]


def contact_metal(rules, contacts, grow_up=True):
    """Metal1 over a contact stack, lengthened to the least Metal1 area."""
    side = rules["M1.c1"]
    box = Rect(min(c.x0 for c in contacts) - side, min(c.y0 for c in contacts) - side,
               max(c.x1 for c in contacts) + side, max(c.y1 for c in contacts) + side)
    area_nm2 = rules.area("M1.d") * 1e6
    if box.width * box.height < area_nm2:
        height = rules.snap_up(int(-(-area_nm2 // box.width)))
        if grow_up:
            box = Rect(box.x0, box.y0, box.x1, box.y0 + height)
        else:
            box = Rect(box.x0, box.y1 - height, box.x1, box.y1)
    return box


def needs_dog_bone(rules, width):
    return width < rules["Cnt.a"] + 2 * rules["Cnt.c"]


def contact_clearance(rules, dog_bone):
    """Distance from a gate's edge to the Cont beside it."""
    if dog_bone:
        # the widened Activ around the contact must keep Gat.d from the gate poly
        return max(rules["Cnt.f"], rules["Cnt.c"] + rules["Gat.d"])
    return rules["Cnt.f"]


def diffusion_column(rules, x, y_bottom, height):
    """Activ of a contacted column; a dog-bone column is widened to hold its contact."""
    size, enclosure = rules["Cnt.a"], rules["Cnt.c"]
    half = size // 2 + enclosure
    return Rect(x - half, y_bottom, x + half, y_bottom + max(height, size + 2 * enclosure))


def mos_finger(rules, gate_x, length, channel_bottom, width, left_x, right_x):
    """Channel Activ between two contact columns and the gate poly with its end caps."""
    half = rules["Cnt.a"] // 2
    activ = Rect(left_x + half, channel_bottom, right_x - half, channel_bottom + width)
    cap = rules["Gat.c"]
    left = gate_x - rules.snap_down(length // 2)
    poly = Rect(left, channel_bottom - cap, left + length, channel_bottom + width + cap)
    return activ, poly


def poly_contact(rules, x, y, pin_width, pin_height):
    """Contact on GatPoly with its poly pad and a Metal1 pad that holds a Via1."""
    size = rules["Cnt.a"]
    cont = centred(x, y, size, size)
    poly = cont.grown(rules["Cnt.d"])
    width = max(pin_width, size + 2 * rules["M1.c1"], rules["V1.a"] + 2 * rules["V1.c"])
    height = max(pin_height, size + 2 * rules["M1.c1"], rules["V1.a"] + 2 * rules["V1.c1"])
    area_nm2 = rules.area("M1.d") * 1e6
    if width * height < area_nm2:
        height = rules.snap_up(int(-(-area_nm2 // width)))
    return cont, poly, centred(x, y, width, height)


def contact_grid(rules, activ):
    """Cont boxes in rows and columns inside an Activ box, centred in it."""
    size, space, enclosure = rules["Cnt.a"], rules["Cnt.b"], rules["Cnt.c"]
    counts = []
    for extent in (activ.width, activ.height):
        fit = (extent - 2 * enclosure + space) // (size + space)
        if fit < 1:
            raise LayoutError(f"Activ {activ.width} by {activ.height} nm is too small for a contact")
        counts.append(fit)
    columns, rows = counts
    x0 = activ.x0 + rules.snap_down((activ.width - columns * size - (columns - 1) * space) // 2)
    y0 = activ.y0 + rules.snap_down((activ.height - rows * size - (rows - 1) * space) // 2)
    return [Rect(x0 + i * (size + space), y0 + j * (size + space), x0 + i * (size + space) + size,
                 y0 + j * (size + space) + size) for j in range(rows) for i in range(columns)]


def dantenna(drawing, rules, template, activ):
    """The kit's dantenna: n+ Activ on the substrate under the diode marker, contacted all over, with its
    Metal1. Returns the contacts' Metal1."""
    drawing.add("Activ", activ)
    drawing.add("Recog.diode", activ.grown(template.diode_recog_overhang))
    contacts = contact_grid(rules, activ)
    drawing.extend("Cont", contacts)
    return contact_metal(rules, contacts)


def tie_contacts(template, width, bottom):
    size, pitch = template.tie_cont_size, template.tie_cont_pitch
    contacts = []
    x = template.tie_cont_x0
    while x + size <= width:
        contacts.append(Rect(x, bottom, x + size, bottom + size))
        x += pitch
    if not contacts:
        raise LayoutError(f"a cell {width} nm wide holds no tie contact")
    return contacts


def ptap1(drawing, template, width):
    drawing.add("Activ", Rect(0, template.ptap_activ_bottom, width, template.ptap_activ_top))
    overhang = template.psd_tie_overhang
    drawing.add("pSD", Rect(-overhang, template.psd_tie_bottom, width + overhang, template.psd_tie_top))
    drawing.extend("Cont", tie_contacts(template, width, template.ptap_cont_bottom))


def ntap1(drawing, template, width):
    drawing.add("Activ", Rect(0, template.ntap_activ_bottom, width, template.ntap_activ_top))
    drawing.extend("Cont", tie_contacts(template, width, template.ntap_cont_bottom))


def frame(drawing, template, width):
    """Wells, PMOS implant, ties and boundary shared by every cell of the row."""
    overhang = template.nwell_overhang
    drawing.add("NWell", Rect(-overhang, template.nwell_bottom, width + overhang, template.nwell_top))
    overhang = template.psd_pmos_overhang
    drawing.add("pSD", Rect(-overhang, template.psd_pmos_bottom, width + overhang, template.psd_pmos_top))
    ptap1(drawing, template, width)
    ntap1(drawing, template, width)
    drawing.add("prBoundary", Rect(0, 0, width, template.height))


def rails(template, width):
    half = template.rail_width // 2
    return {
        "VSS": Rect(0, -half, width, half),
        "VDD": Rect(0, template.height - half, width, template.height + half),
    }
