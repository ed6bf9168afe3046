/* The made-up inverter with every rise_power value doubled */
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
            "0.602, 0.5974, 0.5928, 0.5882, 0.5836, 0.579, 0.5744", \
            "0.6162, 0.6116, 0.607, 0.6024, 0.5978, 0.5932, 0.5886", \
            "0.6304, 0.6258, 0.6212, 0.6166, 0.612, 0.6074, 0.6028", \
            "0.6446, 0.64, 0.6354, 0.6308, 0.6262, 0.6216, 0.617", \
            "0.6588, 0.6542, 0.6496, 0.645, 0.6404, 0.6358, 0.6312", \
            "0.673, 0.6684, 0.6638, 0.6592, 0.6546, 0.65, 0.6454", \
            "0.4936, 0.6826, 0.678, 0.6734, 0.6688, 0.6642, 0.6596" \
          );
        }
        fall_power (alder_power_7x7_case) {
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
      }
    }
  }
}
