/* Written by trace-pi (tracepi/liberty/write.py) from its own ngspice runs, run sweep-20261220T003259Z-8d334cfa. */
library (tracepi_R_TT_0p45_kit) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.45);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.45;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  operating_conditions (PVT_0P45V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.45;
  }
  default_operating_conditions : PVT_0P45V_25C;
  lu_table_template (tracepi_driver_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("11.466, 22.932, 45.863, 91.726, 183.45, 366.9, 733.81");
    index_2 ("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
  }
  normalized_driver_waveform (tracepi_driver_template) {
    driver_waveform_name : "tracepi_driver:rise";
    index_1 ("11.466, 22.932, 45.863, 91.726, 183.45, 366.9, 733.81");
    index_2 ("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
      values ( \
        "0, 0.093236, 0.36493, 0.79828, 1.2153, 1.6211, 2.4074, 3.166, 3.9108, 4.6769, 5.5478, 6.8189, 8.1164, 12.264, 14.195, 16.142, 17.592", \
        "0, 0.18647, 0.72986, 1.5966, 2.4307, 3.2421, 4.8147, 6.3321, 7.8217, 9.3539, 11.096, 13.638, 16.233, 24.529, 28.389, 32.284, 35.184", \
        "0, 0.37294, 1.4597, 3.193, 4.8612, 6.4841, 9.6292, 12.664, 15.643, 18.707, 22.191, 27.275, 32.465, 49.056, 56.777, 64.567, 70.366", \
        "0, 0.74587, 2.9194, 6.3861, 9.7224, 12.968, 19.258, 25.328, 31.286, 37.415, 44.382, 54.55, 64.93, 98.112, 113.55, 129.13, 140.73", \
        "0, 1.4917, 5.8387, 12.772, 19.445, 25.936, 38.516, 50.655, 62.571, 74.829, 88.762, 109.1, 129.86, 196.22, 227.11, 258.27, 281.46", \
        "0, 2.9835, 11.677, 25.544, 38.889, 51.872, 77.033, 101.31, 125.14, 149.66, 177.52, 218.2, 259.72, 392.44, 454.21, 516.53, 562.92", \
        "0, 5.967, 23.355, 51.089, 77.78, 103.75, 154.07, 202.62, 250.29, 299.32, 355.05, 436.4, 519.44, 784.9, 908.44, 1033.1, 1125.9" \
      );
  }
  normalized_driver_waveform (tracepi_driver_template) {
    driver_waveform_name : "tracepi_driver:fall";
    index_1 ("11.466, 22.932, 45.863, 91.726, 183.45, 366.9, 733.81");
    index_2 ("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
      values ( \
        "0, 0.15212, 0.58989, 1.2721, 1.9113, 2.518, 3.6542, 4.711, 5.7301, 6.7731, 7.9299, 9.4164, 10.536, 12.738, 19.16, 22.03, 23.821", \
        "0, 0.30424, 1.1798, 2.5442, 3.8226, 5.036, 7.3085, 9.422, 11.46, 13.546, 15.86, 18.833, 21.073, 25.476, 38.32, 44.06, 47.642", \
        "0, 0.60847, 2.3595, 5.0884, 7.645, 10.072, 14.617, 18.844, 22.92, 27.092, 31.719, 37.665, 42.144, 50.951, 76.639, 88.118, 95.282", \
        "0, 1.2169, 4.719, 10.177, 15.29, 20.144, 29.233, 37.687, 45.84, 54.184, 63.438, 75.33, 84.288, 101.9, 153.28, 176.24, 190.56", \
        "0, 2.4338, 9.4379, 20.353, 30.58, 40.287, 58.466, 75.373, 91.679, 108.37, 126.87, 150.66, 168.57, 203.8, 306.55, 352.47, 381.12", \
        "0, 4.8677, 18.876, 40.706, 61.159, 80.574, 116.93, 150.75, 183.36, 216.73, 253.75, 301.32, 337.15, 407.61, 613.1, 704.94, 762.25", \
        "0, 9.7355, 37.752, 81.414, 122.32, 161.15, 233.87, 301.5, 366.72, 433.47, 507.51, 602.64, 674.31, 815.22, 1226.2, 1409.9, 1524.5" \
      );
  }
  lu_table_template (tracepi_BUFx4_ASAP7_75t_R_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("11.466, 22.932, 45.863, 91.726, 183.45, 366.9, 733.81");
    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
  }
  power_lut_template (tracepi_BUFx4_ASAP7_75t_R_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("11.466, 22.932, 45.863, 91.726, 183.45, 366.9, 733.81");
    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
  }
  cell (BUFx4_ASAP7_75t_R) {
    area : 0.10206;
    cell_leakage_power : 73.69;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "(!A * !Y)";
      value : 80.37;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(A * Y)";
      value : 67.01;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.49415;
      rise_capacitance : 0.49298;
      fall_capacitance : 0.49532;
      driver_waveform_rise : "tracepi_driver:rise";
      driver_waveform_fall : "tracepi_driver:fall";
    }
    pin (Y) {
      direction : output;
      function : "(A)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 184.32;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (tracepi_BUFx4_ASAP7_75t_R_delay) {
          values ( \
            "70.818, 81.389, 100.02, 135.11, 203.91, 340.77, 614.12", \
            "77.292, 87.847, 106.47, 141.58, 210.39, 347.32, 620.66", \
            "90.227, 100.76, 119.4, 154.56, 223.44, 360.36, 633.76", \
            "114.91, 125.47, 144.11, 179.26, 248.15, 385.07, 658.45", \
            "150.99, 162.28, 181.26, 216.32, 284.89, 421.52, 694.9", \
            "199.34, 211.41, 231.23, 266.69, 335.46, 471.75, 744.39", \
            "279.51, 292.32, 312.67, 348.49, 417.43, 554.03, 826.77" \
          );
        }
        rise_transition (tracepi_BUFx4_ASAP7_75t_R_delay) {
          values ( \
            "35.661, 52.252, 85.344, 152.35, 287.8, 560.13, 1105.5", \
            "35.708, 52.272, 85.356, 152.33, 287.75, 560.13, 1105.4", \
            "35.756, 52.282, 85.384, 152.34, 287.82, 560.22, 1105.6", \
            "37.225, 53.084, 85.894, 152.52, 287.76, 560.19, 1105.4", \
            "44.984, 59.597, 90.364, 155.06, 288.71, 560.38, 1105.4", \
            "53.314, 67.937, 97.232, 160.16, 291.97, 561.79, 1106", \
            "60.121, 73.776, 102.56, 165.69, 296.42, 564.71, 1107.8" \
          );
        }
        cell_fall (tracepi_BUFx4_ASAP7_75t_R_delay) {
          values ( \
            "86.554, 96.337, 112.3, 140.33, 193.12, 296.58, 502.38", \
            "93.953, 103.71, 119.69, 147.82, 200.78, 304.43, 510.28", \
            "108.59, 118.35, 134.37, 162.59, 215.84, 320.01, 526.36", \
            "134.79, 144.8, 160.92, 189.14, 242.47, 347.01, 553.84", \
            "171.63, 182.29, 199.16, 227.98, 281.51, 386.06, 594.04", \
            "231.5, 242.61, 260.02, 289.33, 343.18, 448.08, 656.32", \
            "330.69, 343, 361.43, 391.46, 445.54, 550.37, 758.74" \
          );
        }
        fall_transition (tracepi_BUFx4_ASAP7_75t_R_delay) {
          values ( \
            "37.664, 50.1, 74.107, 121.69, 217.83, 412.42, 803.7", \
            "37.731, 50.173, 74.11, 121.65, 217.85, 412.55, 804.08", \
            "37.838, 50.232, 74.152, 121.67, 217.87, 412.21, 804.04", \
            "40.983, 52.646, 75.757, 122.52, 218.21, 412.68, 803.77", \
            "47.632, 58.633, 81.578, 126.84, 220.71, 413.74, 804.2", \
            "54.167, 64.041, 85.879, 131.7, 225.35, 416.35, 805.71", \
            "63.399, 74.035, 94.862, 138.37, 230.65, 420.78, 808.43" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (tracepi_BUFx4_ASAP7_75t_R_power) {
          values ( \
            "0.27453, 0.28365, 0.2895, 0.28354, 0.25442, 0.18401, 0.035769", \
            "0.27358, 0.28223, 0.29001, 0.28972, 0.26783, 0.20322, 0.058596", \
            "0.26934, 0.27727, 0.28608, 0.29191, 0.28249, 0.23189, 0.098126", \
            "0.2637, 0.27135, 0.28043, 0.28882, 0.29075, 0.26492, 0.15874", \
            "0.25952, 0.26673, 0.27517, 0.28382, 0.29053, 0.28773, 0.23267", \
            "0.25509, 0.26164, 0.26983, 0.27844, 0.28568, 0.29053, 0.2816", \
            "0.25066, 0.25652, 0.26332, 0.27116, 0.28022, 0.28627, 0.28918" \
          );
        }
        fall_power (tracepi_BUFx4_ASAP7_75t_R_power) {
          values ( \
            "0.4123, 0.42857, 0.44238, 0.45497, 0.46684, 0.47605, 0.482", \
            "0.41653, 0.42805, 0.43894, 0.45004, 0.46387, 0.47767, 0.48789", \
            "0.41391, 0.42375, 0.43407, 0.44338, 0.45621, 0.47508, 0.49362", \
            "0.40957, 0.41884, 0.42907, 0.43793, 0.44627, 0.46393, 0.49276", \
            "0.40498, 0.41339, 0.42308, 0.43234, 0.43932, 0.448, 0.47535", \
            "0.39985, 0.40738, 0.41631, 0.42566, 0.43369, 0.43936, 0.4503", \
            "0.39567, 0.40211, 0.40988, 0.41869, 0.42736, 0.43434, 0.43926" \
          );
        }
      }
    }
  }
}
