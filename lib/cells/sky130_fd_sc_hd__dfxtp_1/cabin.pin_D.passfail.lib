library (olflopwindow_cabin_pin_D_passfail) {
  lu_table_template (olf_constraint_11x10_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.25, 1.5" \
    );
    index_2 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    comment : "netlist extracted, sha256 934a28e7c3a24bec; priming pulse 940 ps and quiet time 2820 ps, sized from the relaxed t_CQ of 310.2 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_11x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.25, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.041131, 0.048376, 0.058834, 0.071517, 0.092511, 0.115756, 0.142751, 0.165058, 0.17974, 0.19511", \
            "0.034611, 0.041904, 0.052411, 0.065042, 0.08589, 0.10889, 0.135739, 0.157901, 0.172535, 0.187854", \
            "0.026491, 0.033932, 0.044487, 0.057068, 0.077576, 0.099947, 0.126167, 0.147893, 0.162284, 0.177361", \
            "0.018095, 0.025489, 0.036093, 0.048626, 0.068698, 0.090633, 0.116029, 0.137222, 0.151081, 0.165625", \
            "0.006199, 0.013448, 0.024004, 0.036391, 0.056221, 0.077623, 0.102196, 0.122566, 0.135991, 0.149615", \
            "-0.005321, 0.001881, 0.012293, 0.024342, 0.04393, 0.064992, 0.089033, 0.108872, 0.121764, 0.134855", \
            "-0.01653, -0.00947, 0.000603, 0.012409, 0.031658, 0.052479, 0.076083, 0.095389, 0.107944, 0.120601", \
            "-0.0233, -0.016386, -0.006456, 0.005011, 0.02392, 0.044693, 0.068057, 0.086927, 0.099143, 0.111461", \
            "-0.025222, -0.018352, -0.008662, 0.002562, 0.02123, 0.041956, 0.065078, 0.083805, 0.095779, 0.107855", \
            "-0.024081, -0.017256, -0.007709, 0.00337, 0.021796, 0.042377, 0.065549, 0.084034, 0.09596, 0.107793", \
            "-0.020691, -0.013909, -0.004409, 0.006525, 0.024808, 0.045243, 0.068369, 0.086806, 0.098685, 0.110376" \
          );
        }
        fall_constraint (olf_constraint_11x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.25, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.098359, 0.106354, 0.1195, 0.137932, 0.175515, 0.231911, 0.319682, 0.415453, 0.500036, 0.648218", \
            "0.091, 0.099043, 0.112237, 0.130621, 0.168251, 0.22479, 0.312316, 0.407843, 0.492474, 0.640608", \
            "0.08149, 0.089487, 0.102632, 0.121065, 0.158842, 0.215332, 0.302517, 0.397802, 0.481997, 0.629792", \
            "0.069631, 0.077583, 0.090681, 0.109163, 0.146892, 0.203334, 0.290182, 0.38513, 0.469085, 0.616444", \
            "0.04887, 0.056777, 0.069828, 0.088068, 0.125654, 0.181563, 0.267687, 0.362295, 0.446105, 0.593416", \
            "0.024923, 0.03288, 0.045979, 0.06427, 0.101613, 0.156992, 0.241903, 0.336172, 0.419837, 0.567293", \
            "-0.004463, 0.003835, 0.017276, 0.035713, 0.073009, 0.127565, 0.211456, 0.305096, 0.388422, 0.535635", \
            "-0.030848, -0.022402, -0.008621, 0.010254, 0.047698, 0.101914, 0.184886, 0.277702, 0.360592, 0.50766", \
            "-0.049733, -0.041237, -0.027308, -0.008385, 0.029304, 0.083375, 0.165813, 0.258094, 0.340546, 0.487178", \
            "-0.063368, -0.054822, -0.040939, -0.021965, 0.015675, 0.069697, 0.1517, 0.24364, 0.325849, 0.471949", \
            "-0.073129, -0.064529, -0.050693, -0.031864, 0.005824, 0.059606, 0.14127, 0.232869, 0.314836, 0.460498" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_11x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.25, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.034357, -0.041628, -0.052096, -0.064742, -0.084888, -0.106659, -0.131268, -0.151039, -0.163309, -0.174268", \
            "-0.028013, -0.035233, -0.045748, -0.05844, -0.078342, -0.099868, -0.124328, -0.143949, -0.156167, -0.167073", \
            "-0.019794, -0.027257, -0.037818, -0.050266, -0.069923, -0.090912, -0.115031, -0.134408, -0.146478, -0.15743", \
            "-0.011425, -0.01874, -0.029347, -0.041744, -0.061157, -0.081709, -0.105292, -0.124231, -0.136154, -0.146959", \
            "0.000133, -0.007134, -0.017596, -0.029749, -0.048918, -0.069128, -0.092079, -0.11058, -0.122162, -0.132722", \
            "0.011252, 0.004131, -0.006087, -0.018092, -0.037113, -0.057079, -0.07969, -0.097752, -0.109187, -0.119503", \
            "0.021872, 0.014896, 0.004923, -0.006742, -0.025518, -0.045434, -0.067703, -0.085521, -0.096712, -0.106979", \
            "0.027867, 0.020939, 0.011208, -0.000115, -0.018648, -0.038609, -0.06083, -0.078406, -0.089352, -0.099472", \
            "0.029075, 0.022293, 0.012707, 0.001628, -0.016759, -0.036672, -0.058845, -0.076372, -0.087268, -0.097339", \
            "0.02732, 0.020487, 0.011046, 0.000115, -0.01803, -0.037992, -0.060116, -0.077595, -0.08844, -0.098461", \
            "0.023216, 0.016526, 0.007134, -0.00365, -0.02165, -0.041563, -0.063735, -0.081263, -0.092057, -0.102028" \
          );
        }
        fall_constraint (olf_constraint_11x10_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.25, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.075375, -0.083432, -0.096578, -0.114974, -0.152594, -0.208552, -0.29351, -0.384744, -0.465104, -0.604963", \
            "-0.068042, -0.076049, -0.089241, -0.107683, -0.145347, -0.201351, -0.286257, -0.377634, -0.457943, -0.597653", \
            "-0.057933, -0.065891, -0.079129, -0.097521, -0.135328, -0.191185, -0.276137, -0.367464, -0.447916, -0.587766", \
            "-0.046073, -0.053886, -0.066979, -0.085226, -0.122885, -0.178595, -0.263206, -0.354581, -0.435079, -0.575364", \
            "-0.024777, -0.032638, -0.045683, -0.06388, -0.101201, -0.156085, -0.240064, -0.331098, -0.411643, -0.552652", \
            "0.00002, -0.008083, -0.02137, -0.039614, -0.07679, -0.131139, -0.214096, -0.304593, -0.384988, -0.526235", \
            "0.030567, 0.022124, 0.008404, -0.010373, -0.047595, -0.101506, -0.183539, -0.273499, -0.353551, -0.49465", \
            "0.057364, 0.048677, 0.034714, 0.015695, -0.021864, -0.075627, -0.157029, -0.246258, -0.325966, -0.466916", \
            "0.076035, 0.067397, 0.053386, 0.034417, -0.003384, -0.057, -0.13806, -0.226944, -0.306309, -0.446915", \
            "0.08927, 0.08068, 0.066719, 0.047801, 0.010148, -0.043321, -0.124038, -0.212772, -0.291888, -0.432249", \
            "0.098504, 0.089962, 0.076149, 0.057279, 0.019774, -0.033356, -0.113732, -0.202217, -0.281281, -0.421298" \
          );
        }
      }
    }
  }
}
