/* NOTCH admission fixture (made-up numbers): the written library: the candidate without internal_power:D, which admission left out. */
library ("notch_fixture_good") {
  technology ("cmos");
  delay_model : "table_lookup";
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8; process : 1.0; temperature : 25.0; tree_type : "balanced_tree";
  }
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0.0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0.0);
  lu_table_template ("del_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 1.5");
    index_2 ("0.0005, 0.16");
  }
  lu_table_template ("vio_2x2") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("0.01, 1.5");
    index_2 ("0.01, 1.5");
  }
  lu_table_template ("mpw_2") {
    variable_1 : "related_pin_transition";
    index_1 ("0.01, 1.5");
  }
  power_lut_template ("pwr_in_2") {
    variable_1 : "input_transition_time";
    index_1 ("0.01, 1.5");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192;
    cell_leakage_power : 0.0084;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; related_bias_pin : "VNB"; }
    pg_pin ("VNB")  { pg_type : "pwell"; voltage_name : "VNB"; physical_connection : "device_layer"; }
    pg_pin ("VPB")  { pg_type : "nwell"; voltage_name : "VPB"; physical_connection : "device_layer"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; related_bias_pin : "VPB"; }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.0018;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0017;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("vio_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.01, 1.5"); values ("0.080, 0.150", "0.050, 0.120"); }
        fall_constraint ("vio_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.01, 1.5"); values ("0.110, 0.240", "0.070, 0.200"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("vio_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.01, 1.5"); values ("-0.040, -0.100", "0.010, -0.050"); }
        fall_constraint ("vio_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.01, 1.5"); values ("-0.060, -0.150", "-0.010, -0.100"); }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.16;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        timing_sense : "non_unate";
        cell_rise ("del_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.16"); values ("0.280, 1.100", "0.330, 1.150"); }
        rise_transition ("del_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.16"); values ("0.030, 1.500", "0.035, 1.500"); }
        cell_fall ("del_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.16"); values ("0.300, 0.900", "0.350, 0.950"); }
        fall_transition ("del_2x2") { index_1 ("0.01, 1.5"); index_2 ("0.0005, 0.16"); values ("0.025, 0.800", "0.030, 0.800"); }
      }
    }
  }
}
