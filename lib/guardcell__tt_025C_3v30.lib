/* guardcell__tt_025C_3v30: guardcell standard cells (SKY130, 3.3 V thick-oxide devices) at tt_025C_3v30.
   Written by gc-char from ngspice runs on the schematic netlists; do not edit.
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
        cell_leakage_power : 0.00595665;
        leakage_power () {
            when : "!A";
            value : 0.0118598;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A";
            value : 0.0000535134;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00374869;
            rise_capacitance : 0.00374853;
            fall_capacitance : 0.00374886;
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
                    values ("0.03161, 0.0409023, 0.0586436, 0.0869241, 0.142142, 0.30606, 0.57852", \
                            "0.0331814, 0.0413281, 0.0580717, 0.0860246, 0.14135, 0.30561, 0.578267", \
                            "0.0388391, 0.0459176, 0.0611957, 0.0877485, 0.14196, 0.305601, 0.578179", \
                            "0.0494974, 0.0556139, 0.0694858, 0.0944015, 0.14658, 0.307846, 0.579339", \
                            "0.068998, 0.0742142, 0.0865063, 0.109445, 0.158868, 0.315686, 0.584191", \
                            "0.0945261, 0.0990917, 0.110112, 0.131209, 0.177921, 0.329733, 0.593968", \
                            "0.117386, 0.121547, 0.131798, 0.151666, 0.196395, 0.344354, 0.604885");
                }
                fall_power ("power_template_1") {
                    values ("-0.0181785, -0.0248992, -0.0396956, -0.0659047, -0.11968, -0.282564, -0.554649", \
                            "-0.017321, -0.0251338, -0.0405957, -0.0668439, -0.120376, -0.282919, -0.554841", \
                            "-0.0121839, -0.0213601, -0.0384331, -0.0658598, -0.120106, -0.282947, -0.554891", \
                            "-0.00177002, -0.0121321, -0.0309971, -0.0602997, -0.116462, -0.28116, -0.553914", \
                            "0.0175908, 0.00618018, -0.0145962, -0.0463906, -0.105694, -0.274588, -0.549831", \
                            "0.043045, 0.0308787, 0.00866826, -0.02534, -0.0880287, -0.262304, -0.541465", \
                            "0.0658775, 0.0532507, 0.0301685, -0.00524049, -0.0703906, -0.24914, -0.531945");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0294236, 0.0419818, 0.0661279, 0.104741, 0.18021, 0.404305, 0.776809", \
                            "0.0407653, 0.0581274, 0.0823992, 0.120461, 0.195991, 0.420485, 0.793229", \
                            "0.0587095, 0.0823045, 0.11791, 0.162928, 0.237158, 0.460733, 0.833329", \
                            "0.0829551, 0.11389, 0.158876, 0.217553, 0.308796, 0.530807, 0.901914", \
                            "0.118399, 0.158802, 0.216706, 0.289684, 0.405205, 0.658369, 1.02567", \
                            "0.158669, 0.207961, 0.278703, 0.366885, 0.502804, 0.808548, 1.18929", \
                            "0.192111, 0.247641, 0.327649, 0.427208, 0.579025, 0.918219, 1.33719");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0159812, 0.0314156, 0.063492, 0.116954, 0.223865, 0.544582, 1.07911", \
                            "0.0283818, 0.0407926, 0.0663211, 0.116958, 0.223869, 0.544586, 1.07911", \
                            "0.0417204, 0.0620809, 0.0932697, 0.133663, 0.227426, 0.544598, 1.07911", \
                            "0.0636882, 0.0877784, 0.125706, 0.176962, 0.260434, 0.547558, 1.07912", \
                            "0.0960894, 0.128104, 0.173225, 0.234156, 0.3349, 0.592617, 1.08312", \
                            "0.133656, 0.1733, 0.228413, 0.297581, 0.412894, 0.681588, 1.12985", \
                            "0.165148, 0.210112, 0.27309, 0.350321, 0.473799, 0.768399, 1.19548");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0266636, 0.0380564, 0.059327, 0.092975, 0.158664, 0.353866, 0.678466", \
                            "0.0310873, 0.0478796, 0.0718068, 0.105311, 0.171236, 0.366807, 0.691589", \
                            "0.0324988, 0.0563052, 0.0912125, 0.135657, 0.203809, 0.398887, 0.723593", \
                            "0.0283878, 0.0598319, 0.105338, 0.163247, 0.253367, 0.454681, 0.778275", \
                            "0.0150422, 0.0555282, 0.114179, 0.188054, 0.302265, 0.55285, 0.877004", \
                            "-0.00680867, 0.0420492, 0.113053, 0.202368, 0.33939, 0.640874, 1.00795", \
                            "-0.0284487, 0.0262866, 0.106132, 0.206554, 0.360402, 0.696194, 1.11184");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0128238, 0.0243116, 0.0497808, 0.0922354, 0.177143, 0.431867, 0.856411", \
                            "0.0229558, 0.035306, 0.0543693, 0.0926697, 0.177153, 0.43187, 0.856413", \
                            "0.0394867, 0.0568784, 0.0827359, 0.115671, 0.185322, 0.431885, 0.85642", \
                            "0.0633159, 0.0864785, 0.119016, 0.161858, 0.229379, 0.442569, 0.856429", \
                            "0.0986724, 0.129762, 0.172521, 0.225091, 0.309873, 0.508179, 0.874206", \
                            "0.138892, 0.178267, 0.232058, 0.2963, 0.394524, 0.62114, 0.948301", \
                            "0.172397, 0.217676, 0.279981, 0.353623, 0.462901, 0.712404, 1.03764");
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
        cell_leakage_power : 0.00582209;
        leakage_power () {
            when : "!A&!B";
            value : 0.00165697;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "!A&B";
            value : 0.0118602;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&!B";
            value : 0.00966425;
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            when : "A&B";
            value : 0.000106981;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00374866;
            rise_capacitance : 0.00374834;
            fall_capacitance : 0.00374897;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.00369497;
            rise_capacitance : 0.00370577;
            fall_capacitance : 0.00368417;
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
                    values ("0.0366016, 0.0461884, 0.0640459, 0.0923006, 0.147451, 0.311292, 0.583717", \
                            "0.0371517, 0.0457804, 0.0630473, 0.0912964, 0.146723, 0.310949, 0.583558", \
                            "0.0413792, 0.048879, 0.0647436, 0.0919416, 0.146754, 0.310791, 0.583442", \
                            "0.0501853, 0.0567403, 0.0711394, 0.0967131, 0.149814, 0.312218, 0.584195", \
                            "0.0667559, 0.0724637, 0.0853045, 0.108844, 0.159235, 0.3179, 0.587681", \
                            "0.0886648, 0.0937727, 0.105423, 0.127144, 0.174764, 0.328722, 0.595007", \
                            "0.108355, 0.113103, 0.124045, 0.144596, 0.190214, 0.340374, 0.603416");
                }
                fall_power ("power_template_1") {
                    values ("-0.0164005, -0.023143, -0.037964, -0.0641752, -0.117944, -0.280821, -0.552903", \
                            "-0.0162667, -0.0238819, -0.0391887, -0.0653277, -0.118768, -0.281233, -0.553124", \
                            "-0.012499, -0.0212211, -0.0378987, -0.06503, -0.118996, -0.281536, -0.55333", \
                            "-0.00410899, -0.0138654, -0.0320273, -0.06077, -0.116403, -0.280451, -0.552807", \
                            "0.0121495, 0.00133946, -0.0185656, -0.049398, -0.107744, -0.275458, -0.549875", \
                            "0.0338633, 0.0222853, 0.000928372, -0.0319218, -0.0931129, -0.265535, -0.543366", \
                            "0.0534471, 0.0414083, 0.0191661, -0.0150688, -0.078405, -0.254665, -0.535715");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.047394, 0.0561865, 0.0731542, 0.100831, 0.155622, 0.31927, 0.591675", \
                            "0.0474104, 0.055805, 0.0725824, 0.100287, 0.155215, 0.319036, 0.591521", \
                            "0.0513819, 0.0589203, 0.0746276, 0.101489, 0.15581, 0.319244, 0.591612", \
                            "0.0604707, 0.0671916, 0.0815603, 0.106888, 0.159526, 0.32118, 0.592701", \
                            "0.0780489, 0.0840365, 0.096977, 0.12027, 0.170079, 0.327701, 0.596755", \
                            "0.101504, 0.106984, 0.118884, 0.140459, 0.187334, 0.339758, 0.604905", \
                            "0.122655, 0.127832, 0.139118, 0.159653, 0.204519, 0.352696, 0.614176");
                }
                fall_power ("power_template_1") {
                    values ("-0.0162014, -0.0228252, -0.0376615, -0.0639607, -0.117819, -0.280766, -0.552875", \
                            "-0.0169563, -0.0242523, -0.039303, -0.0653218, -0.118723, -0.281198, -0.553103", \
                            "-0.014063, -0.0224609, -0.0387186, -0.0655173, -0.119232, -0.281612, -0.553362", \
                            "-0.00562158, -0.0152385, -0.0331618, -0.0615791, -0.116859, -0.280599, -0.552858", \
                            "0.0116765, 0.0008887, -0.0190611, -0.0498931, -0.108061, -0.275462, -0.54977", \
                            "0.0349969, 0.0234264, 0.00192395, -0.0312086, -0.092643, -0.265035, -0.542831", \
                            "0.0560617, 0.0440361, 0.0216259, -0.0129849, -0.0768732, -0.253507, -0.534652");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0345801, 0.0475905, 0.0719367, 0.110551, 0.185955, 0.409969, 0.782433", \
                            "0.0477205, 0.0638305, 0.0876478, 0.12613, 0.201818, 0.426283, 0.798973", \
                            "0.064904, 0.0876033, 0.122866, 0.167453, 0.242231, 0.466334, 0.839032", \
                            "0.0852579, 0.115377, 0.160923, 0.220387, 0.312175, 0.53535, 0.907087", \
                            "0.11147, 0.151093, 0.210415, 0.285911, 0.404271, 0.660135, 1.02908", \
                            "0.137782, 0.186484, 0.259354, 0.351617, 0.493251, 0.8056, 1.18954", \
                            "0.15777, 0.212967, 0.295674, 0.400328, 0.559937, 0.909428, 1.3342");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0204521, 0.0364907, 0.0685644, 0.122023, 0.228934, 0.549651, 1.08418", \
                            "0.0331833, 0.0434846, 0.0702, 0.122037, 0.22894, 0.549655, 1.08418", \
                            "0.0497715, 0.068435, 0.09697, 0.137203, 0.231773, 0.549663, 1.08419", \
                            "0.0754876, 0.0981223, 0.134132, 0.183102, 0.264785, 0.552263, 1.08418", \
                            "0.113523, 0.14404, 0.18833, 0.247107, 0.344102, 0.597926, 1.08802", \
                            "0.15651, 0.195277, 0.250496, 0.319026, 0.430465, 0.691205, 1.13574", \
                            "0.191833, 0.236427, 0.300429, 0.378135, 0.498974, 0.78407, 1.20392");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0420445, 0.0600801, 0.0936522, 0.146782, 0.250502, 0.558683, 1.07113", \
                            "0.0509427, 0.070612, 0.103192, 0.15639, 0.260679, 0.569593, 1.08238", \
                            "0.0604235, 0.0868302, 0.129324, 0.185451, 0.288637, 0.597317, 1.11025", \
                            "0.0693547, 0.102738, 0.155047, 0.226365, 0.340902, 0.64662, 1.15842", \
                            "0.076792, 0.119281, 0.184569, 0.270916, 0.412502, 0.738836, 1.2466", \
                            "0.0797424, 0.130898, 0.209255, 0.311346, 0.474654, 0.855412, 1.36525", \
                            "0.0792024, 0.136586, 0.224468, 0.338403, 0.518343, 0.936188, 1.47421");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0287643, 0.0498083, 0.0918701, 0.161942, 0.302061, 0.722408, 1.42298", \
                            "0.0387968, 0.0546899, 0.0923268, 0.161952, 0.302069, 0.72241, 1.42298", \
                            "0.0552337, 0.0785042, 0.115473, 0.172918, 0.302903, 0.722428, 1.42299", \
                            "0.0806545, 0.107041, 0.151859, 0.215923, 0.329724, 0.722649, 1.423", \
                            "0.11963, 0.152991, 0.204522, 0.277363, 0.403865, 0.756848, 1.42317", \
                            "0.16335, 0.204968, 0.2666, 0.347372, 0.487105, 0.840018, 1.45532", \
                            "0.199418, 0.246915, 0.316888, 0.405904, 0.55356, 0.925753, 1.51244");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.043777, 0.0562109, 0.0797422, 0.117777, 0.192803, 0.416571, 0.788956", \
                            "0.059975, 0.0727601, 0.0959278, 0.133925, 0.20907, 0.433027, 0.805504", \
                            "0.08441, 0.103353, 0.134671, 0.175929, 0.250198, 0.473551, 0.845834", \
                            "0.115191, 0.139206, 0.178961, 0.234032, 0.321648, 0.543222, 0.914326", \
                            "0.158486, 0.189256, 0.239458, 0.307566, 0.419524, 0.669101, 1.03705", \
                            "0.20549, 0.242764, 0.303524, 0.385084, 0.516395, 0.818498, 1.19858", \
                            "0.243178, 0.285177, 0.35361, 0.445218, 0.591312, 0.926679, 1.34438");
                }
                rise_transition ("delay_template_1") {
                    values ("0.031142, 0.0472111, 0.0793087, 0.1328, 0.239766, 0.56061, 1.09527", \
                            "0.0396444, 0.0520513, 0.0803451, 0.132803, 0.239768, 0.560615, 1.09527", \
                            "0.0615139, 0.0785231, 0.104476, 0.146457, 0.242291, 0.560629, 1.09527", \
                            "0.089202, 0.109646, 0.143851, 0.191151, 0.27373, 0.563056, 1.09527", \
                            "0.130937, 0.157144, 0.198426, 0.255728, 0.351346, 0.607413, 1.09896", \
                            "0.177455, 0.211279, 0.261535, 0.327202, 0.437057, 0.698318, 1.14573", \
                            "0.215748, 0.254851, 0.312946, 0.386248, 0.504734, 0.788971, 1.21261");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0491275, 0.0673757, 0.10091, 0.153868, 0.257417, 0.565459, 1.07785", \
                            "0.0536133, 0.0727659, 0.105891, 0.159321, 0.263673, 0.572558, 1.08532", \
                            "0.0571506, 0.0805815, 0.119634, 0.175937, 0.279789, 0.588895, 1.10195", \
                            "0.0585125, 0.0878321, 0.134483, 0.198925, 0.31095, 0.618685, 1.13096", \
                            "0.0544049, 0.0912113, 0.149298, 0.226457, 0.353671, 0.676213, 1.18532", \
                            "0.0428996, 0.0869667, 0.156398, 0.247862, 0.393784, 0.745677, 1.25996", \
                            "0.0293971, 0.0787103, 0.156473, 0.258627, 0.42016, 0.796203, 1.32933");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0287991, 0.0498114, 0.0918694, 0.161942, 0.302061, 0.722408, 1.42298", \
                            "0.0359284, 0.0532656, 0.0922751, 0.161953, 0.302067, 0.72241, 1.42298", \
                            "0.0554509, 0.0737911, 0.109486, 0.170358, 0.303532, 0.722426, 1.42299", \
                            "0.0855964, 0.104794, 0.141373, 0.201569, 0.322209, 0.723783, 1.423", \
                            "0.129674, 0.153551, 0.194528, 0.256291, 0.376763, 0.748066, 1.42492", \
                            "0.177575, 0.20733, 0.256392, 0.324293, 0.447421, 0.805217, 1.44923", \
                            "0.216309, 0.250203, 0.305883, 0.3811, 0.508742, 0.869773, 1.48672");
                }
            }
        }
    }
}
