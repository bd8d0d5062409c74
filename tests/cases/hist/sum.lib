/* The sum slice's S with one table point of 200 ps at 40 ps and 2.5 fF */
library ("hist_tt") {
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.04, 0.15");
        index_2 ("0.0025, 0.012");
    }
    cell ("udslice_csa_dcvs_sum_x1") {
        area : 21.2704;
        pin ("C") {
            direction : "input";
            capacitance : 0.0027;
        }
        pin ("S") {
            direction : "output";
            function : "C";
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.04, 0.15");
                    index_2 ("0.0025, 0.012");
                    values ("0.3000, 0.4000", "0.3500, 0.4500");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.04, 0.15");
                    index_2 ("0.0025, 0.012");
                    values ("0.2000, 0.2500", "0.2200, 0.2700");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                cell_rise ("del_1_2_2") {
                    index_1 ("0.04, 0.15");
                    index_2 ("0.0025, 0.012");
                    values ("0.5000, 0.6000", "0.5500, 0.6500");
                }
                cell_fall ("del_1_2_2") {
                    index_1 ("0.04, 0.15");
                    index_2 ("0.0025, 0.012");
                    values ("0.1000, 0.1500", "0.1200, 0.1700");
                }
            }
        }
    }
}
