library (simple_TT) {
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    area : 0.3;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1");
        }
        rise_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1");
        }
        cell_fall (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1");
        }
        fall_transition (delay_template_7x7) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          index_2 ("0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04");
          values ( \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1", \
"1, 1, 1, 1, 1, 1, 1");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
  }
}
