/* guardcell__tt_125C_3v30: guardcell standard cells (SKY130, 3.3 V thick-oxide devices) at tt_125C_3v30.
   Written by gc-char from ngspice runs on the extracted netlists; do not edit.
   Process corner tt_125C_3v30 (SPICE models section "tt"), 125 C, 3.3 V.
   Delays at the input/output thresholds below; transitions between the slew thresholds;
   index_1 = input transition (linear ramp, lower-to-upper slew threshold time), index_2 = output load.
   internal_power: energy drawn from VPWR per output edge minus C_load*VDD^2/2, in pJ.
   pin capacitance: input charge per input edge / VDD with the arc sensitised, at index point (0.4, 0.01).
   leakage_power: DC operating point per input state, -sum(V*I) over VPWR and inputs.
   max_capacitance (per output pin): the spec's ceiling (0.1 pF x drive), lowered to the load at which the
   pin's slowest rise/fall_transition over its arcs and input transitions <= max_transition reaches
   max_transition: linear interpolation in load between the table's two loads around the crossing,
   rounded down to the printed digits; no table entry within it exceeds max_transition. */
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
            capacitance : 0.00449056;
            rise_capacitance : 0.00449032;
            fall_capacitance : 0.00449079;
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
                    values ("0.0420433, 0.0513239, 0.0689095, 0.0970551, 0.15218, 0.31604, 0.588486", \
                            "0.0427793, 0.0511971, 0.068161, 0.096183, 0.151479, 0.315657, 0.588274", \
                            "0.0484108, 0.0557364, 0.0712081, 0.0979179, 0.152225, 0.315819, 0.588311", \
                            "0.0600066, 0.066358, 0.0802897, 0.105168, 0.157299, 0.318442, 0.589764", \
                            "0.081873, 0.0872822, 0.0995332, 0.122165, 0.171108, 0.327301, 0.595366", \
                            "0.110833, 0.115573, 0.126478, 0.147096, 0.192881, 0.343243, 0.606501", \
                            "0.136907, 0.141209, 0.1513, 0.170608, 0.214136, 0.359941, 0.618932");
                }
                fall_power ("power_template_1") {
                    values ("-0.0139795, -0.0210263, -0.0361577, -0.0625287, -0.11637, -0.279274, -0.551362", \
                            "-0.0140628, -0.0216904, -0.0371301, -0.0634399, -0.117034, -0.279616, -0.551547", \
                            "-0.00932362, -0.0181371, -0.0349697, -0.0623215, -0.116594, -0.279528, -0.551528", \
                            "0.00181901, -0.0081746, -0.0268075, -0.0560756, -0.112347, -0.27733, -0.550291", \
                            "0.0234283, 0.0123613, -0.00826805, -0.0401731, -0.0998704, -0.269547, -0.545392", \
                            "0.0522826, 0.0404384, 0.018303, -0.0159487, -0.0793206, -0.255087, -0.535464", \
                            "0.0782964, 0.0659979, 0.0429645, 0.00724035, -0.0587886, -0.239602, -0.524199");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0424061, 0.0566065, 0.0835988, 0.126888, 0.211725, 0.463936, 0.883285", \
                            "0.0570214, 0.0720355, 0.0979355, 0.14092, 0.225927, 0.478548, 0.898125", \
                            "0.0770062, 0.0986512, 0.133982, 0.180073, 0.263512, 0.515184, 0.934541", \
                            "0.102359, 0.130306, 0.174862, 0.23516, 0.33135, 0.579665, 0.997275", \
                            "0.136593, 0.172798, 0.229905, 0.3051, 0.425961, 0.698413, 1.11149", \
                            "0.172799, 0.216817, 0.286196, 0.376993, 0.519914, 0.844248, 1.2638", \
                            "0.201403, 0.250862, 0.32905, 0.431383, 0.591382, 0.950509, 1.40224");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0306215, 0.0491506, 0.0862114, 0.147981, 0.271513, 0.642102, 1.25975", \
                            "0.0411318, 0.0547046, 0.0869979, 0.147982, 0.271516, 0.642107, 1.25975", \
                            "0.0639987, 0.0833512, 0.11253, 0.161608, 0.273408, 0.642108, 1.25976", \
                            "0.0939782, 0.116341, 0.154521, 0.207976, 0.304399, 0.643546, 1.25976", \
                            "0.140632, 0.169213, 0.214101, 0.276946, 0.384255, 0.685381, 1.26175", \
                            "0.193763, 0.229227, 0.283876, 0.355419, 0.476033, 0.774252, 1.30426", \
                            "0.237644, 0.278296, 0.340661, 0.420761, 0.549908, 0.866215, 1.36809");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0417935, 0.0549901, 0.0799331, 0.119884, 0.198221, 0.431243, 0.818769", \
                            "0.0518103, 0.0671011, 0.0914677, 0.131419, 0.210045, 0.443478, 0.831208", \
                            "0.0610763, 0.0827027, 0.117547, 0.163637, 0.241321, 0.474134, 0.861723", \
                            "0.0671296, 0.0954463, 0.140477, 0.200402, 0.295957, 0.528189, 0.91433", \
                            "0.0682453, 0.10449, 0.162192, 0.238357, 0.358957, 0.628472, 1.01034", \
                            "0.062394, 0.106066, 0.175582, 0.267387, 0.411915, 0.734749, 1.13904", \
                            "0.053862, 0.102725, 0.180659, 0.283644, 0.44569, 0.804739, 1.2546");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0249791, 0.0407224, 0.0722379, 0.124779, 0.229869, 0.545152, 1.07063", \
                            "0.0352864, 0.0465225, 0.0736258, 0.12479, 0.229874, 0.545157, 1.07063", \
                            "0.0583805, 0.0746569, 0.101883, 0.141343, 0.233722, 0.545173, 1.07064", \
                            "0.0915579, 0.112062, 0.145231, 0.191669, 0.27104, 0.54982, 1.07066", \
                            "0.141398, 0.169251, 0.211283, 0.266534, 0.359251, 0.604009, 1.07845", \
                            "0.198548, 0.233664, 0.286566, 0.353108, 0.458294, 0.711543, 1.13777", \
                            "0.245736, 0.286396, 0.347517, 0.423676, 0.539853, 0.814714, 1.21664");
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
        cell_leakage_power : 0.661199;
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
            value : 0.0787537;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00443407;
            rise_capacitance : 0.00444075;
            fall_capacitance : 0.00442738;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004573;
            rise_capacitance : 0.00457265;
            fall_capacitance : 0.00457335;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            max_capacitance : 0.0799385;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.0608282, 0.0694262, 0.086225, 0.113807, 0.168555, 0.332202, 0.604628", \
                            "0.0603076, 0.0687791, 0.0855645, 0.113235, 0.168126, 0.33193, 0.604426", \
                            "0.0638203, 0.0715532, 0.0874595, 0.114437, 0.168794, 0.332204, 0.604553", \
                            "0.0734022, 0.0802382, 0.0947286, 0.120143, 0.172815, 0.334389, 0.605816", \
                            "0.0929074, 0.0988676, 0.11171, 0.134841, 0.184408, 0.341643, 0.610388", \
                            "0.119414, 0.124765, 0.136362, 0.157489, 0.203699, 0.355091, 0.619522", \
                            "0.143471, 0.148459, 0.159322, 0.179213, 0.223097, 0.369613, 0.629918");
                }
                fall_power ("power_template_1") {
                    values ("-0.0123825, -0.0195259, -0.0347898, -0.0612674, -0.115188, -0.278153, -0.550263", \
                            "-0.0141269, -0.0214322, -0.0365622, -0.0626616, -0.11611, -0.278595, -0.550495", \
                            "-0.0120228, -0.0202033, -0.0362861, -0.0629802, -0.116648, -0.279008, -0.550753", \
                            "-0.00333494, -0.0126609, -0.0303732, -0.0587112, -0.113984, -0.277801, -0.550128", \
                            "0.0157569, 0.00521343, -0.0145786, -0.045462, -0.103892, -0.271804, -0.546488", \
                            "0.0420973, 0.0307249, 0.00928679, -0.0240263, -0.086023, -0.259603, -0.53833", \
                            "0.0660618, 0.054219, 0.0318237, -0.00305959, -0.0676958, -0.246079, -0.528701");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.048952, 0.0583561, 0.0759216, 0.103999, 0.159053, 0.322845, 0.595262", \
                            "0.0489258, 0.0577272, 0.0750249, 0.103196, 0.158512, 0.322629, 0.5952", \
                            "0.0526238, 0.060434, 0.0765865, 0.103936, 0.158756, 0.322663, 0.595216", \
                            "0.0617606, 0.0685742, 0.0832029, 0.108942, 0.162127, 0.324413, 0.596215", \
                            "0.0798285, 0.0857058, 0.0986324, 0.122128, 0.172404, 0.3308, 0.600258", \
                            "0.10414, 0.109358, 0.12097, 0.142448, 0.189594, 0.342822, 0.608512", \
                            "0.126126, 0.130958, 0.14179, 0.16198, 0.206866, 0.355792, 0.617921");
                }
                fall_power ("power_template_1") {
                    values ("-0.0128319, -0.0199608, -0.035136, -0.0615043, -0.115326, -0.278211, -0.550289", \
                            "-0.0137629, -0.0212425, -0.0365292, -0.062704, -0.11617, -0.278635, -0.550516", \
                            "-0.010648, -0.0190925, -0.0355198, -0.0625044, -0.116401, -0.278918, -0.55071", \
                            "-0.00198118, -0.0114167, -0.0293452, -0.057971, -0.11356, -0.277657, -0.550073", \
                            "0.0156799, 0.00519241, -0.0144936, -0.0453319, -0.103863, -0.271973, -0.546695", \
                            "0.0397397, 0.028465, 0.00728638, -0.0256413, -0.087268, -0.260641, -0.539227", \
                            "0.0615906, 0.049853, 0.0277579, -0.00659766, -0.07051, -0.248184, -0.530436");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0603971, 0.0740743, 0.100356, 0.143101, 0.227556, 0.479502, 0.898761", \
                            "0.0751608, 0.0885434, 0.114721, 0.157527, 0.242134, 0.494271, 0.913618", \
                            "0.102471, 0.120993, 0.15261, 0.195837, 0.279595, 0.531063, 0.95016", \
                            "0.132748, 0.156229, 0.196665, 0.253682, 0.346011, 0.594908, 1.01262", \
                            "0.171967, 0.201915, 0.253007, 0.324135, 0.441825, 0.711344, 1.12534", \
                            "0.211638, 0.247688, 0.309143, 0.394412, 0.533559, 0.855108, 1.27475", \
                            "0.241964, 0.282302, 0.351171, 0.446659, 0.602034, 0.958818, 1.41027");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0516464, 0.0701646, 0.107246, 0.169063, 0.292688, 0.66349, 1.28135", \
                            "0.0560847, 0.0721303, 0.10727, 0.169067, 0.292695, 0.663493, 1.28135", \
                            "0.0859818, 0.10167, 0.128436, 0.179643, 0.293788, 0.663501, 1.28136", \
                            "0.123826, 0.143091, 0.17701, 0.225207, 0.322871, 0.664549, 1.28137", \
                            "0.183451, 0.207682, 0.247679, 0.305306, 0.405556, 0.705618, 1.28312", \
                            "0.252243, 0.2826, 0.331168, 0.396664, 0.50907, 0.797355, 1.32581", \
                            "0.308641, 0.343963, 0.399936, 0.47329, 0.59354, 0.894411, 1.39137");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0818102, 0.103613, 0.14492, 0.211306, 0.341769, 0.730247, 1.37648", \
                            "0.0856577, 0.107035, 0.148572, 0.21577, 0.347271, 0.736811, 1.38351", \
                            "0.0935869, 0.11838, 0.16319, 0.229425, 0.360419, 0.750238, 1.39729", \
                            "0.104026, 0.132847, 0.182566, 0.256321, 0.389204, 0.775925, 1.42174", \
                            "0.115065, 0.15042, 0.210099, 0.29375, 0.43933, 0.828922, 1.46979", \
                            "0.121334, 0.163191, 0.233505, 0.330648, 0.492074, 0.903995, 1.53889", \
                            "0.122617, 0.169217, 0.247433, 0.355009, 0.531405, 0.963228, 1.6052");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0574353, 0.0847905, 0.139462, 0.230548, 0.412711, 0.959165, 1.86991", \
                            "0.0592785, 0.0850764, 0.139485, 0.230561, 0.412716, 0.959164, 1.86991", \
                            "0.0824679, 0.105527, 0.151252, 0.23521, 0.412736, 0.959173, 1.86991", \
                            "0.117673, 0.140307, 0.186655, 0.262442, 0.426639, 0.959194, 1.86992", \
                            "0.17639, 0.201986, 0.248419, 0.324206, 0.476329, 0.975869, 1.86991", \
                            "0.242447, 0.27301, 0.326381, 0.404517, 0.555801, 1.0233, 1.88459", \
                            "0.296032, 0.330656, 0.390351, 0.474875, 0.626744, 1.08278, 1.91385");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0497503, 0.0641676, 0.0911725, 0.134397, 0.219158, 0.471291, 0.890606", \
                            "0.065189, 0.078826, 0.105277, 0.148517, 0.233581, 0.48614, 0.905661", \
                            "0.0840575, 0.105505, 0.140632, 0.18625, 0.270447, 0.522588, 0.942045", \
                            "0.10368, 0.1319, 0.177571, 0.239117, 0.335937, 0.585814, 1.00413", \
                            "0.124796, 0.161658, 0.221117, 0.299953, 0.424885, 0.700993, 1.11609", \
                            "0.141793, 0.186833, 0.25955, 0.35586, 0.506716, 0.840487, 1.26422", \
                            "0.152143, 0.203019, 0.285277, 0.394275, 0.564733, 0.938821, 1.39826");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0371117, 0.0556366, 0.0926882, 0.154457, 0.277987, 0.648575, 1.26622", \
                            "0.0441282, 0.058817, 0.0927102, 0.154462, 0.277991, 0.648582, 1.26623", \
                            "0.0716305, 0.0894717, 0.11661, 0.166175, 0.279246, 0.648589, 1.26623", \
                            "0.105977, 0.127235, 0.163653, 0.214358, 0.309824, 0.649716, 1.26623", \
                            "0.159726, 0.187614, 0.231522, 0.292088, 0.395315, 0.692082, 1.26809", \
                            "0.220488, 0.255907, 0.310681, 0.381238, 0.497546, 0.786457, 1.31175", \
                            "0.269891, 0.311234, 0.374615, 0.45492, 0.581056, 0.886353, 1.37879");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0720451, 0.0938965, 0.135421, 0.202072, 0.332775, 0.721449, 1.36776", \
                            "0.0807503, 0.101705, 0.142882, 0.209916, 0.341393, 0.731, 1.37775", \
                            "0.0993819, 0.126029, 0.1712, 0.236248, 0.366621, 0.756015, 1.40294", \
                            "0.121059, 0.153101, 0.207629, 0.285398, 0.416279, 0.801866, 1.44727", \
                            "0.148771, 0.188899, 0.255266, 0.347246, 0.503136, 0.890259, 1.53019", \
                            "0.175301, 0.223292, 0.302263, 0.40975, 0.586894, 1.01288, 1.64413", \
                            "0.194388, 0.248081, 0.33629, 0.455778, 0.649681, 1.11287, 1.75039");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0574286, 0.0847893, 0.139461, 0.230548, 0.412711, 0.959165, 1.86991", \
                            "0.0600484, 0.0848075, 0.139475, 0.230558, 0.412714, 0.959164, 1.86991", \
                            "0.0866759, 0.110138, 0.153856, 0.234981, 0.41273, 0.959176, 1.86991", \
                            "0.117121, 0.145269, 0.197199, 0.270665, 0.428592, 0.959182, 1.86991", \
                            "0.169718, 0.202503, 0.258004, 0.342715, 0.493368, 0.976651, 1.86991", \
                            "0.230817, 0.2702, 0.334178, 0.424, 0.587902, 1.04292, 1.88195", \
                            "0.280595, 0.325532, 0.397406, 0.494285, 0.66394, 1.1193, 1.92211");
                }
            }
        }
    }
}
