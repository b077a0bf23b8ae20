library (olflopwindow_underhood_pin_D_slope) {
  lu_table_template (olf_constraint_8x5_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.1, 0.3, 0.75, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 2380 ps and quiet time 7140 ps, sized from the relaxed t_CQ of 791.1 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_8x5_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.3, 0.75, 1.5" \
          );
          values ( \
            "0.156948, 0.193189, 0.261991, 0.37811, 0.508775", \
            "0.134729, 0.171018, 0.240131, 0.357025, 0.488187", \
            "0.099041, 0.136445, 0.205122, 0.318071, 0.445664", \
            "0.074447, 0.112603, 0.181426, 0.291759, 0.415735", \
            "0.047723, 0.084957, 0.153706, 0.262108, 0.382053", \
            "0.023002, 0.059977, 0.128455, 0.235948, 0.3532", \
            "0.004281, 0.040859, 0.109078, 0.216202, 0.331717", \
            "-0.02544, 0.011955, 0.079322, 0.186386, 0.299369" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_8x5_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.3, 0.75, 1.5" \
          );
          values ( \
            "-0.066287, -0.102547, -0.169809, -0.271545, -0.380546", \
            "-0.047949, -0.083947, -0.151162, -0.252055, -0.360371", \
            "-0.015582, -0.052891, -0.119828, -0.217967, -0.323714", \
            "0.006827, -0.030162, -0.097099, -0.194216, -0.298243", \
            "0.034834, -0.001634, -0.068299, -0.165086, -0.26763", \
            "0.061583, 0.025685, -0.04041, -0.137517, -0.239074", \
            "0.083217, 0.047371, -0.018272, -0.115711, -0.216703", \
            "0.114962, 0.08041, 0.01591, -0.082508, -0.183264" \
          );
        }
      }
    }
  }
}
