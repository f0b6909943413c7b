/* Leakage states of small flops: the derivation from ff groups and each LEAK error (check/Leakage.hh). */
library ("tiny") {
    define(sim_opt, timing, string);
    technology("cmos");
    delay_model : table_lookup;
    time_unit : "1ps";
    voltage_unit : "1mV";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit(1.0, "ff");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 10.0;
    slew_upper_threshold_pct_fall : 90.0;
    slew_derate_from_library : 0.5;
    nom_process : 1.0;
    nom_voltage : 1800;
    nom_temperature : -40;
    default_operating_conditions : "typ";
    operating_conditions ("typ") {
        process : 1.0;
        voltage : 1800;
        temperature : -4.0e1;
    }
    voltage_map("VPWR", 1800);
    voltage_map("VGND", 0);
    lu_table_template ("t2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    power_lut_template ("p1") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    cell ("negff") {
        leakage_power () {
            value : 2.0;
            when : "CLK&D&QN";
        }
        leakage_power () {
            value : 3.0;
            when : "!CLK&!D&!QN";
        }
        ff ("IQ", "IQN") {
            clocked_on : "!CLK";
            next_state : "!D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("QN") {
            direction : "output";
            function : "IQN";
        }
    }
    cell ("latch1") {
        leakage_power () {
            value : 1.0;
            when : "D&Q";
        }
        latch ("IQ", "IQN") {
            enable : "G";
            data_in : "D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("gated") {
        leakage_power () {
            value : 1.0;
            when : "D&Q";
        }
        ff ("IQ", "IQN") {
            clocked_on : "CLK&D";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("badwhen") {
        leakage_power () {
            value : 1.0;
            when : "D&Q&EN";
        }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("stuck") {
        leakage_power () {
            value : 1.0;
            when : "D&Q";
        }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "0";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("cleared") {
        leakage_power () {
            value : 1.0;
            when : "!RB&Q";
        }
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RB";
        }
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
        pin ("RB") {
            direction : "input";
        }
    }
}
