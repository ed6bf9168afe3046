/* The made-up inverter with the values of rise_power and fall_power swapped */
library (energy_closure_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_voltage : 0.7;
  power_lut_template (alder_power_7x7_case) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  cell (INVx1_ASAP7_75t_R) {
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (alder_power_7x7_case) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.0402, 0.0393, 0.0384, 0.0375, 0.0366, 0.0357, 0.0348", \
            "0.0415, 0.0406, 0.0397, 0.0388, 0.0379, 0.037, 0.0361", \
            "0.0428, 0.0419, 0.041, 0.0401, 0.0392, 0.0383, 0.0374", \
            "0.0441, 0.0432, 0.0423, 0.0414, 0.0405, 0.0396, 0.0387", \
            "0.0454, 0.0445, 0.0436, 0.0427, 0.0418, 0.0409, 0.04", \
            "0.0467, 0.0458, 0.0449, 0.044, 0.0431, 0.0422, 0.0413", \
            "0.0813, 0.0471, 0.0462, 0.0453, 0.0444, 0.0435, 0.0426" \
          );
        }
        fall_power (alder_power_7x7_case) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
          values ( \
            "0.301, 0.2987, 0.2964, 0.2941, 0.2918, 0.2895, 0.2872", \
            "0.3081, 0.3058, 0.3035, 0.3012, 0.2989, 0.2966, 0.2943", \
            "0.3152, 0.3129, 0.3106, 0.3083, 0.306, 0.3037, 0.3014", \
            "0.3223, 0.32, 0.3177, 0.3154, 0.3131, 0.3108, 0.3085", \
            "0.3294, 0.3271, 0.3248, 0.3225, 0.3202, 0.3179, 0.3156", \
            "0.3365, 0.3342, 0.3319, 0.3296, 0.3273, 0.325, 0.3227", \
            "0.2468, 0.3413, 0.339, 0.3367, 0.3344, 0.3321, 0.3298" \
          );
        }
      }
    }
  }
}
