/* guardcell__ss_125C_3v00: guardcell standard cells (SKY130, 3.3 V thick-oxide devices) at ss_125C_3v00.
   Written by gc-char from ngspice runs on the extracted netlists; do not edit.
   Process corner ss_125C_3v00 (SPICE models section "ss"), 125 C, 3 V.
   Delays at the input/output thresholds below; transitions between the slew thresholds;
   index_1 = input transition (linear ramp, lower-to-upper slew threshold time), index_2 = output load.
   internal_power: energy drawn from VPWR per output edge minus C_load*VDD^2/2, in pJ.
   pin capacitance: input charge per input edge / VDD with the arc sensitised, at index point (0.4, 0.01).
   leakage_power: DC operating point per input state, -sum(V*I) over VPWR and inputs. */
library ("guardcell__ss_125C_3v00") {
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
    nom_voltage : 3;
    operating_conditions ("ss_125C_3v00") {
        process : 1; /* ss models */
        temperature : 125;
        voltage : 3;
    }
    default_operating_conditions : "ss_125C_3v00";
    voltage_map ("VPWR", 3);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 3);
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
        /* characterised from build/ext/max/guardcell__inv_1.spice */
        cell_leakage_power : 0.219862;
        leakage_power () {
            when : "!A";
            value : 0.428514;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 0.0112094;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00437047;
            rise_capacitance : 0.00437024;
            fall_capacitance : 0.00437071;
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
                    values ("0.0346619, 0.0423828, 0.0568526, 0.0799975, 0.125441, 0.26076, 0.485879", \
                            "0.0342821, 0.0415291, 0.0558212, 0.0791107, 0.124827, 0.260457, 0.485716", \
                            "0.0362413, 0.0427716, 0.0562169, 0.0789426, 0.124429, 0.260133, 0.485512", \
                            "0.0411463, 0.0470363, 0.0595262, 0.0812168, 0.125676, 0.260547, 0.485673", \
                            "0.0509699, 0.0561616, 0.0675469, 0.0878806, 0.130586, 0.263196, 0.487157", \
                            "0.064349, 0.0689825, 0.07937, 0.0984046, 0.139252, 0.268842, 0.490721", \
                            "0.0765277, 0.0808035, 0.0905382, 0.108642, 0.148094, 0.275181, 0.495046");
                }
                fall_power ("power_template_1") {
                    values ("-0.0103672, -0.0161924, -0.0287717, -0.0506631, -0.0952498, -0.229959, -0.454856", \
                            "-0.011276, -0.0173416, -0.0298978, -0.0515524, -0.095835, -0.230239, -0.455002", \
                            "-0.0099736, -0.0167363, -0.0299847, -0.0519921, -0.0963289, -0.230562, -0.455195", \
                            "-0.00543177, -0.0129502, -0.0272481, -0.0502506, -0.095434, -0.230266, -0.455072", \
                            "0.00420578, -0.00410806, -0.0196981, -0.0442068, -0.0911529, -0.227993, -0.453782", \
                            "0.0175149, 0.00859122, -0.0081078, -0.0341177, -0.0831054, -0.222922, -0.450588", \
                            "0.0296699, 0.020378, 0.00297243, -0.0240801, -0.0746473, -0.217073, -0.446652");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0516097, 0.0690619, 0.101865, 0.154428, 0.257658, 0.56504, 1.07638", \
                            "0.0683323, 0.084573, 0.116842, 0.169585, 0.273329, 0.581331, 1.09296", \
                            "0.0919408, 0.117562, 0.157705, 0.210102, 0.313229, 0.621298, 1.13315", \
                            "0.11946, 0.15219, 0.205241, 0.275523, 0.383721, 0.689947, 1.20122", \
                            "0.156701, 0.198552, 0.26526, 0.354777, 0.496868, 0.814075, 1.32292", \
                            "0.195274, 0.24613, 0.326728, 0.43329, 0.603663, 0.97695, 1.48276", \
                            "0.22507, 0.282427, 0.37326, 0.492718, 0.68208, 1.10447, 1.62707");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0380258, 0.0604029, 0.105165, 0.17977, 0.32897, 0.776566, 1.52256", \
                            "0.0441532, 0.0623254, 0.10518, 0.179774, 0.328974, 0.776571, 1.52256", \
                            "0.071497, 0.093052, 0.124427, 0.186723, 0.328983, 0.776572, 1.52257", \
                            "0.0989627, 0.12607, 0.17115, 0.228389, 0.349529, 0.776575, 1.52257", \
                            "0.1423, 0.174827, 0.228966, 0.304538, 0.42339, 0.79942, 1.52257", \
                            "0.191842, 0.231361, 0.294012, 0.38057, 0.523994, 0.875783, 1.53976", \
                            "0.232298, 0.277311, 0.347424, 0.441543, 0.598933, 0.961597, 1.587");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0502266, 0.0660137, 0.095708, 0.143305, 0.236827, 0.515386, 0.978836", \
                            "0.063073, 0.0787928, 0.10841, 0.156402, 0.250485, 0.529622, 0.993326", \
                            "0.077481, 0.102119, 0.141196, 0.191338, 0.285147, 0.564514, 1.02844", \
                            "0.0893519, 0.121458, 0.172948, 0.241473, 0.346535, 0.624443, 1.08792", \
                            "0.0984193, 0.139882, 0.205717, 0.293033, 0.431658, 0.733061, 1.19431", \
                            "0.100917, 0.151214, 0.231115, 0.336339, 0.502474, 0.868675, 1.33435", \
                            "0.0988968, 0.155485, 0.245468, 0.363896, 0.549766, 0.962335, 1.46117");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0309921, 0.0498461, 0.0875786, 0.150485, 0.276303, 0.65377, 1.28289", \
                            "0.0372393, 0.0524024, 0.0875974, 0.150496, 0.27631, 0.653774, 1.28289", \
                            "0.0625017, 0.0811469, 0.109564, 0.160096, 0.276727, 0.653786, 1.2829", \
                            "0.0932651, 0.11684, 0.155706, 0.20732, 0.303943, 0.653897, 1.28291", \
                            "0.139903, 0.170073, 0.217806, 0.283304, 0.388714, 0.689665, 1.28305", \
                            "0.192302, 0.230178, 0.288328, 0.364433, 0.489506, 0.781535, 1.31734", \
                            "0.234877, 0.278844, 0.345323, 0.430395, 0.567374, 0.881502, 1.37944");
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
        /* characterised from build/ext/max/guardcell__nand2_1.spice */
        cell_leakage_power : 0.229767;
        leakage_power () {
            when : "!A&!B";
            value : 0.104724;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A&B";
            value : 0.364982;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&!B";
            value : 0.428509;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&B";
            value : 0.0208534;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00431081;
            rise_capacitance : 0.0043199;
            fall_capacitance : 0.00430173;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00445401;
            rise_capacitance : 0.00445363;
            fall_capacitance : 0.00445439;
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
                    values ("0.0497121, 0.0567671, 0.0705855, 0.0933222, 0.138524, 0.273739, 0.498879", \
                            "0.0487871, 0.0558857, 0.0698363, 0.0927442, 0.138116, 0.273489, 0.498692", \
                            "0.0494741, 0.0562344, 0.0698671, 0.0926078, 0.137936, 0.273352, 0.498595", \
                            "0.0531144, 0.0593431, 0.0722259, 0.0942518, 0.138937, 0.273811, 0.498835", \
                            "0.0615009, 0.0671154, 0.0789584, 0.0997248, 0.14292, 0.276037, 0.500146", \
                            "0.0734611, 0.0786034, 0.0895383, 0.109004, 0.150347, 0.28075, 0.503136", \
                            "0.084518, 0.0893708, 0.0997402, 0.11832, 0.158214, 0.286157, 0.506759");
                }
                fall_power ("power_template_1") {
                    values ("-0.00859206, -0.0146071, -0.0273943, -0.0494217, -0.0940931, -0.22886, -0.453774", \
                            "-0.0103502, -0.0163036, -0.0287864, -0.0504231, -0.0947158, -0.229143, -0.453922", \
                            "-0.0106698, -0.0170419, -0.029865, -0.0515447, -0.0956247, -0.229655, -0.454211", \
                            "-0.00795796, -0.0149504, -0.0285913, -0.0509818, -0.095576, -0.22982, -0.454351", \
                            "-0.000203656, -0.00802916, -0.0228996, -0.0466326, -0.0926988, -0.228464, -0.453645", \
                            "0.0115085, 0.00299291, -0.0130686, -0.0382825, -0.0862485, -0.224611, -0.451318", \
                            "0.022461, 0.0135467, -0.00328038, -0.0295752, -0.0790741, -0.219836, -0.448208");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.0400104, 0.0478592, 0.0622942, 0.0853853, 0.130784, 0.266065, 0.491168", \
                            "0.0394153, 0.0468783, 0.0613264, 0.084658, 0.130349, 0.265919, 0.491144", \
                            "0.0403488, 0.0472144, 0.0610953, 0.0841684, 0.12987, 0.265639, 0.491", \
                            "0.0440215, 0.0502363, 0.0632138, 0.0854595, 0.130493, 0.26583, 0.49108", \
                            "0.0520454, 0.0575743, 0.0694397, 0.0903763, 0.133922, 0.267636, 0.492113", \
                            "0.0632759, 0.0682736, 0.0791664, 0.0988056, 0.140576, 0.271785, 0.49473", \
                            "0.0735897, 0.0782656, 0.0885373, 0.107264, 0.147664, 0.27663, 0.497983");
                }
                fall_power ("power_template_1") {
                    values ("-0.00911205, -0.0150504, -0.0277001, -0.0496104, -0.0941955, -0.2289, -0.453793", \
                            "-0.0104718, -0.016496, -0.0290076, -0.0506171, -0.0948517, -0.229209, -0.453955", \
                            "-0.00995755, -0.0165443, -0.0295993, -0.0514368, -0.0956077, -0.229669, -0.454222", \
                            "-0.0065782, -0.0137916, -0.0277463, -0.0504385, -0.0952929, -0.229727, -0.454313", \
                            "0.00115289, -0.00675098, -0.021789, -0.0457805, -0.0921783, -0.228282, -0.453583", \
                            "0.012177, 0.00368144, -0.0123477, -0.0376043, -0.0857687, -0.224478, -0.451333", \
                            "0.0223773, 0.0135119, -0.00319312, -0.0293595, -0.078864, -0.219864, -0.44837");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0737594, 0.0903419, 0.122282, 0.174321, 0.277256, 0.584489, 1.0958", \
                            "0.0889933, 0.1056, 0.137756, 0.190097, 0.293352, 0.600889, 1.11233", \
                            "0.123336, 0.144342, 0.178713, 0.230614, 0.333692, 0.641245, 1.15274", \
                            "0.158518, 0.186206, 0.233731, 0.298669, 0.40363, 0.709979, 1.22098", \
                            "0.203737, 0.238703, 0.298668, 0.382836, 0.519271, 0.833199, 1.34228", \
                            "0.248989, 0.291099, 0.362986, 0.463155, 0.628058, 0.994588, 1.5009", \
                            "0.283049, 0.330321, 0.410969, 0.522914, 0.706403, 1.12262, 1.64372");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0623121, 0.0846651, 0.129432, 0.204071, 0.353376, 0.801236, 1.54751", \
                            "0.0632682, 0.0846235, 0.129435, 0.204079, 0.353385, 0.801242, 1.54751", \
                            "0.0925066, 0.107713, 0.142675, 0.208316, 0.353394, 0.801251, 1.54751", \
                            "0.128139, 0.15142, 0.191063, 0.246163, 0.370533, 0.801264, 1.54752", \
                            "0.180994, 0.20952, 0.258615, 0.32828, 0.442713, 0.822034, 1.54752", \
                            "0.241413, 0.275867, 0.333123, 0.413955, 0.549401, 0.897612, 1.56366", \
                            "0.290745, 0.330076, 0.394246, 0.482559, 0.63141, 0.98467, 1.61052");
                }
                cell_fall ("delay_template_1") {
                    values ("0.102246, 0.128685, 0.178903, 0.26006, 0.420144, 0.897651, 1.69236", \
                            "0.107544, 0.134142, 0.185324, 0.267758, 0.429096, 0.907727, 1.70289", \
                            "0.12076, 0.150704, 0.202625, 0.284869, 0.446897, 0.926848, 1.72276", \
                            "0.133834, 0.168302, 0.229067, 0.318705, 0.480049, 0.959435, 1.75549", \
                            "0.150809, 0.192466, 0.263066, 0.364351, 0.542483, 1.02117, 1.81535", \
                            "0.164676, 0.21395, 0.29649, 0.411066, 0.606614, 1.10672, 1.89656", \
                            "0.172354, 0.227292, 0.319033, 0.445108, 0.654814, 1.18238, 1.97184");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0715251, 0.104838, 0.171399, 0.282293, 0.504053, 1.16928, 2.27798", \
                            "0.0717048, 0.104872, 0.17141, 0.282309, 0.504054, 1.16928, 2.27797", \
                            "0.0919774, 0.118485, 0.177777, 0.28303, 0.504082, 1.16929, 2.27798", \
                            "0.122329, 0.152185, 0.210085, 0.304388, 0.51081, 1.1693, 2.27797", \
                            "0.17441, 0.204724, 0.263986, 0.360967, 0.550181, 1.17576, 2.27797", \
                            "0.235013, 0.269386, 0.331547, 0.430213, 0.622564, 1.21175, 2.28097", \
                            "0.283264, 0.321716, 0.389208, 0.490416, 0.685511, 1.25887, 2.29942");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0602308, 0.0779687, 0.110736, 0.163216, 0.266376, 0.573697, 1.08502", \
                            "0.0764083, 0.0931812, 0.125831, 0.178702, 0.282422, 0.590319, 1.10189", \
                            "0.102855, 0.127424, 0.166316, 0.218557, 0.322143, 0.630373, 1.1422", \
                            "0.128068, 0.160414, 0.213388, 0.283348, 0.391331, 0.698549, 1.2101", \
                            "0.157599, 0.199631, 0.26772, 0.358972, 0.502399, 0.820892, 1.33082", \
                            "0.183438, 0.234977, 0.318249, 0.428787, 0.603605, 0.980721, 1.48866", \
                            "0.200567, 0.258975, 0.353437, 0.478448, 0.674949, 1.10488, 1.63069");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0458687, 0.0682432, 0.113001, 0.187604, 0.336802, 0.784398, 1.53039", \
                            "0.0488393, 0.0684441, 0.113015, 0.187605, 0.336805, 0.784404, 1.53039", \
                            "0.0788503, 0.0966932, 0.128988, 0.192731, 0.336813, 0.784404, 1.5304", \
                            "0.110915, 0.136313, 0.178353, 0.233501, 0.355322, 0.784421, 1.5304", \
                            "0.160801, 0.191836, 0.243571, 0.315564, 0.430489, 0.806132, 1.5304", \
                            "0.217361, 0.255819, 0.316813, 0.400301, 0.538135, 0.883695, 1.54709", \
                            "0.263291, 0.307553, 0.376861, 0.468567, 0.620235, 0.97283, 1.59486");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0896196, 0.116335, 0.167041, 0.248616, 0.409012, 0.886747, 1.68154", \
                            "0.0976583, 0.124003, 0.175099, 0.257642, 0.419198, 0.898089, 1.69337", \
                            "0.121765, 0.152927, 0.203768, 0.285383, 0.447044, 0.926867, 1.72279", \
                            "0.145881, 0.18426, 0.24977, 0.3399, 0.499097, 0.977469, 1.77321", \
                            "0.177869, 0.224549, 0.303319, 0.41455, 0.597709, 1.07151, 1.86462", \
                            "0.208661, 0.264344, 0.356564, 0.484356, 0.69848, 1.19919, 1.98678", \
                            "0.230711, 0.293004, 0.395707, 0.536191, 0.769602, 1.31622, 2.09876");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0715187, 0.104837, 0.171399, 0.282293, 0.504053, 1.16928, 2.27798", \
                            "0.0715052, 0.104837, 0.171413, 0.282309, 0.504052, 1.16928, 2.27797", \
                            "0.0983313, 0.122874, 0.178901, 0.282551, 0.504082, 1.16929, 2.27798", \
                            "0.127443, 0.162348, 0.220842, 0.310231, 0.510072, 1.1693, 2.27798", \
                            "0.174121, 0.213006, 0.282776, 0.3847, 0.564056, 1.1732, 2.27798", \
                            "0.230161, 0.274754, 0.350757, 0.463277, 0.659033, 1.22072, 2.2781", \
                            "0.275988, 0.325873, 0.408177, 0.526822, 0.736668, 1.28714, 2.29654");
                }
            }
        }
    }
}
