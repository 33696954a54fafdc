/* Written by trace-pi (tracepi/liberty/write.py) from its own ngspice runs, run sweep-20261221T204612Z-8ddf2d74. */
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
        "0, 937.92, 3579, 7589.9, 11303, 14839, 21633, 28300, 35048, 42117, 49963, 59927, 67269, 81357, 113320, 127660, 136390" \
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
        "0, 804.26, 3089.6, 6608.2, 9909.6, 13086, 19258, 25384, 31649, 38296, 45818, 55726, 63490, 80375, 104580, 116890, 125130" \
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
      capacitance : 0.84164;
      rise_capacitance : 0.84498;
      fall_capacitance : 0.8383;
      driver_waveform_rise : "tracepi_driver:rise";
      driver_waveform_fall : "tracepi_driver:fall";
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6984;
      rise_capacitance : 0.702;
      fall_capacitance : 0.69479;
      driver_waveform_rise : "tracepi_driver:rise";
      driver_waveform_fall : "tracepi_driver:fall";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.46474;
      rise_capacitance : 0.46618;
      fall_capacitance : 0.46329;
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
            "3126.8, 3923.2, 5457.7, 8454.1, 14374, 26150, 49657", \
            "3601.1, 4382.9, 5924.7, 8928.6, 14853, 26634, 50143", \
            "4442.4, 5357.9, 6917, 9894.1, 15815, 27598, 51110", \
            "5519.5, 6625, 8588.2, 11906, 17798, 29537, 53046", \
            "7064.4, 8391.1, 10750, 14843, 21732, 33508, 56938", \
            "9299.3, 11104, 14035, 18894, 27217, 41247, 64867", \
            "12058, 14547, 18636, 25060, 35083, 51944, 80221" \
          );
        }
        rise_transition (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "3310.8, 4744.3, 7575.4, 13186, 24339, 46579, 91019", \
            "3460.3, 4842.7, 7607.2, 13182, 24334, 46563, 91001", \
            "4064.5, 5375.5, 8038.7, 13440, 24366, 46570, 91014", \
            "5222.5, 6721.8, 9331, 14504, 25113, 46772, 90988", \
            "7280.4, 8925.4, 12017, 17380, 27445, 48433, 91566", \
            "11384, 13177, 16516, 22636, 33555, 53359, 95141", \
            "18698, 21159, 25070, 31721, 43939, 65925, 105240" \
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
            "3686.5, 5266.8, 8391.1, 14579, 26883, 51414, 100420", \
            "3847.6, 5377, 8428, 14578, 26873, 51405, 100420", \
            "4448, 5904.8, 8872.2, 14849, 26913, 51420, 100450", \
            "5605.2, 7272, 10166, 15911, 27688, 51625, 100450", \
            "7776.4, 9505.4, 12852, 18833, 30028, 53348, 101050", \
            "12113, 14020, 17560, 24086, 36212, 58276, 104640", \
            "19883, 22457, 26569, 33655, 46625, 70970, 114810" \
          );
        }
        receiver_capacitance1_rise (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.57943, 0.5915, 0.59932", \
            "0.60499, 0.60863, 0.61249", \
            "0.64992, 0.64552, 0.64281" \
          );
        }
        receiver_capacitance1_fall (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.58682, 0.60662, 0.62113", \
            "0.61904, 0.62402, 0.63127", \
            "0.6628, 0.65244, 0.64369" \
          );
        }
        receiver_capacitance2_rise (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.6919, 0.69558, 0.69937", \
            "0.90858, 0.79, 0.73366", \
            "1.1454, 1.1026, 0.80849" \
          );
        }
        receiver_capacitance2_fall (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.68031, 0.65063, 0.63553", \
            "0.95379, 0.79117, 0.68463", \
            "1.1161, 1.1118, 0.86118" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "2920.4, 3695.6, 5211.5, 8194.5, 14107, 25881, 49388", \
            "3458.3, 4204.3, 5721.5, 8706, 14619, 26393, 49899", \
            "4342.2, 5207.8, 6728.2, 9715.8, 15630, 27404, 50912", \
            "5482.5, 6537.7, 8436.6, 11720, 17638, 29409, 52917", \
            "7071.6, 8364, 10674, 14736, 21607, 33430, 56928", \
            "9224.2, 11048, 14004, 18891, 27241, 41278, 64976", \
            "11976, 14500, 18650, 25141, 35242, 52190, 80567" \
          );
        }
        rise_transition (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "3308.7, 4741.4, 7576.6, 13185, 24328, 46559, 90995", \
            "3478.1, 4861.8, 7628.2, 13183, 24338, 46557, 91018", \
            "4042.3, 5380.4, 8065.2, 13464, 24379, 46575, 90987", \
            "5176.4, 6682, 9306.8, 14519, 25136, 46779, 91000", \
            "7217, 8867.9, 11955, 17328, 27451, 48470, 91573", \
            "11381, 13137, 16439, 22512, 33411, 53321, 95135", \
            "18792, 21169, 24974, 31536, 43700, 65601, 105050" \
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
            "3689.2, 5270.5, 8395, 14575, 26882, 51400, 100440", \
            "3872.8, 5408.4, 8456.3, 14582, 26879, 51408, 100450", \
            "4449.3, 5932.7, 8907.4, 14889, 26928, 51407, 100420", \
            "5606.6, 7271.5, 10187, 15957, 27742, 51653, 100460", \
            "7781.6, 9523.1, 12878, 18859, 30106, 53421, 101080", \
            "12237, 14097, 17593, 24130, 36273, 58390, 104730", \
            "20093, 22582, 26679, 33700, 46672, 70957, 114930" \
          );
        }
        receiver_capacitance1_rise (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.56138, 0.56236, 0.56289", \
            "0.59189, 0.59221, 0.59254", \
            "0.64043, 0.63892, 0.63763" \
          );
        }
        receiver_capacitance1_fall (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.56562, 0.56705, 0.56818", \
            "0.59838, 0.59921, 0.60013", \
            "0.63569, 0.63272, 0.63029" \
          );
        }
        receiver_capacitance2_rise (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.72698, 0.72623, 0.72554", \
            "0.78318, 0.75349, 0.73557", \
            "0.802, 0.78897, 0.71702" \
          );
        }
        receiver_capacitance2_fall (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.70524, 0.6995, 0.69799", \
            "0.75549, 0.71792, 0.68738", \
            "0.79184, 0.78687, 0.71557" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "2580.7, 3339.8, 4827.7, 7772.4, 13635, 25343, 48745", \
            "3049, 3808.8, 5300.8, 8249.1, 14115, 25822, 49226", \
            "3755.7, 4687.5, 6267.8, 9214, 15080, 26789, 50193", \
            "4721.5, 5841, 7815.2, 11171, 17031, 28730, 52130", \
            "6181.8, 7549.7, 9899.6, 13991, 20909, 32657, 56024", \
            "8069.1, 9972.6, 13031, 17946, 26299, 40348, 63900", \
            "10318, 12959, 17227, 23870, 33995, 50886, 79198" \
          );
        }
        rise_transition (tracepi_MAJIxp5_ASAP7_75t_L_delay) {
          values ( \
            "3136.5, 4484.5, 7240.6, 12757, 23797, 45906, 90104", \
            "3382.7, 4681.9, 7339, 12769, 23810, 45895, 90079", \
            "4085.7, 5297.9, 7853.3, 13115, 23880, 45905, 90102", \
            "5314.4, 6720, 9256, 14263, 24709, 46156, 90095", \
            "7568.9, 9086, 11999, 17300, 27135, 47891, 90714", \
            "11826, 13529, 16641, 22584, 33357, 52909, 94352", \
            "19067, 21462, 25304, 31743, 43798, 65520, 104550" \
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
            "8050.5, 9633.9, 12771, 18665, 29612, 52666, 100020", \
            "12535, 14329, 17646, 23955, 35930, 57713, 103700", \
            "20180, 22688, 26784, 33682, 46419, 70512, 113950" \
          );
        }
        receiver_capacitance1_rise (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.29771, 0.30681, 0.31334", \
            "0.31622, 0.31584, 0.31729", \
            "0.33805, 0.33015, 0.32322" \
          );
        }
        receiver_capacitance1_fall (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.29361, 0.30497, 0.31208", \
            "0.31465, 0.31446, 0.31614", \
            "0.34074, 0.33019, 0.32232" \
          );
        }
        receiver_capacitance2_rise (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.35596, 0.32907, 0.31627", \
            "0.53935, 0.4095, 0.33948", \
            "0.65498, 0.64438, 0.437" \
          );
        }
        receiver_capacitance2_fall (tracepi_MAJIxp5_ASAP7_75t_L_receiver) {
          values ( \
            "0.37928, 0.3369, 0.31868", \
            "0.58484, 0.43715, 0.34719", \
            "0.65166, 0.65895, 0.46455" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (tracepi_MAJIxp5_ASAP7_75t_L_power) {
          values ( \
            "0.020174, 0.020347, 0.020478, 0.020448, 0.020067, 0.019045, 0.016864", \
            "0.018834, 0.020251, 0.020399, 0.020383, 0.020018, 0.019015, 0.016849", \
            "0.018512, 0.018644, 0.018692, 0.018517, 0.01991, 0.01893, 0.016791", \
            "0.018307, 0.018365, 0.018374, 0.018198, 0.017628, 0.018764, 0.016647", \
            "0.02075, 0.018478, 0.018293, 0.017958, 0.017273, 0.015878, 0.016391", \
            "0.022893, 0.022496, 0.021919, 0.021157, 0.02015, 0.015508, 0.012426", \
            "0.028227, 0.027483, 0.026329, 0.024716, 0.022664, 0.020111, 0.016667" \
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
            "0.019441, 0.019508, 0.019544, 0.019448, 0.019034, 0.018006, 0.015843", \
            "0.019571, 0.019527, 0.019453, 0.019334, 0.018908, 0.017881, 0.015726", \
            "0.01946, 0.019405, 0.019373, 0.019212, 0.018759, 0.017731, 0.015586", \
            "0.019415, 0.019319, 0.019131, 0.019111, 0.018592, 0.017531, 0.01539", \
            "0.019749, 0.019539, 0.019609, 0.019201, 0.018522, 0.017324, 0.015109", \
            "0.021985, 0.021572, 0.020962, 0.020132, 0.019019, 0.017422, 0.014862", \
            "0.027175, 0.02641, 0.025227, 0.023579, 0.021473, 0.018849, 0.015346" \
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
            "0.013529, 0.013575, 0.013539, 0.013331, 0.012803, 0.011662, 0.0093274", \
            "0.013376, 0.013444, 0.013436, 0.013255, 0.012749, 0.011626, 0.0093055", \
            "0.013233, 0.013288, 0.013285, 0.013119, 0.012632, 0.011531, 0.0092321", \
            "0.0133, 0.013265, 0.013186, 0.012972, 0.01246, 0.011356, 0.0090715", \
            "0.014026, 0.013796, 0.013484, 0.013052, 0.012365, 0.011137, 0.0087926", \
            "0.016262, 0.015739, 0.014998, 0.014048, 0.012842, 0.011167, 0.0084935", \
            "0.021654, 0.020752, 0.019394, 0.017548, 0.015253, 0.01246, 0.0087832" \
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
