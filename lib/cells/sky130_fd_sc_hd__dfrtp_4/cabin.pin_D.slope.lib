library (olflopwindow_cabin_pin_D_slope) {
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
            "0.080935, 0.09889, 0.134534, 0.16159, 0.223689, 0.269402", \
            "0.072877, 0.090907, 0.126929, 0.154316, 0.216361, 0.262109", \
            "0.05346, 0.071892, 0.107178, 0.133047, 0.192787, 0.237264", \
            "0.03978, 0.058201, 0.092853, 0.11793, 0.174896, 0.217537", \
            "0.027803, 0.046049, 0.080288, 0.10478, 0.15881, 0.199699", \
            "0.017045, 0.035126, 0.068763, 0.09313, 0.146337, 0.184658", \
            "0.011628, 0.029353, 0.062538, 0.086811, 0.13917, 0.17619", \
            "0.010945, 0.028394, 0.061094, 0.085299, 0.13703, 0.173204", \
            "0.017453, 0.034623, 0.066389, 0.090271, 0.141045, 0.175662" \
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
            "-0.029623, -0.047665, -0.08143, -0.103658, -0.150296, -0.177292", \
            "-0.02358, -0.041631, -0.074681, -0.096699, -0.143129, -0.169924", \
            "-0.005927, -0.02426, -0.056778, -0.078073, -0.122927, -0.149174", \
            "0.006473, -0.011647, -0.043929, -0.06496, -0.108843, -0.134512", \
            "0.018462, 0.000692, -0.031328, -0.052294, -0.095652, -0.120964", \
            "0.030193, 0.012905, -0.01864, -0.039769, -0.082733, -0.107856", \
            "0.037404, 0.02047, -0.010516, -0.031755, -0.07479, -0.099803", \
            "0.039721, 0.023059, -0.007474, -0.028875, -0.071992, -0.097016", \
            "0.035746, 0.019402, -0.010429, -0.031893, -0.075428, -0.100682" \
          );
        }
      }
    }
  }
}
