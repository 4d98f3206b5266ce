import math

from lclayout.layout.layers import *
from lclayout.writer.gds_writer import GdsWriter

from fendo.tech import kit
from fendo.tech.layers import *

GATE_PITCH = 600
GRID_X = 300
GRID_Y = 210
GRID_Y_OFFSET = 0


def transistor_rows(row, rule):
    """Bottom of the nMOS and top of the pMOS active, and the widest device of each row."""
    tie_top = row.vss_tie[1]
    nmos_bottom = max(
        tie_top + rule("Act_b"),
        row.vss_tie_psd[1] + rule("pSD_j"),
        tie_top + rule("Gat_d") + rule("Gat_c"),
    )
    pmos_top = min(row.vdd_tie[0] - rule("Act_b"), row.psd_pmos[1] - rule("pSD_i"))
    nmos_top = row.nwell[0] - rule("NW_d")
    pmos_bottom = row.nwell[0] + rule("NW_c")

    # room for a gate contact beside each active
    contact_room = rule("Cnt_e") + rule("Cnt_a")
    nmos_width = nmos_top - nmos_bottom - contact_room
    pmos_width = pmos_top - pmos_bottom - contact_room
    return nmos_bottom, pmos_top, nmos_width, pmos_width


def values(gate_pitch=GATE_PITCH, grid_x=GRID_X, grid_y=GRID_Y, grid_y_offset=GRID_Y_OFFSET):
    row = kit.row()
    rules = kit.rules()

    def rule(name):
        return nm(rules[name])

    if gate_pitch % grid_x:
        raise ValueError(f"gate pitch {gate_pitch} is not a multiple of the grid {grid_x}")
    if row.vdd_tie[1] - row.vdd_rail_y != row.vss_rail_y - row.vss_tie[0]:
        raise ValueError("the kit's tie strips are not symmetric about the rails")

    nmos_bottom, pmos_top, nmos_width, pmos_width = transistor_rows(row, rule)
    offset_y = nmos_bottom - row.vss_rail_y
    if row.row_height - pmos_top != offset_y:
        raise ValueError(f"nMOS offset {offset_y} and pMOS offset {row.row_height - pmos_top} differ")

    def pad_enclosure(cut):
        side = max(cut + 2 * rule("M1_c1"), math.ceil(math.sqrt(rules["M1_d"]) * 1000 / grid) * grid)
        return math.ceil((side - cut) / 2 / grid) * grid

    grid = rule("grid")
    contact_to_gate = rule("Cnt_f")
    contact = rule("Cnt_a")

    # lclayout keeps wires apart but not the pads of its contacts and vias, so a wire is
    # held as far from its neighbours as a pad would need.
    poly_pad = contact + 2 * rule("Cnt_d")
    metal1_pad = contact + 2 * pad_enclosure(contact)
    metal2_pad = rule("V1_a") + 2 * pad_enclosure(rule("V1_a"))
    contact_space = rule("Cnt_b")

    return dict(
        db_unit=1e-9,
        transistor_channel_width_sizing=1.0,
        max_width={"nmos": nmos_width, "pmos": pmos_width},

        output_map={
            l_ndiffusion: ACTIV,
            l_pdiffusion: ACTIV,
            l_poly: GATPOLY,
            l_ndiff_contact: CONT,
            l_pdiff_contact: CONT,
            l_poly_contact: CONT,
            l_metal1: METAL1,
            l_metal1_label: METAL1_TEXT,
            l_metal1_pin: METAL1_PIN,
            l_via1: VIA1,
            l_metal2: METAL2,
            l_metal2_label: METAL2_TEXT,
            l_metal2_pin: METAL2_PIN,
            l_abutment_box: PR_BOUNDARY,
        },

        routing_layers={
            l_ndiffusion: "",
            l_pdiffusion: "",
            l_poly: "hv",
            l_metal1: "hv",
            l_metal2: "hv",
        },

        min_spacing={
            (l_ndiffusion, l_ndiffusion): rule("Act_b"),
            (l_pdiffusion, l_pdiffusion): rule("Act_b"),
            (l_ndiffusion, l_pdiffusion): rule("NW_c") + rule("NW_d"),
            (l_nwell, l_nwell): rule("NW_b"),
            (l_pwell, l_pwell): rule("NW_b"),
            (l_nwell, l_pwell): 0,
            (l_poly, l_ndiffusion): rule("Gat_d"),
            (l_poly, l_pdiffusion): rule("Gat_d"),
            (l_poly, l_ndiff_contact): contact_to_gate,
            (l_poly, l_pdiff_contact): contact_to_gate,
            (l_poly_contact, l_ndiffusion): rule("Cnt_e"),
            (l_poly_contact, l_pdiffusion): rule("Cnt_e"),
            (l_ndiff_contact, l_ndiff_contact): contact_space,
            (l_pdiff_contact, l_pdiff_contact): contact_space,
            (l_poly_contact, l_poly_contact): contact_space,
            (l_ndiff_contact, l_poly_contact): contact_space,
            (l_pdiff_contact, l_poly_contact): contact_space,
            (l_ndiff_contact, l_pdiff_contact): contact_space,
            (l_poly, l_poly): rule("Gat_b") + poly_pad - rule("Gat_a"),
            (l_metal1, l_metal1): rule("M1_b") + metal1_pad - rule("M1_a"),
            (l_metal2, l_metal2): rule("Mn_b") + metal2_pad - rule("Mn_a"),
            (l_via1, l_via1): rule("V1_b"),
            # the block's power grid drops via stacks onto the rails, so Metal2 keeps Mn.b from
            # the rails' extent
            (l_metal2, l_border_vertical): row.rail_width // 2 + rule("Mn_b"),
        },

        pin_layer=l_metal1,
        power_layer=[l_metal1],
        connectable_layers={l_nwell},

        unit_cell_width=gate_pitch,
        unit_cell_height=row.row_height,
        gate_length=rule("Gat_a"),
        gate_extension=rule("Gat_c"),
        transistor_offset_y=offset_y,

        routing_grid_pitch_x=grid_x,
        routing_grid_pitch_y=grid_y,
        grid_offset_x=grid_x,
        grid_offset_y=grid_y_offset,
        grid_ys=list(range(grid_y_offset, row.row_height, grid_y)),

        power_rail_width=row.rail_width,
        minimum_gate_width_nfet=rule("Act_a"),
        minimum_gate_width_pfet=rule("Act_a"),
        minimum_pin_width=rule("M1_a"),

        wire_width={l_poly: rule("Gat_a"), l_metal1: rule("M1_a"), l_metal2: rule("Mn_a")},
        wire_width_horizontal={l_poly: rule("Gat_a"), l_metal1: rule("M1_a"), l_metal2: rule("Mn_a")},
        via_size={
            l_poly_contact: contact,
            l_ndiff_contact: contact,
            l_pdiff_contact: contact,
            l_via1: rule("V1_a"),
        },
        minimum_width={l_poly: rule("Gat_a"), l_metal1: rule("M1_a"), l_metal2: rule("Mn_a")},

        # Metal pads are square and at least the minimum Metal1 area, which is more than the
        # endcap enclosure needs. lclayout must not place well taps of its own, so their wells
        # are shrunk away.
        minimum_enclosure={
            (l_ndiffusion, l_ndiff_contact): rule("Cnt_c"),
            (l_pdiffusion, l_pdiff_contact): rule("Cnt_c"),
            (l_poly, l_poly_contact): rule("Cnt_d"),
            (l_metal1, l_ndiff_contact): pad_enclosure(contact),
            (l_metal1, l_pdiff_contact): pad_enclosure(contact),
            (l_metal1, l_poly_contact): pad_enclosure(contact),
            (l_metal1, l_via1): pad_enclosure(rule("V1_a")),
            (l_metal2, l_via1): pad_enclosure(rule("V1_a")),
            (l_nwell, l_pdiffusion): rule("NW_c"),
            (l_nplus, l_ndiff_contact): rule("Cnt_c"),
            (l_pplus, l_pdiff_contact): rule("Cnt_c"),
            (l_nwell, l_nplus): 10 * row.row_height,
            (l_pwell, l_pplus): 10 * row.row_height,
        },

        minimum_notch={
            l_ndiffusion: rule("Act_b"),
            l_pdiffusion: rule("Act_b"),
            l_poly: rule("Gat_b"),
            l_metal1: rule("M1_b"),
            l_metal2: rule("Mn_b"),
            l_nwell: rule("NW_b"),
        },
        min_area={
            l_metal1: round(rules["M1_d"] * 1e6),
            l_metal2: round(rules["Mn_d"] * 1e6),
            l_poly: round(rules["Gat_e"] * 1e6),
        },

        orientation_change_penalty=100,
        weights_horizontal={l_poly: 3, l_metal1: 1, l_metal2: 2},
        weights_vertical={l_poly: 3, l_metal1: 1, l_metal2: 2},
        via_weights={
            (l_metal1, l_ndiffusion): 500,
            (l_metal1, l_pdiffusion): 500,
            (l_metal1, l_poly): 500,
            (l_metal1, l_metal2): 400,
        },
        multi_via={(l_metal1, l_poly): 1, (l_metal1, l_metal2): 1},

    )


globals().update(values())
output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]
