/* Pin capacitance check (src/check/test/PinCapTest.cc): a written file read back -- values as NOTCH writes them (dfxtp_1 plain), a pin missing fall_capacitance, a cell with three measured inputs. */
library ("pincap_written") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    cell ("ff1") {
        area : 20.0;
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0013243598 ;
            rise_capacitance : 0.0013273546 ;
            fall_capacitance : 0.0013213649 ;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0010834015 ;
            rise_capacitance : 0.0010840720 ;
            fall_capacitance : 0.0010827311 ;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("ff_nofall") {
        area : 20.0;
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0013243598 ;
            rise_capacitance : 0.0013273546 ;
            fall_capacitance : 0.0013213649 ;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0010834015 ;
            rise_capacitance : 0.0010840720 ;
        }
    }
    cell ("ff_three") {
        area : 20.0;
        pin ("CLK") {
            direction : "input";
            capacitance : 0.0013 ;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0011 ;
        }
        pin ("DE") {
            direction : "input";
            capacitance : 0.0012 ;
        }
        pin ("RESET_B") {
            direction : "input";
        }
    }
}
