# ----------------------------------------------------------------------------
# liberty.py : Liberty writer and reader for the Uprise cells
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass, field

from uprise import frame, topologies
from uprise.layout import column


class LibertyError(ValueError):
    pass


TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER = ("rise_power", "fall_power")


@dataclass
class Cell:
    """leakage maps a when condition ("" for a cell with no input) to nW; tables are rows by input transition."""
    name: str
    area: float
    leakage: dict
    capacitance: tuple = None
    tables: dict = field(default_factory=dict)


def area(name):
    """Frame area in um2: one frame per cell, one per position in a column."""
    for topology in topologies.built():
        if name == topology.cell:
            return round(frame.WIDTH * frame.HEIGHT, 6)
        if topology.kind == "slice" and name == topology.column:
            return round(frame.WIDTH * frame.HEIGHT * len(column.positions(topology)), 6)
    raise LibertyError(f"{name} is not a cell of the library")


# ============================================================================
# Writer
# ============================================================================

def number(value):
    return f"{value:.6g}"


def row(values):
    return ", ".join(number(value) for value in values)


def table(name, template, slews, loads, values, indent):
    """values[i][j] belongs to index_1[i] (input transition) and index_2[j] (load)."""
    if len(values) != len(slews) or any(len(line) != len(loads) for line in values):
        raise LibertyError(f"{name} has {len(values)} rows of {[len(line) for line in values]}, "
                           f"not {len(slews)} of {len(loads)}")
    pad = " " * indent
    body = (", \\\n" + pad + "            ").join(f'"{row(line)}"' for line in values)
    return [f'{pad}{name} ("{template}") {{',
            f'{pad}    index_1 ("{row(slews)}");',
            f'{pad}    index_2 ("{row(loads)}");',
            f"{pad}    values ({body});",
            f"{pad}}}"]


def write(name, corner, process, temp, vdd, slews, loads, cells, header):
    lines = [
        f"/* {header} */",
        f'library ("{name}") {{',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    pulling_resistance_unit : "1kohm";',
        '    leakage_power_unit : "1nW";',
        '    capacitive_load_unit (1.0, "pf");',
        f"    nom_process : 1.0;",
        f"    nom_temperature : {number(temp)};",
        f"    nom_voltage : {number(vdd)};",
        f'    operating_conditions ("{corner}") {{',
        f"        process : 1.0;",
        f"        temperature : {number(temp)};",
        f"        voltage : {number(vdd)};",
        "    }",
        f'    default_operating_conditions : "{corner}";',
        '    voltage_map ("VPWR", ' + number(vdd) + ");",
        '    voltage_map ("VGND", 0.0);',
        "    input_threshold_pct_rise : 50.0;",
        "    input_threshold_pct_fall : 50.0;",
        "    output_threshold_pct_rise : 50.0;",
        "    output_threshold_pct_fall : 50.0;",
        "    slew_lower_threshold_pct_rise : 20.0;",
        "    slew_upper_threshold_pct_rise : 80.0;",
        "    slew_lower_threshold_pct_fall : 20.0;",
        "    slew_upper_threshold_pct_fall : 80.0;",
        "    slew_derate_from_library : 1.0;",
        "    default_max_transition : " + number(max(slews)) + ";",
        '    lu_table_template ("delay_template") {',
        "        variable_1 : input_net_transition;",
        "        variable_2 : total_output_net_capacitance;",
        f'        index_1 ("{row(slews)}");',
        f'        index_2 ("{row(loads)}");',
        "    }",
        '    power_lut_template ("energy_template") {',
        "        variable_1 : input_transition_time;",
        "        variable_2 : total_output_net_capacitance;",
        f'        index_1 ("{row(slews)}");',
        f'        index_2 ("{row(loads)}");',
        "    }",
    ]
    for cell in cells:
        lines += cell_lines(cell, slews, loads)
    lines += ["}", ""]
    return "\n".join(lines)


def cell_lines(cell, slews, loads):
    leakages = list(cell.leakage.values())
    lines = [
        "",
        f'    cell ("{cell.name}") {{',
        f"        area : {number(cell.area)};",
        f"        cell_leakage_power : {number(sum(leakages) / len(leakages))};",
    ]
    for when, value in cell.leakage.items():
        lines += ["        leakage_power () {"]
        if when:
            lines.append(f'            when : "{when}";')
        lines += [f"            value : {number(value)};", '            related_pg_pin : "VPWR";', "        }"]
    lines += [
        '        pg_pin ("VGND") {',
        '            pg_type : "primary_ground";',
        '            voltage_name : "VGND";',
        "        }",
        '        pg_pin ("VPWR") {',
        '            pg_type : "primary_power";',
        '            voltage_name : "VPWR";',
        "        }",
    ]
    if cell.capacitance is None:
        return lines + ["    }"]

    rise, fall = cell.capacitance
    lines += [
        '        pin ("A") {',
        '            direction : "input";',
        f"            capacitance : {number((rise + fall) / 2)};",
        f"            rise_capacitance : {number(rise)};",
        f"            fall_capacitance : {number(fall)};",
        '            related_ground_pin : "VGND";',
        '            related_power_pin : "VPWR";',
        "        }",
        '        pin ("X") {',
        '            direction : "output";',
        '            function : "A";',
        '            related_ground_pin : "VGND";',
        '            related_power_pin : "VPWR";',
        f"            max_capacitance : {number(max(loads))};",
        "            timing () {",
        '                related_pin : "A";',
        '                timing_sense : "positive_unate";',
        '                timing_type : "combinational";',
    ]
    for name in TABLES:
        lines += table(name, "delay_template", slews, loads, cell.tables[name], 16)
    lines += ["            }", "            internal_power () {", '                related_pin : "A";']
    for name in POWER:
        lines += table(name, "energy_template", slews, loads, cell.tables[name], 16)
    lines += ["            }", "        }", "    }"]
    return lines


# ============================================================================
# Reader
# ============================================================================

def numbers(text, where):
    try:
        return [float(value) for value in text.replace('"', " ").replace(",", " ").replace("\\", " ").split()]
    except ValueError:
        raise LibertyError(f"cannot read the numbers of {where}: {text.strip()[:60]!r}") from None


def blocks(text, keyword):
    """(name, body) of every `keyword ("name") { ... }` group at the next level, braces matched."""
    result = []
    for match in re.finditer(rf'\b{keyword}\s*\(\s*"?([^")]*)"?\s*\)\s*\{{', text):
        depth, index = 1, match.end()
        while depth and index < len(text):
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        if depth:
            raise LibertyError(f"{keyword} {match.group(1)} is not closed")
        result.append((match.group(1), text[match.end():index - 1]))
    return result


def attribute(text, name, where):
    match = re.search(rf"\b{name}\s*:\s*([^;]+);", text)
    if not match:
        raise LibertyError(f"{where} has no {name}")
    value = match.group(1).strip().strip('"')
    return value


def read_table(text, name, where):
    found = blocks(text, name)
    if len(found) != 1:
        raise LibertyError(f"{where} has {len(found)} {name} tables, not one")
    body = found[0][1]
    indices = []
    for index in ("index_1", "index_2"):
        match = re.search(rf"{index}\s*\(([^)]*)\)", body)
        if not match:
            raise LibertyError(f"{where} {name} has no {index}")
        indices.append(numbers(match.group(1), f"{where} {name} {index}"))
    slews, loads = indices
    match = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not match:
        raise LibertyError(f"{where} {name} has no values")
    rows = [numbers(line, f"{where} {name} values") for line in re.findall(r'"([^"]*)"', match.group(1))]
    if len(rows) != len(slews) or any(len(line) != len(loads) for line in rows):
        raise LibertyError(f"{where} {name} has {len(rows)} rows for {len(slews)} input transitions "
                           f"and {len(loads)} loads")
    return {"index_1": slews, "index_2": loads, "values": rows}


def read(text):
    """Cells of a library: area, leakage by condition, A's capacitance and the A to X tables."""
    libraries = blocks(text, "library")
    if len(libraries) != 1:
        raise LibertyError(f"the file holds {len(libraries)} libraries, not one")
    name, body = libraries[0]
    result = {"name": name, "corner": attribute(body, "default_operating_conditions", name), "cells": {}}
    for cell_name, cell_body in blocks(body, "cell"):
        where = f"cell {cell_name}"
        cell = {"area": float(attribute(cell_body, "area", where)),
                "leakage": float(attribute(cell_body, "cell_leakage_power", where)), "pins": {}}
        for pin_name, pin_body in blocks(cell_body, "pin"):
            pin = {"direction": attribute(pin_body, "direction", f"{where} pin {pin_name}")}
            if pin["direction"] == "input":
                pin["capacitance"] = float(attribute(pin_body, "capacitance", f"{where} pin {pin_name}"))
            else:
                pin["tables"] = {table_name: read_table(pin_body, table_name, f"{where} pin {pin_name}")
                                 for table_name in TABLES + POWER}
            cell["pins"][pin_name] = pin
        result["cells"][cell_name] = cell
    return result


def lookup(table_read, slew, load):
    """The value at a grid point; a point off the grid is refused, never interpolated."""
    try:
        i = table_read["index_1"].index(slew)
        j = table_read["index_2"].index(load)
    except ValueError:
        raise LibertyError(f"{slew} ns, {load} pF is not a grid point of the table") from None
    return table_read["values"][i][j]


def interpolate(table_read, slew, load):
    """Bilinear within the grid; a point outside it is refused."""
    slews, loads, values = table_read["index_1"], table_read["index_2"], table_read["values"]
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise LibertyError(f"{slew} ns, {load} pF lies outside the table's grid")
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew) if slew < slews[-1] else len(slews) - 2
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load) if load < loads[-1] else len(loads) - 2
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
