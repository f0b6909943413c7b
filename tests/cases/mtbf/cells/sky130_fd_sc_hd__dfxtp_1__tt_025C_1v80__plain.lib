library ("notch_sky130_fd_sc_hd__tt_025C_1v80_plain") {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    leakage_power_unit : "1nW" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50.000000000 ;
    input_threshold_pct_fall : 50.000000000 ;
    output_threshold_pct_rise : 50.000000000 ;
    output_threshold_pct_fall : 50.000000000 ;
    slew_lower_threshold_pct_rise : 20.000000000 ;
    slew_lower_threshold_pct_fall : 20.000000000 ;
    slew_upper_threshold_pct_rise : 80.00000000 ;
    slew_upper_threshold_pct_fall : 80.00000000 ;
    slew_derate_from_library : 1.0000000000 ;
    nom_process : 1.0000000000 ;
    nom_temperature : 25.000000000 ;
    nom_voltage : 1.8000000000 ;
    default_operating_conditions : "tt_025C_1v80" ;
    voltage_map ("VSS", 0.0000000000);
    voltage_map ("KAPWR", 1.8000000000);
    voltage_map ("LOWLVPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VPWRIN", 1.8000000000);
    default_max_transition : 1.5000000000 ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000 ;
        process : 1.0000000000 ;
        temperature : 25.000000000 ;
        tree_type : "balanced_tree" ;
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition" ;
        variable_2 : "total_output_net_capacitance" ;
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time" ;
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition" ;
        variable_2 : "constrained_pin_transition" ;
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.019200000 ;
        pg_pin ("VGND") {
            pg_type : "primary_ground" ;
            related_bias_pin : "VNB" ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : "pwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : "nwell" ;
            physical_connection : "device_layer" ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power" ;
            related_bias_pin : "VPB" ;
            voltage_name : "VPWR" ;
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK" ;
            next_state : "D" ;
        }
        pin ("CLK") {
            direction : input ;
            clock : "true" ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            max_transition : 1.5000000000 ;
            capacitance : 0.0013243598 ;
            rise_capacitance : 0.0013273546 ;
            fall_capacitance : 0.0013213649 ;
        }
        pin ("D") {
            direction : input ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            max_transition : 1.5000000000 ;
            capacitance : 0.0010834015 ;
            rise_capacitance : 0.0010840720 ;
            fall_capacitance : 0.0010827311 ;
            timing () {
                related_pin : "CLK" ;
                timing_type : setup_rising ;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000");
                    index_2("0.0100000000");
                    values("0.0833333333");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000");
                    index_2("0.0100000000");
                    values("0.0358238533");
                }
            }
            timing () {
                related_pin : "CLK" ;
                timing_type : hold_rising ;
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000");
                    index_2("0.0100000000");
                    values("-0.0381454398");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000");
                    index_2("0.0100000000");
                    values("-0.0205111239");
                }
            }
        }
        pin ("Q") {
            direction : output ;
            function : "IQ" ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            max_transition : 1.4979510000 ;
            max_capacitance : 0.1620580000 ;
        }
    }
}
