library (seq_TT_undecided) {
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  cell (FLOP1) {
    leakage_power () {
      value : 80;
      when : "!D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "!D";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 80;
      when : "D";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "D";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 80;
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : VSS;
    }
  }
  cell (INV1) {
    leakage_power () {
      value : 50.02;
      when : "!A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "!A";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 50;
      when : "A";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "A";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 50;
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : VSS;
    }
  }
}
