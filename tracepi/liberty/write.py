"""One Liberty file per cell, flavour, corner, supply and threshold set (architecture, section 9).

Everything written here comes from the run's own measurements; from the kit's header only units,
thresholds, derate and the index grid's origin are taken (architecture, section 3). Numbers carry five
significant digits; leakage is written in pW with two decimals (DR11).
"""
from __future__ import annotations

from ..units import sig5, vdd_name

CAP_FF = 1e15      # farad -> fF (capacitive_load_unit 1ff)
TIME_PS = 1e12     # second -> ps (time_unit 1ps)
ENERGY_FJ = 1e15   # joule -> fJ (internal power tables: capacitive_load_unit x voltage_unit^2)
POWER_PW = 1e12    # watt -> pW (leakage_power_unit 1pW)


def library_name(flavour: str, corner: str, vdd: float, thr_name: str) -> str:
    return f"tracepi_{flavour}_{corner}_{vdd_name(vdd)}_{thr_name}"


def _row(xs) -> str:
    return ", ".join(sig5(x) for x in xs)


def _table(kind: str, template: str, values, indent: str) -> list[str]:
    lines = [f"{indent}{kind} ({template}) {{", f"{indent}  values ( \\"]
    rows = [f'{indent}    "{_row(r)}"' for r in values]
    lines += [r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)]
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def header_lines(name: str, h, thr: dict, vdd: float, temp: float, driver: dict, run_id: str) -> list[str]:
    """The library group's opening: units, thresholds, conditions and the two driver waveforms.

    driver = {"index_1": [ps...], "levels": [...], "rise": [[ps...] per slew], "fall": [...]}.
    """
    oc = f"PVT_{vdd_name(vdd).upper()}V_{sig5(temp).replace('-', 'M').replace('.', 'P')}C"
    cap = h.capacitive_load_unit
    pct = lambda x: sig5(100 * x)
    L = [f"/* Written by trace-pi (tracepi/liberty/write.py) from its own ngspice runs, run {run_id}. */",
         f"library ({name}) {{",
         "  delay_model : table_lookup;",
         f'  time_unit : "{h.time_unit}";',
         f'  voltage_unit : "{h.voltage_unit}";',
         f'  current_unit : "{h.current_unit}";',
         f'  leakage_power_unit : "{h.leakage_power_unit}";',
         f'  pulling_resistance_unit : "{h.pulling_resistance_unit}";',
         f"  capacitive_load_unit ({sig5(cap[0])},{cap[1]});",
         f"  voltage_map (VDD, {sig5(vdd)});",
         "  voltage_map (VSS, 0);",
         f"  nom_process : {sig5(h.nom_process)};",
         f"  nom_temperature : {sig5(temp)};",
         f"  nom_voltage : {sig5(vdd)};",
         f"  input_threshold_pct_rise : {pct(thr['input_rise'])};",
         f"  input_threshold_pct_fall : {pct(thr['input_fall'])};",
         f"  output_threshold_pct_rise : {pct(thr['output_rise'])};",
         f"  output_threshold_pct_fall : {pct(thr['output_fall'])};",
         f"  slew_lower_threshold_pct_rise : {pct(thr['slew_lower_rise'])};",
         f"  slew_upper_threshold_pct_rise : {pct(thr['slew_upper_rise'])};",
         f"  slew_lower_threshold_pct_fall : {pct(thr['slew_lower_fall'])};",
         f"  slew_upper_threshold_pct_fall : {pct(thr['slew_upper_fall'])};",
         f"  slew_derate_from_library : {sig5(thr['derate'])};",
         f"  operating_conditions ({oc}) {{",
         f"    process : {sig5(h.nom_process)};",
         f"    temperature : {sig5(temp)};",
         f"    voltage : {sig5(vdd)};",
         "  }",
         f"  default_operating_conditions : {oc};",
         "  lu_table_template (tracepi_driver_template) {",
         "    variable_1 : input_net_transition;",
         "    variable_2 : normalized_voltage;",
         f'    index_1 ("{_row(driver["index_1"])}");',
         f'    index_2 ("{_row(driver["levels"])}");',
         "  }"]
    for edge in ("rise", "fall"):
        L += ["  normalized_driver_waveform (tracepi_driver_template) {",
              f'    driver_waveform_name : "tracepi_driver:{edge}";',
              f'    index_1 ("{_row(driver["index_1"])}");',
              f'    index_2 ("{_row(driver["levels"])}");']
        L += _table("values_holder", "x", driver[edge], "    ")[1:-1]
        L += ["  }"]
    return L


def cell_lines(c: dict) -> list[str]:
    """One cell group. c holds: name, area, index_1, index_2 (ps, fF), leakage (pW, per `when`),
    pins {name: {rise_cap, fall_cap}} (fF), outputs {name: function}, arcs (list of dicts with pin,
    out, sense, when, sdf_cond, tables {cell_rise, rise_transition, cell_fall, fall_transition,
    rise_power, fall_power}, and where measured a receiver model of the related pin {index_1 (ps),
    index_2 (fF), rise: [C1 rows, C2 rows], fall: [C1 rows, C2 rows]} (fF)))."""
    n = c["name"]
    dt, pt, rt = f"tracepi_{n}_delay", f"tracepi_{n}_power", f"tracepi_{n}_receiver"
    grids = {(tuple(a["receiver"]["index_1"]), tuple(a["receiver"]["index_2"])) for a in c["arcs"] if a.get("receiver")}
    if len(grids) > 1:
        raise ValueError(f"{n}: receiver capacitances measured on more than one grid: {sorted(grids)}")
    L = []
    if grids:
        (index_1, index_2), = grids
        L += [f"  lu_table_template ({rt}) {{",
              "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f'    index_1 ("{_row(index_1)}");',
              f'    index_2 ("{_row(index_2)}");',
              "  }"]
    L += [f"  lu_table_template ({dt}) {{",
         "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;",
         f'    index_1 ("{_row(c["index_1"])}");',
         f'    index_2 ("{_row(c["index_2"])}");',
         "  }",
         f"  power_lut_template ({pt}) {{",
         "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;",
         f'    index_1 ("{_row(c["index_1"])}");',
         f'    index_2 ("{_row(c["index_2"])}");',
         "  }",
         f"  cell ({n}) {{",
         f"    area : {sig5(c['area'])};",
         f"    cell_leakage_power : {c['cell_leakage']:.2f};",
         "    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
         "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    for when, pw in c["leakage"]:
        L += ["    leakage_power () {", f'      when : "{when}";', f"      value : {pw:.2f};",
              "      related_pg_pin : VDD;", "    }"]
    for pin, cap in c["pins"].items():
        L += [f"    pin ({pin}) {{", "      direction : input;",
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      capacitance : {sig5((cap['rise'] + cap['fall']) / 2)};",
              f"      rise_capacitance : {sig5(cap['rise'])};",
              f"      fall_capacitance : {sig5(cap['fall'])};",
              '      driver_waveform_rise : "tracepi_driver:rise";',
              '      driver_waveform_fall : "tracepi_driver:fall";', "    }"]
    for out, func in c["outputs"].items():
        L += [f"    pin ({out}) {{", "      direction : output;", f'      function : "{func}";',
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      max_capacitance : {sig5(c['index_2'][-1])};"]
        for a in (a for a in c["arcs"] if a["out"] == out):
            L += ["      timing () {", f'        related_pin : "{a["pin"]}";',
                  f"        timing_sense : {a['sense']};", "        timing_type : combinational;"]
            if a.get("when"):
                L += [f'        when : "{a["when"]}";', f'        sdf_cond : "{a["sdf_cond"]}";']
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                L += _table(kind, dt, a["tables"][kind], "        ")
            if a.get("receiver"):
                for part in (1, 2):
                    for edge in ("rise", "fall"):
                        L += _table(f"receiver_capacitance{part}_{edge}", rt, a["receiver"][edge][part - 1], "        ")
            L += ["      }"]
        for a in (a for a in c["arcs"] if a["out"] == out):
            L += ["      internal_power () {", f'        related_pin : "{a["pin"]}";']
            if a.get("when"):
                L += [f'        when : "{a["when"]}";']
            for kind in ("rise_power", "fall_power"):
                L += _table(kind, pt, a["tables"][kind], "        ")
            L += ["      }"]
        L += ["    }"]
    L += ["  }"]
    return L


def library_text(name: str, h, thr: dict, vdd: float, temp: float, driver: dict, run_id: str, cell: dict) -> str:
    return "\n".join(header_lines(name, h, thr, vdd, temp, driver, run_id) + cell_lines(cell) + ["}"]) + "\n"


def write_cell(path, name: str, h, thr: dict, vdd: float, temp: float, driver: dict, run_id: str,
               cell: dict) -> int:
    """Write one cell's library; returns its size in bytes."""
    text = library_text(name, h, thr, vdd, temp, driver, run_id, cell)
    with open(path, "w") as f:
        f.write(text)
    return len(text.encode())
