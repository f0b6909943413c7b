library ("notch_sky130_fd_sc_hd__tt_025C_1v80_extracted") {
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
            capacitance : 0.0020279836 ;
            rise_capacitance : 0.0020334291 ;
            fall_capacitance : 0.0020225381 ;
            internal_power () {
                when : "D" ;
                related_pg_pin : "VPWR" ;
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0246865328, 0.0245226340, 0.0242951648, 0.0240436201, 0.0237750765, 0.0237459277, 0.0243612679");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0178198300, 0.0177481694, 0.0175694170, 0.0171935612, 0.0168430930, 0.0167585836, 0.0173602262");
                }
            }
            internal_power () {
                when : "!D" ;
                related_pg_pin : "VPWR" ;
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0231846443, 0.0230201151, 0.0227908819, 0.0225387722, 0.0222695447, 0.0222395303, 0.0228567526");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0193346925, 0.0192625522, 0.0190773207, 0.0186941763, 0.0183399787, 0.0182547730, 0.0188580858");
                }
            }
        }
        pin ("D") {
            direction : input ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            max_transition : 1.5000000000 ;
            capacitance : 0.0018213355 ;
            rise_capacitance : 0.0018271912 ;
            fall_capacitance : 0.0018154799 ;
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
                    values("0.2869576766, 0.2922530795, 0.3033440614, 0.3259269368, 0.3755516106, 0.4988482179, 0.8207176877", \
                        "0.2916394721, 0.2969471374, 0.3080460503, 0.3306368778, 0.3802613675, 0.5035539648, 0.8254251512", \
                        "0.3025461073, 0.3078399161, 0.3189395557, 0.3415401753, 0.3911594009, 0.5144500658, 0.8363250144", \
                        "0.3272913945, 0.3326019608, 0.3437259142, 0.3663182403, 0.4159393762, 0.5392251385, 0.8611081047", \
                        "0.3716073692, 0.3769213210, 0.3880442682, 0.4106253772, 0.4602478344, 0.5835314462, 0.9054140164", \
                        "0.4316177286, 0.4369226902, 0.4480352402, 0.4706408970, 0.5202562937, 0.6435428871, 0.9654225341", \
                        "0.4991952917, 0.5045066834, 0.5156280898, 0.5382361497, 0.5878553780, 0.7111406373, 1.0330190470");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.2716774386, 0.2788980198, 0.2960394792, 0.3384367536, 0.4472240505, 0.7295394958, 1.4674911101", \
                        "0.2764606132, 0.2836853265, 0.3008161801, 0.3431990401, 0.4519761865, 0.7342836089, 1.4722305192", \
                        "0.2875857222, 0.2948080270, 0.3119239260, 0.3543061646, 0.4630640752, 0.7453552450, 1.4832906474", \
                        "0.3128946312, 0.3201196041, 0.3372529351, 0.3795982716, 0.4883493374, 0.7706169288, 1.5085318895", \
                        "0.3586012377, 0.3658223159, 0.3829335915, 0.4252975945, 0.5340202005, 0.8162654229, 1.5541586976", \
                        "0.4212742313, 0.4284984657, 0.4456177978, 0.4879708615, 0.5966817779, 0.8789174476, 1.6167993155", \
                        "0.4940736703, 0.5013077948, 0.5184449293, 0.5607787112, 0.6694798008, 0.9517237036, 1.6896130570");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0182636623, 0.0219311180, 0.0307300577, 0.0524516914, 0.1102604371, 0.2691252899, 0.6921039733", \
                        "0.0184789440, 0.0221773681, 0.0309110952, 0.0525483368, 0.1102965129, 0.2691306097, 0.6921083375", \
                        "0.0185108138, 0.0223130182, 0.0310303776, 0.0526021520, 0.1103269388, 0.2691419281, 0.6921103036", \
                        "0.0187471779, 0.0223106669, 0.0309987120, 0.0526025926, 0.1103125840, 0.2691461297, 0.6921093931", \
                        "0.0187340990, 0.0222294811, 0.0308900867, 0.0525958148, 0.1102780344, 0.2691386570, 0.6921124606", \
                        "0.0184823637, 0.0223029405, 0.0310632851, 0.0526214015, 0.1103299174, 0.2691480079, 0.6921058468", \
                        "0.0185923804, 0.0223382830, 0.0310742420, 0.0526276634, 0.1103352229, 0.2691482795, 0.6921068374");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013104500, 0.0034345500, 0.0090016200, 0.0235923000, 0.0618331000, 0.1620580000");
                    values("0.0255784905, 0.0331469603, 0.0538046523, 0.1108339987, 0.2633318991, 0.6640937266, 1.7151944898", \
                        "0.0256828265, 0.0332181379, 0.0538922061, 0.1108448693, 0.2633394586, 0.6640949342, 1.7151948668", \
                        "0.0258831845, 0.0333689048, 0.0538613822, 0.1108453048, 0.2633374137, 0.6641015327, 1.7151984545", \
                        "0.0259592660, 0.0333574647, 0.0539614226, 0.1108860985, 0.2633512310, 0.6640961733, 1.7151942255", \
                        "0.0258899438, 0.0333829036, 0.0538680861, 0.1108477883, 0.2633382695, 0.6641016433, 1.7151964821", \
                        "0.0258931331, 0.0334429408, 0.0539005290, 0.1108732467, 0.2633407443, 0.6641023438, 1.7151973151", \
                        "0.0259028697, 0.0335665721, 0.0539998074, 0.1108932858, 0.2633477325, 0.6641033068, 1.7151973017");
                }
            }
        }
    }
}
