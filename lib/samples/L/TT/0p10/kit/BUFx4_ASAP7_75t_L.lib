/* Written by trace-pi (tracepi/liberty/write.py) from its own ngspice runs, run sweep-20261221T204612Z-8ddf2d74. */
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
    index_1 ("7049.5, 14099, 28198, 56396, 112790, 225590, 451170");
    index_2 ("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
  }
  normalized_driver_waveform (tracepi_driver_template) {
    driver_waveform_name : "tracepi_driver:rise";
    index_1 ("7049.5, 14099, 28198, 56396, 112790, 225590, 451170");
    index_2 ("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
      values ( \
        "0, 102.13, 374.14, 757.96, 1093.4, 1401.3, 1974.6, 2527.1, 3089.7, 3697, 4415.4, 5450, 6344.7, 7807.5, 9293.5, 10761, 12177", \
        "0, 204.26, 748.27, 1515.9, 2186.7, 2802.6, 3949.2, 5054.3, 6179.3, 7394, 8830.8, 10900, 12689, 15615, 18587, 21521, 24354", \
        "0, 408.52, 1496.5, 3031.9, 4373.5, 5605.2, 7898.4, 10109, 12359, 14788, 17662, 21800, 25379, 31230, 37174, 43043, 48707", \
        "0, 817.04, 2993.1, 6063.7, 8747, 11210, 15797, 20217, 24717, 29576, 35323, 43600, 50758, 62460, 74348, 86085, 97415", \
        "0, 1634.1, 5986.1, 12127, 17494, 22421, 31593, 40433, 49434, 59151, 70645, 87199, 101510, 124920, 148690, 172170, 194830", \
        "0, 3268.2, 11973, 24255, 34989, 44843, 63189, 80870, 98872, 118310, 141300, 174410, 203040, 249850, 297400, 344350, 389670", \
        "0, 6536.4, 23945, 48510, 69976, 89684, 126370, 161740, 197740, 236610, 282590, 348800, 406060, 499680, 594780, 688690, 779320" \
      );
  }
  normalized_driver_waveform (tracepi_driver_template) {
    driver_waveform_name : "tracepi_driver:fall";
    index_1 ("7049.5, 14099, 28198, 56396, 112790, 225590, 451170");
    index_2 ("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
      values ( \
        "0, 86.337, 319.96, 656.63, 956.99, 1237.4, 1770.1, 2296.3, 2844.6, 3451.9, 4196.4, 5350.1, 6419.1, 7706.1, 8963.7, 10460, 12162", \
        "0, 172.67, 639.93, 1313.3, 1914, 2474.8, 3540.2, 4592.6, 5689.2, 6903.9, 8392.7, 10700, 12838, 15412, 17927, 20919, 24325", \
        "0, 345.35, 1279.9, 2626.5, 3828, 4949.5, 7080.4, 9185.2, 11378, 13808, 16785, 21400, 25677, 30825, 35855, 41838, 48649", \
        "0, 690.7, 2559.7, 5253.1, 7655.9, 9899, 14161, 18370, 22757, 27616, 33571, 42801, 51353, 61649, 71709, 83677, 97298", \
        "0, 1381.4, 5119.3, 10506, 15312, 19798, 28321, 36740, 45513, 55230, 67141, 85600, 102700, 123300, 143420, 167350, 194590", \
        "0, 2762.9, 10239, 21013, 30624, 39597, 56645, 73483, 91030, 110470, 134290, 171210, 205420, 246600, 286850, 334720, 389200", \
        "0, 5525.6, 20478, 42025, 61248, 79193, 113290, 146960, 182060, 220930, 268570, 342410, 410830, 493190, 573680, 669420, 778390" \
      );
  }
  lu_table_template (tracepi_BUFx4_ASAP7_75t_L_receiver) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("14099, 56396, 225590");
    index_2 ("2.88, 11.52, 46.08");
  }
  lu_table_template (tracepi_BUFx4_ASAP7_75t_L_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("7049.5, 14099, 28198, 56396, 112790, 225590, 451170");
    index_2 ("2.88, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32");
  }
  power_lut_template (tracepi_BUFx4_ASAP7_75t_L_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("7049.5, 14099, 28198, 56396, 112790, 225590, 451170");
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
      capacitance : 0.4538;
      rise_capacitance : 0.45375;
      fall_capacitance : 0.45384;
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
            "32035, 37167, 45462, 60149, 88358, 144200, 255740", \
            "35097, 40212, 48498, 63180, 91378, 147230, 258760", \
            "41132, 46225, 54484, 69133, 97310, 153160, 264670", \
            "50532, 56129, 64793, 79498, 107490, 163250, 274670", \
            "62485, 68922, 78720, 94471, 122840, 178230, 289280", \
            "79016, 86357, 97491, 114730, 144520, 201170, 312190", \
            "100770, 109510, 123000, 143240, 175610, 234530, 348660" \
          );
        }
        rise_transition (tracepi_BUFx4_ASAP7_75t_L_delay) {
          values ( \
            "22609, 29033, 42165, 69493, 126250, 241800, 474400", \
            "22745, 29151, 42253, 69578, 126270, 241800, 474400", \
            "24176, 30192, 42848, 69873, 126300, 241760, 474410", \
            "29629, 35108, 46629, 72127, 127360, 242060, 474380", \
            "38003, 43696, 54892, 78934, 131550, 244090, 474700", \
            "51134, 56884, 67935, 91047, 142030, 250840, 478730", \
            "73785, 79937, 91125, 113200, 161950, 268850, 491780" \
          );
        }
        cell_fall (tracepi_BUFx4_ASAP7_75t_L_delay) {
          values ( \
            "30890, 36039, 44693, 60567, 91570, 153170, 276270", \
            "34031, 39160, 47795, 63676, 94669, 156290, 279340", \
            "40138, 45242, 53839, 69671, 100630, 162240, 285260", \
            "49561, 55103, 63983, 79774, 110520, 172000, 295000", \
            "60986, 67423, 77412, 94037, 124890, 185980, 308640", \
            "75579, 82958, 94254, 112310, 144540, 206540, 328840", \
            "93413, 102040, 115490, 136290, 170880, 235220, 360500" \
          );
        }
        fall_transition (tracepi_BUFx4_ASAP7_75t_L_delay) {
          values ( \
            "21906, 29086, 43983, 75079, 139090, 268980, 529490", \
            "22032, 29177, 44047, 75076, 139090, 268950, 529300", \
            "23411, 30164, 44643, 75311, 139170, 268860, 529300", \
            "28792, 34847, 47970, 77294, 139990, 269110, 529530", \
            "37342, 43575, 56091, 83519, 143730, 270620, 529890", \
            "50122, 56521, 69082, 95563, 153340, 276880, 533140", \
            "71541, 78232, 90877, 116450, 172540, 293800, 545050" \
          );
        }
        receiver_capacitance1_rise (tracepi_BUFx4_ASAP7_75t_L_receiver) {
          values ( \
            "0.31163, 0.31159, 0.3116", \
            "0.32374, 0.32374, 0.32374", \
            "0.34556, 0.34557, 0.34576" \
          );
        }
        receiver_capacitance1_fall (tracepi_BUFx4_ASAP7_75t_L_receiver) {
          values ( \
            "0.31132, 0.31127, 0.31128", \
            "0.32409, 0.32408, 0.32406", \
            "0.34943, 0.34952, 0.34966" \
          );
        }
        receiver_capacitance2_rise (tracepi_BUFx4_ASAP7_75t_L_receiver) {
          values ( \
            "0.37196, 0.37163, 0.37132", \
            "0.51076, 0.52123, 0.52599", \
            "0.61853, 0.61443, 0.61046" \
          );
        }
        receiver_capacitance2_fall (tracepi_BUFx4_ASAP7_75t_L_receiver) {
          values ( \
            "0.37931, 0.37901, 0.37867", \
            "0.5304, 0.54264, 0.54821", \
            "0.61475, 0.61271, 0.60802" \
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
            "0.020243, 0.019509, 0.018776, 0.017819, 0.016232, 0.013266, 0.0074648", \
            "0.020278, 0.019453, 0.018651, 0.017663, 0.016068, 0.0131, 0.0072979", \
            "0.020857, 0.019739, 0.018674, 0.017513, 0.015821, 0.012805, 0.0069798", \
            "0.022988, 0.021213, 0.019482, 0.01779, 0.015753, 0.01254, 0.0066078", \
            "0.027757, 0.025084, 0.022276, 0.019529, 0.016664, 0.012908, 0.00667", \
            "0.037247, 0.03345, 0.029162, 0.024775, 0.020324, 0.01528, 0.0081708", \
            "0.056284, 0.051072, 0.044646, 0.037649, 0.030481, 0.022889, 0.013663" \
          );
        }
      }
    }
  }
}
