/* Made-up numbers for trace-pi's tests: no cell's timing, no value of any shipped library.
   Each table is a + b * slew + c * load, with a, b and c picked for the tests. */
library (tracepi_sta_cells) {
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
  cell (INVx1_ASAP7_75t_R) {
    area : 0.044;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.53;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 30;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tracepi_delay_3x3) {
          values ("12.10, 22.42, 74.02", \
                "19.66, 29.98, 81.58", \
                "49.90, 60.22, 111.82");
        }
        cell_fall (tracepi_delay_3x3) {
          values ("10.26, 19.14, 63.54", \
                "16.38, 25.26, 69.66", \
                "40.86, 49.74, 94.14");
        }
        rise_transition (tracepi_delay_3x3) {
          values ("15.06, 34.02, 128.82", \
                "19.02, 37.98, 132.78", \
                "34.86, 53.82, 148.62");
        }
        fall_transition (tracepi_delay_3x3) {
          values ("13.04, 28.88, 108.08", \
                "16.28, 32.12, 111.32", \
                "29.24, 45.08, 124.28");
        }
      }
    }
  }
  cell (NAND2xp33_ASAP7_75t_R) {
    area : 0.058;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.47;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.51;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!(A B)";
      max_capacitance : 30;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tracepi_delay_3x3) {
          values ("14.82, 27.06, 88.26", \
                "23.10, 35.34, 96.54", \
                "56.22, 68.46, 129.66");
        }
        cell_fall (tracepi_delay_3x3) {
          values ("17.00, 31.88, 106.28", \
                "23.84, 38.72, 113.12", \
                "51.20, 66.08, 140.48");
        }
        rise_transition (tracepi_delay_3x3) {
          values ("18.02, 40.34, 151.94", \
                "22.34, 44.66, 156.26", \
                "39.62, 61.94, 173.54");
        }
        fall_transition (tracepi_delay_3x3) {
          values ("20.44, 45.40, 170.20", \
                "24.04, 49.00, 173.80", \
                "38.44, 63.40, 188.20");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tracepi_delay_3x3) {
          values ("16.44, 28.68, 89.88", \
                "25.08, 37.32, 98.52", \
                "59.64, 71.88, 133.08");
        }
        cell_fall (tracepi_delay_3x3) {
          values ("18.62, 33.50, 107.90", \
                "25.82, 40.70, 115.10", \
                "54.62, 69.50, 143.90");
        }
        rise_transition (tracepi_delay_3x3) {
          values ("18.52, 40.84, 152.44", \
                "22.84, 45.16, 156.76", \
                "40.12, 62.44, 174.04");
        }
        fall_transition (tracepi_delay_3x3) {
          values ("20.94, 45.90, 170.70", \
                "24.54, 49.50, 174.30", \
                "38.94, 63.90, 188.70");
        }
      }
    }
  }
}
