from liberty.types import Attribute, EscapedString, Group

import cells

LIBRARY = "anstick"
DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
PG_PINS = [
    ("VGND", [("pg_type", "primary_ground"), ("related_bias_pin", "VNB"), ("voltage_name", "VGND")]),
    ("VNB", [("pg_type", "pwell"), ("physical_connection", "device_layer"), ("voltage_name", "VNB")]),
    ("VPB", [("pg_type", "nwell"), ("physical_connection", "device_layer"), ("voltage_name", "VPB")]),
    ("VPWR", [("pg_type", "primary_power"), ("related_bias_pin", "VPB"), ("voltage_name", "VPWR")]),
]

# Liberty units: ns, pF, V and nW, so energy is in pJ
NS, PF, NW, PJ = 1e-9, 1e-12, 1e-9, 1e-12


def text(value):
    return EscapedString(value)


def number(value):
    return f"{value:.10f}"


def row(values):
    return EscapedString(", ".join(f"{value:.7f}" for value in values))


def group(kind, name=None, attributes=(), groups=()):
    arguments = [] if name is None else [text(name)]
    return Group(kind, arguments, [Attribute(key, value) for key, value in attributes], list(groups))


def table(kind, template, values, scale):
    return group(kind, template, [("index_1", [row(cells.SLEWS_NS)]), ("index_2", [row(cells.LOADS_PF)]),
                                  ("values", [row(value / scale for value in line) for line in values])])


def header(corner):
    vdd = corner.vdd
    attributes = [
        ("technology", ["cmos"]),
        ("delay_model", text("table_lookup")),
        ("bus_naming_style", text("%s[%d]")),
        ("time_unit", text("1ns")),
        ("voltage_unit", text("1V")),
        ("leakage_power_unit", text("1nW")),
        ("current_unit", text("1mA")),
        ("pulling_resistance_unit", text("1kohm")),
        ("capacitive_load_unit", [number(1.0), "pf"]),
        ("revision", number(1.0)),
        ("default_cell_leakage_power", number(0.0)),
        ("default_fanout_load", number(1.0)),
        ("default_inout_pin_cap", number(0.0)),
        ("default_input_pin_cap", number(0.0)),
        ("default_output_pin_cap", number(0.0)),
        ("default_max_transition", number(cells.SLEWS_NS[-1])),
        ("default_leakage_power_density", number(0.0)),
        ("default_operating_conditions", text(corner.name)),
        ("input_threshold_pct_fall", number(100 * cells.INPUT_THRESHOLD)),
        ("input_threshold_pct_rise", number(100 * cells.INPUT_THRESHOLD)),
        ("output_threshold_pct_fall", number(100 * cells.OUTPUT_THRESHOLD)),
        ("output_threshold_pct_rise", number(100 * cells.OUTPUT_THRESHOLD)),
        ("slew_lower_threshold_pct_fall", number(100 * cells.SLEW_LOWER)),
        ("slew_lower_threshold_pct_rise", number(100 * cells.SLEW_LOWER)),
        ("slew_upper_threshold_pct_fall", number(100 * cells.SLEW_UPPER)),
        ("slew_upper_threshold_pct_rise", number(100 * cells.SLEW_UPPER)),
        ("slew_derate_from_library", number(cells.SLEW_DERATE)),
        ("nom_process", number(1.0)),
        ("nom_temperature", number(corner.temp)),
        ("nom_voltage", number(vdd)),
    ]
    attributes += [("voltage_map", [pin, number(vdd if cells.SUPPLIES[pin] == "power" else 0.0)]) for pin, _ in PG_PINS]
    groups = [
        group("operating_conditions", corner.name, [("voltage", number(vdd)), ("process", number(1.0)),
                                                    ("temperature", number(corner.temp)), ("tree_type", text("balanced_tree"))]),
        group("lu_table_template", DELAY_TEMPLATE, [("variable_1", "input_net_transition"), ("variable_2", "total_output_net_capacitance"),
                                                     ("index_1", [row(cells.SLEWS_NS)]), ("index_2", [row(cells.LOADS_PF)])]),
        group("power_lut_template", ENERGY_TEMPLATE, [("variable_1", "input_transition_time"), ("variable_2", "total_output_net_capacitance"),
                                                       ("index_1", [row(cells.SLEWS_NS)]), ("index_2", [row(cells.LOADS_PF)])]),
    ]
    return attributes, groups


def sdf_condition(levels):
    return " && ".join(pin if level else f"!{pin}" for pin, level in levels.items())


def cell_group(cell, measured):
    """measured: leakage {when: W}, capacitance {(pin, edge): F}, arcs [(pin, output, code, {edge: {delay, slew, energy}})]."""
    leakage = measured["leakage"]
    attributes = [("area", number(cell.area)), ("cell_leakage_power", number(sum(leakage.values()) / len(leakage) / NW))]
    groups = [group("leakage_power", None, [("value", number(watts / NW)), ("when", text(when))]) for when, watts in leakage.items()]
    groups += [group("pg_pin", pin, [(key, text(value)) for key, value in pairs]) for pin, pairs in PG_PINS]

    for pin in cell.inputs:
        rise, fall = (measured["capacitance"][pin, edge] / PF for edge in ("rise", "fall"))
        groups.append(group("pin", pin, [
            ("capacitance", number((rise + fall) / 2)), ("clock", text("false")), ("direction", text("input")),
            ("fall_capacitance", number(fall)), ("max_transition", number(cells.SLEWS_NS[-1])),
            ("related_ground_pin", text("VGND")), ("related_power_pin", text("VPWR")), ("rise_capacitance", number(rise))]))

    for output in cell.outputs:
        arcs = [arc for arc in measured["arcs"] if arc[1] == output]
        powers, timings = [], []
        for pin, _, code, tables in arcs:
            levels = cell.select_levels(code)
            condition = [("when", text(cell.when(code))), ("sdf_cond", text(sdf_condition(levels)))] if levels else []
            powers.append(group("internal_power", None, [
                ("related_pin", text(pin)), *condition[:1]], [
                table(f"{edge}_power", ENERGY_TEMPLATE, tables[edge]["energy"], PJ) for edge in ("fall", "rise")]))
            timings.append(group("timing", None, [
                ("related_pin", text(pin)), *condition, ("timing_sense", text(cells.sense(cell, output, pin))),
                ("timing_type", text("combinational"))], [
                *(table(f"cell_{edge}", DELAY_TEMPLATE, tables[edge]["delay"], NS) for edge in ("fall", "rise")),
                *(table(f"{edge}_transition", DELAY_TEMPLATE, tables[edge]["slew"], NS) for edge in ("fall", "rise"))]))
        slowest = max(value for *_, tables in arcs for edge in tables.values() for line in edge["slew"] for value in line)
        groups.append(group("pin", output, [
            ("direction", text("output")), ("function", text(cell.functions[output])),
            ("max_capacitance", number(cells.LOADS_PF[-1])), ("max_transition", number(slowest / NS)),
            ("power_down_function", text("(!VPWR + VGND)")),
            ("related_ground_pin", text("VGND")), ("related_power_pin", text("VPWR"))], [*powers, *timings]))
    return group("cell", cell.name, attributes, groups)


def library(corner, cell_groups):
    attributes, groups = header(corner)
    return group("library", f"{LIBRARY}__{corner.name}", attributes, [*groups, *cell_groups])


def write(path, whole):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"/* written by char/characterise.py */\n{whole}\n")
