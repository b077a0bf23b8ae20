library (olflopwindow_underhood_pin_D_passfail) {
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
            "0.087004, 0.151676, 0.190181, 0.241842, 0.294098, 0.406946", \
            "0.068186, 0.133028, 0.171363, 0.222807, 0.274699, 0.386991", \
            "0.037843, 0.103338, 0.140875, 0.190721, 0.240672, 0.34918", \
            "0.016155, 0.08153, 0.1188, 0.168041, 0.216902, 0.322781", \
            "-0.011126, 0.053645, 0.090651, 0.139531, 0.187547, 0.290866", \
            "-0.037157, 0.026718, 0.063508, 0.112269, 0.159827, 0.261304", \
            "-0.057875, 0.005348, 0.041825, 0.090564, 0.137857, 0.238247", \
            "-0.089407, -0.027368, 0.008651, 0.057319, 0.104494, 0.203551" \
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
            "-0.07403, -0.138717, -0.176311, -0.226092, -0.275873, -0.381279", \
            "-0.055832, -0.120735, -0.158109, -0.207524, -0.256892, -0.361739", \
            "-0.025733, -0.091143, -0.128008, -0.175994, -0.223603, -0.325754", \
            "-0.00454, -0.069684, -0.106232, -0.153855, -0.200614, -0.300788", \
            "0.021996, -0.042348, -0.078775, -0.126132, -0.172431, -0.27069", \
            "0.04722, -0.016228, -0.052437, -0.099867, -0.145802, -0.242923", \
            "0.067163, 0.004465, -0.031526, -0.079028, -0.12484, -0.221308", \
            "0.097199, 0.035688, 0.000158, -0.047514, -0.093448, -0.189065" \
          );
        }
      }
    }
  }
}
