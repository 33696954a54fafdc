/* Made-up numbers for trace-pi's tests: no cell's timing, no value of any shipped library.
   AOI21xp33 whose arc from B has a timing group for each state of A1 and A2 in which B switches Y,
   split by `when`, 4 ps apart. Each table is a + b * slew + c * load. */
library (tracepi_state_arcs) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 320;
  operating_conditions (tracepi_test) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : tracepi_test;
  lu_table_template (tracepi_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("12, 48, 192");
    index_2 ("0.6, 3, 15");
  }
  cell (AOI21xp33_ASAP7_75t_R) {
    area : 0.087;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.52;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.55;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "(!A1 * !B) + (!A2 * !B)";
      max_capacitance : 30;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tracepi_delay_3x3) {
          values ("28.00, 40.00, 100.00", \
                "37.00, 49.00, 109.00", \
                "73.00, 85.00, 145.00");
        }
        cell_fall (tracepi_delay_3x3) {
          values ("23.10, 33.90, 87.90", \
                "30.30, 41.10, 95.10", \
                "59.10, 69.90, 123.90");
        }
        rise_transition (tracepi_delay_3x3) {
          values ("25.00, 46.60, 154.60", \
                "35.80, 57.40, 165.40", \
                "79.00, 100.60, 208.60");
        }
        fall_transition (tracepi_delay_3x3) {
          values ("21.80, 41.00, 137.00", \
                "30.80, 50.00, 146.00", \
                "66.80, 86.00, 182.00");
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tracepi_delay_3x3) {
          values ("29.00, 41.00, 101.00", \
                "38.00, 50.00, 110.00", \
                "74.00, 86.00, 146.00");
        }
        cell_fall (tracepi_delay_3x3) {
          values ("24.10, 34.90, 88.90", \
                "31.30, 42.10, 96.10", \
                "60.10, 70.90, 124.90");
        }
        rise_transition (tracepi_delay_3x3) {
          values ("26.00, 47.60, 155.60", \
                "36.80, 58.40, 166.40", \
                "80.00, 101.60, 209.60");
        }
        fall_transition (tracepi_delay_3x3) {
          values ("22.80, 42.00, 138.00", \
                "31.80, 51.00, 147.00", \
                "67.80, 87.00, 183.00");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1 * !A2)";
        sdf_cond : "(~A1 * ~A2)";
        cell_rise (tracepi_delay_3x3) {
          values ("36.00, 48.00, 108.00", \
                "45.00, 57.00, 117.00", \
                "81.00, 93.00, 153.00");
        }
        cell_fall (tracepi_delay_3x3) {
          values ("31.10, 41.90, 95.90", \
                "38.30, 49.10, 103.10", \
                "67.10, 77.90, 131.90");
        }
        rise_transition (tracepi_delay_3x3) {
          values ("33.00, 54.60, 162.60", \
                "43.80, 65.40, 173.40", \
                "87.00, 108.60, 216.60");
        }
        fall_transition (tracepi_delay_3x3) {
          values ("29.80, 49.00, 145.00", \
                "38.80, 58.00, 154.00", \
                "74.80, 94.00, 190.00");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A1 * A2)";
        sdf_cond : "(~A1 * A2)";
        cell_rise (tracepi_delay_3x3) {
          values ("32.00, 44.00, 104.00", \
                "41.00, 53.00, 113.00", \
                "77.00, 89.00, 149.00");
        }
        cell_fall (tracepi_delay_3x3) {
          values ("27.10, 37.90, 91.90", \
                "34.30, 45.10, 99.10", \
                "63.10, 73.90, 127.90");
        }
        rise_transition (tracepi_delay_3x3) {
          values ("29.00, 50.60, 158.60", \
                "39.80, 61.40, 169.40", \
                "83.00, 104.60, 212.60");
        }
        fall_transition (tracepi_delay_3x3) {
          values ("25.80, 45.00, 141.00", \
                "34.80, 54.00, 150.00", \
                "70.80, 90.00, 186.00");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(A1 * !A2)";
        sdf_cond : "(A1 * ~A2)";
        cell_rise (tracepi_delay_3x3) {
          values ("28.00, 40.00, 100.00", \
                "37.00, 49.00, 109.00", \
                "73.00, 85.00, 145.00");
        }
        cell_fall (tracepi_delay_3x3) {
          values ("23.10, 33.90, 87.90", \
                "30.30, 41.10, 95.10", \
                "59.10, 69.90, 123.90");
        }
        rise_transition (tracepi_delay_3x3) {
          values ("25.00, 46.60, 154.60", \
                "35.80, 57.40, 165.40", \
                "79.00, 100.60, 208.60");
        }
        fall_transition (tracepi_delay_3x3) {
          values ("21.80, 41.00, 137.00", \
                "30.80, 50.00, 146.00", \
                "66.80, 86.00, 182.00");
        }
      }
    }
  }
}
