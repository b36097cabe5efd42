# ------------------------------------------------------------------------
# liberty.py  small Liberty libraries written for the comparison tests
# ------------------------------------------------------------------------
SLEWS = (0.0186, 0.0966, 0.174)
LOADS = (0.001, 0.0234, 0.0648, 0.3)


def _index(values):
    return '"' + ", ".join(f"{v:g}" for v in values) + '"'


def _table(kind, template, base):
    """A 3 x 4 table holding base + slew + load, so that every point differs."""
    rows = []
    for slew in SLEWS:
        rows.append('"' + ", ".join(f"{base + slew + load:.6g}" for load in LOADS) + '"')
    body = ", \\\n          ".join(rows)
    return (f"        {kind} ({template}) {{\n"
            f"          index_1 ({_index(SLEWS)});\n"
            f"          index_2 ({_index(LOADS)});\n"
            f"          values ( \\\n          {body} \\\n          );\n"
            f"        }}\n")


def _when(when):
    return f'        when : "{when}";\n' if when else ""


def timing(related, rise, fall, when=None, sense=None):
    """A timing group with delays rise and fall and slews half of them."""
    return (f"      timing () {{\n"
            f'        related_pin : "{related}";\n'
            f"        timing_type : combinational;\n"
            + (f"        timing_sense : {sense};\n" if sense else "")
            + _when(when)
            + _table("cell_rise", "delay_3x4", rise)
            + _table("rise_transition", "delay_3x4", rise / 2)
            + _table("cell_fall", "delay_3x4", fall)
            + _table("fall_transition", "delay_3x4", fall / 2)
            + "      }\n")


def power(related, rise, fall, when=None):
    return (f"      internal_power () {{\n"
            f'        related_pin : "{related}";\n'
            + _when(when)
            + _table("rise_power", "energy_3x4", rise)
            + _table("fall_power", "energy_3x4", fall)
            + "      }\n")


def xor2_groups():
    """One timing and one internal_power group per input, as a plain XOR2."""
    return [timing("A", 0.3, 0.2), timing("B", 0.25, 0.15),
            power("A", 0.005, 0.004), power("B", 0.003, 0.002)]


def cell(name, groups=None, area=14.5152, leakage=184.817):
    """A two-input cell with output X; groups are the texts of X's groups."""
    groups = xor2_groups() if groups is None else groups
    return (f"  cell ({name}) {{\n"
            f"    area : {area};\n"
            f"    cell_leakage_power : {leakage};\n"
            f"    pin (X) {{\n"
            f'      direction : "output";\n'
            f'      function : "(A^B)";\n'
            + "".join(groups)
            + "    }\n"
            + "".join(f"    pin ({pin}) {{\n"
                      f'      direction : "input";\n'
                      f"      capacitance : 0.0057;\n"
                      f"    }}\n" for pin in ("A", "B"))
            + "  }\n")


def library(cells, name="case", leakage_unit="1pW", nom_voltage=1.2,
            revision="$Revision: 0.1.4 $"):
    """A library of the kit's units holding the cell texts cells."""
    thresholds = "".join(f"  {kind}_{edge} : {value};\n"
                         for kind, value in (("input_threshold_pct", 50),
                                             ("output_threshold_pct", 50),
                                             ("slew_lower_threshold_pct", 20),
                                             ("slew_upper_threshold_pct", 80))
                         for edge in ("rise", "fall"))
    templates = "".join(f"  {group} ({template}) {{\n"
                        f"    variable_1 : {slew_axis};\n"
                        f"    variable_2 : total_output_net_capacitance;\n"
                        f"    index_1 ({_index(SLEWS)});\n"
                        f"    index_2 ({_index(LOADS)});\n"
                        f"  }}\n"
                        for group, template, slew_axis in (
                            ("lu_table_template", "delay_3x4", "input_net_transition"),
                            ("power_lut_template", "energy_3x4", "input_transition_time")))
    return (f"library ({name}) {{\n"
            f'  revision : "{revision}";\n'
            f"  delay_model : table_lookup;\n"
            f"  capacitive_load_unit (1,pf);\n"
            f'  leakage_power_unit : "{leakage_unit}";\n'
            f'  time_unit : "1ns";\n'
            f'  voltage_unit : "1V";\n'
            f"  nom_temperature : 25;\n"
            f"  nom_voltage : {nom_voltage};\n"
            + thresholds + templates + "".join(cells) + "}\n")


def write(path, text):
    path.write_text(text)
    return str(path)
