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
  cell (INVx1_ASAP7_75t_R) {
    area : 0.1;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 46.08;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("11.8417, 14.2321, 19.0129, 28.5745, 47.6977, 85.9441, 162.437", "14.9807, 17.3855, 22.1951, 31.8143, 51.0527, 89.5295, 166.483", "20.3362, 22.7698, 27.637, 37.3714, 56.8402, 95.7778, 173.653", "29.7429, 32.2341, 37.2165, 47.1813, 67.1109, 106.97, 186.689", "46.7117, 49.3181, 54.5309, 64.9565, 85.8077, 127.51, 210.915", "78.0403, 80.8771, 86.5507, 97.8979, 120.592, 165.981, 256.759", "137.008, 140.306, 146.901, 160.091, 186.472, 239.234, 344.757");
        }
        cell_fall (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("9.31484, 12.3459, 17.8557, 28.0939, 47.4654, 84.6458, 156.797", "11.6079, 15.0297, 21.0919, 32.1114, 52.5878, 91.3307, 165.692", "15.6417, 19.6159, 26.4594, 38.5838, 60.6227, 101.576, 179.061", "22.9279, 27.6834, 35.6318, 49.3187, 73.5675, 117.645, 199.551", "36.3954, 42.2558, 51.7667, 67.6635, 95.0374, 143.535, 231.691", "61.7678, 69.1907, 80.9115, 99.9334, 131.727, 186.475, 283.47", "110.303, 119.936, 134.781, 158.223, 196.267, 259.854, 369.35");
        }
        rise_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("9.00046, 12.8885, 20.6645, 36.2165, 67.3205, 129.528, 253.944", "10.734, 14.622, 22.398, 37.95, 69.054, 131.262, 255.678", "13.7129, 17.6009, 25.3769, 40.9289, 72.0329, 134.241, 258.657", "18.9801, 22.8681, 30.6441, 46.1961, 77.3001, 139.508, 263.924", "28.5378, 32.4258, 40.2018, 55.7538, 86.8578, 149.066, 273.482", "46.2722, 50.1602, 57.9362, 73.4882, 104.592, 166.8, 291.216", "79.7877, 83.6757, 91.4517, 107.004, 138.108, 200.316, 324.732");
        }
        fall_transition (delay_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ("7.64397, 11.6948, 19.4059, 34.2757, 63.2339, 120.045, 232.106", "8.39397, 12.4448, 20.1559, 35.0257, 63.9839, 120.795, 232.856", "9.89397, 13.9448, 21.6559, 36.5257, 65.4839, 122.295, 234.356", "12.894, 16.9448, 24.6559, 39.5257, 68.4839, 125.295, 237.356", "18.894, 22.9448, 30.6559, 45.5257, 74.4839, 131.295, 243.356", "30.894, 34.9448, 42.6559, 57.5257, 86.4839, 143.295, 255.356", "54.894, 58.9448, 66.6559, 81.5257, 110.484, 167.295, 279.356");
        }
      }
    }
  }
}
