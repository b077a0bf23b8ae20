library (olflopwindow_underhood_pin_D_pushout) {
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
    comment : "netlist extracted, sha256 0cb77fb7a612716f; priming pulse 3600 ps and quiet time 10800 ps, sized from the relaxed t_CQ of 1197.6 ps";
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
            "0.103649, 0.111633, 0.122865, 0.136558, 0.160352, 0.191463, 0.232215, 0.272606, 0.306048, 0.359616", \
            "0.094738, 0.102734, 0.113975, 0.12766, 0.151328, 0.182578, 0.223348, 0.263831, 0.297395, 0.351103", \
            "0.083322, 0.091352, 0.102608, 0.11624, 0.139997, 0.171074, 0.21165, 0.252005, 0.285482, 0.338981", \
            "0.071145, 0.079371, 0.0907, 0.10439, 0.128148, 0.15884, 0.198858, 0.238592, 0.271527, 0.3242", \
            "0.052004, 0.06018, 0.071726, 0.08574, 0.109764, 0.140112, 0.179348, 0.217876, 0.249615, 0.300279", \
            "0.030434, 0.038547, 0.050054, 0.064133, 0.088337, 0.118601, 0.157426, 0.194964, 0.225593, 0.274179", \
            "0.003656, 0.011692, 0.02307, 0.037038, 0.06115, 0.091326, 0.129996, 0.166805, 0.196502, 0.243182", \
            "-0.021874, -0.013926, -0.002715, 0.011082, 0.034971, 0.065005, 0.103712, 0.140152, 0.169267, 0.214609", \
            "-0.042297, -0.034374, -0.02329, -0.009681, 0.013966, 0.043836, 0.082624, 0.11893, 0.147743, 0.192288", \
            "-0.073659, -0.065835, -0.054961, -0.041621, -0.018398, 0.011113, 0.050003, 0.086301, 0.114855, 0.158521" \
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
            "0.127583, 0.135868, 0.149117, 0.167133, 0.20295, 0.255006, 0.334344, 0.422374, 0.498562, 0.630049", \
            "0.116665, 0.124947, 0.138195, 0.156221, 0.192086, 0.244351, 0.324096, 0.412497, 0.488961, 0.620787", \
            "0.101385, 0.109656, 0.122906, 0.140964, 0.177011, 0.229636, 0.309622, 0.398083, 0.474697, 0.606887", \
            "0.084515, 0.092479, 0.105714, 0.123863, 0.160119, 0.212792, 0.292275, 0.380185, 0.456553, 0.588668", \
            "0.055783, 0.063963, 0.077045, 0.094951, 0.130811, 0.182869, 0.261116, 0.347687, 0.423105, 0.554063", \
            "0.016986, 0.025246, 0.038362, 0.056127, 0.091403, 0.142379, 0.218868, 0.303851, 0.378209, 0.507668", \
            "-0.036324, -0.027935, -0.014723, 0.00294, 0.037642, 0.087364, 0.161932, 0.245227, 0.318367, 0.446068", \
            "-0.090293, -0.08186, -0.068613, -0.051029, -0.016525, 0.032362, 0.105327, 0.187127, 0.259266, 0.385619", \
            "-0.135686, -0.127292, -0.114117, -0.096615, -0.062163, -0.013749, 0.058207, 0.138945, 0.21029, 0.335498", \
            "-0.209836, -0.20156, -0.188571, -0.171234, -0.136926, -0.089226, -0.018613, 0.060626, 0.130859, 0.25434" \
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
            "-0.068651, -0.076549, -0.087672, -0.101279, -0.125078, -0.154077, -0.191191, -0.227356, -0.256486, -0.300924", \
            "-0.060614, -0.068545, -0.079686, -0.093267, -0.117143, -0.146162, -0.183355, -0.219594, -0.248751, -0.293205", \
            "-0.051013, -0.058841, -0.070053, -0.083721, -0.107581, -0.13649, -0.173458, -0.209423, -0.238382, -0.282688", \
            "-0.039522, -0.047669, -0.059171, -0.073123, -0.096986, -0.125796, -0.162389, -0.197865, -0.226431, -0.270309", \
            "-0.022016, -0.030133, -0.041716, -0.055866, -0.079916, -0.108856, -0.145074, -0.179894, -0.207863, -0.250921", \
            "-0.002818, -0.0109, -0.022357, -0.036403, -0.06046, -0.089652, -0.125842, -0.160271, -0.187774, -0.230041", \
            "0.021013, 0.013036, 0.001763, -0.012103, -0.035984, -0.065351, -0.101821, -0.136109, -0.163302, -0.204922", \
            "0.043819, 0.035911, 0.024826, 0.011188, -0.012432, -0.041816, -0.078686, -0.113033, -0.140102, -0.181319", \
            "0.061941, 0.05408, 0.043123, 0.029671, 0.006317, -0.02299, -0.060197, -0.09469, -0.121756, -0.162782", \
            "0.089437, 0.08164, 0.0709, 0.057734, 0.034804, 0.005759, -0.031908, -0.066735, -0.093923, -0.134858" \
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
            "-0.008928, -0.016942, -0.029731, -0.046911, -0.080295, -0.126567, -0.192186, -0.261576, -0.322132, -0.426267", \
            "-0.001504, -0.009391, -0.021991, -0.038994, -0.072244, -0.118401, -0.184002, -0.25343, -0.31404, -0.418313", \
            "0.009892, 0.001775, -0.01079, -0.027591, -0.060554, -0.106556, -0.172179, -0.241738, -0.302518, -0.407153", \
            "0.02509, 0.016753, 0.003934, -0.012877, -0.045654, -0.091412, -0.157059, -0.226816, -0.28783, -0.393045", \
            "0.053724, 0.045191, 0.032087, 0.015004, -0.017896, -0.063399, -0.128942, -0.19871, -0.260018, -0.366196", \
            "0.092312, 0.083696, 0.070452, 0.053184, 0.020033, -0.025129, -0.090632, -0.16015, -0.221429, -0.328221", \
            "0.144077, 0.135554, 0.122366, 0.105049, 0.071765, 0.026679, -0.038938, -0.10824, -0.169502, -0.276763", \
            "0.195202, 0.186797, 0.173771, 0.156612, 0.1232, 0.077768, 0.012187, -0.057027, -0.118265, -0.225802", \
            "0.237633, 0.229299, 0.216203, 0.19886, 0.1654, 0.120194, 0.05471, -0.014475, -0.075696, -0.183407", \
            "0.305175, 0.296923, 0.283869, 0.266617, 0.23342, 0.188618, 0.123459, 0.054379, -0.006751, -0.11468" \
          );
        }
      }
    }
  }
}
