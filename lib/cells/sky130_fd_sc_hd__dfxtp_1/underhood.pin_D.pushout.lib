library (olflopwindow_underhood_pin_D_pushout) {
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
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 1510 ps and quiet time 4530 ps, sized from the relaxed t_CQ of 501.1 ps";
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
            "0.134257, 0.17034, 0.238576, 0.352058, 0.479803", \
            "0.11088, 0.146975, 0.215397, 0.329234, 0.457134", \
            "0.071898, 0.108494, 0.176168, 0.285448, 0.408931", \
            "0.046619, 0.083379, 0.150669, 0.256378, 0.374994", \
            "0.017344, 0.053846, 0.120606, 0.223594, 0.337238", \
            "-0.009774, 0.026347, 0.092493, 0.193906, 0.304117", \
            "-0.031312, 0.004431, 0.069997, 0.170545, 0.278534", \
            "-0.064637, -0.029483, 0.035, 0.134546, 0.239772" \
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
            "-0.068328, -0.104399, -0.170272, -0.267672, -0.369154", \
            "-0.050468, -0.086486, -0.152251, -0.248831, -0.350004", \
            "-0.019955, -0.056754, -0.121967, -0.215891, -0.315109", \
            "0.001128, -0.035367, -0.100402, -0.193328, -0.291049", \
            "0.027359, -0.008619, -0.073238, -0.165717, -0.262158", \
            "0.052209, 0.016782, -0.047292, -0.139747, -0.23536", \
            "0.071816, 0.036801, -0.026737, -0.119359, -0.214515", \
            "0.101296, 0.066915, 0.00433, -0.088679, -0.183501" \
          );
        }
        fall_constraint (olf_constraint_8x5_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.3, 0.75, 1.5" \
          );
          values ( \
            "-0.052651, -0.093702, -0.190306, -0.381185, -0.62034", \
            "-0.034325, -0.07465, -0.171072, -0.362624, -0.60368", \
            "0.004534, -0.035465, -0.130022, -0.322711, -0.569142", \
            "0.041307, 0.000104, -0.094099, -0.286332, -0.536017", \
            "0.09271, 0.049958, -0.044634, -0.236574, -0.488466", \
            "0.144783, 0.101294, 0.005773, -0.185931, -0.439176", \
            "0.188099, 0.144539, 0.048389, -0.143268, -0.397164", \
            "0.25832, 0.215154, 0.118725, -0.073027, -0.327597" \
          );
        }
      }
    }
  }
}
