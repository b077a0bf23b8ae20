library (olflopwindow_underhood_pin_D_passfail) {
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
            "0.087004, 0.122915, 0.190202, 0.294082, 0.406962", \
            "0.068186, 0.104171, 0.171384, 0.274707, 0.386982", \
            "0.037843, 0.074384, 0.140895, 0.240653, 0.349206", \
            "0.016155, 0.052626, 0.118873, 0.216877, 0.322771", \
            "-0.011126, 0.024935, 0.090627, 0.187544, 0.290778", \
            "-0.037157, -0.001602, 0.063535, 0.1598, 0.261218", \
            "-0.057875, -0.022682, 0.041852, 0.137852, 0.23828", \
            "-0.089407, -0.054865, 0.00863, 0.104511, 0.203558" \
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
            "-0.073925, -0.109774, -0.176086, -0.275705, -0.380997", \
            "-0.055701, -0.091658, -0.157982, -0.256688, -0.361546", \
            "-0.025639, -0.06214, -0.127797, -0.223427, -0.325542", \
            "-0.00442, -0.040789, -0.106119, -0.200498, -0.300534", \
            "0.022174, -0.013725, -0.078581, -0.172195, -0.270492", \
            "0.047362, 0.012031, -0.052307, -0.14569, -0.242686", \
            "0.067299, 0.032391, -0.031328, -0.124772, -0.221147", \
            "0.097294, 0.063, 0.000284, -0.093219, -0.188926" \
          );
        }
      }
    }
  }
}
