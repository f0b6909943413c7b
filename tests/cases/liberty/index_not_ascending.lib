/* Pathology: cell_rise (line 74) index_2 "1, 50, 10" does not ascend at its third breakpoint; the reader refuses it naming the line (LIB-21): the lightest load and the sharpest transition are an index's first. */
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
    lu_table_template ("del") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    power_lut_template ("p1") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    cell ("ff1") {
        area : 12.5;
        cell_leakage_power : 3.25;
        ff ("IQ", "IQN") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 1.5;
            internal_power () {
                related_pg_pin : "VPWR";
                when : "!D";
                rise_power ("p1") {
                    values("0.1, 0.2");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : IQ;
            timing () {
                related_pin : "CLK";
                timing_type : rising_edge;
                timing_sense : "non_unate";
                cell_rise ("del") {
                    index_1("10, 100, 500");
                    index_2("1, 50, 10");
                    values("200, 250, 480", \
                        "230, 290, 530", \
                        "310, 400, 700");
                }
            }
        }
    }
}
