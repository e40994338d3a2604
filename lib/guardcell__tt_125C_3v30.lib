/* guardcell__tt_125C_3v30: guardcell standard cells (SKY130, 3.3 V thick-oxide devices) at tt_125C_3v30.
   Written by gc-char from ngspice runs on the extracted netlists; do not edit.
   Process corner tt_125C_3v30 (SPICE models section "tt"), 125 C, 3.3 V.
   Delays at the input/output thresholds below; transitions between the slew thresholds;
   index_1 = input transition (linear ramp, lower-to-upper slew threshold time), index_2 = output load.
   internal_power: energy drawn from VPWR per output edge minus C_load*VDD^2/2, in pJ.
   pin capacitance: input charge per input edge / VDD with the arc sensitised, at index point (0.4, 0.01).
   leakage_power: DC operating point per input state, -sum(V*I) over VPWR and inputs. */
library ("guardcell__tt_125C_3v30") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 125;
    nom_voltage : 3.3;
    operating_conditions ("tt_125C_3v30") {
        process : 1; /* tt models */
        temperature : 125;
        voltage : 3.3;
    }
    default_operating_conditions : "tt_125C_3v30";
    voltage_map ("VPWR", 3.3);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 3.3);
    voltage_map ("VNB", 0);
    default_max_transition : 1.6;
    default_fanout_load : 1;
    default_cell_leakage_power : 0;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    lu_table_template ("delay_template_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.08, 0.2, 0.4, 0.75, 1.2, 1.6");
        index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
    }
    power_lut_template ("power_template_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.03, 0.08, 0.2, 0.4, 0.75, 1.2, 1.6");
        index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1");
    }
    cell ("guardcell__tap_2") {
        area : 3.9072;
        /* tap cell: well and substrate ties only, no devices, so no leakage and no arcs */
        dont_touch : true;
        dont_use : true;
        is_physical_only : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        cell_leakage_power : 0;
    }
    cell ("guardcell__fill_1") {
        area : 1.9536;
        /* filler: no devices, so no leakage and no arcs */
        dont_touch : true;
        dont_use : true;
        is_physical_only : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        cell_leakage_power : 0;
    }
    cell ("guardcell__inv_1") {
        area : 5.8608;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        /* characterised from build/ext/nom/guardcell__inv_1.spice */
        cell_leakage_power : 0.654095;
        leakage_power () {
            when : "!A";
            value : 1.26795;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 0.0402376;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00450103;
            rise_capacitance : 0.00450079;
            fall_capacitance : 0.00450126;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : 0.1;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.0422985, 0.0515694, 0.0691457, 0.0972865, 0.152409, 0.316268, 0.588715", \
                            "0.0430057, 0.0514275, 0.0683923, 0.0964131, 0.151708, 0.315885, 0.588502", \
                            "0.0486077, 0.0559439, 0.0714247, 0.0981401, 0.152451, 0.316046, 0.588539", \
                            "0.0601782, 0.0665441, 0.0804902, 0.105379, 0.157518, 0.318667, 0.58999", \
                            "0.0820217, 0.0874466, 0.0997151, 0.122361, 0.171317, 0.327521, 0.59559", \
                            "0.110965, 0.115721, 0.126645, 0.147279, 0.19308, 0.343457, 0.606722", \
                            "0.137029, 0.141347, 0.151456, 0.170782, 0.214327, 0.36015, 0.61915");
                }
                fall_power ("power_template_1") {
                    values ("-0.0137814, -0.0208391, -0.0359804, -0.0623563, -0.1162, -0.279104, -0.551192", \
                            "-0.0138857, -0.0215128, -0.0369551, -0.0632678, -0.116863, -0.279446, -0.551377", \
                            "-0.00918067, -0.0179832, -0.0348075, -0.0621554, -0.116426, -0.27936, -0.551359", \
                            "0.00193151, -0.00804649, -0.0266634, -0.0559208, -0.112185, -0.277164, -0.550123", \
                            "0.0235132, 0.0124642, -0.00814611, -0.0400347, -0.0997187, -0.269384, -0.545226", \
                            "0.0523506, 0.0405232, 0.0184073, -0.0158262, -0.0791804, -0.25493, -0.535301", \
                            "0.0783536, 0.066072, 0.0430592, 0.00735247, -0.0586568, -0.239451, -0.524039");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0427613, 0.0569477, 0.0839255, 0.127208, 0.212042, 0.464252, 0.883601", \
                            "0.0574543, 0.072349, 0.0982552, 0.141237, 0.226243, 0.478863, 0.89844", \
                            "0.0775725, 0.0991277, 0.134369, 0.180378, 0.263824, 0.515496, 0.934855", \
                            "0.103089, 0.130924, 0.175344, 0.23556, 0.331665, 0.579975, 0.997586", \
                            "0.13757, 0.17357, 0.23051, 0.305592, 0.42636, 0.698715, 1.1118", \
                            "0.173987, 0.217754, 0.286927, 0.377577, 0.520379, 0.844592, 1.2641", \
                            "0.20271, 0.251933, 0.329886, 0.432042, 0.591897, 0.950891, 1.40254");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0310597, 0.0495893, 0.086648, 0.148419, 0.27195, 0.642539, 1.26019", \
                            "0.0414345, 0.0550374, 0.087394, 0.148424, 0.271952, 0.642545, 1.26019", \
                            "0.0644708, 0.0837775, 0.112876, 0.161971, 0.273813, 0.642541, 1.2602", \
                            "0.0945851, 0.116883, 0.154939, 0.208283, 0.30477, 0.643969, 1.2602", \
                            "0.141332, 0.169802, 0.214576, 0.27738, 0.38461, 0.685764, 1.26217", \
                            "0.194595, 0.22991, 0.284466, 0.355883, 0.476434, 0.774603, 1.30466", \
                            "0.238637, 0.279151, 0.341276, 0.421251, 0.550338, 0.866537, 1.36846");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0421258, 0.0553062, 0.0802357, 0.12018, 0.198514, 0.431536, 0.819061", \
                            "0.0522298, 0.0674024, 0.0917653, 0.131714, 0.210339, 0.44377, 0.8315", \
                            "0.0616622, 0.0831866, 0.117926, 0.163941, 0.24161, 0.474425, 0.862014", \
                            "0.0678904, 0.0960562, 0.140971, 0.200803, 0.29627, 0.528477, 0.91462", \
                            "0.069235, 0.105273, 0.162805, 0.238858, 0.359355, 0.628753, 1.01063", \
                            "0.0635681, 0.106996, 0.176316, 0.267979, 0.412385, 0.735092, 1.13933", \
                            "0.0551443, 0.103767, 0.181503, 0.284307, 0.446211, 0.805118, 1.2549");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0253452, 0.0410915, 0.0726091, 0.12515, 0.230241, 0.545524, 1.071", \
                            "0.0355148, 0.0468157, 0.073964, 0.125157, 0.230245, 0.545529, 1.071", \
                            "0.0587554, 0.0750456, 0.102175, 0.141645, 0.234061, 0.545544, 1.07101", \
                            "0.0921364, 0.112512, 0.145596, 0.191964, 0.271325, 0.550179, 1.07103", \
                            "0.142141, 0.169847, 0.211725, 0.266898, 0.359566, 0.604312, 1.07881", \
                            "0.199478, 0.234391, 0.287088, 0.353514, 0.458635, 0.711811, 1.13809", \
                            "0.246801, 0.287264, 0.348124, 0.424148, 0.540235, 0.815008, 1.21694");
                }
            }
        }
    }
    cell ("guardcell__nand2_1") {
        area : 9.768;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        /* characterised from build/ext/nom/guardcell__nand2_1.spice */
        cell_leakage_power : 0.6612;
        leakage_power () {
            when : "!A&!B";
            value : 0.243292;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A&B";
            value : 1.05483;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&!B";
            value : 1.26792;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&B";
            value : 0.0787538;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00444466;
            rise_capacitance : 0.00445135;
            fall_capacitance : 0.00443797;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00458461;
            rise_capacitance : 0.00458425;
            fall_capacitance : 0.00458496;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            max_capacitance : 0.1;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.0610248, 0.0696177, 0.086413, 0.113994, 0.168741, 0.332388, 0.604814", \
                            "0.0604943, 0.0689656, 0.08575, 0.11342, 0.168311, 0.332116, 0.604612", \
                            "0.0639789, 0.0717193, 0.0876329, 0.114615, 0.168975, 0.332388, 0.604738", \
                            "0.0735316, 0.0803787, 0.0948825, 0.120308, 0.172988, 0.33457, 0.605999", \
                            "0.0930105, 0.0989821, 0.11184, 0.134987, 0.184569, 0.341817, 0.610569", \
                            "0.119499, 0.124861, 0.136474, 0.157617, 0.203846, 0.355259, 0.619698", \
                            "0.143548, 0.148544, 0.159423, 0.179331, 0.223234, 0.369774, 0.630091");
                }
                fall_power ("power_template_1") {
                    values ("-0.0120378, -0.0191933, -0.0344674, -0.0609495, -0.114872, -0.277837, -0.549947", \
                            "-0.0137945, -0.0211043, -0.0362401, -0.0623436, -0.115794, -0.27828, -0.55018", \
                            "-0.011724, -0.0198983, -0.0359765, -0.0626687, -0.116335, -0.278694, -0.550438", \
                            "-0.00307495, -0.0123869, -0.0300851, -0.0584134, -0.113679, -0.277491, -0.549815", \
                            "0.0159798, 0.0054529, -0.0143186, -0.0451847, -0.103601, -0.2715, -0.546179", \
                            "0.0422963, 0.03094, 0.00952313, -0.023769, -0.0857456, -0.259307, -0.538025", \
                            "0.0662474, 0.0544204, 0.032046, -0.00281574, -0.0674292, -0.245789, -0.5284");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.049173, 0.058563, 0.0761188, 0.104193, 0.159246, 0.323037, 0.595455", \
                            "0.0491195, 0.0579216, 0.0752174, 0.103387, 0.158703, 0.322821, 0.595393", \
                            "0.0527825, 0.0606027, 0.0767637, 0.104118, 0.158942, 0.322852, 0.595407", \
                            "0.0618879, 0.0687158, 0.0833599, 0.10911, 0.162304, 0.324597, 0.596404", \
                            "0.0799285, 0.0858207, 0.0987658, 0.122278, 0.172569, 0.330978, 0.600442", \
                            "0.104221, 0.109454, 0.121085, 0.142581, 0.189746, 0.342993, 0.608692", \
                            "0.126197, 0.131042, 0.141893, 0.162102, 0.207008, 0.355957, 0.618097");
                }
                fall_power ("power_template_1") {
                    values ("-0.0124943, -0.0196327, -0.0348163, -0.0611885, -0.115011, -0.277896, -0.549974", \
                            "-0.0134447, -0.0209248, -0.0362138, -0.0623906, -0.115857, -0.278321, -0.550202", \
                            "-0.0103646, -0.0188005, -0.0352201, -0.0621999, -0.116093, -0.278607, -0.550397", \
                            "-0.00173003, -0.0111515, -0.0290657, -0.0576807, -0.113261, -0.27735, -0.549763", \
                            "0.0158989, 0.00542857, -0.0142376, -0.0450599, -0.103577, -0.271674, -0.546389", \
                            "0.0399358, 0.0286786, 0.00752157, -0.0253863, -0.0869947, -0.26035, -0.538926", \
                            "0.0617734, 0.0500532, 0.0279807, -0.00635421, -0.0702458, -0.247898, -0.530139");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0608324, 0.0744935, 0.100767, 0.143507, 0.227962, 0.479907, 0.899167", \
                            "0.0755724, 0.0889522, 0.115127, 0.157931, 0.242537, 0.494674, 0.914023", \
                            "0.103082, 0.121528, 0.153057, 0.196227, 0.279993, 0.531464, 0.950564", \
                            "0.133485, 0.156896, 0.197236, 0.254166, 0.346399, 0.595305, 1.01302", \
                            "0.17291, 0.202746, 0.253713, 0.324733, 0.442321, 0.711735, 1.12574", \
                            "0.212799, 0.248689, 0.30999, 0.395125, 0.53414, 0.855543, 1.27514", \
                            "0.243233, 0.283414, 0.352119, 0.447449, 0.602672, 0.959304, 1.41066");
                }
                rise_transition ("delay_template_1") {
                    values ("0.05219, 0.0707081, 0.10779, 0.169606, 0.293232, 0.664033, 1.2819", \
                            "0.0565249, 0.0726119, 0.107805, 0.169613, 0.293238, 0.664037, 1.2819", \
                            "0.0864105, 0.102007, 0.128824, 0.180106, 0.294299, 0.66404, 1.2819", \
                            "0.124469, 0.143613, 0.177449, 0.225608, 0.32332, 0.665086, 1.28191", \
                            "0.184289, 0.208349, 0.248198, 0.305789, 0.405946, 0.70609, 1.28365", \
                            "0.253195, 0.283364, 0.331816, 0.397193, 0.509525, 0.797781, 1.3263", \
                            "0.309728, 0.344909, 0.400696, 0.473877, 0.594034, 0.894807, 1.39183");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0824969, 0.104273, 0.145555, 0.211931, 0.342391, 0.730867, 1.37711", \
                            "0.0863144, 0.107684, 0.149212, 0.216399, 0.347894, 0.737434, 1.38414", \
                            "0.094366, 0.119104, 0.163852, 0.230037, 0.361037, 0.750859, 1.39791", \
                            "0.104945, 0.133652, 0.183274, 0.256971, 0.389809, 0.776538, 1.42236", \
                            "0.116186, 0.151386, 0.210911, 0.294452, 0.439967, 0.829522, 1.47041", \
                            "0.122659, 0.164338, 0.234459, 0.331446, 0.492751, 0.904599, 1.53949", \
                            "0.12408, 0.17049, 0.248485, 0.355884, 0.532129, 0.963849, 1.6058");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0582193, 0.0855729, 0.140244, 0.231329, 0.413492, 0.959947, 1.8707", \
                            "0.0599585, 0.0858352, 0.14026, 0.231345, 0.413498, 0.959945, 1.87069", \
                            "0.0831545, 0.106104, 0.151959, 0.23593, 0.413524, 0.959953, 1.87069", \
                            "0.118404, 0.141033, 0.187316, 0.2631, 0.427363, 0.959977, 1.8707", \
                            "0.177144, 0.2027, 0.249031, 0.32486, 0.47698, 0.976619, 1.8707", \
                            "0.243363, 0.273872, 0.327074, 0.405169, 0.556473, 1.024, 1.88535", \
                            "0.297099, 0.331619, 0.391113, 0.475554, 0.627378, 1.08345, 1.9146");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0502106, 0.0646067, 0.0915982, 0.134818, 0.219577, 0.471711, 0.891026", \
                            "0.065703, 0.0792511, 0.105698, 0.148933, 0.233999, 0.486558, 0.906081", \
                            "0.0847557, 0.106106, 0.141125, 0.186655, 0.270859, 0.523002, 0.942462", \
                            "0.104587, 0.132657, 0.178199, 0.239638, 0.336337, 0.586221, 1.00454", \
                            "0.125989, 0.16264, 0.221905, 0.300595, 0.425407, 0.701395, 1.11649", \
                            "0.143258, 0.188029, 0.260512, 0.356631, 0.507328, 0.84094, 1.26462", \
                            "0.153757, 0.204368, 0.286362, 0.395144, 0.565416, 0.939324, 1.39866");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0376361, 0.0561632, 0.0932167, 0.154985, 0.278514, 0.649103, 1.26675", \
                            "0.0444799, 0.0592362, 0.0932276, 0.154988, 0.27852, 0.649108, 1.26675", \
                            "0.0721708, 0.0899755, 0.116985, 0.166637, 0.279746, 0.649115, 1.26676", \
                            "0.10663, 0.127762, 0.164144, 0.214711, 0.310268, 0.650228, 1.26676", \
                            "0.160688, 0.188371, 0.232118, 0.29259, 0.395712, 0.692527, 1.2686", \
                            "0.221496, 0.256767, 0.311354, 0.381776, 0.498002, 0.786863, 1.31222", \
                            "0.271276, 0.312205, 0.375371, 0.455513, 0.581532, 0.886736, 1.37923");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0727475, 0.0945757, 0.136082, 0.202723, 0.333424, 0.722097, 1.36841", \
                            "0.0813975, 0.102356, 0.143535, 0.210562, 0.342037, 0.731646, 1.3784", \
                            "0.100242, 0.126797, 0.17182, 0.236871, 0.367253, 0.756654, 1.40358", \
                            "0.122099, 0.153986, 0.208405, 0.286075, 0.416889, 0.802496, 1.44791", \
                            "0.150084, 0.19001, 0.256174, 0.348027, 0.503809, 0.890874, 1.53082", \
                            "0.176812, 0.224604, 0.30333, 0.410634, 0.587643, 1.01348, 1.64475", \
                            "0.19609, 0.249532, 0.337471, 0.456752, 0.650485, 1.11352, 1.751");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0582122, 0.0855711, 0.140243, 0.231329, 0.413492, 0.959947, 1.8707", \
                            "0.0607144, 0.08558, 0.14025, 0.231345, 0.413498, 0.959945, 1.87069", \
                            "0.0875637, 0.110731, 0.154521, 0.235686, 0.413509, 0.959953, 1.87069", \
                            "0.118008, 0.146062, 0.197928, 0.271319, 0.429304, 0.959962, 1.8707", \
                            "0.170859, 0.20335, 0.258815, 0.343407, 0.493996, 0.977377, 1.8707", \
                            "0.232072, 0.271198, 0.334978, 0.42475, 0.588598, 1.04361, 1.88271", \
                            "0.282001, 0.32666, 0.39831, 0.49505, 0.664634, 1.11996, 1.92283");
                }
            }
        }
    }
}
