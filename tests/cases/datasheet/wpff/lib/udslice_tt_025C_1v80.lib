/* Datasheet test case: the write-port flop alone, on a grid of the two datasheet points */
library ("udslice_tt_025C_1v80") {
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
            value : 0.24;
            when : "!CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.26;
            when : "!CLK&D&Q";
        }
        leakage_power () {
            value : 0.26;
            when : "CLK&!D&!Q";
        }
        leakage_power () {
            value : 0.28;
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
                    values ("0.2460, 0.2800", \
                        "0.1900, 0.2250");
                }
                fall_constraint ("constraint_2x2") {
                    values ("0.3350, 0.3800", \
                        "0.2740, 0.3210");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    values ("-0.0047, -0.0290", \
                        "-0.0110, -0.0460");
                }
                fall_constraint ("constraint_2x2") {
                    values ("-0.0690, -0.1160", \
                        "-0.0700, -0.1170");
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
                    values ("0.1860, 0.2800");
                }
                fall_constraint ("pulse_2") {
                    values ("0.3650, 0.3510");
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
                    values ("0.2010, 0.3000", \
                        "0.2500, 0.3850");
                }
                cell_fall ("delay_2x2") {
                    values ("0.2620, 0.3300", \
                        "0.2900, 0.3570");
                }
                rise_transition ("delay_2x2") {
                    values ("0.0970, 0.1800", \
                        "0.1000, 0.2600");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0360, 0.0600", \
                        "0.0400, 0.0750");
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
                    values ("0.1820, 0.2900", \
                        "0.2300, 0.3700");
                }
                cell_fall ("delay_2x2") {
                    values ("0.2590, 0.3200", \
                        "0.2800, 0.3520");
                }
                rise_transition ("delay_2x2") {
                    values ("0.0960, 0.1700", \
                        "0.0990, 0.2590");
                }
                fall_transition ("delay_2x2") {
                    values ("0.0330, 0.0550", \
                        "0.0360, 0.0700");
                }
            }
        }
    }
}
