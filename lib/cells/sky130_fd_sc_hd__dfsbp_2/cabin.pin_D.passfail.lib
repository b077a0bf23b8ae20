library (olflopwindow_cabin_pin_D_passfail) {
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
            "0.04445, 0.05157, 0.06119, 0.072122, 0.089992, 0.109862, 0.133169, 0.152226, 0.164346, 0.175742", \
            "0.037732, 0.0449, 0.054469, 0.065547, 0.083366, 0.103088, 0.12625, 0.145162, 0.157233, 0.168581", \
            "0.029674, 0.03699, 0.046705, 0.057734, 0.075311, 0.094597, 0.116936, 0.135315, 0.147049, 0.158057", \
            "0.021305, 0.028574, 0.038335, 0.049412, 0.066941, 0.085694, 0.10721, 0.124864, 0.135969, 0.146251", \
            "0.00956, 0.016783, 0.026495, 0.037428, 0.054811, 0.073227, 0.093919, 0.110653, 0.121032, 0.130298", \
            "-0.001773, 0.005306, 0.014874, 0.02566, 0.042898, 0.061073, 0.081331, 0.097338, 0.107281, 0.115724", \
            "-0.013018, -0.005982, 0.003342, 0.013887, 0.030883, 0.049009, 0.068928, 0.084403, 0.093909, 0.101819", \
            "-0.019789, -0.012993, -0.003814, 0.006588, 0.023245, 0.041421, 0.061098, 0.07633, 0.085597, 0.093071", \
            "-0.021997, -0.015248, -0.006214, 0.003946, 0.020457, 0.038585, 0.058213, 0.073301, 0.082325, 0.089654", \
            "-0.017955, -0.011252, -0.002363, 0.007556, 0.023631, 0.041713, 0.061392, 0.076334, 0.085213, 0.092104" \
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
            "0.052461, 0.060617, 0.073799, 0.092008, 0.12819, 0.177586, 0.248169, 0.32344, 0.390023, 0.506981", \
            "0.045289, 0.053397, 0.066628, 0.084884, 0.121016, 0.170458, 0.240993, 0.316019, 0.382455, 0.499266", \
            "0.036268, 0.04433, 0.057514, 0.075725, 0.111612, 0.160909, 0.231298, 0.306179, 0.37247, 0.488845", \
            "0.025633, 0.03365, 0.046595, 0.064565, 0.100113, 0.148976, 0.219029, 0.293668, 0.359813, 0.476139", \
            "0.00606, 0.014128, 0.027121, 0.044851, 0.079673, 0.127616, 0.196845, 0.271147, 0.337149, 0.453621", \
            "-0.016887, -0.008575, 0.004565, 0.02215, 0.056536, 0.103461, 0.171964, 0.245539, 0.311301, 0.427821", \
            "-0.044585, -0.036222, -0.022935, -0.005299, 0.028748, 0.074949, 0.142337, 0.215285, 0.280514, 0.396889", \
            "-0.068595, -0.060279, -0.047134, -0.029547, 0.004451, 0.049925, 0.116684, 0.188908, 0.253701, 0.369642", \
            "-0.085293, -0.077021, -0.06402, -0.046578, -0.012822, 0.032217, 0.098443, 0.170136, 0.234592, 0.350099", \
            "-0.105241, -0.097112, -0.084254, -0.066955, -0.033827, 0.010388, 0.075597, 0.14637, 0.210293, 0.325074" \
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
            "-0.044513, -0.051596, -0.061143, -0.072065, -0.089862, -0.109695, -0.132966, -0.151861, -0.163757, -0.17484", \
            "-0.037919, -0.044952, -0.054543, -0.065608, -0.083352, -0.103036, -0.126062, -0.144711, -0.156653, -0.167587", \
            "-0.030013, -0.037288, -0.047022, -0.05794, -0.075536, -0.094685, -0.116886, -0.135097, -0.146601, -0.15729", \
            "-0.021982, -0.029208, -0.039086, -0.050049, -0.067499, -0.086112, -0.107585, -0.12497, -0.135939, -0.1459", \
            "-0.010987, -0.018167, -0.027897, -0.03881, -0.056112, -0.074385, -0.094934, -0.111495, -0.121735, -0.130678", \
            "-0.000367, -0.007402, -0.017081, -0.027847, -0.045002, -0.063127, -0.083142, -0.09907, -0.108775, -0.11699", \
            "0.009752, 0.002863, -0.006572, -0.017193, -0.034202, -0.052179, -0.07195, -0.087246, -0.096611, -0.104293", \
            "0.015497, 0.008656, -0.000535, -0.010911, -0.027678, -0.045702, -0.065325, -0.080377, -0.089499, -0.096743", \
            "0.016742, 0.009949, 0.000906, -0.009226, -0.025847, -0.04392, -0.063492, -0.078397, -0.087275, -0.094371", \
            "0.011049, 0.004305, -0.004593, -0.014483, -0.030668, -0.048692, -0.068313, -0.083167, -0.091898, -0.098653" \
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
            "-0.047153, -0.055335, -0.068481, -0.086762, -0.12272, -0.171579, -0.241001, -0.314923, -0.380282, -0.494891", \
            "-0.039908, -0.048138, -0.061331, -0.079561, -0.115467, -0.16437, -0.233836, -0.307707, -0.37282, -0.487282", \
            "-0.030762, -0.038751, -0.051892, -0.069975, -0.105733, -0.154586, -0.223903, -0.297723, -0.362882, -0.4771", \
            "-0.019778, -0.027718, -0.040714, -0.058553, -0.093873, -0.142288, -0.211459, -0.285035, -0.350243, -0.464507", \
            "0.00068, -0.007502, -0.020546, -0.038141, -0.072829, -0.120322, -0.188764, -0.261999, -0.327059, -0.441757", \
            "0.024602, 0.016275, 0.002988, -0.014556, -0.048806, -0.095473, -0.163187, -0.235889, -0.300608, -0.415449", \
            "0.053498, 0.045025, 0.031789, 0.014099, -0.020003, -0.065941, -0.132733, -0.204706, -0.269181, -0.383874", \
            "0.078357, 0.07003, 0.056941, 0.039302, 0.005347, -0.040056, -0.106216, -0.177655, -0.241693, -0.355949", \
            "0.095815, 0.087536, 0.074496, 0.057005, 0.023294, -0.021672, -0.087296, -0.1582, -0.221897, -0.335908", \
            "0.11655, 0.108414, 0.095616, 0.078369, 0.045287, 0.001245, -0.063458, -0.133536, -0.196698, -0.310077" \
          );
        }
      }
    }
  }
}
