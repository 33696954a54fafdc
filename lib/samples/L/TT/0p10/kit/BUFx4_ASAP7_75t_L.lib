/* Written by trace-pi (tracepi/liberty/write.py) from its own ngspice runs, run sweep-20261220T135835Z-9718c103. */
library (tracepi_L_TT_0p10_kit) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.1);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  operating_conditions (PVT_0P10V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.1;
  }
  default_operating_conditions : PVT_0P10V_25C;
  lu_table_template (tracepi_driver_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("7049.5, 14099, 28198, 56396, 1.1279e+05, 2.2559e+05, 4.5117e+05");
    index_2 ("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
  }
  normalized_driver_waveform (tracepi_driver_template) {
    driver_waveform_name : "tracepi_driver:rise";
    index_1 ("7049.5, 14099, 28198, 56396, 1.1279e+05, 2.2559e+05, 4.5117e+05");
    index_2 ("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
      values ( \
        "0, 102.13, 374.14, 757.96, 1093.4, 1401.3, 1974.6, 2527.1, 3089.7, 3697, 4415.4, 5450, 6344.7, 7807.5, 9293.5, 10761, 12177", \
        "0, 204.26, 748.27, 1515.9, 2186.7, 2802.6, 3949.2, 5054.3, 6179.3, 7394, 8830.8, 10900, 12689, 15615, 18587, 21521, 24354", \
        "0, 408.52, 1496.5, 3031.9, 4373.5, 5605.2, 7898.4, 10109, 12359, 14788, 17662, 21800, 25379, 31230, 37174, 43043, 48707", \
        "0, 817.04, 2993.1, 6063.7, 8747, 11210, 15797, 20217, 24717, 29576, 35323, 43600, 50758, 62460, 74348, 86085, 97415", \
        "0, 1634.1, 5986.1, 12127, 17494, 22421, 31593, 40433, 49434, 59151, 70645, 87199, 1.0151e+05, 1.2492e+05, 1.4869e+05, 1.7217e+05, 1.9483e+05", \
        "0, 3268.2, 11973, 24255, 34989, 44843, 63189, 80870, 98872, 1.1831e+05, 1.413e+05, 1.7441e+05, 2.0304e+05, 2.4985e+05, 2.974e+05, 3.4435e+05, 3.8967e+05", \
        "0, 6536.4, 23945, 48510, 69976, 89684, 1.2637e+05, 1.6174e+05, 1.9774e+05, 2.3661e+05, 2.8259e+05, 3.488e+05, 4.0606e+05, 4.9968e+05, 5.9478e+05, 6.8869e+05, 7.7932e+05" \
      );
  }
  normalized_driver_waveform (tracepi_driver_template) {
    driver_waveform_name : "tracepi_driver:fall";
    index_1 ("7049.5, 14099, 28198, 56396, 1.1279e+05, 2.2559e+05, 4.5117e+05");
    index_2 ("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
      values ( \
        "0, 86.337, 319.96, 656.63, 956.99, 1237.4, 1770.1, 2296.3, 2844.6, 3451.9, 4196.4, 5350.1, 6419.1, 7706.1, 8963.7, 10460, 12162", \
        "0, 172.67, 639.93, 1313.3, 1914, 2474.8, 3540.2, 4592.6, 5689.2, 6903.9, 8392.7, 10700, 12838, 15412, 17927, 20919, 24325", \
        "0, 345.35, 1279.9, 2626.5, 3828, 4949.5, 7080.4, 9185.2, 11378, 13808, 16785, 21400, 25677, 30825, 35855, 41838, 48649", \
        "0, 690.7, 2559.7, 5253.1, 7655.9, 9899, 14161, 18370, 22757, 27616, 33571, 42801, 51353, 61649, 71709, 83677, 97298", \
        "0, 1381.4, 5119.3, 10506, 15312, 19798, 28321, 36740, 45513, 55230, 67141, 85600, 1.027e+05, 1.233e+05, 1.4342e+05, 1.6735e+05, 1.9459e+05", \
        "0, 2762.9, 10239, 21013, 30624, 39597, 56645, 73483, 91030, 1.1047e+05, 1.3429e+05, 1.7121e+05, 2.0542e+05, 2.466e+05, 2.8685e+05, 3.3472e+05, 3.892e+05", \
        "0, 5525.6, 20478, 42025, 61248, 79193, 1.1329e+05, 1.4696e+05, 1.8206e+05, 2.2093e+05, 2.6857e+05, 3.4241e+05, 4.1083e+05, 4.9319e+05, 5.7368e+05, 6.6942e+05, 7.7839e+05" \
      );
  }
  lu_table_template (tracepi_BUFx4_ASAP7_75t_L_receiver) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("14099, 56396, 2.2559e+05");
    index_2 ("2.88, 11.52, 46.08");
  }
  lu_table_template (tracepi_BUFx4_ASAP7_75t_L_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("7049.5, 14099, 28198, 56396, 1.1279e+05, 2.2559e+05, 4.5117e+05");
    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
  }
  power_lut_template (tracepi_BUFx4_ASAP7_75t_L_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("7049.5, 14099, 28198, 56396, 1.1279e+05, 2.2559e+05, 4.5117e+05");
    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
  }
  cell (BUFx4_ASAP7_75t_L) {
    area : 0.10206;
    cell_leakage_power : 114.16;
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
      value : 116.92;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(A * Y)";
      value : 111.40;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.45374;
      rise_capacitance : 0.45375;
      fall_capacitance : 0.45372;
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
        cell_rise (tracepi_BUFx4_ASAP7_75t_L_delay) {
          values ( \
            "32035, 37167, 45462, 60149, 88358, 1.442e+05, 2.5574e+05", \
            "35097, 40212, 48498, 63180, 91378, 1.4723e+05, 2.5876e+05", \
            "41132, 46225, 54484, 69133, 97310, 1.5316e+05, 2.6467e+05", \
            "50532, 56129, 64793, 79498, 1.0749e+05, 1.6325e+05, 2.7467e+05", \
            "62485, 68922, 78720, 94471, 1.2284e+05, 1.7823e+05, 2.8928e+05", \
            "79016, 86357, 97491, 1.1473e+05, 1.4452e+05, 2.0117e+05, 3.1219e+05", \
            "1.0077e+05, 1.0951e+05, 1.23e+05, 1.4324e+05, 1.7561e+05, 2.3453e+05, 3.4866e+05" \
          );
        }
        rise_transition (tracepi_BUFx4_ASAP7_75t_L_delay) {
          values ( \
            "22609, 29033, 42165, 69493, 1.2625e+05, 2.418e+05, 4.744e+05", \
            "22745, 29151, 42253, 69578, 1.2627e+05, 2.418e+05, 4.744e+05", \
            "24176, 30192, 42848, 69873, 1.263e+05, 2.4176e+05, 4.7441e+05", \
            "29629, 35108, 46629, 72127, 1.2736e+05, 2.4206e+05, 4.7438e+05", \
            "38003, 43696, 54892, 78934, 1.3155e+05, 2.4409e+05, 4.747e+05", \
            "51134, 56884, 67935, 91047, 1.4203e+05, 2.5084e+05, 4.7873e+05", \
            "73785, 79937, 91125, 1.132e+05, 1.6195e+05, 2.6885e+05, 4.9178e+05" \
          );
        }
        cell_fall (tracepi_BUFx4_ASAP7_75t_L_delay) {
          values ( \
            "30886, 36039, 44691, 60567, 91562, 1.5315e+05, 2.7618e+05", \
            "34030, 39160, 47799, 63677, 94663, 1.5625e+05, 2.793e+05", \
            "40139, 45243, 53836, 69667, 1.0063e+05, 1.6221e+05, 2.8525e+05", \
            "49562, 55105, 63984, 79767, 1.1053e+05, 1.7201e+05, 2.9492e+05", \
            "60982, 67424, 77412, 94039, 1.249e+05, 1.8598e+05, 3.0863e+05", \
            "75583, 82965, 94249, 1.1231e+05, 1.4453e+05, 2.0654e+05, 3.2883e+05", \
            "93412, 1.0203e+05, 1.1549e+05, 1.3629e+05, 1.7088e+05, 2.3522e+05, 3.6049e+05" \
          );
        }
        fall_transition (tracepi_BUFx4_ASAP7_75t_L_delay) {
          values ( \
            "21906, 29053, 43963, 75077, 1.3911e+05, 2.6897e+05, 5.2948e+05", \
            "22035, 29196, 44046, 75075, 1.3914e+05, 2.6898e+05, 5.2947e+05", \
            "23390, 30166, 44610, 75327, 1.3913e+05, 2.6899e+05, 5.2947e+05", \
            "28795, 34856, 47970, 77272, 1.3994e+05, 2.6902e+05, 5.2935e+05", \
            "37350, 43576, 56204, 83507, 1.4371e+05, 2.7063e+05, 5.2997e+05", \
            "50164, 56562, 69009, 95599, 1.533e+05, 2.769e+05, 5.3312e+05", \
            "71592, 78286, 90875, 1.1647e+05, 1.7253e+05, 2.9379e+05, 5.4507e+05" \
          );
        }
        receiver_capacitance1_rise (tracepi_BUFx4_ASAP7_75t_L_receiver) {
          values ( \
            "0.31163, 0.31164, 0.3116", \
            "0.32374, 0.32378, 0.32374", \
            "0.34556, 0.34559, 0.34576" \
          );
        }
        receiver_capacitance1_fall (tracepi_BUFx4_ASAP7_75t_L_receiver) {
          values ( \
            "0.31111, 0.30883, 0.31052", \
            "0.32406, 0.32327, 0.32379", \
            "0.34932, 0.34913, 0.34952" \
          );
        }
        receiver_capacitance2_rise (tracepi_BUFx4_ASAP7_75t_L_receiver) {
          values ( \
            "0.37196, 0.37195, 0.37133", \
            "0.51076, 0.52149, 0.526", \
            "0.61853, 0.61458, 0.61047" \
          );
        }
        receiver_capacitance2_fall (tracepi_BUFx4_ASAP7_75t_L_receiver) {
          values ( \
            "0.37902, 0.37442, 0.37826", \
            "0.53034, 0.54123, 0.54797", \
            "0.61475, 0.61224, 0.60801" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (tracepi_BUFx4_ASAP7_75t_L_power) {
          values ( \
            "0.013209, 0.011924, 0.010283, 0.0077064, 0.0030323, -0.0060219, -0.023954", \
            "0.013242, 0.011871, 0.010165, 0.0075641, 0.0028905, -0.0061523, -0.024077", \
            "0.013821, 0.012164, 0.010197, 0.0074237, 0.0026672, -0.0064008, -0.024324", \
            "0.015989, 0.013665, 0.011022, 0.0077101, 0.0026101, -0.0066257, -0.024603", \
            "0.020821, 0.017605, 0.013872, 0.0094814, 0.0035254, -0.0062442, -0.024461", \
            "0.030576, 0.026189, 0.020905, 0.014799, 0.0072119, -0.0038953, -0.02297", \
            "0.050327, 0.044432, 0.036855, 0.027942, 0.017456, 0.0036981, -0.017556" \
          );
        }
        fall_power (tracepi_BUFx4_ASAP7_75t_L_power) {
          values ( \
            "0.020244, 0.01951, 0.018778, 0.017825, 0.01625, 0.0133, 0.0075138", \
            "0.020279, 0.019452, 0.018651, 0.017666, 0.016082, 0.013135, 0.0073537", \
            "0.020857, 0.019739, 0.018675, 0.017512, 0.015829, 0.012833, 0.0070383", \
            "0.022988, 0.021213, 0.019481, 0.01779, 0.015754, 0.012554, 0.0066577", \
            "0.027758, 0.025084, 0.022276, 0.019529, 0.016663, 0.01291, 0.0066958", \
            "0.037248, 0.033452, 0.029163, 0.024769, 0.020321, 0.015279, 0.0081754", \
            "0.056291, 0.05107, 0.04465, 0.037652, 0.03048, 0.022893, 0.013662" \
          );
        }
      }
    }
  }
}
