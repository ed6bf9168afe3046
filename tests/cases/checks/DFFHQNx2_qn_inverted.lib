library (coverage_qn_inverted) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,ff);
  cell (DFFHQNx2_ASAP7_75t_R) {
    area : 0.3;
    cell_leakage_power : 161.281;
    leakage_power () {
      when : "(!CLK * !D * QN)";
      value : 150;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * !D * QN)";
      value : 162.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * !QN)";
      value : 171.25;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(!CLK * D * QN)";
      value : 158.75;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * !QN)";
      value : 166;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * !D * QN)";
      value : 149.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * !QN)";
      value : 177;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "(CLK * D * QN)";
      value : 155.25;
      related_pg_pin : VDD;
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.4; }
    pin (D) { direction : input; capacitance : 0.5; }
    pin (QN) { direction : output; function : "IQN"; }
    ff (IQN,IQNN) { clocked_on : "CLK"; next_state : "!D"; }
  }
}
