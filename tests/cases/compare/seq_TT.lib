library (seq_TT) {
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
  cell (DFFHQNx2_ASAP7_75t_R) {
    leakage_power () {
      value : 200;
      when : "(CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(CLK * D * !QN)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 210;
      when : "(CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(CLK * D * QN)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 220;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(CLK * !D * !QN)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 230;
      when : "(CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(CLK * !D * QN)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 240;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(!CLK * D * !QN)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 250;
      when : "(!CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(!CLK * D * QN)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 260;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(!CLK * !D * !QN)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 270;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(!CLK * !D * QN)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 235.0;
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : VSS;
    }
  }
  cell (DFFASRHQNx1_ASAP7_75t_R) {
    leakage_power () {
      value : 300;
      when : "(RESETn * SETN * CLK * D * QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(RESETn * SETN * CLK * D * QN)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 310;
      when : "(CLK * D * RESETn * SETN * !QN)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(CLK * D * RESETn * SETN * !QN)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 305.0;
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : VSS;
    }
  }
}
