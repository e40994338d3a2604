/* guardcell__tt_125C_3v30: guardcell standard cells (SKY130, 3.3 V thick-oxide devices) at tt_125C_3v30.
   Written by gc-char from ngspice runs on the schematic netlists; do not edit.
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
        cell_leakage_power : 0.645369;
        leakage_power () {
            when : "!A";
            value : 1.25177;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 0.0389712;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00380962;
            rise_capacitance : 0.00380939;
            fall_capacitance : 0.00380985;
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
                    values ("0.032497, 0.0419309, 0.0596861, 0.087882, 0.142998, 0.306825, 0.579254", \
                            "0.0343001, 0.0424639, 0.0592657, 0.0872039, 0.142421, 0.306508, 0.579079", \
                            "0.0408682, 0.047758, 0.0628637, 0.0893196, 0.14342, 0.30681, 0.579198", \
                            "0.053213, 0.0590288, 0.0724617, 0.0969758, 0.148797, 0.309621, 0.580771", \
                            "0.0757296, 0.0805851, 0.0922587, 0.114422, 0.162958, 0.318724, 0.586545", \
                            "0.105155, 0.109331, 0.119652, 0.139751, 0.185046, 0.334892, 0.597849", \
                            "0.131497, 0.135247, 0.144749, 0.163528, 0.206521, 0.351747, 0.610403");
                }
                fall_power ("power_template_1") {
                    values ("-0.0182468, -0.0248839, -0.0396676, -0.0659067, -0.119717, -0.28263, -0.554727", \
                            "-0.0171465, -0.0249436, -0.0404028, -0.0666953, -0.1203, -0.282927, -0.554887", \
                            "-0.0111152, -0.0204323, -0.0376617, -0.0652338, -0.119659, -0.282738, -0.554809", \
                            "0.000988757, -0.00960362, -0.0288383, -0.0585275, -0.115118, -0.280384, -0.55348", \
                            "0.0233966, 0.0117048, -0.00958072, -0.0420517, -0.10224, -0.272368, -0.548438", \
                            "0.0527816, 0.0403222, 0.0175384, -0.0173146, -0.0812999, -0.257667, -0.53835", \
                            "0.0791054, 0.0662006, 0.0425163, 0.00618333, -0.0604901, -0.242, -0.526962");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0315664, 0.0459204, 0.073132, 0.116481, 0.201294, 0.453446, 0.872764", \
                            "0.0425321, 0.0613452, 0.0879449, 0.130787, 0.21567, 0.46815, 0.887657", \
                            "0.0582451, 0.0836893, 0.121792, 0.170418, 0.253617, 0.504984, 0.924189", \
                            "0.0780001, 0.111542, 0.160066, 0.222773, 0.321308, 0.569723, 0.987091", \
                            "0.105455, 0.14887, 0.211477, 0.290274, 0.413706, 0.688764, 1.10154", \
                            "0.135381, 0.187948, 0.264106, 0.35946, 0.505917, 0.833497, 1.25406", \
                            "0.159497, 0.218469, 0.304285, 0.411828, 0.575977, 0.938752, 1.39263");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0182518, 0.0367835, 0.0738504, 0.135623, 0.259156, 0.629745, 1.24739", \
                            "0.0329295, 0.0456091, 0.0760104, 0.13563, 0.25916, 0.62975, 1.2474", \
                            "0.0488438, 0.0705511, 0.103814, 0.151378, 0.261829, 0.629757, 1.2474", \
                            "0.075131, 0.101906, 0.142212, 0.197977, 0.294225, 0.631603, 1.24741", \
                            "0.115553, 0.150613, 0.200074, 0.26478, 0.374104, 0.67468, 1.24971", \
                            "0.162892, 0.206213, 0.267067, 0.342026, 0.464492, 0.764372, 1.29316", \
                            "0.203041, 0.251772, 0.321563, 0.40606, 0.537701, 0.85676, 1.3575");
                }
                cell_fall ("delay_template_1") {
                    values ("0.030438, 0.0441537, 0.0695547, 0.10968, 0.188054, 0.421056, 0.808567", \
                            "0.036904, 0.0552388, 0.0814358, 0.121386, 0.199987, 0.433351, 0.82104", \
                            "0.0412844, 0.0670001, 0.104874, 0.153274, 0.231538, 0.464145, 0.851634", \
                            "0.0418208, 0.0755766, 0.124872, 0.187514, 0.285458, 0.518412, 0.904362", \
                            "0.036205, 0.0795913, 0.142768, 0.222695, 0.346221, 0.618903, 1.00057", \
                            "0.0244446, 0.0763841, 0.15252, 0.248904, 0.397196, 0.723522, 1.12949", \
                            "0.0117398, 0.0696948, 0.155016, 0.263101, 0.429427, 0.792526, 1.24475");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0146385, 0.0302081, 0.0617331, 0.114278, 0.219372, 0.534656, 1.06013", \
                            "0.0262245, 0.0393022, 0.0645253, 0.114287, 0.219374, 0.534662, 1.06014", \
                            "0.0455528, 0.0645417, 0.0937333, 0.133247, 0.224208, 0.534678, 1.06014", \
                            "0.0741878, 0.0997498, 0.135387, 0.183219, 0.263159, 0.540016, 1.06015", \
                            "0.117993, 0.152258, 0.199308, 0.256792, 0.351005, 0.595549, 1.06858", \
                            "0.1691, 0.212358, 0.271482, 0.341728, 0.449026, 0.704129, 1.12883", \
                            "0.212012, 0.261607, 0.330001, 0.410724, 0.529916, 0.806778, 1.20837");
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
        cell_leakage_power : 0.643523;
        leakage_power () {
            when : "!A&!B";
            value : 0.217604;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A&B";
            value : 1.25173;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&!B";
            value : 1.02681;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&B";
            value : 0.0779423;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00380958;
            rise_capacitance : 0.00380917;
            fall_capacitance : 0.00380999;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00376002;
            rise_capacitance : 0.00376631;
            fall_capacitance : 0.00375374;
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
                    values ("0.0377849, 0.0474006, 0.065159, 0.0932801, 0.148319, 0.312074, 0.584474", \
                            "0.0384748, 0.0471773, 0.0644446, 0.0925818, 0.147835, 0.311871, 0.5844", \
                            "0.0432227, 0.050661, 0.0664948, 0.0936364, 0.148283, 0.312007, 0.584468", \
                            "0.0531849, 0.0595479, 0.0736958, 0.0990671, 0.151946, 0.313925, 0.585567", \
                            "0.0719333, 0.0773643, 0.0897523, 0.112771, 0.16261, 0.320555, 0.589768", \
                            "0.0967105, 0.10149, 0.112576, 0.133541, 0.180162, 0.332823, 0.598194", \
                            "0.118968, 0.123365, 0.133682, 0.153362, 0.197687, 0.345971, 0.607733");
                }
                fall_power ("power_template_1") {
                    values ("-0.0163725, -0.0231007, -0.037942, -0.064184, -0.117983, -0.280885, -0.552977", \
                            "-0.0162838, -0.0238332, -0.0390986, -0.0652465, -0.11873, -0.281254, -0.553174", \
                            "-0.011975, -0.0207552, -0.0374917, -0.0646789, -0.118732, -0.281414, -0.553295", \
                            "-0.00237793, -0.0122928, -0.0306891, -0.0596728, -0.115571, -0.279973, -0.552549", \
                            "0.0161234, 0.00510358, -0.0151773, -0.0464979, -0.105463, -0.274031, -0.549003", \
                            "0.0407613, 0.0289559, 0.00715526, -0.02634, -0.0884955, -0.262441, -0.541355", \
                            "0.0629472, 0.0506815, 0.0279698, -0.00698254, -0.0714824, -0.249798, -0.532427");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.0488307, 0.0575886, 0.074486, 0.102099, 0.156844, 0.320467, 0.59287", \
                            "0.0489354, 0.0573409, 0.0740838, 0.101713, 0.156549, 0.320282, 0.592735", \
                            "0.0534439, 0.0608864, 0.0765003, 0.103266, 0.157446, 0.320679, 0.592937", \
                            "0.0638836, 0.0703539, 0.0843976, 0.109433, 0.161775, 0.32303, 0.594297", \
                            "0.0841084, 0.0897128, 0.102077, 0.124719, 0.173796, 0.33053, 0.59902", \
                            "0.111102, 0.116108, 0.127241, 0.147872, 0.193508, 0.344242, 0.608322", \
                            "0.135433, 0.140088, 0.150502, 0.169905, 0.213201, 0.358961, 0.61885");
                }
                fall_power ("power_template_1") {
                    values ("-0.0161381, -0.0227816, -0.0376501, -0.0639794, -0.117864, -0.280833, -0.552951", \
                            "-0.0170491, -0.024276, -0.03927, -0.0652826, -0.118714, -0.281234, -0.55316", \
                            "-0.0135326, -0.0220158, -0.0383517, -0.0652053, -0.119006, -0.281514, -0.553341", \
                            "-0.00357117, -0.0134, -0.0316353, -0.0603604, -0.115954, -0.280092, -0.552587", \
                            "0.0165359, 0.00547264, -0.0149588, -0.0464082, -0.105347, -0.273778, -0.548744", \
                            "0.0434915, 0.0316254, 0.00956595, -0.0243692, -0.086997, -0.261255, -0.540363", \
                            "0.0677996, 0.0554759, 0.0324781, -0.00302369, -0.0683434, -0.247498, -0.530565");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0377671, 0.0524702, 0.0797464, 0.123027, 0.207753, 0.459821, 0.879104", \
                            "0.0504116, 0.0677762, 0.0941175, 0.137296, 0.222261, 0.474686, 0.894141", \
                            "0.0644893, 0.0892192, 0.127282, 0.175418, 0.25941, 0.511277, 0.930597", \
                            "0.0782607, 0.111295, 0.161067, 0.225308, 0.324839, 0.574731, 0.992818", \
                            "0.0921722, 0.135302, 0.200366, 0.28312, 0.411137, 0.690188, 1.10499", \
                            "0.102321, 0.155057, 0.234607, 0.335846, 0.490801, 0.828421, 1.25334", \
                            "0.107793, 0.167279, 0.257263, 0.371894, 0.547103, 0.925587, 1.3875");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0241304, 0.0426526, 0.0797086, 0.141481, 0.265013, 0.635601, 1.25325", \
                            "0.0363148, 0.048787, 0.0806815, 0.141492, 0.265016, 0.635607, 1.25325", \
                            "0.0570336, 0.0771046, 0.107642, 0.155543, 0.267038, 0.635611, 1.25326", \
                            "0.088215, 0.112896, 0.15149, 0.204953, 0.299372, 0.637185, 1.25326", \
                            "0.135126, 0.169082, 0.217612, 0.280132, 0.385241, 0.681038, 1.25547", \
                            "0.189227, 0.232323, 0.293392, 0.367811, 0.486216, 0.776496, 1.30024", \
                            "0.233602, 0.283598, 0.354639, 0.43997, 0.569067, 0.876973, 1.36795");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0519541, 0.0747353, 0.117027, 0.183963, 0.314708, 0.703326, 1.3496", \
                            "0.0621058, 0.083836, 0.125047, 0.192126, 0.323549, 0.713008, 1.35967", \
                            "0.0754572, 0.104961, 0.153304, 0.219307, 0.349294, 0.738304, 1.38503", \
                            "0.0922173, 0.128889, 0.186897, 0.267075, 0.399664, 0.784563, 1.4296", \
                            "0.112994, 0.159457, 0.231245, 0.326611, 0.485031, 0.873537, 1.5129", \
                            "0.132924, 0.188561, 0.274315, 0.386533, 0.567069, 0.996592, 1.62725", \
                            "0.14731, 0.209555, 0.305406, 0.43036, 0.628593, 1.09536, 1.73381");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0381065, 0.065466, 0.120139, 0.211227, 0.393379, 0.939831, 1.85058", \
                            "0.0451834, 0.0678476, 0.120158, 0.211234, 0.393389, 0.939833, 1.85058", \
                            "0.0660434, 0.0945338, 0.138101, 0.217489, 0.393412, 0.939849, 1.85058", \
                            "0.0957436, 0.126143, 0.17934, 0.255105, 0.411315, 0.939852, 1.85059", \
                            "0.143159, 0.181117, 0.239787, 0.325382, 0.477642, 0.958705, 1.85059", \
                            "0.197806, 0.244421, 0.313937, 0.406229, 0.571111, 1.02617, 1.86349", \
                            "0.242985, 0.296066, 0.374948, 0.47579, 0.64676, 1.10324, 1.90439");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0476637, 0.0616723, 0.0881087, 0.130862, 0.215269, 0.467146, 0.88637", \
                            "0.0628979, 0.0767658, 0.102854, 0.145555, 0.230038, 0.482038, 0.901322", \
                            "0.0848211, 0.105352, 0.139345, 0.184353, 0.26782, 0.519006, 0.937972", \
                            "0.110597, 0.13688, 0.180176, 0.23948, 0.334567, 0.583081, 1.00057", \
                            "0.144065, 0.177723, 0.232722, 0.306967, 0.427376, 0.699818, 1.11349", \
                            "0.178436, 0.218892, 0.285132, 0.374281, 0.516939, 0.842296, 1.26312", \
                            "0.20493, 0.250225, 0.32441, 0.424344, 0.58379, 0.944707, 1.39877");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0370581, 0.0556099, 0.092723, 0.154566, 0.278209, 0.64901, 1.26686", \
                            "0.0452375, 0.059954, 0.0933163, 0.154574, 0.278214, 0.649014, 1.26686", \
                            "0.0718731, 0.0898204, 0.117785, 0.167511, 0.280042, 0.649021, 1.26687", \
                            "0.106931, 0.128403, 0.164342, 0.215022, 0.311099, 0.650499, 1.26687", \
                            "0.161241, 0.189638, 0.233143, 0.292539, 0.394943, 0.693265, 1.26898", \
                            "0.224054, 0.260324, 0.313961, 0.382522, 0.496696, 0.786176, 1.3129", \
                            "0.275892, 0.318094, 0.380499, 0.457865, 0.580367, 0.88388, 1.37922");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0606134, 0.0835754, 0.125793, 0.19252, 0.323063, 0.711518, 1.35773", \
                            "0.0653996, 0.0875507, 0.129379, 0.196766, 0.328297, 0.717753, 1.36439", \
                            "0.0706381, 0.0974212, 0.143678, 0.211121, 0.341817, 0.731303, 1.37817", \
                            "0.0776272, 0.109995, 0.162566, 0.237536, 0.371391, 0.757413, 1.40286", \
                            "0.0833886, 0.123391, 0.187429, 0.274029, 0.421051, 0.811067, 1.45134", \
                            "0.0842353, 0.131699, 0.207486, 0.308674, 0.473122, 0.886321, 1.5209", \
                            "0.0815734, 0.134396, 0.218822, 0.331106, 0.51134, 0.945401, 1.58756");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0381284, 0.065468, 0.120139, 0.211227, 0.39338, 0.939831, 1.85058", \
                            "0.0434686, 0.0673434, 0.120193, 0.21123, 0.393387, 0.939832, 1.85058", \
                            "0.0662116, 0.0895925, 0.134587, 0.217197, 0.393473, 0.939849, 1.85058", \
                            "0.101887, 0.124755, 0.170416, 0.246317, 0.408543, 0.939864, 1.85059", \
                            "0.156071, 0.184174, 0.232674, 0.308189, 0.460156, 0.957287, 1.85059", \
                            "0.217143, 0.25121, 0.308349, 0.388679, 0.539656, 1.00567, 1.86572", \
                            "0.267256, 0.305747, 0.370024, 0.458025, 0.610953, 1.06612, 1.89533");
                }
            }
        }
    }
}
