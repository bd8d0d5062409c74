/* Datasheet test case: the write-port flop alone, on a grid of the two datasheet points */
library ("udslice_ss_100C_1v60") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    leakage_power_unit : "1nW";
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.04, 0.15");
        index_2 ("0.0025, 0.012");
    }
    lu_table_template ("constraint_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.04, 0.15");
        index_2 ("0.04, 0.15");
    }
    lu_table_template ("pulse_2") {
        variable_1 : "related_pin_transition";
        index_1 ("0.04, 0.15");
    }
    cell ("udslice_wpff_x1") {
        area : 42.5408;
        leakage_power () {
            value : 1.6;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 1.8;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 1.9;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 2.1;
            when : "CLK&D&Q";
        }
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VDD") { pg_type : "primary_power"; }
        pg_pin ("VSS") { pg_type : "primary_ground"; }
        pg_pin ("VPB") { pg_type : "nwell"; }
        pg_pin ("VNB") { pg_type : "pwell"; }
        pin ("D") {
            direction : "input";
            capacitance : 0.0040;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    values ("0.3690, 0.4200", \
                        "0.2850, 0.3375");
                }
                fall_constraint ("constraint_2x2") {
                    values ("0.5025, 0.5700", \
                        "0.4110, 0.4815");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    values ("-0.0071, -0.0435", \
                        "-0.0165, -0.0690");
                }
                fall_constraint ("constraint_2x2") {
                    values ("-0.1035, -0.1740", \
                        "-0.1050, -0.1755");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0052;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_2") {
                    values ("0.2790, 0.4200");
                }
                fall_constraint ("pulse_2") {
                    values ("0.5475, 0.5265");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                related_pin : "CLK";
                fall_power ("delay_2x2") {
                    values ("0.0270, 0.0280", "0.0275, 0.0285");
                }
                rise_power ("delay_2x2") {
                    values ("0.0276, 0.0286", "0.0281, 0.0291");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_2x2") {
                    values ("0.3015, 0.4500", \
                        "0.3750, 0.5775");
                }
                cell_fall ("delay_2x2") {
                    values ("0.3930, 0.4950", \
                        "0.4350, 0.5355");
                }
                rise_transition ("delay_2x2") {
                    values ("0.1455, 0.2700", \
                        "0.1500, 0.3900");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0540, 0.0900", \
                        "0.0600, 0.1125");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            internal_power () {
                related_pin : "CLK";
                fall_power ("delay_2x2") {
                    values ("0.0270, 0.0280", "0.0275, 0.0285");
                }
                rise_power ("delay_2x2") {
                    values ("0.0276, 0.0286", "0.0281, 0.0291");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("delay_2x2") {
                    values ("0.2730, 0.4350", \
                        "0.3450, 0.5550");
                }
                cell_fall ("delay_2x2") {
                    values ("0.3885, 0.4800", \
                        "0.4200, 0.5280");
                }
                rise_transition ("delay_2x2") {
                    values ("0.1440, 0.2550", \
                        "0.1485, 0.3885");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0495, 0.0825", \
                        "0.0540, 0.1050");
                }
            }
        }
    }
}
