/* A synthetic Liberty for tests/test_chains.py (never a view of the library): the two ways a Liberty may time an
   XOR, to check that OpenSTA, through flow/openroad/chains_sta.tcl, takes the sense of each arc from the side input
   held by set_case_analysis. Scalar tables with distinct values name the arc that timed a path.
   guardcell__cplxor2_1: X arcs split by side state (positive_unate when the side input is 0, negative_unate when
   it is 1, each with its `when`); Y arcs non_unate without `when`. guardcell__inv_1: the driving cell (scalar, so
   its load-dependent delay is 0 and the arrival at the output is the arc's value alone). */
library ("chains_xor_sta") {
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
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 3.3;
    cell ("guardcell__inv_1") {
        pin ("A") { direction : "input"; capacitance : 0.004; }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise (scalar) { values ("0.01"); }
                cell_fall (scalar) { values ("0.01"); }
                rise_transition (scalar) { values ("0.05"); }
                fall_transition (scalar) { values ("0.05"); }
            }
        }
    }
    cell ("guardcell__cplxor2_1") {
        pin ("A") { direction : "input"; capacitance : 0.005; }
        pin ("B") { direction : "input"; capacitance : 0.005; }
        pin ("X") {
            direction : "output";
            function : "A^B";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_rise (scalar) { values ("0.101"); }
                cell_fall (scalar) { values ("0.102"); }
                rise_transition (scalar) { values ("0.05"); }
                fall_transition (scalar) { values ("0.05"); }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise (scalar) { values ("0.111"); }
                cell_fall (scalar) { values ("0.112"); }
                rise_transition (scalar) { values ("0.05"); }
                fall_transition (scalar) { values ("0.05"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise (scalar) { values ("0.121"); }
                cell_fall (scalar) { values ("0.122"); }
                rise_transition (scalar) { values ("0.05"); }
                fall_transition (scalar) { values ("0.05"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise (scalar) { values ("0.131"); }
                cell_fall (scalar) { values ("0.132"); }
                rise_transition (scalar) { values ("0.05"); }
                fall_transition (scalar) { values ("0.05"); }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "!(A^B)";
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                cell_rise (scalar) { values ("0.201"); }
                cell_fall (scalar) { values ("0.212"); }
                rise_transition (scalar) { values ("0.05"); }
                fall_transition (scalar) { values ("0.05"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "non_unate";
                cell_rise (scalar) { values ("0.221"); }
                cell_fall (scalar) { values ("0.232"); }
                rise_transition (scalar) { values ("0.05"); }
                fall_transition (scalar) { values ("0.05"); }
            }
        }
    }
}
