library (dcalc_cases) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (DFFHQNx2_ASAP7_75t_R) {
    area : 0.1;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    ff (IQN,IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.5;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("15.3942, 18.5018, 24.7168, 37.1469, 62.007, 111.727, 211.168", "19.4749, 22.6011, 28.8536, 41.3586, 66.3685, 116.388, 216.428", "26.4371, 29.6008, 35.9281, 48.5829, 73.8923, 124.511, 225.749", "38.6658, 41.9044, 48.3815, 61.3357, 87.2442, 139.061, 242.695", "60.7252, 64.1135, 70.8901, 84.4434, 111.55, 165.763, 274.189", "101.452, 105.14, 112.516, 127.267, 156.77, 215.775, 333.786", "178.111, 182.397, 190.971, 208.119, 242.414, 311.004, 448.184");
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("12.1093, 16.0497, 23.2124, 36.522, 61.705, 110.039, 203.836", "15.0903, 19.5386, 27.4194, 41.7448, 68.3641, 118.73, 215.399", "20.3342, 25.5006, 34.3972, 50.1589, 78.8095, 132.048, 232.78", "29.8062, 35.9884, 46.3213, 64.1143, 95.6378, 152.939, 259.416", "47.314, 54.9325, 67.2967, 87.9626, 123.549, 186.596, 301.198", "80.2981, 89.9479, 105.185, 129.913, 171.245, 242.417, 368.511", "143.394, 155.916, 175.216, 205.69, 255.147, 337.81, 480.155");
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("11.7006, 16.755, 26.8638, 47.0814, 87.5166, 168.387, 330.128", "13.9543, 19.0087, 29.1175, 49.3351, 89.7703, 170.641, 332.381", "17.8268, 22.8812, 32.99, 53.2076, 93.6428, 174.513, 336.254", "24.6741, 29.7285, 39.8373, 60.0549, 100.49, 181.361, 343.101", "37.0992, 42.1536, 52.2624, 72.48, 112.915, 193.786, 355.526", "60.1539, 65.2083, 75.3171, 95.5347, 135.97, 216.84, 378.581", "103.724, 108.778, 118.887, 139.105, 179.54, 260.41, 422.151");
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("9.93716, 15.2033, 25.2277, 44.5584, 82.204, 156.059, 301.737", "10.9122, 16.1783, 26.2027, 45.5334, 83.179, 157.034, 302.712", "12.8622, 18.1283, 28.1527, 47.4834, 85.129, 158.984, 304.662", "16.7622, 22.0283, 32.0527, 51.3834, 89.029, 162.884, 308.562", "24.5622, 29.8283, 39.8527, 59.1834, 96.829, 170.684, 316.362", "40.1622, 45.4283, 55.4527, 74.7834, 112.429, 186.284, 331.962", "71.3622, 76.6283, 86.6527, 105.983, 143.629, 217.484, 363.162");
        }
      }
    }
  }
  cell (DHLx1_ASAP7_75t_R) {
    area : 0.1;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.5;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("17.7626, 21.3482, 28.5194, 42.8618, 71.5466, 128.916, 243.655", "22.471, 26.0782, 33.2926, 47.7214, 76.579, 134.294, 249.725", "30.5043, 34.1547, 41.4555, 56.0571, 85.2603, 143.667, 260.48", "44.6144, 48.3512, 55.8248, 70.772, 100.666, 160.455, 280.033", "70.0675, 73.9771, 81.7963, 97.4347, 128.711, 191.265, 316.372", "117.06, 121.316, 129.826, 146.847, 180.888, 248.972, 385.138", "205.512, 210.459, 220.351, 240.137, 279.708, 358.851, 517.135");
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("13.9723, 18.5189, 26.7835, 42.1408, 71.198, 126.969, 235.195", "17.4119, 22.5445, 31.6378, 48.167, 78.8816, 136.996, 248.537", "23.4625, 29.4238, 39.689, 57.8756, 90.9341, 152.363, 268.592", "34.3918, 41.525, 53.4476, 73.9781, 110.351, 176.468, 299.327", "54.593, 63.3836, 77.6501, 101.495, 142.556, 215.303, 347.536", "92.6516, 103.786, 121.367, 149.9, 197.591, 279.712, 425.205", "165.454, 179.903, 202.172, 237.335, 294.4, 389.781, 554.025");
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("13.5007, 19.3327, 30.9967, 54.3247, 100.981, 194.293, 380.917", "16.1011, 21.9331, 33.5971, 56.9251, 103.581, 196.893, 383.517", "20.5694, 26.4014, 38.0654, 61.3934, 108.049, 201.361, 387.985", "28.4701, 34.3021, 45.9661, 69.2941, 115.95, 209.262, 395.886", "42.8068, 48.6388, 60.3028, 83.6308, 130.287, 223.599, 410.223", "69.4083, 75.2403, 86.9043, 110.232, 156.888, 250.2, 436.824", "119.682, 125.514, 137.178, 160.506, 207.162, 300.474, 487.098");
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("11.466, 17.5423, 29.1089, 51.4135, 94.8508, 180.068, 348.159", "12.591, 18.6673, 30.2339, 52.5385, 95.9758, 181.193, 349.284", "14.841, 20.9173, 32.4839, 54.7885, 98.2258, 183.443, 351.534", "19.341, 25.4173, 36.9839, 59.2885, 102.726, 187.943, 356.034", "28.341, 34.4173, 45.9839, 68.2885, 111.726, 196.943, 365.034", "46.341, 52.4173, 63.9839, 86.2885, 129.726, 214.943, 383.034", "82.341, 88.4173, 99.9839, 122.289, 165.726, 250.943, 419.034");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("10.6575, 12.8089, 17.1116, 25.7171, 42.9279, 77.3497, 146.193", "13.4826, 15.6469, 19.9756, 28.6328, 45.9474, 80.5765, 149.835", "18.3026, 20.4928, 24.8733, 33.6343, 51.1562, 86.2, 156.288", "26.7686, 29.0107, 33.4949, 42.4632, 60.3998, 96.2731, 168.02", "42.0405, 44.3863, 49.0778, 58.4608, 77.2269, 114.759, 189.823", "70.2363, 72.7894, 77.8956, 88.1081, 108.533, 149.383, 231.083", "123.307, 126.275, 132.211, 144.082, 167.825, 215.31, 310.281");
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("8.38336, 11.1113, 16.0701, 25.2845, 42.7188, 76.1812, 141.117", "10.4471, 13.5267, 18.9827, 28.9002, 47.329, 82.1976, 149.122", "14.0775, 17.6543, 23.8134, 34.7254, 54.5604, 91.418, 161.155", "20.6351, 24.915, 32.0686, 44.3868, 66.2108, 105.881, 179.596", "32.7558, 38.0302, 46.59, 60.8972, 85.5337, 129.182, 208.522", "55.591, 62.2716, 72.8204, 89.9401, 118.554, 167.827, 255.123", "99.2724, 107.942, 121.303, 142.401, 176.64, 233.869, 332.415");
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("8.10042, 11.5996, 18.598, 32.5948, 60.5884, 116.576, 228.55", "9.66064, 13.1598, 20.1582, 34.155, 62.1486, 118.136, 230.11", "12.3416, 15.8408, 22.8392, 36.836, 64.8296, 120.817, 232.791", "17.0821, 20.5813, 27.5797, 41.5765, 69.5701, 125.557, 237.532", "25.6841, 29.1833, 36.1817, 50.1785, 78.1721, 134.159, 246.134", "41.645, 45.1442, 52.1426, 66.1394, 94.133, 150.12, 262.095", "71.8089, 75.3081, 82.3065, 96.3033, 124.297, 180.284, 292.259");
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("6.87957, 10.5254, 17.4653, 30.8481, 56.9105, 108.041, 208.895", "7.55457, 11.2004, 18.1403, 31.5231, 57.5855, 108.716, 209.57", "8.90457, 12.5504, 19.4903, 32.8731, 58.9355, 110.066, 210.92", "11.6046, 15.2504, 22.1903, 35.5731, 61.6355, 112.766, 213.62", "17.0046, 20.6504, 27.5903, 40.9731, 67.0355, 118.166, 219.02", "27.8046, 31.4504, 38.3903, 51.7731, 77.8355, 128.966, 229.82", "49.4046, 53.0504, 59.9903, 73.3731, 99.4355, 150.566, 251.42");
        }
      }
    }
  }
  cell (DLLx1_ASAP7_75t_R) {
    area : 0.1;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ,IQN) {
      enable : "!CLK";
      data_in : "D";
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.5;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("20.1309, 24.1946, 32.322, 48.5767, 81.0861, 146.105, 276.143", "25.4671, 29.5553, 37.7316, 54.0843, 86.7895, 152.2, 283.021", "34.5716, 38.7087, 46.983, 63.5314, 96.6284, 162.822, 295.21", "50.563, 54.798, 63.2681, 80.2083, 114.089, 181.849, 317.371", "79.4098, 83.8407, 92.7025, 110.426, 145.873, 216.767, 358.555", "132.668, 137.491, 147.136, 166.426, 205.007, 282.168, 436.49", "232.914, 238.52, 249.732, 272.155, 317.003, 406.697, 586.087");
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("15.8352, 20.9881, 30.3547, 47.7596, 80.6911, 143.898, 266.554", "19.7335, 25.5505, 35.8562, 54.5893, 89.3992, 155.262, 281.676", "26.5909, 33.347, 44.9809, 65.5924, 103.059, 172.678, 304.404", "38.9774, 47.0617, 60.574, 83.8418, 125.065, 199.997, 339.237", "61.8721, 71.8348, 88.0034, 115.028, 161.564, 244.01, 393.874", "105.005, 117.624, 137.55, 169.887, 223.936, 317.007, 481.899", "187.515, 203.89, 229.128, 268.979, 333.654, 441.752, 627.895");
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("15.3008, 21.9104, 35.1296, 61.568, 114.445, 220.198, 431.706", "18.2479, 24.8575, 38.0767, 64.5151, 117.392, 223.145, 434.653", "23.312, 29.9216, 43.1408, 69.5792, 122.456, 228.21, 439.717", "32.2662, 38.8758, 52.095, 78.5334, 131.41, 237.164, 448.671", "48.5143, 55.1239, 68.3431, 94.7815, 147.658, 253.412, 464.919", "78.6627, 85.2723, 98.4915, 124.93, 177.807, 283.56, 495.068", "135.639, 142.249, 155.468, 181.906, 234.783, 340.537, 552.044");
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("12.9947, 19.8812, 32.9901, 58.2687, 107.498, 204.077, 394.58", "14.2697, 21.1562, 34.2651, 59.5437, 108.773, 205.352, 395.855", "16.8197, 23.7062, 36.8151, 62.0937, 111.323, 207.902, 398.405", "21.9197, 28.8062, 41.9151, 67.1937, 116.423, 213.002, 403.505", "32.1197, 39.0062, 52.1151, 77.3937, 126.623, 223.202, 413.705", "52.5197, 59.4062, 72.5151, 97.7937, 147.023, 243.602, 434.105", "93.3197, 100.206, 113.315, 138.594, 187.823, 284.402, 474.905");
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("9.47337, 11.3857, 15.2103, 22.8596, 38.1582, 68.7553, 129.95", "11.9845, 13.9084, 17.7561, 25.4514, 40.8421, 71.6236, 133.186", "16.269, 18.2159, 22.1096, 29.8971, 45.4722, 76.6223, 138.922", "23.7944, 25.7873, 29.7732, 37.7451, 53.6888, 85.5761, 149.351", "37.3693, 39.4544, 43.6247, 51.9652, 68.6461, 102.008, 168.732", "62.4322, 64.7017, 69.2406, 78.3183, 96.4738, 132.785, 205.407", "109.606, 112.245, 117.521, 128.073, 149.178, 191.387, 275.806");
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("7.45187, 9.87675, 14.2845, 22.4751, 37.9723, 67.7166, 125.437", "9.28635, 12.0237, 16.8735, 25.6891, 42.0702, 73.0646, 132.553", "12.5133, 15.6927, 21.1675, 30.867, 48.4982, 81.2604, 143.249", "18.3423, 22.1467, 28.5054, 39.455, 58.854, 94.1164, 159.641", "29.1163, 33.8046, 41.4134, 54.1308, 76.03, 114.828, 185.353", "49.4142, 55.3526, 64.7292, 79.9468, 105.382, 149.18, 226.776", "88.2422, 95.9484, 107.825, 126.578, 157.014, 207.883, 295.48");
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("7.20037, 10.3108, 16.5316, 28.9732, 53.8564, 103.623, 203.156", "8.58724, 11.6976, 17.9184, 30.36, 55.2432, 105.01, 204.542", "10.9703, 14.0807, 20.3015, 32.7431, 57.6263, 107.393, 206.926", "15.1841, 18.2945, 24.5153, 36.9569, 61.8401, 111.606, 211.139", "22.8303, 25.9407, 32.1615, 44.6031, 69.4863, 119.253, 218.785", "37.0178, 40.1282, 46.349, 58.7906, 83.6738, 133.44, 232.973", "63.8302, 66.9406, 73.1614, 85.603, 110.486, 160.253, 259.785");
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("6.11518, 9.35587, 15.5248, 27.4205, 50.5871, 96.0363, 185.685", "6.71518, 9.95587, 16.1248, 28.0205, 51.1871, 96.6363, 186.285", "7.91518, 11.1559, 17.3248, 29.2205, 52.3871, 97.8363, 187.485", "10.3152, 13.5559, 19.7248, 31.6205, 54.7871, 100.236, 189.885", "15.1152, 18.3559, 24.5248, 36.4205, 59.5871, 105.036, 194.685", "24.7152, 27.9559, 34.1248, 46.0205, 69.1871, 114.636, 204.285", "43.9152, 47.1559, 53.3248, 65.2205, 88.3871, 133.836, 223.485");
        }
      }
    }
  }
}
