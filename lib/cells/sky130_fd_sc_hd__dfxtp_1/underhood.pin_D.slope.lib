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
            "0.14251, 0.178643, 0.247194, 0.358556, 0.483251", \
            "0.121334, 0.157428, 0.225876, 0.337909, 0.462396", \
            "0.089624, 0.126383, 0.193645, 0.301292, 0.421376", \
            "0.067845, 0.104659, 0.171679, 0.276604, 0.392734", \
            "0.042136, 0.078771, 0.145522, 0.248437, 0.360835", \
            "0.019017, 0.055327, 0.121664, 0.223427, 0.333329", \
            "0.001263, 0.037233, 0.103153, 0.204145, 0.311559", \
            "-0.025896, 0.009531, 0.074475, 0.17445, 0.278843" \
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
            "0.215506, 0.256449, 0.354035, 0.565281, 0.862751", \
            "0.190888, 0.23184, 0.329467, 0.542075, 0.841037", \
            "0.141281, 0.183323, 0.28151, 0.493832, 0.790563", \
            "0.102277, 0.142863, 0.240467, 0.450994, 0.745751", \
            "0.047204, 0.087856, 0.184968, 0.392732, 0.685289", \
            "-0.00819, 0.033071, 0.129628, 0.334871, 0.625198", \
            "-0.054921, -0.013077, 0.083389, 0.286604, 0.575552", \
            "-0.131986, -0.08938, 0.007456, 0.208133, 0.494221" \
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
            "-0.056827, -0.093526, -0.158377, -0.25527, -0.354894", \
            "-0.03852, -0.075041, -0.140274, -0.235346, -0.335198", \
            "-0.007631, -0.044348, -0.109035, -0.201542, -0.299417", \
            "0.014157, -0.022223, -0.086721, -0.17824, -0.274549", \
            "0.041287, 0.005457, -0.058673, -0.149754, -0.244775", \
            "0.066926, 0.03165, -0.031938, -0.122994, -0.217223", \
            "0.08717, 0.052335, -0.010736, -0.102011, -0.195864", \
            "0.117486, 0.083288, 0.02118, -0.070514, -0.164092" \
          );
        }
      }
    }
  }
}
