library (olflopwindow_underhood_pin_D_pushout) {
  lu_table_template (olf_constraint_9x8_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfsbp_2") {
    comment : "netlist extracted, sha256 0cb77fb7a612716f; priming pulse 3600 ps and quiet time 10800 ps, sized from the relaxed t_CQ of 1197.6 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.103649, 0.13656, 0.160352, 0.191463, 0.232214, 0.272606, 0.306048, 0.359616", \
            "0.083326, 0.116241, 0.139997, 0.171074, 0.21165, 0.252005, 0.285481, 0.338981", \
            "0.071145, 0.104389, 0.128148, 0.15884, 0.198858, 0.238591, 0.271527, 0.3242", \
            "0.052004, 0.085739, 0.109764, 0.140111, 0.179348, 0.217877, 0.249615, 0.30028", \
            "0.030434, 0.064133, 0.088337, 0.118601, 0.157425, 0.194965, 0.225593, 0.274179", \
            "0.003656, 0.037039, 0.06115, 0.091326, 0.129997, 0.166805, 0.196503, 0.243182", \
            "-0.021874, 0.011083, 0.034971, 0.065005, 0.103712, 0.140152, 0.169266, 0.214609", \
            "-0.042276, -0.009678, 0.013967, 0.043836, 0.082626, 0.118932, 0.147747, 0.192289", \
            "-0.073658, -0.041616, -0.018396, 0.011117, 0.050002, 0.086302, 0.114855, 0.158523" \
          );
        }
        fall_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.127583, 0.167133, 0.20295, 0.255004, 0.334344, 0.422374, 0.498562, 0.630049", \
            "0.101385, 0.140964, 0.177011, 0.229636, 0.309622, 0.398083, 0.474697, 0.606887", \
            "0.084515, 0.123863, 0.160119, 0.212792, 0.292275, 0.380185, 0.456553, 0.588668", \
            "0.055783, 0.094951, 0.130811, 0.182869, 0.261116, 0.347687, 0.423105, 0.554063", \
            "0.016986, 0.056127, 0.091403, 0.142379, 0.218868, 0.303851, 0.378209, 0.507667", \
            "-0.036324, 0.00294, 0.037642, 0.087364, 0.161932, 0.245227, 0.318367, 0.446068", \
            "-0.090293, -0.051029, -0.016525, 0.032362, 0.105327, 0.187127, 0.259266, 0.385619", \
            "-0.135686, -0.096615, -0.062163, -0.013749, 0.058207, 0.138945, 0.21029, 0.335498", \
            "-0.209834, -0.171234, -0.136925, -0.089226, -0.018613, 0.060626, 0.130859, 0.25434" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.068651, -0.10128, -0.125078, -0.154077, -0.191191, -0.227356, -0.256486, -0.300922", \
            "-0.051014, -0.083722, -0.107582, -0.13649, -0.173458, -0.209423, -0.238381, -0.282688", \
            "-0.039522, -0.073122, -0.096986, -0.125796, -0.162389, -0.197865, -0.226431, -0.270309", \
            "-0.022016, -0.055868, -0.079916, -0.108856, -0.145074, -0.179894, -0.207863, -0.250921", \
            "-0.002818, -0.036403, -0.060461, -0.089652, -0.125841, -0.160271, -0.187774, -0.230041", \
            "0.021013, -0.012104, -0.035988, -0.065351, -0.101821, -0.136109, -0.163302, -0.204922", \
            "0.043819, 0.011189, -0.012433, -0.041816, -0.078686, -0.113034, -0.140102, -0.18132", \
            "0.061941, 0.029672, 0.006317, -0.02299, -0.060195, -0.094692, -0.121753, -0.16278", \
            "0.089438, 0.057734, 0.034802, 0.005759, -0.03191, -0.066734, -0.093923, -0.13486" \
          );
        }
        fall_constraint (olf_constraint_9x8_1) {
          index_1 ( \
            "0.01, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.008928, -0.046911, -0.080295, -0.126567, -0.192186, -0.261576, -0.322132, -0.426268", \
            "0.009892, -0.027591, -0.060555, -0.106556, -0.172179, -0.241737, -0.302518, -0.407151", \
            "0.025089, -0.012878, -0.045654, -0.091412, -0.157059, -0.226816, -0.28783, -0.393045", \
            "0.053724, 0.015004, -0.017896, -0.063399, -0.128942, -0.19871, -0.260018, -0.366196", \
            "0.092311, 0.053184, 0.020033, -0.025129, -0.090632, -0.16015, -0.221429, -0.328221", \
            "0.144081, 0.105049, 0.071765, 0.026678, -0.038938, -0.108239, -0.169502, -0.276763", \
            "0.195202, 0.156612, 0.123201, 0.077768, 0.012188, -0.057028, -0.118265, -0.225803", \
            "0.237633, 0.19886, 0.1654, 0.120194, 0.05471, -0.014475, -0.075695, -0.183405", \
            "0.305174, 0.266617, 0.233419, 0.188618, 0.123459, 0.054379, -0.00675, -0.11468" \
          );
        }
      }
    }
  }
}
