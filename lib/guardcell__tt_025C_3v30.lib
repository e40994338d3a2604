/* guardcell__tt_025C_3v30: guardcell standard cells (SKY130, 3.3 V thick-oxide devices) at tt_025C_3v30.
   Written by gc-char from ngspice runs on the extracted netlists; do not edit.
   Process corner tt_025C_3v30 (SPICE models section "tt"), 25 C, 3.3 V.
   Delays at the input/output thresholds below; transitions between the slew thresholds;
   index_1 = input transition (linear ramp, lower-to-upper slew threshold time), index_2 = output load.
   internal_power: energy drawn from VPWR per output edge minus C_load*VDD^2/2, in pJ.
   pin capacitance: input charge per input edge / VDD with the arc sensitised, at index point (0.4, 0.01).
   leakage_power: DC operating point per input state, -sum(V*I) over VPWR and inputs. */
library ("guardcell__tt_025C_3v30") {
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
    nom_temperature : 25;
    nom_voltage : 3.3;
    operating_conditions ("tt_025C_3v30") {
        process : 1; /* tt models */
        temperature : 25;
        voltage : 3.3;
    }
    default_operating_conditions : "tt_025C_3v30";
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
        cell_leakage_power : 0.00592383;
        leakage_power () {
            when : "!A";
            value : 0.011827;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 0.0000206314;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00444006;
            rise_capacitance : 0.00443985;
            fall_capacitance : 0.00444026;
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
                    values ("0.0411813, 0.0503967, 0.0680101, 0.0962494, 0.151482, 0.315441, 0.587923", \
                            "0.0417907, 0.050162, 0.0670769, 0.0951277, 0.150543, 0.31491, 0.587624", \
                            "0.046648, 0.0541047, 0.0696918, 0.0964714, 0.150883, 0.314739, 0.587435", \
                            "0.0566161, 0.0632365, 0.0775451, 0.102767, 0.155216, 0.316784, 0.588458", \
                            "0.075488, 0.0812415, 0.0940849, 0.117429, 0.167198, 0.324389, 0.593129", \
                            "0.100562, 0.105677, 0.117263, 0.138848, 0.185983, 0.338234, 0.60274", \
                            "0.123147, 0.127862, 0.138685, 0.159064, 0.204272, 0.352721, 0.613545");
                }
                fall_power ("power_template_1") {
                    values ("-0.0139092, -0.020975, -0.0360916, -0.0624302, -0.116238, -0.279111, -0.551188", \
                            "-0.0141545, -0.0218, -0.0372309, -0.0634939, -0.117015, -0.279514, -0.551406", \
                            "-0.0101877, -0.0188991, -0.0356119, -0.0628373, -0.116942, -0.279646, -0.551517", \
                            "-0.000683562, -0.0104613, -0.0287713, -0.0576942, -0.113571, -0.278012, -0.550633", \
                            "0.017907, 0.00711023, -0.0130306, -0.0442972, -0.103164, -0.271655, -0.546691", \
                            "0.0428145, 0.0312721, 0.00971582, -0.0237199, -0.0858433, -0.25959, -0.538474", \
                            "0.0653191, 0.0533302, 0.0308942, -0.00392004, -0.0684588, -0.246587, -0.529068");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0390798, 0.0516045, 0.0756132, 0.114184, 0.189682, 0.413841, 0.786378", \
                            "0.0543432, 0.0684703, 0.0914112, 0.12962, 0.205279, 0.429917, 0.802738", \
                            "0.0763921, 0.096561, 0.129355, 0.17188, 0.246112, 0.469955, 0.842709", \
                            "0.105807, 0.131629, 0.172951, 0.229284, 0.318123, 0.539782, 0.911121", \
                            "0.147992, 0.18143, 0.234043, 0.303734, 0.41682, 0.667088, 1.03465", \
                            "0.194598, 0.235453, 0.299554, 0.383392, 0.51613, 0.818608, 1.19808", \
                            "0.232445, 0.278548, 0.351123, 0.445646, 0.593568, 0.929325, 1.34588");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0263521, 0.0423915, 0.0744636, 0.127923, 0.234834, 0.55555, 1.09008", \
                            "0.0373584, 0.0486195, 0.0758843, 0.127924, 0.234835, 0.555553, 1.09008", \
                            "0.0563473, 0.0742475, 0.101331, 0.14251, 0.23755, 0.555562, 1.09009", \
                            "0.0809289, 0.101962, 0.137526, 0.186503, 0.269319, 0.558001, 1.09009", \
                            "0.119233, 0.14529, 0.186745, 0.245803, 0.344304, 0.601952, 1.0937", \
                            "0.162623, 0.194606, 0.244293, 0.310563, 0.423914, 0.690285, 1.13956", \
                            "0.198025, 0.234492, 0.290904, 0.364256, 0.485653, 0.777374, 1.20467");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0362437, 0.0472824, 0.0681992, 0.101703, 0.167361, 0.36258, 0.687193", \
                            "0.0448425, 0.0588468, 0.0803765, 0.113892, 0.179837, 0.375466, 0.700284", \
                            "0.05107, 0.0709328, 0.102984, 0.145187, 0.212181, 0.407426, 0.732219", \
                            "0.0524601, 0.0784624, 0.119947, 0.17525, 0.263058, 0.463041, 0.786794", \
                            "0.0455422, 0.0791951, 0.132453, 0.20272, 0.314159, 0.56168, 0.88536", \
                            "0.0296667, 0.0703376, 0.13487, 0.219733, 0.353193, 0.651286, 1.01613", \
                            "0.0122587, 0.0579169, 0.130469, 0.225922, 0.375654, 0.707605, 1.12091");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0203141, 0.0330373, 0.0585016, 0.10095, 0.185855, 0.440578, 0.865121", \
                            "0.0315462, 0.040919, 0.0614854, 0.100965, 0.185864, 0.440581, 0.865123", \
                            "0.0516426, 0.0662882, 0.0900759, 0.121894, 0.192864, 0.440594, 0.865131", \
                            "0.0796328, 0.0980617, 0.128243, 0.169339, 0.235508, 0.4504, 0.86515", \
                            "0.120522, 0.145594, 0.183974, 0.234302, 0.317517, 0.514797, 0.882097", \
                            "0.166431, 0.198423, 0.246386, 0.307157, 0.403264, 0.627602, 0.955299", \
                            "0.204083, 0.240871, 0.296417, 0.365946, 0.472369, 0.719659, 1.04408");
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
        cell_leakage_power : 0.00575132;
        leakage_power () {
            when : "!A&!B";
            value : 0.00157035;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A&B";
            value : 0.00956654;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0118274;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&B";
            value : 0.0000409651;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00437981;
            rise_capacitance : 0.00439097;
            fall_capacitance : 0.00436865;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00452365;
            rise_capacitance : 0.00452337;
            fall_capacitance : 0.00452394;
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
                    values ("0.0593769, 0.0680224, 0.0848912, 0.112536, 0.167331, 0.331003, 0.603428", \
                            "0.0587379, 0.0672165, 0.08405, 0.1118, 0.166787, 0.330685, 0.603213", \
                            "0.0618193, 0.069609, 0.0855816, 0.112646, 0.16714, 0.330761, 0.603224", \
                            "0.0701723, 0.0772078, 0.0919585, 0.117617, 0.170555, 0.332521, 0.604206", \
                            "0.087122, 0.0934162, 0.106772, 0.130488, 0.180721, 0.338796, 0.6081", \
                            "0.110151, 0.115925, 0.128231, 0.150234, 0.197608, 0.350607, 0.61608", \
                            "0.131055, 0.136523, 0.1482, 0.169157, 0.21454, 0.36337, 0.625223");
                }
                fall_power ("power_template_1") {
                    values ("-0.0122025, -0.0193287, -0.0345592, -0.0610074, -0.114902, -0.277844, -0.549944", \
                            "-0.0138533, -0.0212049, -0.0363676, -0.0624617, -0.11588, -0.27832, -0.550196", \
                            "-0.0122112, -0.020341, -0.0363846, -0.0630322, -0.116628, -0.278864, -0.550533", \
                            "-0.00496307, -0.0140962, -0.0315433, -0.0596227, -0.114614, -0.27806, -0.550157", \
                            "0.0113394, 0.00106603, -0.0182638, -0.0485712, -0.106284, -0.273218, -0.547265", \
                            "0.034042, 0.0229684, 0.00208254, -0.0304519, -0.091302, -0.263086, -0.540535", \
                            "0.0547557, 0.0432246, 0.0214192, -0.0125898, -0.0758328, -0.251768, -0.532513");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.0479326, 0.0572843, 0.0749515, 0.10316, 0.158329, 0.322214, 0.594661", \
                            "0.0476064, 0.056374, 0.0737106, 0.102009, 0.157509, 0.321834, 0.594494", \
                            "0.0508826, 0.0587154, 0.0748837, 0.102297, 0.157296, 0.321541, 0.594302", \
                            "0.0589455, 0.0659207, 0.0807479, 0.106652, 0.160047, 0.322771, 0.594931", \
                            "0.0748778, 0.0810135, 0.0943588, 0.118324, 0.169102, 0.328195, 0.598234", \
                            "0.096344, 0.101876, 0.114029, 0.136225, 0.184309, 0.338777, 0.605376", \
                            "0.115772, 0.120946, 0.13238, 0.153414, 0.19954, 0.350264, 0.613652");
                }
                fall_power ("power_template_1") {
                    values ("-0.0126732, -0.0197833, -0.034925, -0.0612595, -0.11505, -0.277906, -0.549974", \
                            "-0.0135772, -0.0210959, -0.0364024, -0.0625589, -0.115977, -0.278378, -0.550227", \
                            "-0.0108866, -0.0192954, -0.0356856, -0.0626254, -0.116437, -0.278809, -0.550511", \
                            "-0.00336214, -0.0126576, -0.0303825, -0.0588009, -0.114151, -0.277908, -0.550103", \
                            "0.0120761, 0.0017979, -0.0175291, -0.0479125, -0.105866, -0.273163, -0.54734", \
                            "0.0332087, 0.0221731, 0.00143434, -0.0308709, -0.0915702, -0.263478, -0.541007", \
                            "0.0524463, 0.0409562, 0.0193324, -0.0143169, -0.0770934, -0.252776, -0.533484");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0553117, 0.0674721, 0.0908648, 0.128888, 0.203955, 0.427785, 0.800202", \
                            "0.0715993, 0.0834273, 0.106692, 0.144786, 0.220046, 0.444133, 0.816672", \
                            "0.101015, 0.118073, 0.147054, 0.186357, 0.260877, 0.484486, 0.856897", \
                            "0.135907, 0.157331, 0.194604, 0.247392, 0.332431, 0.553936, 0.925253", \
                            "0.184676, 0.211936, 0.258473, 0.323805, 0.433157, 0.67953, 1.04778", \
                            "0.237026, 0.269988, 0.32616, 0.403978, 0.532152, 0.830481, 1.2091", \
                            "0.278576, 0.315712, 0.378889, 0.466204, 0.608486, 0.939986, 1.35479");
                }
                rise_transition ("delay_template_1") {
                    values ("0.044035, 0.0600708, 0.0921472, 0.145619, 0.25257, 0.57341, 1.10808", \
                            "0.049009, 0.0625719, 0.0922133, 0.145625, 0.252577, 0.573415, 1.10808", \
                            "0.07525, 0.0899894, 0.113746, 0.15695, 0.254256, 0.573424, 1.10808", \
                            "0.10549, 0.123864, 0.156068, 0.200797, 0.283932, 0.575331, 1.10809", \
                            "0.151693, 0.174413, 0.2129, 0.268245, 0.361472, 0.618135, 1.11129", \
                            "0.20426, 0.232423, 0.278246, 0.341134, 0.448981, 0.708091, 1.15693", \
                            "0.246717, 0.279454, 0.331823, 0.401423, 0.517641, 0.798769, 1.22311");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0664454, 0.083768, 0.116578, 0.169264, 0.272747, 0.580805, 1.09322", \
                            "0.0717292, 0.0886879, 0.121572, 0.174867, 0.279195, 0.588149, 1.10096", \
                            "0.0776224, 0.0987629, 0.136045, 0.190945, 0.294994, 0.604353, 1.11756", \
                            "0.0829219, 0.108636, 0.152253, 0.215024, 0.326059, 0.633817, 1.14636", \
                            "0.0841138, 0.116269, 0.170015, 0.24412, 0.369441, 0.690855, 1.20039", \
                            "0.0780263, 0.116454, 0.18045, 0.267908, 0.41067, 0.76064, 1.27469", \
                            "0.0684858, 0.111517, 0.183104, 0.280613, 0.438272, 0.811536, 1.34385");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0440639, 0.0651067, 0.107168, 0.177237, 0.317361, 0.73771, 1.43829", \
                            "0.0476967, 0.0666154, 0.107231, 0.177251, 0.317369, 0.737712, 1.43828", \
                            "0.0685362, 0.0869076, 0.121856, 0.184322, 0.318325, 0.737726, 1.43829", \
                            "0.0992357, 0.118026, 0.154577, 0.214831, 0.336103, 0.738814, 1.4383", \
                            "0.14782, 0.169435, 0.208229, 0.26956, 0.389913, 0.762455, 1.44004", \
                            "0.200613, 0.226967, 0.272459, 0.338087, 0.46072, 0.818625, 1.46393", \
                            "0.242777, 0.272787, 0.324149, 0.396094, 0.522119, 0.882925, 1.501");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0455563, 0.0582975, 0.0824112, 0.120974, 0.196413, 0.420496, 0.792995", \
                            "0.0614913, 0.0742767, 0.0978005, 0.136359, 0.212153, 0.436766, 0.809523", \
                            "0.0832005, 0.102969, 0.135341, 0.177275, 0.25227, 0.476638, 0.849486", \
                            "0.108966, 0.13457, 0.176412, 0.233363, 0.322555, 0.545418, 0.917385", \
                            "0.142161, 0.175674, 0.229734, 0.301654, 0.417218, 0.669918, 1.03915", \
                            "0.175213, 0.216404, 0.282683, 0.370234, 0.50818, 0.816857, 1.1994", \
                            "0.199977, 0.246709, 0.321959, 0.421197, 0.576355, 0.921863, 1.34394");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0320511, 0.0480855, 0.0801515, 0.133608, 0.240518, 0.561234, 1.09576", \
                            "0.0399429, 0.0520975, 0.0805727, 0.133613, 0.240516, 0.561237, 1.09576", \
                            "0.0636847, 0.0799559, 0.104894, 0.146454, 0.242506, 0.561246, 1.09577", \
                            "0.0923679, 0.111955, 0.145856, 0.192602, 0.273937, 0.563309, 1.09578", \
                            "0.136273, 0.161583, 0.201947, 0.258724, 0.353561, 0.607558, 1.09917", \
                            "0.185569, 0.217326, 0.266795, 0.332039, 0.441522, 0.700012, 1.14583", \
                            "0.225251, 0.262035, 0.319199, 0.392538, 0.510831, 0.793099, 1.2134");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0583249, 0.0756868, 0.108674, 0.161582, 0.26527, 0.573496, 1.08597", \
                            "0.0686065, 0.0851386, 0.117737, 0.170918, 0.275253, 0.584294, 1.09716", \
                            "0.0822382, 0.105727, 0.145354, 0.199309, 0.302784, 0.611781, 1.12489", \
                            "0.0960959, 0.125018, 0.17393, 0.242712, 0.354523, 0.660751, 1.17284", \
                            "0.110305, 0.146678, 0.206833, 0.289843, 0.428739, 0.752523, 1.26072", \
                            "0.11965, 0.163465, 0.23534, 0.332847, 0.492792, 0.869911, 1.37905", \
                            "0.123739, 0.172877, 0.25334, 0.362048, 0.537792, 0.951867, 1.48779");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0440542, 0.0651046, 0.107169, 0.177237, 0.317361, 0.73771, 1.43829", \
                            "0.049434, 0.0672759, 0.107186, 0.177247, 0.317372, 0.737711, 1.43828", \
                            "0.0723811, 0.0937749, 0.127114, 0.186135, 0.31763, 0.737721, 1.43829", \
                            "0.0998061, 0.123803, 0.166696, 0.227962, 0.342719, 0.737753, 1.4383", \
                            "0.14391, 0.172537, 0.220811, 0.292149, 0.416751, 0.770419, 1.43833", \
                            "0.19376, 0.228684, 0.284991, 0.363143, 0.50135, 0.852612, 1.46938", \
                            "0.234091, 0.273926, 0.337453, 0.422694, 0.568495, 0.938102, 1.5258");
                }
            }
        }
    }
}
