library (olflopwindow_cabin_pin_D_pushout) {
  lu_table_template (olf_constraint_9x6_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 1460 ps and quiet time 4380 ps, sized from the relaxed t_CQ of 484.6 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x6_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
          );
          values ( \
            "0.070959, 0.088944, 0.124606, 0.15177, 0.213903, 0.261069", \
            "0.062715, 0.080699, 0.116501, 0.143881, 0.206055, 0.253129", \
            "0.040452, 0.058738, 0.094096, 0.120289, 0.180292, 0.226135", \
            "0.025528, 0.043847, 0.07855, 0.103549, 0.160337, 0.203709", \
            "0.012508, 0.030706, 0.064799, 0.08912, 0.143169, 0.183517", \
            "0.00034, 0.018206, 0.051608, 0.075558, 0.127709, 0.165611", \
            "-0.00712, 0.010399, 0.043115, 0.066863, 0.117897, 0.154373", \
            "-0.009707, 0.007537, 0.039686, 0.063289, 0.113715, 0.149309", \
            "-0.00626, 0.010633, 0.041894, 0.065205, 0.115029, 0.149463" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_9x6_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
          );
          values ( \
            "-0.038277, -0.05627, -0.090234, -0.113424, -0.162152, -0.191157", \
            "-0.031616, -0.049656, -0.08359, -0.106536, -0.155012, -0.183951", \
            "-0.014636, -0.033031, -0.066235, -0.088313, -0.13503, -0.163181", \
            "-0.002718, -0.020921, -0.053846, -0.075589, -0.121202, -0.148702", \
            "0.008781, -0.00912, -0.04168, -0.063335, -0.10826, -0.135325", \
            "0.019991, 0.002545, -0.029476, -0.051203, -0.095693, -0.122454", \
            "0.026734, 0.009666, -0.021753, -0.043586, -0.087976, -0.114577", \
            "0.028764, 0.011944, -0.018964, -0.040859, -0.085328, -0.111852", \
            "0.024397, 0.007875, -0.022262, -0.044154, -0.088954, -0.115434" \
          );
        }
        fall_constraint (olf_constraint_9x6_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.75, 1.5" \
          );
          values ( \
            "-0.03068, -0.051679, -0.106631, -0.158139, -0.308351, -0.483786", \
            "-0.024228, -0.044978, -0.099585, -0.151105, -0.301782, -0.478258", \
            "-0.002727, -0.023396, -0.077031, -0.128527, -0.281327, -0.464698", \
            "0.019063, -0.00251, -0.056041, -0.10715, -0.261208, -0.450571", \
            "0.044113, 0.021625, -0.032418, -0.083272, -0.237937, -0.430885", \
            "0.07363, 0.050759, -0.003972, -0.054799, -0.209836, -0.405301", \
            "0.098525, 0.075789, 0.020976, -0.029891, -0.185069, -0.381744", \
            "0.115613, 0.093152, 0.038644, -0.012061, -0.16727, -0.36452", \
            "0.135878, 0.113946, 0.060339, 0.010199, -0.144338, -0.342167" \
          );
        }
      }
    }
  }
}
