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
            internal_power () {
                when : "D" ;
                related_pg_pin : "VPWR" ;
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0110461914, 0.0109015351, 0.0107489770, 0.0106192622, 0.0106032118, 0.0108603967, 0.0117929242");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0063438089, 0.0062387024, 0.0060396125, 0.0058529397, 0.0057992194, 0.0060403511, 0.0070337326");
                }
            }
            internal_power () {
                when : "!D" ;
                related_pg_pin : "VPWR" ;
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0105898517, 0.0104430275, 0.0102927992, 0.0101653183, 0.0101504166, 0.0104110658, 0.0113454109");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0067985843, 0.0066913181, 0.0065014431, 0.0063122859, 0.0062460019, 0.0064886885, 0.0074766312");
                }
            }
        }
        pin ("D") {
            direction : input ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            max_transition : 1.5000000000 ;
            capacitance : 0.0010834015 ;
            rise_capacitance : 0.0010840720 ;
            fall_capacitance : 0.0010827311 ;
            internal_power () {
                when : "CLK" ;
                related_pg_pin : "VPWR" ;
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0030436520, 0.0029659128, 0.0029327984, 0.0029553022, 0.0030429258, 0.0033240957, 0.0041260376");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0007042402, -0.0008417752, -0.0008940211, -0.0009167360, -0.0008354263, -0.0005152183, 0.0003746213");
                }
            }
            internal_power () {
                when : "!CLK" ;
                related_pg_pin : "VPWR" ;
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0107419125, 0.0106532209, 0.0105585346, 0.0104662071, 0.0104817860, 0.0107115198, 0.0114497411");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0071702286, 0.0071118805, 0.0070668096, 0.0069647032, 0.0069179190, 0.0070600280, 0.0077071821");
                }
            }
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
            timing () {
                related_pin : "CLK" ;
                timing_type : rising_edge ;
                timing_sense : non_unate ;
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.1500749420, 0.1555660655, 0.1660929709, 0.1871314607, 0.2352635552, 0.3582394653, 0.6801163840", \
                        "0.1547114907, 0.1602244165, 0.1707639201, 0.1918005188, 0.2399242969, 0.3628971756, 0.6847764570", \
                        "0.1654929664, 0.1710287722, 0.1815835667, 0.2026199551, 0.2507393639, 0.3737079076, 0.6955898251", \
                        "0.1853574709, 0.1908453237, 0.2013906852, 0.2224363480, 0.2705549052, 0.3935206714, 0.7154081778", \
                        "0.2116449431, 0.2171866841, 0.2277146370, 0.2487470502, 0.2968653792, 0.4198299899, 0.7417179440", \
                        "0.2405123900, 0.2460042070, 0.2565432192, 0.2775880045, 0.3257025853, 0.4486671425, 0.7705542672", \
                        "0.2541091767, 0.2596164822, 0.2701818839, 0.2912354587, 0.3393572870, 0.4623168637, 0.7842055018");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.1680275364, 0.1754450676, 0.1925005427, 0.2347710992, 0.3432059621, 0.6251223789, 1.3628224828", \
                        "0.1727502812, 0.1801682008, 0.1971990804, 0.2394540647, 0.3478819838, 0.6297961037, 1.3674961143", \
                        "0.1835861083, 0.1909693580, 0.2080103222, 0.2502507454, 0.3586730209, 0.6405842688, 1.3782838974", \
                        "0.2040858205, 0.2115325254, 0.2285482591, 0.2707924943, 0.3792136424, 0.6611343954, 1.3988411897", \
                        "0.2323129689, 0.2397163997, 0.2567622772, 0.2990087444, 0.4074319323, 0.6893663567, 1.4270842252", \
                        "0.2646139477, 0.2720643436, 0.2890844124, 0.3313219327, 0.4397447618, 0.7216856604, 1.4594249189", \
                        "0.2868427310, 0.2942991551, 0.3113183621, 0.3535409833, 0.4619624485, 0.7439190059, 1.4816738665");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0108427017, 0.0145093287, 0.0232193956, 0.0451621847, 0.1043653452, 0.2648869440, 0.6882031514", \
                        "0.0111140822, 0.0146737140, 0.0233522550, 0.0452627220, 0.1043951750, 0.2648959416, 0.6882077303", \
                        "0.0113541830, 0.0150930330, 0.0236196481, 0.0453051379, 0.1043992260, 0.2649063388, 0.6882095344", \
                        "0.0113565524, 0.0150879232, 0.0235244551, 0.0452935405, 0.1044173991, 0.2648955722, 0.6882119759", \
                        "0.0111808458, 0.0151802509, 0.0234149040, 0.0452833487, 0.1043975726, 0.2649058256, 0.6882099710", \
                        "0.0112730311, 0.0151693575, 0.0235967917, 0.0452516951, 0.1044060779, 0.2648946776, 0.6882118803", \
                        "0.0115936311, 0.0149165920, 0.0235139084, 0.0453497670, 0.1044318614, 0.2649042093, 0.6882098946");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0147334772, 0.0225074590, 0.0436810499, 0.1014150287, 0.2541935211, 0.6551454562, 1.7063204580", \
                        "0.0151632245, 0.0227217772, 0.0437346795, 0.1014340329, 0.2542029050, 0.6551475730, 1.7063191303", \
                        "0.0149916924, 0.0228688005, 0.0437719877, 0.1014418308, 0.2541979875, 0.6551519349, 1.7063236705", \
                        "0.0154893349, 0.0227655262, 0.0437913239, 0.1014535303, 0.2542112862, 0.6551493970, 1.7063202518", \
                        "0.0152546564, 0.0227649881, 0.0438019530, 0.1014565235, 0.2542119388, 0.6551502457, 1.7063220045", \
                        "0.0155024616, 0.0227916682, 0.0438089668, 0.1014577306, 0.2542108513, 0.6551514106, 1.7063225696", \
                        "0.0155437752, 0.0228297323, 0.0438314379, 0.1014640433, 0.2542140558, 0.6551501491, 1.7063215934");
                }
            }
        }
    }
}
