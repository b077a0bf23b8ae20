library (olflopwindow_cabin_pin_D_pushout) {
  lu_table_template (olf_constraint_10x10_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfsbp_2") {
    comment : "netlist extracted, sha256 0cb77fb7a612716f; priming pulse 2220 ps and quiet time 6660 ps, sized from the relaxed t_CQ of 737.0 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_10x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.047743, 0.054895, 0.064666, 0.075488, 0.093608, 0.113913, 0.138191, 0.158325, 0.171391, 0.184544", \
            "0.040765, 0.048017, 0.057651, 0.068692, 0.086822, 0.107018, 0.131019, 0.150995, 0.164008, 0.177105", \
            "0.032641, 0.039923, 0.049717, 0.060732, 0.078608, 0.098267, 0.121441, 0.140784, 0.153447, 0.166229", \
            "0.024152, 0.031444, 0.041363, 0.052407, 0.070096, 0.089216, 0.111462, 0.129856, 0.141824, 0.153773", \
            "0.012359, 0.019587, 0.029447, 0.040422, 0.057945, 0.076603, 0.097885, 0.115214, 0.12627, 0.136696", \
            "0.000905, 0.00804, 0.017777, 0.02859, 0.045928, 0.064357, 0.085, 0.101564, 0.111988, 0.121425", \
            "-0.010401, -0.003391, 0.006137, 0.016727, 0.033819, 0.052139, 0.072339, 0.088276, 0.098162, 0.106826", \
            "-0.01741, -0.010473, -0.001155, 0.009208, 0.02603, 0.044298, 0.06428, 0.079838, 0.089377, 0.097521", \
            "-0.019756, -0.012859, -0.003693, 0.006487, 0.023071, 0.041302, 0.061183, 0.076543, 0.085862, 0.093671", \
            "-0.016078, -0.009158, -0.000175, 0.00974, 0.025942, 0.044057, 0.063869, 0.079039, 0.088116, 0.095502" \
          );
        }
        fall_constraint (olf_constraint_10x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.069433, 0.077825, 0.091103, 0.109236, 0.14532, 0.195921, 0.269126, 0.346871, 0.415569, 0.536215", \
            "0.061458, 0.069848, 0.08311, 0.101312, 0.137599, 0.188109, 0.261092, 0.338722, 0.407372, 0.527921", \
            "0.052334, 0.060416, 0.073663, 0.091891, 0.128202, 0.178408, 0.250903, 0.327968, 0.396221, 0.516383", \
            "0.041051, 0.049306, 0.062419, 0.080523, 0.116562, 0.16636, 0.238366, 0.314972, 0.382828, 0.502343", \
            "0.021166, 0.029474, 0.042562, 0.060455, 0.095859, 0.144704, 0.215894, 0.291955, 0.35949, 0.478699", \
            "-0.001922, 0.006541, 0.019716, 0.03744, 0.072258, 0.120178, 0.190433, 0.265817, 0.333017, 0.452168", \
            "-0.029991, -0.021366, -0.008055, 0.009629, 0.044088, 0.091022, 0.160163, 0.2348, 0.30159, 0.420476", \
            "-0.054579, -0.045958, -0.032706, -0.015051, 0.019238, 0.065529, 0.133809, 0.207702, 0.273988, 0.392436", \
            "-0.07182, -0.063286, -0.050161, -0.032572, 0.001515, 0.04734, 0.115037, 0.188424, 0.254327, 0.372327", \
            "-0.092595, -0.084203, -0.071271, -0.053848, -0.020265, 0.024751, 0.091431, 0.16403, 0.229389, 0.346695" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_10x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.035419, -0.04258, -0.052026, -0.063157, -0.080326, -0.098908, -0.119784, -0.135866, -0.145244, -0.151671", \
            "-0.028993, -0.036162, -0.045908, -0.0569, -0.07401, -0.092394, -0.113086, -0.129109, -0.138468, -0.144916", \
            "-0.021088, -0.02841, -0.038317, -0.04926, -0.066159, -0.084138, -0.104365, -0.120092, -0.129337, -0.135801", \
            "-0.01313, -0.020415, -0.030345, -0.041287, -0.05813, -0.075777, -0.095494, -0.110816, -0.11985, -0.126204", \
            "-0.002444, -0.009643, -0.019462, -0.030308, -0.047162, -0.064612, -0.083874, -0.098733, -0.10746, -0.113581", \
            "0.007675, 0.000594, -0.009072, -0.019763, -0.036617, -0.05404, -0.073062, -0.087634, -0.096163, -0.102128", \
            "0.017298, 0.010338, 0.000906, -0.009559, -0.026304, -0.043828, -0.062776, -0.077151, -0.085522, -0.091377", \
            "0.022592, 0.0157, 0.00648, -0.003763, -0.020314, -0.037957, -0.056955, -0.07127, -0.079563, -0.085391", \
            "0.023462, 0.016609, 0.007533, -0.002527, -0.018883, -0.036605, -0.05568, -0.070004, -0.078269, -0.084097", \
            "0.017212, 0.010402, 0.001493, -0.008327, -0.024335, -0.042099, -0.061337, -0.075761, -0.084038, -0.08988" \
          );
        }
        fall_constraint (olf_constraint_10x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.013552, -0.021824, -0.03492, -0.052383, -0.085663, -0.129551, -0.19075, -0.255671, -0.312695, -0.411999", \
            "-0.007052, -0.015088, -0.027956, -0.045291, -0.078478, -0.122366, -0.183649, -0.248707, -0.305826, -0.405533", \
            "0.002785, -0.005423, -0.018152, -0.035241, -0.068269, -0.112154, -0.173608, -0.238984, -0.296435, -0.396849", \
            "0.015322, 0.006859, -0.006037, -0.023143, -0.055983, -0.09972, -0.161281, -0.227015, -0.284911, -0.386327", \
            "0.036888, 0.028174, 0.014968, -0.002334, -0.035049, -0.07855, -0.139856, -0.205789, -0.26424, -0.367143", \
            "0.060653, 0.051846, 0.038545, 0.021114, -0.011677, -0.05502, -0.116184, -0.182199, -0.240964, -0.344908", \
            "0.087974, 0.079315, 0.066149, 0.048699, 0.01589, -0.027355, -0.088425, -0.154368, -0.213345, -0.318252", \
            "0.110793, 0.102307, 0.089308, 0.072006, 0.039428, -0.003564, -0.06453, -0.130433, -0.189477, -0.294816", \
            "0.126306, 0.117868, 0.104988, 0.087853, 0.055585, 0.012925, -0.047774, -0.113573, -0.172639, -0.278257", \
            "0.143718, 0.135389, 0.122647, 0.105766, 0.074134, 0.032116, -0.027926, -0.093261, -0.152255, -0.258173" \
          );
        }
      }
    }
  }
}
