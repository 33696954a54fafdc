/* Written by trace-pi (tracepi/liberty/write.py) from its own ngspice runs, run sweep-20261221T140653Z-37dd786d. */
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
  lu_table_template (tracepi_BUFx4_ASAP7_75t_R_receiver) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("22.932, 91.726, 366.9");
    index_2 ("2.88, 11.52, 46.08");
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
      capacitance : 0.49367;
      rise_capacitance : 0.49363;
      fall_capacitance : 0.4937;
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
            "70.824, 81.392, 100.02, 135.11, 203.93, 340.82, 614.23", \
            "77.301, 87.853, 106.48, 141.6, 210.42, 347.31, 620.73", \
            "90.232, 100.77, 119.41, 154.56, 223.43, 360.34, 633.74", \
            "114.91, 125.46, 144.11, 179.27, 248.16, 385.12, 658.53", \
            "151.06, 162.3, 181.26, 216.35, 284.95, 421.7, 695.03", \
            "199.26, 211.37, 231.11, 266.69, 335.49, 471.79, 744.56", \
            "279.95, 292.67, 312.9, 348.74, 417.71, 554.41, 827.14" \
          );
        }
        rise_transition (tracepi_BUFx4_ASAP7_75t_R_delay) {
          values ( \
            "35.648, 52.185, 85.314, 152.36, 287.79, 560.07, 1105.5", \
            "35.662, 52.219, 85.321, 152.31, 287.81, 560.14, 1105.5", \
            "35.734, 52.258, 85.333, 152.37, 287.82, 560.22, 1105.6", \
            "36.85, 53.008, 85.721, 152.51, 287.85, 560.11, 1105.4", \
            "44.042, 58.867, 89.884, 154.71, 288.66, 560.37, 1105.6", \
            "50.714, 65.471, 95.966, 159.78, 291.88, 561.74, 1106.2", \
            "57.266, 71.331, 100.86, 163.79, 295.56, 564.54, 1107.7" \
          );
        }
        cell_fall (tracepi_BUFx4_ASAP7_75t_R_delay) {
          values ( \
            "86.635, 96.396, 112.38, 140.57, 193.93, 298.86, 507.76", \
            "93.97, 103.73, 119.72, 147.93, 201.3, 306.21, 515.14", \
            "108.6, 118.36, 134.38, 162.62, 216, 320.95, 529.85", \
            "134.82, 144.82, 160.94, 189.17, 242.53, 347.45, 556.35", \
            "171.64, 182.3, 199.17, 228.01, 281.55, 386.08, 594.66", \
            "231.61, 242.74, 260.09, 289.37, 343.26, 448.18, 656.59", \
            "331.08, 343.27, 361.62, 391.62, 445.76, 550.56, 759.07" \
          );
        }
        fall_transition (tracepi_BUFx4_ASAP7_75t_R_delay) {
          values ( \
            "37.648, 50.09, 74.017, 121.56, 217.81, 412.49, 803.97", \
            "37.676, 50.117, 74.027, 121.59, 217.81, 412.45, 803.97", \
            "37.763, 50.175, 74.074, 121.61, 217.79, 412.47, 803.97", \
            "40.665, 52.404, 75.592, 122.46, 218.06, 412.52, 803.98", \
            "46.09, 57.896, 80.731, 126.64, 220.67, 413.69, 804.36", \
            "51.09, 62.599, 85.093, 130.63, 224.4, 416.25, 805.66", \
            "61.26, 72.137, 93.481, 137.4, 229.32, 420.03, 808.12" \
          );
        }
        receiver_capacitance1_rise (tracepi_BUFx4_ASAP7_75t_R_receiver) {
          values ( \
            "0.34941, 0.34955, 0.34965", \
            "0.35215, 0.35214, 0.35215", \
            "0.356, 0.35601, 0.35599" \
          );
        }
        receiver_capacitance1_fall (tracepi_BUFx4_ASAP7_75t_R_receiver) {
          values ( \
            "0.34191, 0.34212, 0.3422", \
            "0.34514, 0.34515, 0.34517", \
            "0.34873, 0.34873, 0.34874" \
          );
        }
        receiver_capacitance2_rise (tracepi_BUFx4_ASAP7_75t_R_receiver) {
          values ( \
            "0.36649, 0.36582, 0.36533", \
            "0.4934, 0.49152, 0.49019", \
            "0.68949, 0.6779, 0.68895" \
          );
        }
        receiver_capacitance2_fall (tracepi_BUFx4_ASAP7_75t_R_receiver) {
          values ( \
            "0.3563, 0.35583, 0.35552", \
            "0.42156, 0.42084, 0.42012", \
            "0.62445, 0.6471, 0.6577" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (tracepi_BUFx4_ASAP7_75t_R_power) {
          values ( \
            "0.27457, 0.28369, 0.28953, 0.2836, 0.25461, 0.18421, 0.035878", \
            "0.27364, 0.2823, 0.2901, 0.28987, 0.26796, 0.20329, 0.058639", \
            "0.26937, 0.2773, 0.28611, 0.29192, 0.2825, 0.23192, 0.098172", \
            "0.26383, 0.27151, 0.2806, 0.28912, 0.29153, 0.26553, 0.15929", \
            "0.25961, 0.26683, 0.27544, 0.28423, 0.29098, 0.28843, 0.23345", \
            "0.25509, 0.26153, 0.26931, 0.27779, 0.28543, 0.29053, 0.28171", \
            "0.25047, 0.25608, 0.2629, 0.27071, 0.27867, 0.28529, 0.28924" \
          );
        }
        fall_power (tracepi_BUFx4_ASAP7_75t_R_power) {
          values ( \
            "0.41218, 0.42815, 0.43996, 0.44655, 0.44994, 0.45163, 0.45246", \
            "0.41649, 0.42799, 0.43823, 0.44507, 0.4488, 0.45066, 0.45156", \
            "0.41389, 0.42374, 0.43399, 0.4419, 0.44654, 0.44887, 0.44998", \
            "0.40958, 0.41885, 0.42907, 0.43784, 0.44348, 0.44643, 0.44783", \
            "0.40492, 0.41334, 0.42306, 0.43234, 0.43919, 0.44317, 0.44517", \
            "0.39998, 0.40742, 0.41631, 0.42565, 0.43367, 0.43912, 0.44218", \
            "0.39519, 0.40152, 0.40937, 0.41829, 0.42709, 0.43416, 0.43878" \
          );
        }
      }
    }
  }
}
