/* One flip-flop with 2 x 2 tables, each value telling its table and point apart */
library ("probe_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    lu_table_template ("pulse_2") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2");
    }
    cell ("probe_dff") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VDD") {
            pg_type : "primary_power";
        }
        pg_pin ("VSS") {
            pg_type : "primary_ground";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.04, 0.15");
                    index_2 ("0.04, 0.15");
                    values ("0.121, 0.122", "0.123, 0.124");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.04, 0.15");
                    index_2 ("0.04, 0.15");
                    values ("0.131, 0.132", "0.133, 0.134");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2") {
                    index_1 ("0.04, 0.15");
                    index_2 ("0.04, 0.15");
                    values ("-0.021, -0.022", "-0.023, -0.024");
                }
                fall_constraint ("vio_2_2") {
                    index_1 ("0.04, 0.15");
                    index_2 ("0.04, 0.15");
                    values ("-0.031, -0.032", "-0.033, -0.034");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0018;
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_2") {
                    index_1 ("0.04, 0.15");
                    values ("0.141, 0.142");
                }
                fall_constraint ("pulse_2") {
                    index_1 ("0.04, 0.15");
                    values ("0.151, 0.152");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.04, 0.15");
                    index_2 ("0.0025, 0.012");
                    values ("0.301, 0.302", "0.303, 0.304");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.04, 0.15");
                    index_2 ("0.0025, 0.012");
                    values ("0.311, 0.312", "0.313, 0.314");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.04, 0.15");
                    index_2 ("0.0025, 0.012");
                    values ("0.321, 0.322", "0.323, 0.324");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.04, 0.15");
                    index_2 ("0.0025, 0.012");
                    values ("0.331, 0.332", "0.333, 0.334");
                }
            }
        }
    }
}
