library ("opensta_probe") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("typical_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "typical_025C_1v80";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0);

  /* each state is split between the supply and the n-well bias pin */
  cell ("probe_inv_pg") {
    area : 3.75;
    leakage_power () {
      when : "A";
      value : 2;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 7;
      related_pg_pin : "VPB";
    }
    leakage_power () {
      when : "!A";
      value : 3;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A";
      value : 11;
      related_pg_pin : "VPB";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }

  /* two of the four states are given; cell_leakage_power stands for the rest */
  cell ("probe_nand2_partial") {
    area : 3.75;
    cell_leakage_power : 4;
    leakage_power () {
      when : "A&B";
      value : 5;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&!B";
      value : 1.5;
      related_pg_pin : "VPWR";
    }
    pg_pin ("VPWR") {
      voltage_name : "VPWR";
      pg_type : primary_power;
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      voltage_name : "VGND";
      pg_type : primary_ground;
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      voltage_name : "VPB";
      pg_type : nwell;
    }
    pg_pin ("VNB") {
      voltage_name : "VNB";
      pg_type : pwell;
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
