/* guardcell__ss_125C_3v00: guardcell standard cells (SKY130, 3.3 V thick-oxide devices) at ss_125C_3v00.
   Written by gc-char from ngspice runs on the extracted netlists; do not edit.
   Process corner ss_125C_3v00 (SPICE models section "ss"), 125 C, 3 V.
   Delays at the input/output thresholds below; transitions between the slew thresholds;
   index_1 = input transition (linear ramp, lower-to-upper slew threshold time), index_2 = output load.
   internal_power: energy drawn from VPWR per output edge minus C_load*VDD^2/2, in pJ.
   pin capacitance: input charge per input edge / VDD with the arc sensitised, at index point (0.4, 0.01).
   leakage_power: DC operating point per input state, -sum(V*I) over VPWR and inputs.
   max_capacitance (per output pin): the spec's ceiling (0.1 pF x drive), lowered to the load at which the
   pin's slowest rise/fall_transition over its arcs and input transitions <= max_transition reaches
   max_transition: linear interpolation in load between the table's two loads around the crossing,
   rounded down to the printed digits; no table entry within it exceeds max_transition. */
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
            capacitance : 0.00436001;
            rise_capacitance : 0.00435977;
            fall_capacitance : 0.00436024;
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
                    values ("0.0344472, 0.0421791, 0.0566578, 0.0798067, 0.125251, 0.260571, 0.48569", \
                            "0.0340861, 0.0413331, 0.0556277, 0.0789198, 0.124638, 0.260268, 0.485527", \
                            "0.0360657, 0.0425904, 0.0560313, 0.0787551, 0.124241, 0.259945, 0.485323", \
                            "0.040988, 0.0468689, 0.0593506, 0.0810358, 0.125491, 0.26036, 0.485485", \
                            "0.0508296, 0.0560094, 0.067383, 0.0877081, 0.130407, 0.263011, 0.486969", \
                            "0.0642227, 0.0688433, 0.079217, 0.0982405, 0.139079, 0.26866, 0.490536", \
                            "0.0764088, 0.0806726, 0.0903916, 0.108484, 0.147925, 0.275002, 0.494862");
                }
                fall_power ("power_template_1") {
                    values ("-0.0105327, -0.0163469, -0.0289177, -0.0508053, -0.0953906, -0.230099, -0.454996", \
                            "-0.01143, -0.0174928, -0.0300441, -0.0516952, -0.0959759, -0.230379, -0.455143", \
                            "-0.0101063, -0.0168738, -0.030125, -0.0521327, -0.096469, -0.230702, -0.455335", \
                            "-0.00554374, -0.0130718, -0.0273779, -0.0503854, -0.0955714, -0.230405, -0.455211", \
                            "0.00411401, -0.00421177, -0.0198145, -0.0443323, -0.0912851, -0.22813, -0.45392", \
                            "0.0174379, 0.00850158, -0.00821174, -0.0342337, -0.0832314, -0.223056, -0.450725", \
                            "0.0296017, 0.0202969, 0.00287647, -0.0241896, -0.0747685, -0.217204, -0.446788");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0511712, 0.0686451, 0.101467, 0.154039, 0.257272, 0.564655, 1.076", \
                            "0.0679406, 0.084171, 0.116447, 0.169196, 0.272944, 0.580946, 1.09258", \
                            "0.091257, 0.117003, 0.157272, 0.209723, 0.312847, 0.620915, 1.13277", \
                            "0.118576, 0.151475, 0.204663, 0.275065, 0.383345, 0.689566, 1.20084", \
                            "0.155575, 0.197634, 0.264539, 0.354187, 0.496407, 0.813699, 1.32254", \
                            "0.193899, 0.245043, 0.325871, 0.432592, 0.603105, 0.976569, 1.48239", \
                            "0.223547, 0.28119, 0.3723, 0.491948, 0.681463, 1.10403, 1.6267");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0374947, 0.0598767, 0.104636, 0.179242, 0.328442, 0.776038, 1.52203", \
                            "0.0437913, 0.0618803, 0.104653, 0.179245, 0.328447, 0.776044, 1.52203", \
                            "0.0709605, 0.0925744, 0.12404, 0.186269, 0.328447, 0.77604, 1.52204", \
                            "0.0981604, 0.125526, 0.17068, 0.228021, 0.349076, 0.776041, 1.52204", \
                            "0.141508, 0.174124, 0.228416, 0.304061, 0.422987, 0.798938, 1.52204", \
                            "0.190837, 0.230581, 0.293366, 0.380025, 0.523531, 0.875349, 1.53927", \
                            "0.23121, 0.276385, 0.346706, 0.440915, 0.598425, 0.961188, 1.58653");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0498263, 0.0656346, 0.0953468, 0.142952, 0.236476, 0.515037, 0.978486", \
                            "0.0626151, 0.0784241, 0.108047, 0.156047, 0.250134, 0.529272, 0.992977", \
                            "0.0768318, 0.101569, 0.140771, 0.190987, 0.284798, 0.564165, 1.02809", \
                            "0.0884782, 0.120741, 0.172392, 0.241019, 0.346192, 0.624097, 1.08757", \
                            "0.0972919, 0.138965, 0.205008, 0.292461, 0.431208, 0.732718, 1.19396", \
                            "0.0995723, 0.150122, 0.230259, 0.33566, 0.501931, 0.868295, 1.33401", \
                            "0.0973796, 0.154266, 0.24451, 0.363132, 0.549163, 0.961905, 1.46082");
                }
                fall_transition ("delay_template_1") {
                    values ("0.030547, 0.0493988, 0.0871345, 0.15004, 0.275858, 0.653325, 1.28244", \
                            "0.0369532, 0.0520235, 0.0871472, 0.150047, 0.275865, 0.653328, 1.28244", \
                            "0.0619814, 0.0807471, 0.109232, 0.159722, 0.276287, 0.653337, 1.28245", \
                            "0.0926981, 0.116266, 0.15527, 0.207016, 0.303559, 0.653459, 1.28247", \
                            "0.139113, 0.169358, 0.217313, 0.2829, 0.388385, 0.689274, 1.28261", \
                            "0.1912, 0.229434, 0.287737, 0.363946, 0.48911, 0.781186, 1.31694", \
                            "0.233699, 0.277937, 0.344649, 0.429839, 0.566938, 0.881186, 1.37906");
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
            value : 0.0208537;
            related_pg_pin : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.00430023;
            rise_capacitance : 0.00430931;
            fall_capacitance : 0.00429114;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0044424;
            rise_capacitance : 0.00444202;
            fall_capacitance : 0.00444279;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            max_capacitance : 0.0655386;
            max_transition : 1.6;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.049551, 0.0566099, 0.070431, 0.0931688, 0.13837, 0.273585, 0.498725", \
                            "0.0486287, 0.0557294, 0.0696821, 0.0925913, 0.137963, 0.273336, 0.498539", \
                            "0.0493308, 0.0560881, 0.0697182, 0.0924579, 0.137785, 0.2732, 0.498442", \
                            "0.0529896, 0.0592118, 0.0720874, 0.0941083, 0.13879, 0.27366, 0.498683", \
                            "0.0613955, 0.0670019, 0.0788346, 0.0995918, 0.142779, 0.27589, 0.499996", \
                            "0.0733701, 0.0785042, 0.0894277, 0.108882, 0.150214, 0.280606, 0.502988", \
                            "0.0844356, 0.0892801, 0.0996381, 0.118205, 0.158086, 0.286016, 0.506613");
                }
                fall_power ("power_template_1") {
                    values ("-0.00887533, -0.01488, -0.0276597, -0.049684, -0.0943545, -0.229121, -0.454036", \
                            "-0.0106297, -0.0165771, -0.0290534, -0.0506861, -0.094977, -0.229404, -0.454183", \
                            "-0.0109313, -0.0173044, -0.0301271, -0.0518056, -0.0958847, -0.229915, -0.454471", \
                            "-0.00819702, -0.0151958, -0.0288421, -0.0512361, -0.0958325, -0.230078, -0.45461", \
                            "-0.000414691, -0.00825158, -0.0231339, -0.0468756, -0.0929484, -0.228719, -0.453903", \
                            "0.0113185, 0.00279019, -0.0132867, -0.0385135, -0.0864901, -0.224862, -0.451574", \
                            "0.0222825, 0.0133556, -0.00348764, -0.0297973, -0.0793095, -0.220083, -0.448461");
                }
            }
            internal_power () {
                related_pin : "B";
                related_pg_pin : "VPWR";
                rise_power ("power_template_1") {
                    values ("0.0398224, 0.0476875, 0.0621312, 0.0852254, 0.130625, 0.265905, 0.491008", \
                            "0.039247, 0.0467131, 0.0611652, 0.0844991, 0.130191, 0.26576, 0.490985", \
                            "0.0402039, 0.0470647, 0.0609423, 0.0840139, 0.129714, 0.265482, 0.490842", \
                            "0.0438983, 0.0501042, 0.0630731, 0.085313, 0.130342, 0.265675, 0.490923", \
                            "0.0519434, 0.0574611, 0.069314, 0.0902409, 0.133778, 0.267485, 0.491958", \
                            "0.0631891, 0.0681755, 0.0790535, 0.0986808, 0.140441, 0.271639, 0.494579", \
                            "0.0735125, 0.0781782, 0.0884338, 0.107147, 0.147534, 0.276487, 0.497834");
                }
                fall_power ("power_template_1") {
                    values ("-0.00939183, -0.0153215, -0.0279641, -0.0498714, -0.0944557, -0.22916, -0.454053", \
                            "-0.010742, -0.0167631, -0.0292705, -0.0508774, -0.095111, -0.229469, -0.454215", \
                            "-0.0102051, -0.0167959, -0.0298539, -0.0516925, -0.0958642, -0.229927, -0.454481", \
                            "-0.00680472, -0.0140258, -0.0279882, -0.050686, -0.0955445, -0.229983, -0.45457", \
                            "0.000948702, -0.00696646, -0.0220162, -0.0460167, -0.0924224, -0.228534, -0.453838", \
                            "0.0119909, 0.0034823, -0.0125616, -0.0378301, -0.086005, -0.224725, -0.451585", \
                            "0.0222021, 0.0133233, -0.00339781, -0.0295781, -0.0790948, -0.220107, -0.44862");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0732303, 0.0898305, 0.121782, 0.173826, 0.276762, 0.583995, 1.09531", \
                            "0.0884747, 0.105091, 0.137256, 0.189604, 0.292859, 0.600396, 1.11183", \
                            "0.122627, 0.143745, 0.178223, 0.230123, 0.333203, 0.640754, 1.15225", \
                            "0.157617, 0.185416, 0.233067, 0.298121, 0.403148, 0.70949, 1.22048", \
                            "0.202625, 0.237701, 0.297821, 0.382127, 0.518702, 0.832717, 1.34179", \
                            "0.247651, 0.289913, 0.361983, 0.462312, 0.62737, 0.994102, 1.50042", \
                            "0.281562, 0.328982, 0.409845, 0.521987, 0.705639, 1.12207, 1.64324");
                }
                rise_transition ("delay_template_1") {
                    values ("0.0616586, 0.0840101, 0.128778, 0.203416, 0.352721, 0.800581, 1.54685", \
                            "0.0626867, 0.0839719, 0.128783, 0.203421, 0.352728, 0.800587, 1.54685", \
                            "0.0920056, 0.107274, 0.142135, 0.207716, 0.352748, 0.800598, 1.54686", \
                            "0.127302, 0.150698, 0.1905, 0.245684, 0.369968, 0.800604, 1.54686", \
                            "0.180026, 0.20871, 0.257904, 0.327705, 0.44221, 0.821435, 1.54686", \
                            "0.240189, 0.274888, 0.33233, 0.413312, 0.548868, 0.897078, 1.56305", \
                            "0.289447, 0.328947, 0.393386, 0.481829, 0.630825, 0.98416, 1.60994");
                }
                cell_fall ("delay_template_1") {
                    values ("0.101405, 0.127881, 0.178126, 0.259294, 0.419381, 0.896889, 1.6916", \
                            "0.106719, 0.133335, 0.18454, 0.266985, 0.428328, 0.906961, 1.70213", \
                            "0.119802, 0.149819, 0.201857, 0.284097, 0.446131, 0.926082, 1.72199", \
                            "0.132727, 0.167323, 0.228195, 0.317912, 0.479291, 0.958672, 1.75472", \
                            "0.149476, 0.191316, 0.262087, 0.363481, 0.5417, 1.02042, 1.81459", \
                            "0.163104, 0.212599, 0.295374, 0.410112, 0.605775, 1.10598, 1.89581", \
                            "0.170606, 0.225796, 0.317796, 0.444075, 0.653933, 1.18162, 1.97109");
                }
                fall_transition ("delay_template_1") {
                    values ("0.0705708, 0.103886, 0.170447, 0.281342, 0.503102, 1.16833, 2.27703", \
                            "0.0707734, 0.103928, 0.170463, 0.281354, 0.503103, 1.16833, 2.27702", \
                            "0.0912667, 0.1177, 0.176908, 0.282109, 0.503127, 1.16834, 2.27702", \
                            "0.121455, 0.151332, 0.209339, 0.303516, 0.509907, 1.16834, 2.27702", \
                            "0.17348, 0.203852, 0.263135, 0.360163, 0.54932, 1.17483, 2.27703", \
                            "0.233999, 0.268401, 0.330681, 0.429359, 0.621753, 1.21085, 2.28003", \
                            "0.28212, 0.320683, 0.388275, 0.489535, 0.684667, 1.25801, 2.2985");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_1") {
                    values ("0.0596576, 0.0774313, 0.110217, 0.162703, 0.265864, 0.573185, 1.0845", \
                            "0.0758766, 0.0926565, 0.125317, 0.17819, 0.281912, 0.589808, 1.10138", \
                            "0.10202, 0.126733, 0.165771, 0.218053, 0.321642, 0.629865, 1.14169", \
                            "0.127005, 0.159508, 0.21266, 0.282762, 0.390834, 0.698046, 1.20959", \
                            "0.15622, 0.198474, 0.266793, 0.358211, 0.501804, 0.820395, 1.33032", \
                            "0.181748, 0.233571, 0.317145, 0.427889, 0.602884, 0.980216, 1.48816", \
                            "0.198663, 0.257409, 0.352192, 0.477439, 0.67415, 1.10431, 1.63019");
                }
                rise_transition ("delay_template_1") {
                    values ("0.045231, 0.067608, 0.112364, 0.186967, 0.336165, 0.783761, 1.52975", \
                            "0.0483353, 0.0678763, 0.112382, 0.186969, 0.33617, 0.783767, 1.52976", \
                            "0.0782716, 0.0963357, 0.128485, 0.192177, 0.336169, 0.783763, 1.52976", \
                            "0.110199, 0.135603, 0.177853, 0.233039, 0.354783, 0.783782, 1.52977", \
                            "0.159873, 0.190967, 0.242915, 0.315006, 0.430001, 0.80556, 1.52977", \
                            "0.216221, 0.254855, 0.316067, 0.399624, 0.537598, 0.883189, 1.54649", \
                            "0.261914, 0.306415, 0.375975, 0.467849, 0.61965, 0.972355, 1.5943");
                }
                cell_fall ("delay_template_1") {
                    values ("0.0887532, 0.115499, 0.16623, 0.247815, 0.408214, 0.885949, 1.68074", \
                            "0.096829, 0.123187, 0.174293, 0.256844, 0.418404, 0.897292, 1.69258", \
                            "0.120731, 0.152021, 0.202989, 0.284599, 0.446259, 0.926076, 1.72199", \
                            "0.144653, 0.183176, 0.248838, 0.339145, 0.498325, 0.976688, 1.77242", \
                            "0.176353, 0.223263, 0.302225, 0.413603, 0.596921, 1.07074, 1.86384", \
                            "0.206886, 0.262813, 0.355319, 0.48328, 0.697574, 1.19843, 1.98601", \
                            "0.228696, 0.291326, 0.394328, 0.535032, 0.768618, 1.31546, 2.098");
                }
                fall_transition ("delay_template_1") {
                    values ("0.070567, 0.103884, 0.170448, 0.281341, 0.503101, 1.16833, 2.27703", \
                            "0.0705576, 0.103894, 0.17046, 0.281355, 0.503104, 1.16833, 2.27702", \
                            "0.0976762, 0.12217, 0.17808, 0.281631, 0.503127, 1.16834, 2.27702", \
                            "0.12636, 0.161339, 0.220075, 0.309417, 0.509182, 1.16835, 2.27703", \
                            "0.172912, 0.21201, 0.281814, 0.383844, 0.56325, 1.17227, 2.27703", \
                            "0.228871, 0.27355, 0.349729, 0.462347, 0.658259, 1.21986, 2.27716", \
                            "0.274389, 0.324575, 0.407126, 0.525863, 0.735813, 1.28634, 2.29563");
                }
            }
        }
    }
}
