/* Written by trace-pi (tracepi/liberty/write.py) from its own ngspice runs, run sweep-20261220T135835Z-9718c103. */
library (tracepi_L_TT_0p15_kit) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.15);
  voltage_map (VSS, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.15;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  operating_conditions (PVT_0P15V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.15;
  }
  default_operating_conditions : PVT_0P15V_25C;
  lu_table_template (tracepi_driver_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1152.6, 2305.2, 4610.4, 9220.9, 18442, 36883, 73767");
    index_2 ("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
  }
  normalized_driver_waveform (tracepi_driver_template) {
    driver_waveform_name : "tracepi_driver:rise";
    index_1 ("1152.6, 2305.2, 4610.4, 9220.9, 18442, 36883, 73767");
    index_2 ("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
      values ( \
        "0, 14.655, 55.922, 118.59, 176.61, 231.86, 338.02, 442.18, 547.62, 658.07, 780.67, 936.35, 1051.1, 1271.2, 1770.6, 1994.7, 2131", \
        "0, 29.31, 111.84, 237.18, 353.21, 463.71, 676.03, 884.37, 1095.2, 1316.1, 1561.3, 1872.7, 2102.1, 2542.4, 3541.1, 3989.5, 4262.1", \
        "0, 58.619, 223.69, 474.36, 706.43, 927.42, 1352.1, 1768.7, 2190.5, 2632.3, 3122.7, 3745.4, 4204.3, 5084.8, 7082.3, 7978.9, 8524.2", \
        "0, 117.24, 447.38, 948.74, 1412.9, 1854.9, 2704.2, 3537.5, 4381, 5264.6, 6245.4, 7490.9, 8408.6, 10170, 14165, 15958, 17049", \
        "0, 234.48, 894.76, 1897.5, 2825.8, 3709.8, 5408.4, 7075.1, 8762.1, 10529, 12491, 14982, 16817, 20339, 28330, 31916, 34097", \
        "0, 468.95, 1789.5, 3794.9, 5651.4, 7419.3, 10816, 14150, 17524, 21058, 24981, 29963, 33634, 40678, 56658, 63831, 68193", \
        "0, 937.92, 3579, 7589.9, 11303, 14839, 21633, 28300, 35048, 42117, 49963, 59927, 67269, 81357, 1.1332e+05, 1.2766e+05, 1.3639e+05" \
      );
  }
  normalized_driver_waveform (tracepi_driver_template) {
    driver_waveform_name : "tracepi_driver:fall";
    index_1 ("1152.6, 2305.2, 4610.4, 9220.9, 18442, 36883, 73767");
    index_2 ("0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1");
      values ( \
        "0, 12.566, 48.274, 103.25, 154.84, 204.46, 300.9, 396.62, 494.51, 598.37, 715.91, 870.71, 992.02, 1255.9, 1634, 1826.5, 1955.1", \
        "0, 25.133, 96.548, 206.5, 309.67, 408.92, 601.81, 793.25, 989.02, 1196.7, 1431.8, 1741.4, 1984, 2511.7, 3268, 3652.9, 3910.2", \
        "0, 50.266, 193.1, 413.01, 619.34, 817.85, 1203.6, 1586.5, 1978, 2393.5, 2863.6, 3482.8, 3968.1, 5023.4, 6535.9, 7305.8, 7820.4", \
        "0, 100.53, 386.2, 826.03, 1238.7, 1635.7, 2407.3, 3173, 3956.1, 4787, 5727.3, 6965.7, 7936.2, 10047, 13072, 14612, 15641", \
        "0, 201.07, 772.4, 1652.1, 2477.4, 3271.5, 4814.6, 6346.1, 7912.4, 9574.1, 11455, 13932, 15873, 20094, 26144, 29224, 31282", \
        "0, 402.12, 1544.8, 3304.1, 4954.7, 6542.8, 9628.9, 12692, 15824, 19148, 22909, 27863, 31744, 40187, 52287, 58446, 62563", \
        "0, 804.26, 3089.6, 6608.2, 9909.6, 13086, 19258, 25384, 31649, 38296, 45818, 55726, 63490, 80375, 1.0458e+05, 1.1689e+05, 1.2513e+05" \
      );
  }
  lu_table_template (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2305.2, 9220.9, 36883");
    index_2 ("0.36, 1.44, 5.76");
  }
  lu_table_template (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1152.6, 2305.2, 4610.4, 9220.9, 18442, 36883, 73767");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  power_lut_template (tracepi_MAJIxp5_ASAP7_75t_L_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1152.6, 2305.2, 4610.4, 9220.9, 18442, 36883, 73767");
    index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
  }
  cell (MAJIxp5_ASAP7_75t_L) {
    area : 0.10206;
    cell_leakage_power : 72.66;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "(!B * !C * !A * Y)";
      value : 41.72;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!B * !C * A * Y)";
      value : 89.47;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!B * C * !A * Y)";
      value : 74.28;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!B * C * A * !Y)";
      value : 79.56;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(B * !C * !A * Y)";
      value : 73.56;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(B * !C * A * !Y)";
      value : 80.49;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(B * C * !A * !Y)";
      value : 96.70;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(B * C * A * !Y)";
      value : 45.49;
      related_pg_pin : VDD;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.84964;
      rise_capacitance : 0.88045;
      fall_capacitance : 0.81882;
      driver_waveform_rise : "tracepi_driver:rise";
      driver_waveform_fall : "tracepi_driver:fall";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.69957;
      rise_capacitance : 0.75233;
      fall_capacitance : 0.64681;
      driver_waveform_rise : "tracepi_driver:rise";
      driver_waveform_fall : "tracepi_driver:fall";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.4636;
      rise_capacitance : 0.50429;
      fall_capacitance : 0.42291;
      driver_waveform_rise : "tracepi_driver:rise";
      driver_waveform_fall : "tracepi_driver:fall";
    }
    pin (Y) {
      direction : output;
      function : "(!C * !A) + (!B * !A) + (!B * !C)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 23.04;
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "3126.8, 3923.2, 5457.5, 8452.1, 14364, 26116, 49568", \
            "3581.5, 4382.8, 5924.8, 8927.4, 14847, 26608, 50067", \
            "4404.7, 5328, 6896.6, 9886.5, 15814, 27583, 51048", \
            "5503, 6611.4, 8578.7, 11901, 17795, 29531, 53009", \
            "7064.1, 8389.4, 10748, 14843, 21731, 33507, 56927", \
            "9300.1, 11092, 14037, 18894, 27217, 41244, 64861", \
            "12057, 14548, 18635, 25060, 35082, 51944, 80223" \
          );
        }
        rise_transition (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "3306.5, 4744.5, 7575.7, 13186, 24329, 46579, 91016", \
            "3460.8, 4841.8, 7605.8, 13177, 24338, 46560, 90981", \
            "4064.9, 5375.1, 8036.6, 13435, 24374, 46579, 91018", \
            "5224.6, 6722, 9332.4, 14505, 25102, 46773, 91018", \
            "7280.1, 8926.3, 12018, 17381, 27445, 48461, 91555", \
            "11384, 13176, 16521, 22636, 33554, 53369, 95155", \
            "18698, 21160, 25071, 31712, 43913, 65864, 1.0524e+05" \
          );
        }
        cell_fall (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "3461.2, 4339.2, 6027.2, 9319.8, 15822, 28760, 54588", \
            "3925, 4809.2, 6507.3, 9810, 16321, 29262, 55093", \
            "4750.9, 5764.3, 7496, 10805, 17321, 30269, 56102", \
            "5899.2, 7068.7, 9197.3, 12840, 19349, 32290, 58122", \
            "7726.9, 9112.4, 11574, 15898, 23447, 36387, 62190", \
            "10377, 12244, 15308, 20418, 29181, 44528, 70475", \
            "13914, 16470, 20745, 27406, 37950, 55690, 86630" \
          );
        }
        fall_transition (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "3686.5, 5266.8, 8391.1, 14579, 26883, 51414, 1.0042e+05", \
            "3847.6, 5377, 8428, 14578, 26873, 51405, 1.0042e+05", \
            "4448, 5904.8, 8872.2, 14849, 26913, 51420, 1.0045e+05", \
            "5605.2, 7272, 10166, 15911, 27688, 51625, 1.0045e+05", \
            "7776.4, 9505.4, 12852, 18833, 30028, 53348, 1.0105e+05", \
            "12113, 14020, 17560, 24086, 36212, 58276, 1.0464e+05", \
            "19883, 22457, 26569, 33655, 46625, 70970, 1.1481e+05" \
          );
        }
        receiver_capacitance1_rise (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.58094, 0.5915, 0.59932", \
            "0.60595, 0.60863, 0.61249", \
            "0.65197, 0.64861, 0.64281" \
          );
        }
        receiver_capacitance1_fall (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.54698, 0.61027, 0.61696", \
            "0.60657, 0.62284, 0.63559", \
            "0.63918, 0.6178, 0.64397" \
          );
        }
        receiver_capacitance2_rise (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.70014, 0.69558, 0.69937", \
            "0.91388, 0.79, 0.73366", \
            "1.1566, 1.1195, 0.80849" \
          );
        }
        receiver_capacitance2_fall (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.60924, 0.65818, 0.62809", \
            "0.93461, 0.7892, 0.69248", \
            "1.0791, 1.0565, 0.86194" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "2913.3, 3690.2, 5207.2, 8191.1, 14096, 25847, 49302", \
            "3422.1, 4200.2, 5718.8, 8703.9, 14612, 26366, 49824", \
            "4310, 5182.3, 6727.2, 9715, 15627, 27389, 50851", \
            "5467.4, 6525.5, 8428.2, 11719, 17638, 29405, 52884", \
            "7068.8, 8361.8, 10673, 14736, 21607, 33430, 56916", \
            "9224.2, 11047, 14005, 18889, 27242, 41277, 64978", \
            "11976, 14500, 18651, 25140, 35240, 52190, 80568" \
          );
        }
        rise_transition (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "3309.8, 4742.5, 7577.1, 13185, 24335, 46577, 90994", \
            "3478.7, 4863, 7631.1, 13184, 24333, 46579, 91017", \
            "4043.6, 5381.3, 8065.8, 13465, 24376, 46577, 91012", \
            "5181.4, 6680.3, 9317.9, 14521, 25134, 46782, 90977", \
            "7218.8, 8867.5, 11943, 17326, 27452, 48470, 91579", \
            "11376, 13137, 16437, 22532, 33420, 53318, 95117", \
            "18791, 21167, 24967, 31538, 43706, 65573, 1.0505e+05" \
          );
        }
        cell_fall (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "3187.3, 4037.8, 5701, 8975.8, 15468, 28399, 54224", \
            "3736.8, 4574.1, 6239.2, 9514.9, 16008, 28940, 54768", \
            "4659.7, 5613, 7302.7, 10580, 17074, 30006, 55833", \
            "5897.5, 7011.8, 9077.6, 12698, 19192, 32122, 57944", \
            "7689.4, 9056.2, 11519, 15849, 23383, 36362, 62169", \
            "10305, 12192, 15300, 20461, 29292, 44641, 70666", \
            "13828, 16457, 20808, 27578, 38255, 56130, 87104" \
          );
        }
        fall_transition (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "3689.2, 5270.5, 8395, 14575, 26882, 51400, 1.0044e+05", \
            "3872.8, 5408.4, 8456.3, 14582, 26879, 51408, 1.0045e+05", \
            "4449.3, 5932.7, 8907.4, 14889, 26928, 51407, 1.0042e+05", \
            "5606.6, 7271.5, 10187, 15957, 27742, 51653, 1.0046e+05", \
            "7781.6, 9523.1, 12878, 18859, 30106, 53421, 1.0108e+05", \
            "12237, 14097, 17593, 24130, 36273, 58390, 1.0473e+05", \
            "20093, 22582, 26679, 33700, 46672, 70957, 1.1493e+05" \
          );
        }
        receiver_capacitance1_rise (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.56477, 0.56236, 0.56289", \
            "0.59326, 0.59221, 0.59254", \
            "0.65332, 0.63982, 0.63763" \
          );
        }
        receiver_capacitance1_fall (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.46435, 0.56361, 0.57303", \
            "0.57955, 0.60016, 0.60157", \
            "0.49154, 0.62161, 0.63067" \
          );
        }
        receiver_capacitance2_rise (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.74551, 0.72623, 0.72555", \
            "0.7907, 0.75349, 0.73557", \
            "0.87268, 0.79393, 0.71702" \
          );
        }
        receiver_capacitance2_fall (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.52217, 0.69324, 0.70709", \
            "0.72427, 0.71963, 0.69", \
            "0.56583, 0.76919, 0.71625" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "2580.5, 3339.5, 4827.5, 7770.1, 13626, 25311, 48659", \
            "3049, 3808.4, 5300.7, 8248.2, 14109, 25799, 49155", \
            "3755.8, 4687.5, 6267.8, 9213.8, 15078, 26774, 50137", \
            "4721.5, 5841.4, 7814.7, 11171, 17030, 28724, 52093", \
            "6181.8, 7550.6, 9900.4, 13991, 20911, 32656, 56013", \
            "8068.9, 9974, 13032, 17946, 26299, 40348, 63899", \
            "10316, 12973, 17227, 23866, 33995, 50886, 79196" \
          );
        }
        rise_transition (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "3129.3, 4479, 7237.4, 12755, 23809, 45899, 90093", \
            "3379.2, 4679.5, 7336.8, 12768, 23801, 45905, 90079", \
            "4085.2, 5297.4, 7848.7, 13113, 23887, 45907, 90086", \
            "5313.3, 6720, 9254.8, 14258, 24703, 46162, 90064", \
            "7568.8, 9092.7, 11985, 17301, 27135, 47924, 90698", \
            "11825, 13529, 16643, 22583, 33356, 52909, 94370", \
            "19066, 21462, 25304, 31757, 43798, 65522, 1.0454e+05" \
          );
        }
        cell_fall (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "2808.6, 3644.3, 5280.3, 8515.2, 14955, 27811, 53517", \
            "3291.8, 4128.2, 5769.8, 9009.6, 15454, 28314, 54020", \
            "4012.7, 5029.8, 6775, 10015, 16458, 29319, 55027", \
            "5083.7, 6248.9, 8363.8, 12053, 18496, 31348, 57045", \
            "6738.9, 8172.6, 10650, 14968, 22533, 35449, 61115", \
            "9012.6, 10997, 14188, 19362, 28140, 43452, 69357", \
            "11992, 14730, 19182, 26081, 36725, 54462, 85268" \
          );
        }
        fall_transition (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "3458.1, 4944.6, 7980.1, 14063, 26240, 50614, 99326", \
            "3710.2, 5153.4, 8090, 14076, 26245, 50606, 99321", \
            "4424.4, 5771.8, 8602.9, 14441, 26336, 50614, 99347", \
            "5655.7, 7204.6, 10029, 15586, 27183, 50889, 99342", \
            "8050.5, 9633.9, 12771, 18665, 29612, 52666, 1.0002e+05", \
            "12535, 14329, 17646, 23955, 35930, 57713, 1.037e+05", \
            "20180, 22688, 26784, 33682, 46419, 70512, 1.1395e+05" \
          );
        }
        receiver_capacitance1_rise (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.29825, 0.30681, 0.31334", \
            "0.31726, 0.31584, 0.31729", \
            "0.34436, 0.33272, 0.32322" \
          );
        }
        receiver_capacitance1_fall (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.27898, 0.30723, 0.30994", \
            "0.29853, 0.3152, 0.31651", \
            "0.27047, 0.29766, 0.32217" \
          );
        }
        receiver_capacitance2_rise (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.35894, 0.32907, 0.31627", \
            "0.54504, 0.4095, 0.33948", \
            "0.68955, 0.65851, 0.437" \
          );
        }
        receiver_capacitance2_fall (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.35296, 0.3411, 0.31469", \
            "0.55821, 0.43846, 0.34806", \
            "0.54149, 0.60706, 0.46433" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (tracepi_MAJIxp5_ASAP7_75t_L_power) {
          values ( \
            "0.020174, 0.020347, 0.020477, 0.020436, 0.020009, 0.018854, 0.016365", \
            "0.020065, 0.020251, 0.020398, 0.020378, 0.019983, 0.018867, 0.01641", \
            "0.01826, 0.018429, 0.018536, 0.020263, 0.019897, 0.018842, 0.016452", \
            "0.018223, 0.018292, 0.018318, 0.018165, 0.01761, 0.018732, 0.016447", \
            "0.02075, 0.020628, 0.018285, 0.017954, 0.01727, 0.015872, 0.016322", \
            "0.022893, 0.022495, 0.021919, 0.021157, 0.02015, 0.015508, 0.012417", \
            "0.028227, 0.027483, 0.026329, 0.024716, 0.022663, 0.020112, 0.016668" \
          );
        }
        fall_power (tracepi_MAJIxp5_ASAP7_75t_L_power) {
          values ( \
            "-0.0020865, -0.001964, -0.001872, -0.0018401, -0.0018856, -0.0020484, -0.0024196", \
            "-0.0023935, -0.0022214, -0.0020622, -0.0019669, -0.0019681, -0.0021047, -0.0024622", \
            "-0.002707, -0.0025237, -0.0023221, -0.0021681, -0.0021198, -0.0022248, -0.0025638", \
            "-0.0027674, -0.0026648, -0.002515, -0.0023714, -0.0023201, -0.0024217, -0.0027607", \
            "-0.0020497, -0.0021375, -0.0022221, -0.0022879, -0.0050532, -0.0026077, -0.0030432", \
            "0.00036719, 5.9131e-06, -0.00049685, -0.0010932, -0.0017149, -0.0058629, -0.007334", \
            "0.0062667, 0.005571, 0.0044984, 0.0030357, 0.0013043, -0.0048365, -0.0073456" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (tracepi_MAJIxp5_ASAP7_75t_L_power) {
          values ( \
            "0.01938, 0.019461, 0.019513, 0.019423, 0.018975, 0.017821, 0.015355", \
            "0.019355, 0.019412, 0.019434, 0.01932, 0.018872, 0.017739, 0.015297", \
            "0.019197, 0.019185, 0.019366, 0.019207, 0.018745, 0.017645, 0.015256", \
            "0.019321, 0.019239, 0.019072, 0.01911, 0.018589, 0.017501, 0.015194", \
            "0.019734, 0.019526, 0.019609, 0.019201, 0.018522, 0.01732, 0.01504", \
            "0.021985, 0.021572, 0.020962, 0.020132, 0.019019, 0.017422, 0.014853", \
            "0.027176, 0.026409, 0.025228, 0.02358, 0.021473, 0.018849, 0.015347" \
          );
        }
        fall_power (tracepi_MAJIxp5_ASAP7_75t_L_power) {
          values ( \
            "-0.0028809, -0.0028868, -0.0029111, -0.0029612, -0.0030533, -0.0032356, -0.0036034", \
            "-0.0033546, -0.003066, -0.0030733, -0.0031098, -0.003194, -0.0033717, -0.0037379", \
            "-0.0034885, -0.003492, -0.0032452, -0.0032758, -0.0033596, -0.0035399, -0.0039081", \
            "-0.0035294, -0.0035739, -0.0033441, -0.0034042, -0.0035283, -0.0037456, -0.0041414", \
            "-0.0031221, -0.0028733, -0.0030514, -0.0032692, -0.0035383, -0.0039103, -0.004431", \
            "-0.00052277, -0.00090257, -0.0014431, -0.0021126, -0.0028541, -0.0036446, -0.0045706", \
            "0.0052389, 0.0045175, 0.0034112, 0.0019043, 0.00010905, -0.001801, -0.0037184" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (tracepi_MAJIxp5_ASAP7_75t_L_power) {
          values ( \
            "0.013529, 0.013575, 0.013538, 0.013322, 0.012753, 0.011484, 0.0088447", \
            "0.013376, 0.013444, 0.013436, 0.013252, 0.012718, 0.011489, 0.0088829", \
            "0.013233, 0.013288, 0.013285, 0.013119, 0.01262, 0.01145, 0.008908", \
            "0.0133, 0.013265, 0.013186, 0.012973, 0.012459, 0.011327, 0.0088808", \
            "0.014026, 0.013796, 0.013484, 0.013052, 0.012365, 0.011134, 0.0087278", \
            "0.016262, 0.015739, 0.014998, 0.014047, 0.012843, 0.011167, 0.0084856", \
            "0.021654, 0.020752, 0.019393, 0.017547, 0.015254, 0.012459, 0.0087839" \
          );
        }
        fall_power (tracepi_MAJIxp5_ASAP7_75t_L_power) {
          values ( \
            "-0.0016272, -0.0015344, -0.0014796, -0.0015004, -0.0016415, -0.0019868, -0.0027117", \
            "-0.0018216, -0.0017015, -0.0016086, -0.0015938, -0.0017098, -0.0020398, -0.0027565", \
            "-0.0019868, -0.0018824, -0.0017815, -0.0017448, -0.0018401, -0.0021566, -0.0028657", \
            "-0.0018762, -0.0018768, -0.0018658, -0.0018821, -0.0020076, -0.0023442, -0.0030662", \
            "-0.0010082, -0.0012143, -0.0014607, -0.0017271, -0.0020441, -0.0025273, -0.0033564", \
            "0.0015091, 0.0010133, 0.0003271, -0.00049657, -0.0013846, -0.0023463, -0.0035623", \
            "0.0074357, 0.0065715, 0.005274, 0.0035462, 0.0015135, -0.00065999, -0.0029374" \
          );
        }
      }
    }
  }
}
