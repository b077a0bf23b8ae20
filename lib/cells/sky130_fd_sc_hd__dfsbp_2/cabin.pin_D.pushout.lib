library (olflopwindow_cabin_pin_D_pushout) {
  lu_table_template (olf_constraint_9x8_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfsbp_2") {
    comment : "netlist extracted, sha256 0cb77fb7a612716f; priming pulse 2220 ps and quiet time 6660 ps, sized from the relaxed t_CQ of 737.0 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.047743, 0.064675, 0.093613, 0.113913, 0.138191, 0.158325, 0.171391, 0.184545", \
            "0.040766, 0.057652, 0.086821, 0.107018, 0.131024, 0.150996, 0.164008, 0.177105", \
            "0.024144, 0.041361, 0.070097, 0.089217, 0.111463, 0.129856, 0.141826, 0.153775", \
            "0.012359, 0.029447, 0.057945, 0.076603, 0.097885, 0.115214, 0.12627, 0.136696", \
            "0.000905, 0.017778, 0.045929, 0.064356, 0.085001, 0.101564, 0.111988, 0.121426", \
            "-0.010401, 0.006137, 0.03382, 0.05214, 0.072339, 0.088276, 0.098162, 0.106826", \
            "-0.017409, -0.001153, 0.026031, 0.044296, 0.064279, 0.079838, 0.089378, 0.097521", \
            "-0.019756, -0.003692, 0.023074, 0.0413, 0.06119, 0.076539, 0.085856, 0.093671", \
            "-0.016035, -0.000178, 0.025926, 0.04405, 0.063883, 0.079039, 0.088116, 0.095502" \
          );
        }
        fall_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.069433, 0.091106, 0.14532, 0.195921, 0.269169, 0.346871, 0.415569, 0.536215", \
            "0.06146, 0.08311, 0.137599, 0.188109, 0.261092, 0.338722, 0.407372, 0.527921", \
            "0.041051, 0.062419, 0.116562, 0.166361, 0.238366, 0.314972, 0.382828, 0.502343", \
            "0.021165, 0.042563, 0.095859, 0.144704, 0.215894, 0.291955, 0.35949, 0.478699", \
            "-0.001922, 0.019716, 0.072258, 0.120178, 0.190433, 0.265817, 0.333017, 0.452168", \
            "-0.029991, -0.008055, 0.044088, 0.091026, 0.160162, 0.2348, 0.30159, 0.420476", \
            "-0.054579, -0.032707, 0.019238, 0.065529, 0.133809, 0.207698, 0.273987, 0.392436", \
            "-0.07182, -0.050161, 0.001515, 0.04734, 0.115037, 0.188424, 0.254326, 0.372327", \
            "-0.092595, -0.071269, -0.020265, 0.024751, 0.091431, 0.16403, 0.229391, 0.346695" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.035419, -0.052026, -0.080325, -0.098909, -0.119784, -0.135866, -0.145244, -0.151671", \
            "-0.028993, -0.045909, -0.074015, -0.092398, -0.113085, -0.129109, -0.138468, -0.144916", \
            "-0.01313, -0.030345, -0.05813, -0.075778, -0.095496, -0.110817, -0.11985, -0.126204", \
            "-0.002443, -0.019462, -0.047163, -0.064613, -0.083873, -0.098733, -0.10746, -0.113581", \
            "0.007674, -0.009073, -0.036615, -0.05404, -0.073062, -0.087634, -0.096163, -0.102128", \
            "0.017298, 0.000903, -0.026303, -0.043828, -0.062775, -0.077151, -0.085522, -0.091377", \
            "0.022592, 0.006479, -0.020314, -0.037958, -0.056955, -0.07127, -0.079563, -0.08539", \
            "0.023462, 0.007533, -0.018883, -0.036605, -0.05568, -0.070004, -0.078269, -0.084101", \
            "0.017215, 0.001496, -0.024339, -0.042096, -0.061334, -0.075761, -0.084038, -0.08988" \
          );
        }
        fall_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.013552, -0.03492, -0.085709, -0.129551, -0.19075, -0.255678, -0.312695, -0.411999", \
            "-0.007052, -0.027956, -0.078477, -0.122362, -0.183649, -0.248708, -0.305826, -0.405533", \
            "0.015322, -0.006037, -0.055983, -0.09972, -0.161281, -0.227015, -0.284911, -0.386327", \
            "0.036888, 0.014968, -0.035049, -0.07855, -0.139856, -0.205789, -0.26424, -0.367143", \
            "0.060653, 0.038545, -0.011678, -0.05502, -0.116184, -0.182204, -0.240964, -0.344908", \
            "0.087974, 0.06615, 0.01589, -0.027353, -0.088425, -0.154368, -0.213345, -0.318252", \
            "0.110794, 0.089308, 0.039426, -0.003565, -0.06453, -0.130433, -0.189476, -0.294816", \
            "0.126306, 0.104988, 0.055585, 0.012925, -0.047774, -0.113573, -0.172646, -0.278256", \
            "0.143718, 0.122649, 0.074134, 0.032116, -0.027926, -0.093261, -0.152255, -0.258174" \
          );
        }
      }
    }
  }
}
