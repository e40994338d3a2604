/* guardcell__tt_025C_3v30: guardcell standard cells (SKY130, 3.3 V thick-oxide devices) at tt_025C_3v30.
   Written by gc-char from ngspice runs on the extracted netlists; do not edit.
   Process corner tt_025C_3v30 (SPICE models section "tt"), 25 C, 3.3 V.
   Delays at the input/output thresholds below; transitions between the slew thresholds;
   index_1 = input transition (linear ramp, lower-to-upper slew threshold time), index_2 = output load.
   internal_power: energy drawn from VPWR per output edge minus C_load*VDD^2/2, in pJ.
   pin capacitance: input charge per input edge / VDD with the arc sensitised, at index point (0.4, 0.01).
   leakage_power: DC operating point per input state, -sum(V*I) over VPWR and inputs.
   max_capacitance (per output pin): the spec's ceiling (0.1 pF x drive), lowered to the load at which the
   pin's slowest rise/fall_transition over its arcs and input transitions <= max_transition reaches
   max_transition: linear interpolation in load between the table's two loads around the crossing,
   rounded down to the printed digits; no table entry within it exceeds max_transition. */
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
        cell_leakage_power : 0.00592384;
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
            capacitance : 0.00442959;
            rise_capacitance : 0.00442938;
            fall_capacitance : 0.00442979;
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
                    values ("0.0409292, 0.0501517, 0.0677735, 0.0960176, 0.151252, 0.315212, 0.587694", \
                            "0.0415657, 0.049933, 0.0668461, 0.0948977, 0.150315, 0.314682, 0.587395", \
                            "0.0464475, 0.0538954, 0.0694747, 0.0962493, 0.150658, 0.314512, 0.587208", \
                            "0.0564382, 0.0630451, 0.0773416, 0.102555, 0.154997, 0.31656, 0.588232", \
                            "0.0753313, 0.0810699, 0.0938971, 0.117229, 0.166987, 0.324169, 0.592905", \
                            "0.100418, 0.10552, 0.117089, 0.138659, 0.185781, 0.338019, 0.602519", \
                            "0.123015, 0.127715, 0.13852, 0.158883, 0.204076, 0.35251, 0.613326");
                }
                fall_power ("power_template_1") {
                    values ("-0.0141069, -0.0211622, -0.036269, -0.0626027, -0.116408, -0.279281, -0.551357", \
                            "-0.014331, -0.0219775, -0.0374061, -0.0636663, -0.117186, -0.279684, -0.551576", \
                            "-0.0103333, -0.0190548, -0.0357753, -0.0630041, -0.11711, -0.279815, -0.551687", \
                            "-0.000801352, -0.0105939, -0.0289184, -0.0578508, -0.113734, -0.278178, -0.550801", \
                            "0.0178141, 0.00700118, -0.0131577, -0.0444394, -0.103318, -0.271818, -0.546857", \
                            "0.0427396, 0.0311804, 0.00960523, -0.0238477, -0.0859873, -0.259748, -0.538638", \
                            "0.0652553, 0.053249, 0.0307937, -0.0040382, -0.0685953, -0.246741, -0.529229");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0387696, 0.0513038, 0.0753228, 0.1139, 0.189401, 0.41356, 0.786098", \
                            "0.0539457, 0.0681941, 0.0911305, 0.129338, 0.204999, 0.429638, 0.802458", \
                            "0.0758449, 0.0961064, 0.128996, 0.171606, 0.245836, 0.469678, 0.84243", \
                            "0.105122, 0.131054, 0.172503, 0.22891, 0.317835, 0.539507, 0.910844", \
                            "0.147079, 0.180722, 0.233482, 0.303277, 0.416448, 0.666819, 1.03438", \
                            "0.193482, 0.234574, 0.298873, 0.382847, 0.515698, 0.818291, 1.19781", \
                            "0.231213, 0.277551, 0.350346, 0.44504, 0.593092, 0.92897, 1.34561");
                }
                rise_transition ("delay_template_1") {
                    values ("0.025974, 0.0420097, 0.0740851, 0.127545, 0.234455, 0.555171, 1.0897", \
                            "0.0371315, 0.0483339, 0.0755364, 0.127551, 0.234454, 0.555175, 1.0897", \
                            "0.0559658, 0.0738407, 0.101048, 0.142191, 0.237196, 0.555185, 1.08971", \
                            "0.080543, 0.101498, 0.137148, 0.186191, 0.269013, 0.557643, 1.08972", \
                            "0.118657, 0.144715, 0.186305, 0.245414, 0.343991, 0.601629, 1.09334", \
                            "0.161814, 0.193868, 0.243784, 0.310112, 0.423539, 0.689991, 1.13922", \
                            "0.196961, 0.233713, 0.290311, 0.363798, 0.485255, 0.777075, 1.20435");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0359666, 0.0470172, 0.0679452, 0.101455, 0.167115, 0.362335, 0.686948", \
                            "0.0444628, 0.0585378, 0.0801261, 0.113643, 0.179591, 0.375221, 0.700039", \
                            "0.0505519, 0.0705042, 0.102628, 0.144911, 0.211938, 0.407182, 0.731975", \
                            "0.0517879, 0.0778901, 0.119492, 0.174886, 0.262774, 0.4628, 0.786551", \
                            "0.0446417, 0.078453, 0.131888, 0.202266, 0.313795, 0.561423, 0.88512", \
                            "0.0285849, 0.0694599, 0.134172, 0.219184, 0.35276, 0.650971, 1.01589", \
                            "0.0110388, 0.056928, 0.129689, 0.225308, 0.375174, 0.707255, 1.12064");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0200223, 0.03274, 0.058198, 0.100649, 0.185555, 0.440277, 0.86482", \
                            "0.0312907, 0.0407139, 0.0612244, 0.100666, 0.185562, 0.440282, 0.864822", \
                            "0.0512851, 0.0659832, 0.0897971, 0.121676, 0.192591, 0.440289, 0.864833", \
                            "0.0790956, 0.097696, 0.127913, 0.169098, 0.235275, 0.45012, 0.864847", \
                            "0.119797, 0.14508, 0.183589, 0.23397, 0.31725, 0.514557, 0.881824", \
                            "0.165617, 0.197747, 0.245901, 0.306759, 0.40295, 0.627376, 0.955051", \
                            "0.203148, 0.240115, 0.295849, 0.365508, 0.472027, 0.719401, 1.04384");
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
        cell_leakage_power : 0.00575141;
        leakage_power () {
            when : "!A&!B";
            value : 0.00157037;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A&B";
            value : 0.00956661;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&!B";
            value : 0.0118274;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&B";
            value : 0.0000412628;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00436922;
            rise_capacitance : 0.00438038;
            fall_capacitance : 0.00435806;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00451204;
            rise_capacitance : 0.00451176;
            fall_capacitance : 0.00451233;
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
                    values ("0.0591802, 0.0678307, 0.0847036, 0.11235, 0.167146, 0.330818, 0.603242", \
                            "0.0585528, 0.0670311, 0.0838651, 0.111616, 0.166603, 0.330501, 0.603028", \
                            "0.06166, 0.0694431, 0.0854091, 0.112469, 0.16696, 0.330578, 0.60304", \
                            "0.0700372, 0.0770636, 0.0918029, 0.117452, 0.170383, 0.332342, 0.604024", \
                            "0.0870093, 0.093294, 0.106637, 0.130339, 0.180559, 0.338622, 0.607921", \
                            "0.110053, 0.115818, 0.128109, 0.150102, 0.197458, 0.35044, 0.615905", \
                            "0.130967, 0.136426, 0.14809, 0.169033, 0.214398, 0.363209, 0.625051");
                }
                fall_power ("power_template_1") {
                    values ("-0.0125478, -0.0196618, -0.0348819, -0.0613254, -0.115219, -0.278159, -0.55026", \
                            "-0.0141839, -0.0215322, -0.0366896, -0.0627797, -0.116196, -0.278635, -0.550512", \
                            "-0.0125125, -0.0206471, -0.0366948, -0.0633441, -0.116941, -0.279177, -0.550847", \
                            "-0.00522939, -0.0143753, -0.0318347, -0.0599223, -0.114919, -0.27837, -0.55047", \
                            "0.0111085, 0.000819085, -0.01853, -0.048853, -0.106578, -0.273523, -0.547575", \
                            "0.0338342, 0.0227448, 0.00183853, -0.0307156, -0.0915837, -0.263384, -0.540841", \
                            "0.0545612, 0.0430143, 0.0211889, -0.012841, -0.0761051, -0.252061, -0.532815");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.0477154, 0.0570776, 0.074754, 0.102967, 0.158136, 0.322021, 0.594468", \
                            "0.0474157, 0.0561814, 0.073519, 0.101818, 0.157319, 0.321642, 0.594302", \
                            "0.0507242, 0.0585482, 0.0747081, 0.102116, 0.157112, 0.321353, 0.594111", \
                            "0.0588142, 0.0657767, 0.0805906, 0.106484, 0.159871, 0.322588, 0.594744", \
                            "0.0747714, 0.0808933, 0.0942217, 0.118172, 0.168937, 0.328018, 0.598051", \
                            "0.096255, 0.101773, 0.113909, 0.136088, 0.184156, 0.338607, 0.605197", \
                            "0.115695, 0.120853, 0.13227, 0.153286, 0.199394, 0.350099, 0.613477");
                }
                fall_power ("power_template_1") {
                    values ("-0.0130111, -0.0201116, -0.0352448, -0.0615754, -0.115365, -0.27822, -0.550289", \
                            "-0.0138938, -0.0214129, -0.0367176, -0.0628723, -0.11629, -0.278691, -0.550541", \
                            "-0.0111718, -0.0195883, -0.0359858, -0.0629301, -0.116745, -0.27912, -0.550824", \
                            "-0.0036179, -0.0129267, -0.0306646, -0.0590926, -0.11445, -0.278215, -0.550413", \
                            "0.0118507, 0.00155574, -0.01779, -0.048188, -0.106154, -0.273463, -0.547646", \
                            "0.0330053, 0.0219526, 0.00119308, -0.0311313, -0.0918471, -0.263771, -0.541308", \
                            "0.0522562, 0.0407486, 0.0191035, -0.0145667, -0.0773621, -0.253064, -0.533782");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0549262, 0.067099, 0.0904994, 0.128526, 0.203595, 0.427425, 0.799842", \
                            "0.0712333, 0.0830644, 0.106331, 0.144428, 0.219688, 0.443774, 0.816313", \
                            "0.100459, 0.117589, 0.146645, 0.186007, 0.260525, 0.484129, 0.856538", \
                            "0.135224, 0.156719, 0.194079, 0.246943, 0.332076, 0.553584, 0.924898", \
                            "0.183805, 0.211182, 0.257818, 0.323253, 0.432699, 0.679186, 1.04742", \
                            "0.23599, 0.269065, 0.325392, 0.403327, 0.531614, 0.830081, 1.20875", \
                            "0.27738, 0.314678, 0.378016, 0.465483, 0.607896, 0.939537, 1.35444");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0435636, 0.0595993, 0.0916779, 0.145149, 0.2521, 0.57294, 1.10761", \
                            "0.0486295, 0.0621615, 0.0917771, 0.145157, 0.252109, 0.572945, 1.10761", \
                            "0.0747997, 0.0895911, 0.113404, 0.156563, 0.253803, 0.57295, 1.10761", \
                            "0.104926, 0.123395, 0.155617, 0.200445, 0.283553, 0.574871, 1.10762", \
                            "0.150891, 0.173867, 0.212389, 0.267773, 0.361084, 0.617738, 1.11084", \
                            "0.203314, 0.231627, 0.277605, 0.34059, 0.448557, 0.707729, 1.15651", \
                            "0.245601, 0.278608, 0.331132, 0.400876, 0.51715, 0.798403, 1.22272");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0658985, 0.0832422, 0.116072, 0.168766, 0.272253, 0.580311, 1.09272", \
                            "0.0711891, 0.0881724, 0.121064, 0.174366, 0.278699, 0.587654, 1.10047", \
                            "0.0769356, 0.0981542, 0.135503, 0.190451, 0.294502, 0.603859, 1.11706", \
                            "0.082093, 0.107923, 0.151643, 0.21448, 0.325562, 0.633328, 1.14587", \
                            "0.0830893, 0.115388, 0.169281, 0.243505, 0.368903, 0.690374, 1.19991", \
                            "0.0768078, 0.115415, 0.179591, 0.267199, 0.410081, 0.760138, 1.27421", \
                            "0.0671195, 0.110343, 0.182153, 0.279822, 0.437631, 0.811013, 1.34337");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0434641, 0.0645066, 0.106568, 0.176636, 0.31676, 0.737109, 1.43769", \
                            "0.0471651, 0.0660827, 0.106642, 0.17665, 0.316771, 0.73711, 1.43768", \
                            "0.0679947, 0.0863217, 0.121342, 0.183746, 0.317738, 0.737128, 1.43768", \
                            "0.0987462, 0.117489, 0.154065, 0.214307, 0.335557, 0.738225, 1.4377", \
                            "0.147106, 0.168814, 0.207703, 0.269015, 0.389399, 0.761886, 1.43944", \
                            "0.199743, 0.226204, 0.271845, 0.337549, 0.460193, 0.818102, 1.46336", \
                            "0.241806, 0.272004, 0.323448, 0.395505, 0.521587, 0.882406, 1.50044");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0451538, 0.0579068, 0.0820324, 0.1206, 0.196041, 0.420123, 0.792621", \
                            "0.061024, 0.0739043, 0.097427, 0.135989, 0.211783, 0.436393, 0.809151", \
                            "0.0825413, 0.102407, 0.134889, 0.176914, 0.251909, 0.476271, 0.849116", \
                            "0.10812, 0.133879, 0.175839, 0.232889, 0.322181, 0.545056, 0.917019", \
                            "0.14109, 0.174771, 0.229003, 0.301068, 0.416737, 0.669565, 1.03879", \
                            "0.173865, 0.215316, 0.281802, 0.369531, 0.50762, 0.816445, 1.19905", \
                            "0.198465, 0.245464, 0.320965, 0.4204, 0.575734, 0.921402, 1.34359");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0315914, 0.0476279, 0.0796958, 0.133153, 0.240062, 0.560777, 1.09531", \
                            "0.0396076, 0.0517357, 0.080157, 0.133158, 0.240063, 0.560782, 1.09531", \
                            "0.0631525, 0.0795712, 0.104579, 0.146092, 0.242071, 0.560786, 1.09531", \
                            "0.0918398, 0.111365, 0.145391, 0.192223, 0.273566, 0.562874, 1.09532", \
                            "0.13556, 0.160902, 0.201443, 0.258289, 0.353184, 0.607167, 1.09873", \
                            "0.18456, 0.216434, 0.266201, 0.331547, 0.441081, 0.699671, 1.14543", \
                            "0.224096, 0.261017, 0.31845, 0.391971, 0.510381, 0.792741, 1.21302");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0577666, 0.0751465, 0.10815, 0.161065, 0.264754, 0.572981, 1.08546", \
                            "0.0680899, 0.0846181, 0.117222, 0.170406, 0.274742, 0.583781, 1.09665", \
                            "0.0814662, 0.10506, 0.144787, 0.198812, 0.302284, 0.611273, 1.12437", \
                            "0.0951686, 0.124223, 0.173248, 0.242126, 0.354037, 0.66025, 1.17234", \
                            "0.109118, 0.145682, 0.206012, 0.289141, 0.428148, 0.752034, 1.26022", \
                            "0.118252, 0.162272, 0.234374, 0.332047, 0.492122, 0.86939, 1.37856", \
                            "0.122188, 0.171572, 0.25228, 0.361166, 0.53707, 0.951297, 1.4873");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0434514, 0.064504, 0.106568, 0.176637, 0.31676, 0.737109, 1.43769", \
                            "0.0489818, 0.0667463, 0.106583, 0.176647, 0.316769, 0.737111, 1.43768", \
                            "0.0716727, 0.0931514, 0.126664, 0.1856, 0.31705, 0.737125, 1.43769", \
                            "0.0991747, 0.123208, 0.166077, 0.227488, 0.3422, 0.73715, 1.4377", \
                            "0.143097, 0.171843, 0.220125, 0.291541, 0.416268, 0.769878, 1.43773", \
                            "0.192606, 0.227714, 0.284286, 0.362497, 0.500793, 0.852108, 1.46883", \
                            "0.232774, 0.272895, 0.336659, 0.422034, 0.567912, 0.937622, 1.52527");
                }
            }
        }
    }
}
