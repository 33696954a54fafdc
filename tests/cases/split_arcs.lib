/* Made-up numbers for trace-pi's tests: no cell's timing, no value of any shipped library.
   XNOR2xp5 with each input's two senses in timing groups of their own, split by `when` as
   trace-pi writes a non-unate pair. Each table is a + b * slew + c * load. */
library (tracepi_split_arcs) {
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
  cell (XNOR2xp5_ASAP7_75t_R) {
    area : 0.087;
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
      capacitance : 0.62;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 0.58;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "(!A * !B) + (A * B)";
      max_capacitance : 30;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(B)";
        sdf_cond : "(B)";
        cell_rise (tracepi_delay_3x3) {
          values ("25.82, 38.06, 99.26", \
                "34.10, 46.34, 107.54", \
                "67.22, 79.46, 140.66");
        }
        cell_fall (tracepi_delay_3x3) {
          values ("28.00, 42.88, 117.28", \
                "34.84, 49.72, 124.12", \
                "62.20, 77.08, 151.48");
        }
        rise_transition (tracepi_delay_3x3) {
          values ("23.02, 45.34, 156.94", \
                "27.34, 49.66, 161.26", \
                "44.62, 66.94, 178.54");
        }
        fall_transition (tracepi_delay_3x3) {
          values ("24.44, 49.40, 174.20", \
                "28.04, 53.00, 177.80", \
                "42.44, 67.40, 192.20");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!B)";
        sdf_cond : "(~B)";
        cell_rise (tracepi_delay_3x3) {
          values ("22.82, 35.06, 96.26", \
                "31.10, 43.34, 104.54", \
                "64.22, 76.46, 137.66");
        }
        cell_fall (tracepi_delay_3x3) {
          values ("25.00, 39.88, 114.28", \
                "31.84, 46.72, 121.12", \
                "59.20, 74.08, 148.48");
        }
        rise_transition (tracepi_delay_3x3) {
          values ("20.02, 42.34, 153.94", \
                "24.34, 46.66, 158.26", \
                "41.62, 63.94, 175.54");
        }
        fall_transition (tracepi_delay_3x3) {
          values ("21.44, 46.40, 171.20", \
                "25.04, 50.00, 174.80", \
                "39.44, 64.40, 189.20");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(A)";
        sdf_cond : "(A)";
        cell_rise (tracepi_delay_3x3) {
          values ("26.82, 39.06, 100.26", \
                "35.10, 47.34, 108.54", \
                "68.22, 80.46, 141.66");
        }
        cell_fall (tracepi_delay_3x3) {
          values ("29.00, 43.88, 118.28", \
                "35.84, 50.72, 125.12", \
                "63.20, 78.08, 152.48");
        }
        rise_transition (tracepi_delay_3x3) {
          values ("24.02, 46.34, 157.94", \
                "28.34, 50.66, 162.26", \
                "45.62, 67.94, 179.54");
        }
        fall_transition (tracepi_delay_3x3) {
          values ("25.44, 50.40, 175.20", \
                "29.04, 54.00, 178.80", \
                "43.44, 68.40, 193.20");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(!A)";
        sdf_cond : "(~A)";
        cell_rise (tracepi_delay_3x3) {
          values ("23.82, 36.06, 97.26", \
                "32.10, 44.34, 105.54", \
                "65.22, 77.46, 138.66");
        }
        cell_fall (tracepi_delay_3x3) {
          values ("26.00, 40.88, 115.28", \
                "32.84, 47.72, 122.12", \
                "60.20, 75.08, 149.48");
        }
        rise_transition (tracepi_delay_3x3) {
          values ("21.02, 43.34, 154.94", \
                "25.34, 47.66, 159.26", \
                "42.62, 64.94, 176.54");
        }
        fall_transition (tracepi_delay_3x3) {
          values ("22.44, 47.40, 172.20", \
                "26.04, 51.00, 175.80", \
                "40.44, 65.40, 190.20");
        }
      }
    }
  }
}
