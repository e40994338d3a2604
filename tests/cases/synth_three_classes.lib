/* Test case (tests/test_synth.py): a small Liberty that abc -liberty reads, with three logic cell classes
   (inv_1, nand2_1, nor2_1) beside a tap cell with no pins. Figures are placeholders, not characterised. */
library ("synth_three_classes") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");
    lu_table_template ("t2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.1, 1");
        index_2 ("0.001, 0.1");
    }
    cell ("guardcell__tap_2") {
        area : 3.9;
    }
    cell ("guardcell__inv_1") {
        area : 5.86;
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("t2") { values ("0.1, 1", "0.5, 2"); }
                cell_fall ("t2") { values ("0.1, 1", "0.5, 2"); }
                rise_transition ("t2") { values ("0.1, 2", "1, 3"); }
                fall_transition ("t2") { values ("0.1, 2", "1, 3"); }
            }
        }
    }
    cell ("guardcell__nand2_1") {
        area : 9.77;
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("t2") { values ("0.1, 1", "0.5, 2"); }
                cell_fall ("t2") { values ("0.1, 1", "0.5, 2"); }
                rise_transition ("t2") { values ("0.1, 2", "1, 3"); }
                fall_transition ("t2") { values ("0.1, 2", "1, 3"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("t2") { values ("0.1, 1", "0.5, 2"); }
                cell_fall ("t2") { values ("0.1, 1", "0.5, 2"); }
                rise_transition ("t2") { values ("0.1, 2", "1, 3"); }
                fall_transition ("t2") { values ("0.1, 2", "1, 3"); }
            }
        }
    }
    cell ("guardcell__nor2_1") {
        area : 9.77;
        pin ("A") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A|B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("t2") { values ("0.1, 1", "0.5, 2"); }
                cell_fall ("t2") { values ("0.1, 1", "0.5, 2"); }
                rise_transition ("t2") { values ("0.1, 2", "1, 3"); }
                fall_transition ("t2") { values ("0.1, 2", "1, 3"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                cell_rise ("t2") { values ("0.1, 1", "0.5, 2"); }
                cell_fall ("t2") { values ("0.1, 1", "0.5, 2"); }
                rise_transition ("t2") { values ("0.1, 2", "1, 3"); }
                fall_transition ("t2") { values ("0.1, 2", "1, 3"); }
            }
        }
    }
}
