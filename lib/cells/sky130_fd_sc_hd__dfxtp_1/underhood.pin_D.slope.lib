library (olflopwindow_underhood_pin_D_slope) {
  lu_table_template (olf_constraint_8x6_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.18, 0.3, 0.5, 0.75, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 1510 ps and quiet time 4530 ps, sized from the relaxed t_CQ of 501.1 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_8x6_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "0.142635, 0.207225, 0.246789, 0.302139, 0.358323, 0.482752", \
            "0.121629, 0.186313, 0.226029, 0.281402, 0.337978, 0.462552", \
            "0.090011, 0.155248, 0.193793, 0.247231, 0.301425, 0.421363", \
            "0.067957, 0.133562, 0.171699, 0.224004, 0.276549, 0.392844", \
            "0.042377, 0.107653, 0.145551, 0.197326, 0.248447, 0.360895", \
            "0.019365, 0.0842, 0.121736, 0.173097, 0.223631, 0.333255", \
            "0.001468, 0.065818, 0.103136, 0.154321, 0.204217, 0.312127", \
            "-0.025628, 0.037581, 0.074518, 0.125183, 0.174378, 0.278944" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_8x6_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "-0.056442, -0.120846, -0.157632, -0.205626, -0.253429, -0.35342", \
            "-0.038508, -0.10323, -0.139564, -0.1872, -0.234515, -0.334053", \
            "-0.00712, -0.072384, -0.108283, -0.154727, -0.200627, -0.298186", \
            "0.014671, -0.050087, -0.085976, -0.132046, -0.177316, -0.27336", \
            "0.041805, -0.022099, -0.057907, -0.103938, -0.14884, -0.243681", \
            "0.067503, 0.004572, -0.031077, -0.077297, -0.12201, -0.216068", \
            "0.087477, 0.025522, -0.009948, -0.056359, -0.100975, -0.194633", \
            "0.118061, 0.057085, 0.022003, -0.024734, -0.069569, -0.162833" \
          );
        }
        fall_constraint (olf_constraint_8x6_1) {
          index_1 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.18, 0.3, 0.5, 0.75, 1.5" \
          );
          values ( \
            "-0.047589, -0.127884, -0.188402, -0.284811, -0.395285, -0.669642", \
            "-0.024415, -0.106797, -0.16743, -0.264001, -0.374739, -0.64888", \
            "0.015176, -0.062945, -0.122239, -0.21847, -0.328928, -0.602241", \
            "0.052966, -0.025052, -0.083579, -0.177558, -0.287095, -0.559094", \
            "0.107169, 0.027084, -0.030344, -0.123071, -0.231126, -0.500756", \
            "0.162111, 0.080108, 0.022863, -0.068609, -0.175519, -0.443339", \
            "0.207836, 0.125161, 0.067751, -0.023151, -0.129109, -0.395094", \
            "0.281395, 0.199251, 0.141603, 0.051197, -0.053756, -0.317231" \
          );
        }
      }
    }
  }
}
