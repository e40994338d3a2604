/* guardcell__ss_125C_3v00: guardcell standard cells (SKY130, 3.3 V thick-oxide devices) at ss_125C_3v00.
   Written by gc-char from ngspice runs on the schematic netlists; do not edit.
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
        cell_leakage_power : 0.211929;
        leakage_power () {
            when : "!A";
            value : 0.413799;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 0.010058;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00367913;
            rise_capacitance : 0.00367893;
            fall_capacitance : 0.00367933;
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
                    values ("0.0259447, 0.0339629, 0.0486572, 0.0718671, 0.117314, 0.252615, 0.477723", \
                            "0.0264071, 0.0335406, 0.0478066, 0.0710858, 0.116773, 0.252352, 0.477583", \
                            "0.0291018, 0.0353602, 0.048581, 0.0711613, 0.116531, 0.252114, 0.47743", \
                            "0.0346151, 0.0401033, 0.05226, 0.0737174, 0.117981, 0.25265, 0.477667", \
                            "0.045031, 0.0497433, 0.060678, 0.0806956, 0.123133, 0.255463, 0.479262", \
                            "0.0588512, 0.0629792, 0.0728575, 0.0914989, 0.132012, 0.261261, 0.482941", \
                            "0.0713025, 0.0750547, 0.0842629, 0.101933, 0.141006, 0.267708, 0.487349");
                }
                fall_power ("power_template_1") {
                    values ("-0.0145847, -0.0199036, -0.0321168, -0.0538821, -0.0984382, -0.23315, -0.458051", \
                            "-0.014658, -0.0207085, -0.0331415, -0.054717, -0.0989792, -0.233402, -0.458183", \
                            "-0.0123634, -0.0194244, -0.0328709, -0.0549644, -0.0993598, -0.233665, -0.458339", \
                            "-0.0070389, -0.0150004, -0.0296813, -0.0529277, -0.0982849, -0.233273, -0.458159", \
                            "0.00329996, -0.00552423, -0.0216205, -0.0465028, -0.0937456, -0.230856, -0.456779", \
                            "0.0170977, 0.00764751, -0.00959374, -0.0360604, -0.0854412, -0.225629, -0.453485", \
                            "0.0295411, 0.0197177, 0.00176549, -0.0257812, -0.0768009, -0.219663, -0.44947");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.036614, 0.0546443, 0.0879141, 0.140603, 0.243826, 0.551157, 1.06247", \
                            "0.0506549, 0.0711546, 0.103265, 0.155982, 0.25965, 0.567531, 1.0791", \
                            "0.0672793, 0.0978329, 0.142474, 0.196993, 0.299874, 0.607679, 1.1194", \
                            "0.0882397, 0.127616, 0.18561, 0.259742, 0.370733, 0.676575, 1.18762", \
                            "0.116798, 0.167729, 0.241281, 0.335087, 0.481194, 0.801009, 1.30954", \
                            "0.147031, 0.208991, 0.298222, 0.410384, 0.585126, 0.963625, 1.46961", \
                            "0.170966, 0.240735, 0.341389, 0.467365, 0.661742, 1.08955, 1.61407");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0215451, 0.043933, 0.088707, 0.163315, 0.312517, 0.760113, 1.50611", \
                            "0.0344982, 0.0491348, 0.0887088, 0.163316, 0.312518, 0.760118, 1.50611", \
                            "0.0509721, 0.0773286, 0.112399, 0.17257, 0.312538, 0.760125, 1.50611", \
                            "0.0745087, 0.106366, 0.155441, 0.216403, 0.335578, 0.760129, 1.50611", \
                            "0.111641, 0.15135, 0.210052, 0.288777, 0.411045, 0.784659, 1.50611", \
                            "0.154001, 0.203065, 0.272345, 0.362472, 0.509373, 0.862418, 1.52438", \
                            "0.189058, 0.24499, 0.323485, 0.421973, 0.582743, 0.948862, 1.5725");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0351078, 0.0518592, 0.0822672, 0.130109, 0.223685, 0.502232, 0.965669", \
                            "0.044699, 0.0652335, 0.0951894, 0.143317, 0.237429, 0.516521, 0.980188", \
                            "0.0525265, 0.0821406, 0.125567, 0.178647, 0.272316, 0.551531, 1.01537", \
                            "0.0572307, 0.0963199, 0.153068, 0.225294, 0.334047, 0.611646, 1.07496", \
                            "0.0575112, 0.108138, 0.181162, 0.27309, 0.415608, 0.720541, 1.18152", \
                            "0.0518914, 0.113204, 0.201805, 0.312923, 0.483684, 0.854952, 1.32176", \
                            "0.0441259, 0.112981, 0.212765, 0.337833, 0.529113, 0.947027, 1.44873");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0171215, 0.0359786, 0.0737197, 0.136632, 0.262453, 0.639922, 1.26904", \
                            "0.0280493, 0.0417438, 0.0743821, 0.136641, 0.262456, 0.639927, 1.26904", \
                            "0.0461272, 0.068352, 0.100434, 0.148767, 0.26346, 0.639935, 1.26905", \
                            "0.0724446, 0.100646, 0.142886, 0.197504, 0.292954, 0.640293, 1.26906", \
                            "0.111771, 0.149521, 0.202285, 0.270423, 0.378615, 0.677933, 1.26935", \
                            "0.156583, 0.204588, 0.269675, 0.349557, 0.477358, 0.771297, 1.30499", \
                            "0.193719, 0.249013, 0.32409, 0.414015, 0.554025, 0.871982, 1.36798");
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
        cell_leakage_power : 0.213804;
        leakage_power () {
            when : "!A&!B";
            value : 0.0817949;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A&B";
            value : 0.413794;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&!B";
            value : 0.33951;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&B";
            value : 0.0201159;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00367907;
            rise_capacitance : 0.0036787;
            fall_capacitance : 0.00367944;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00362633;
            rise_capacitance : 0.00363492;
            fall_capacitance : 0.00361773;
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
                    values ("0.0301646, 0.0382418, 0.0528872, 0.0760288, 0.121422, 0.256681, 0.481773", \
                            "0.0299896, 0.0374772, 0.051993, 0.0753386, 0.121004, 0.256525, 0.481724", \
                            "0.0317095, 0.0383518, 0.0520662, 0.0750392, 0.120646, 0.256304, 0.481606", \
                            "0.0360471, 0.0419268, 0.0545874, 0.0766098, 0.121459, 0.256601, 0.481748", \
                            "0.0446745, 0.0498231, 0.0612709, 0.0818829, 0.125147, 0.258569, 0.482884", \
                            "0.0563357, 0.0609423, 0.0713857, 0.0906322, 0.132049, 0.262885, 0.485617", \
                            "0.066902, 0.0711864, 0.0810049, 0.09931, 0.139309, 0.267851, 0.488959");
                }
                fall_power ("power_template_1") {
                    values ("-0.0126882, -0.0181842, -0.0305047, -0.0523003, -0.0968632, -0.231576, -0.456477", \
                            "-0.0133854, -0.0193392, -0.0317109, -0.0532401, -0.0974622, -0.231852, -0.456621", \
                            "-0.0119239, -0.0187123, -0.0319254, -0.0538448, -0.0980825, -0.232235, -0.456842", \
                            "-0.00784471, -0.0153652, -0.0296161, -0.0525283, -0.0975615, -0.232177, -0.456862", \
                            "0.000573014, -0.00774224, -0.0231852, -0.0474893, -0.0941677, -0.230563, -0.456023", \
                            "0.0121134, 0.00317088, -0.0133438, -0.0389867, -0.0874989, -0.226584, -0.453654", \
                            "0.0226189, 0.0132991, -0.00391683, -0.030522, -0.0804173, -0.221843, -0.450599");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.0390928, 0.0463193, 0.0602374, 0.0830058, 0.128209, 0.263404, 0.488523", \
                            "0.0385146, 0.0456469, 0.0596326, 0.0825425, 0.127893, 0.263222, 0.488394", \
                            "0.0398928, 0.0464921, 0.0599805, 0.0826214, 0.127857, 0.263168, 0.48835", \
                            "0.0441825, 0.0501527, 0.0627501, 0.0845537, 0.129049, 0.263729, 0.488652", \
                            "0.053186, 0.0585086, 0.0699811, 0.0904112, 0.1333, 0.26611, 0.490057", \
                            "0.0655843, 0.0704341, 0.0809803, 0.100053, 0.140996, 0.270986, 0.493152", \
                            "0.0768946, 0.0814584, 0.0914404, 0.109615, 0.149066, 0.276513, 0.496857");
                }
                fall_power ("power_template_1") {
                    values ("-0.0122512, -0.0177699, -0.0302119, -0.0521256, -0.0967706, -0.231539, -0.456458", \
                            "-0.0135754, -0.0193306, -0.0315888, -0.0531047, -0.0973611, -0.231801, -0.456593", \
                            "-0.0129574, -0.0194315, -0.0323216, -0.054026, -0.0981428, -0.232241, -0.45684", \
                            "-0.00927833, -0.0165819, -0.0305056, -0.0530961, -0.0978561, -0.232275, -0.456902", \
                            "-0.000552901, -0.00881933, -0.0241565, -0.0482508, -0.0946281, -0.230712, -0.456067", \
                            "0.011781, 0.00282518, -0.0137686, -0.0394468, -0.0878332, -0.226636, -0.453591", \
                            "0.0230632, 0.0137174, -0.00364016, -0.030437, -0.0804181, -0.221696, -0.450364");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0441937, 0.0624133, 0.0956318, 0.148212, 0.251347, 0.558605, 1.06989", \
                            "0.0599415, 0.0781503, 0.110876, 0.163783, 0.267428, 0.575205, 1.08671", \
                            "0.0776844, 0.106668, 0.15002, 0.203996, 0.307395, 0.615378, 1.12708", \
                            "0.0960271, 0.13416, 0.192126, 0.266142, 0.37691, 0.683774, 1.1951", \
                            "0.116371, 0.16635, 0.241364, 0.337329, 0.485149, 0.806415, 1.31603", \
                            "0.13334, 0.194729, 0.286685, 0.403365, 0.583122, 0.965966, 1.47409", \
                            "0.144079, 0.21365, 0.317974, 0.45012, 0.652382, 1.08837, 1.61627");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0286758, 0.0510478, 0.0958146, 0.170422, 0.319623, 0.767218, 1.51321", \
                            "0.0369538, 0.0538202, 0.0958284, 0.170433, 0.319627, 0.767223, 1.51321", \
                            "0.0602915, 0.0836515, 0.116317, 0.177789, 0.319644, 0.767229, 1.51322", \
                            "0.0882245, 0.117177, 0.163243, 0.221294, 0.340876, 0.767222, 1.51322", \
                            "0.131321, 0.168659, 0.224895, 0.300185, 0.418122, 0.790827, 1.51321", \
                            "0.180417, 0.227569, 0.295328, 0.38243, 0.523707, 0.870101, 1.53113", \
                            "0.220246, 0.274825, 0.35262, 0.44922, 0.604239, 0.960037, 1.57991");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0625835, 0.0908232, 0.142655, 0.224615, 0.385076, 0.862762, 1.65752", \
                            "0.0729837, 0.0995391, 0.151077, 0.233879, 0.395464, 0.87423, 1.66943", \
                            "0.0899468, 0.125526, 0.181056, 0.262353, 0.42377, 0.903272, 1.699", \
                            "0.108519, 0.152133, 0.222395, 0.316849, 0.476521, 0.954267, 1.74966", \
                            "0.132148, 0.1866, 0.271588, 0.387042, 0.574578, 1.04887, 1.84144", \
                            "0.154451, 0.219802, 0.320425, 0.453625, 0.672224, 1.17712, 1.964", \
                            "0.170265, 0.243569, 0.356002, 0.503085, 0.741393, 1.29396, 2.0763");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0456989, 0.0790263, 0.145595, 0.256483, 0.478234, 1.14346, 2.25216", \
                            "0.0495236, 0.0790878, 0.145603, 0.256494, 0.478244, 1.14346, 2.25215", \
                            "0.0729439, 0.104133, 0.157065, 0.258108, 0.478259, 1.14347, 2.25215", \
                            "0.0977619, 0.135946, 0.200477, 0.289019, 0.486081, 1.14348, 2.25216", \
                            "0.140568, 0.184368, 0.257057, 0.361959, 0.542711, 1.14837, 2.25216", \
                            "0.189973, 0.242427, 0.323391, 0.438487, 0.637927, 1.19781, 2.25251", \
                            "0.230088, 0.289617, 0.379244, 0.500955, 0.713659, 1.26534, 2.27207");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0566642, 0.073748, 0.105915, 0.15797, 0.260844, 0.567983, 1.07925", \
                            "0.0727833, 0.0894976, 0.121707, 0.173993, 0.277135, 0.584528, 1.09589", \
                            "0.10034, 0.124544, 0.162965, 0.214964, 0.317772, 0.625055, 1.13642", \
                            "0.12958, 0.160791, 0.212206, 0.280903, 0.388069, 0.694005, 1.20478", \
                            "0.16744, 0.207113, 0.271988, 0.360175, 0.500969, 0.81752, 1.32628", \
                            "0.205597, 0.253504, 0.331524, 0.436636, 0.606135, 0.978771, 1.4851", \
                            "0.234463, 0.288297, 0.375952, 0.493624, 0.68223, 1.10478, 1.62807");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0430253, 0.0654187, 0.110225, 0.184899, 0.334229, 0.782087, 1.52833", \
                            "0.0473357, 0.066692, 0.11024, 0.184907, 0.334235, 0.782092, 1.52833", \
                            "0.0750442, 0.0951694, 0.127866, 0.191273, 0.334248, 0.7821, 1.52834", \
                            "0.105601, 0.132284, 0.175417, 0.232303, 0.354205, 0.782117, 1.52835", \
                            "0.152997, 0.185954, 0.239017, 0.311806, 0.428856, 0.804922, 1.52835", \
                            "0.206953, 0.247866, 0.310463, 0.394729, 0.533791, 0.882409, 1.54579", \
                            "0.250911, 0.298359, 0.369252, 0.461702, 0.614062, 0.970411, 1.59378");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0739585, 0.102103, 0.153509, 0.235056, 0.395226, 0.872715, 1.66741", \
                            "0.0801514, 0.107446, 0.159384, 0.242217, 0.403669, 0.882248, 1.67736", \
                            "0.0890261, 0.121913, 0.177465, 0.259641, 0.42155, 0.901272, 1.69703", \
                            "0.0985615, 0.137312, 0.201287, 0.293023, 0.455359, 0.934192, 1.72993", \
                            "0.109021, 0.156909, 0.232896, 0.337211, 0.517431, 0.996549, 1.79017", \
                            "0.116012, 0.172944, 0.262571, 0.381972, 0.580483, 1.08275, 1.87185", \
                            "0.118426, 0.182044, 0.28197, 0.413929, 0.627781, 1.15804, 1.94748");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0457113, 0.0790277, 0.145595, 0.256483, 0.478234, 1.14346, 2.25216", \
                            "0.0478964, 0.0792292, 0.145602, 0.256495, 0.478244, 1.14346, 2.25215", \
                            "0.0698322, 0.0984812, 0.154812, 0.258607, 0.478264, 1.14347, 2.25215", \
                            "0.0997126, 0.12957, 0.188081, 0.281785, 0.486328, 1.14348, 2.25216", \
                            "0.14952, 0.181701, 0.241369, 0.338646, 0.527511, 1.15071, 2.25215", \
                            "0.20432, 0.242604, 0.308082, 0.407579, 0.600346, 1.1877, 2.25553", \
                            "0.248093, 0.291388, 0.363863, 0.467458, 0.663089, 1.23564, 2.27445");
                }
            }
        }
    }
}
