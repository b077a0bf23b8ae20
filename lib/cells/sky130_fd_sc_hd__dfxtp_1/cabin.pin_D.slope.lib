library (olflopwindow_cabin_pin_D_slope) {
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
            "0.072664, 0.079951, 0.090343, 0.1029, 0.12552, 0.151084, 0.182413, 0.209116, 0.227381, 0.248239", \
            "0.065088, 0.072404, 0.082867, 0.095459, 0.118266, 0.144111, 0.175365, 0.201938, 0.220112, 0.240979", \
            "0.056759, 0.063995, 0.074505, 0.087176, 0.109418, 0.13459, 0.164992, 0.191109, 0.209076, 0.229833", \
            "0.048151, 0.05547, 0.066087, 0.078717, 0.100244, 0.124339, 0.153732, 0.178988, 0.196479, 0.216818", \
            "0.035942, 0.043258, 0.053878, 0.066404, 0.087334, 0.110613, 0.138479, 0.162506, 0.17916, 0.198427", \
            "0.025017, 0.032302, 0.042828, 0.05516, 0.075743, 0.09858, 0.125528, 0.148543, 0.164341, 0.182306", \
            "0.015748, 0.022889, 0.033191, 0.045286, 0.065632, 0.088119, 0.114453, 0.136894, 0.152055, 0.168915", \
            "0.011526, 0.01846, 0.028838, 0.040663, 0.060515, 0.083036, 0.108738, 0.130461, 0.145126, 0.161116", \
            "0.0118, 0.01879, 0.028789, 0.040546, 0.060041, 0.082413, 0.107594, 0.128813, 0.142978, 0.158268", \
            "0.014858, 0.021721, 0.03158, 0.043024, 0.062348, 0.084533, 0.109375, 0.130085, 0.14385, 0.158574", \
            "0.019628, 0.026542, 0.036285, 0.047655, 0.066666, 0.08859, 0.113242, 0.133666, 0.14708, 0.161341" \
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
            "0.122843, 0.130924, 0.144129, 0.162477, 0.200066, 0.256381, 0.344922, 0.442563, 0.528958, 0.677708", \
            "0.115011, 0.122918, 0.136135, 0.154482, 0.192096, 0.248643, 0.337236, 0.434996, 0.521058, 0.669849", \
            "0.105515, 0.113406, 0.126621, 0.14498, 0.182669, 0.23933, 0.327379, 0.424548, 0.510272, 0.658836", \
            "0.093665, 0.101542, 0.114751, 0.133138, 0.170918, 0.227551, 0.315171, 0.41186, 0.497165, 0.645437", \
            "0.07267, 0.080591, 0.093685, 0.11195, 0.149547, 0.205883, 0.292871, 0.388943, 0.474266, 0.623182", \
            "0.048442, 0.056299, 0.069395, 0.087645, 0.125193, 0.181021, 0.266966, 0.362826, 0.44783, 0.597202", \
            "0.019153, 0.027187, 0.040514, 0.058882, 0.096236, 0.151339, 0.236185, 0.331384, 0.416022, 0.565586", \
            "-0.007342, 0.000934, 0.014584, 0.033266, 0.070708, 0.125361, 0.209123, 0.303305, 0.387859, 0.537054", \
            "-0.026701, -0.018101, -0.004288, 0.01459, 0.052168, 0.106611, 0.189759, 0.283497, 0.367493, 0.516387", \
            "-0.04061, -0.032176, -0.018297, 0.00062, 0.038285, 0.09261, 0.175343, 0.268467, 0.352337, 0.500717", \
            "-0.050751, -0.04233, -0.02846, -0.009604, 0.028087, 0.082237, 0.164629, 0.257455, 0.340982, 0.489044" \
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
            "-0.025179, -0.032496, -0.042975, -0.055555, -0.074562, -0.095039, -0.118118, -0.136115, -0.146956, -0.155427", \
            "-0.018862, -0.025993, -0.036522, -0.048955, -0.067953, -0.088266, -0.111175, -0.129175, -0.139991, -0.148452", \
            "-0.010448, -0.017629, -0.028216, -0.040496, -0.059225, -0.079179, -0.101774, -0.1196, -0.13041, -0.139116", \
            "-0.001439, -0.008765, -0.019319, -0.031496, -0.050087, -0.069711, -0.091898, -0.109436, -0.120145, -0.128941", \
            "0.01064, 0.003385, -0.007005, -0.018988, -0.037488, -0.056863, -0.078653, -0.09581, -0.106329, -0.115096", \
            "0.02211, 0.015006, 0.004847, -0.006915, -0.025355, -0.044606, -0.066136, -0.083108, -0.093511, -0.102272", \
            "0.033082, 0.026133, 0.016261, 0.004795, -0.013531, -0.032768, -0.054158, -0.070958, -0.081285, -0.090122", \
            "0.039137, 0.032454, 0.022823, 0.011629, -0.006514, -0.025822, -0.047196, -0.063945, -0.074204, -0.083063", \
            "0.040703, 0.034, 0.024538, 0.01355, -0.004444, -0.023834, -0.045257, -0.062043, -0.072314, -0.081215", \
            "0.039071, 0.03231, 0.022944, 0.012108, -0.005669, -0.025096, -0.046548, -0.063413, -0.073718, -0.082679", \
            "0.035144, 0.028421, 0.01915, 0.008425, -0.009207, -0.028654, -0.05017, -0.067091, -0.077437, -0.086468" \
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
            "-0.031865, -0.039829, -0.053067, -0.071599, -0.110261, -0.165935, -0.248865, -0.338185, -0.417815, -0.565186", \
            "-0.023514, -0.031895, -0.045352, -0.064062, -0.102703, -0.158427, -0.241471, -0.330952, -0.410747, -0.558018", \
            "-0.013449, -0.021222, -0.034562, -0.053225, -0.091934, -0.147758, -0.230983, -0.320675, -0.400673, -0.54718", \
            "-0.002067, -0.009661, -0.022615, -0.040866, -0.078994, -0.134615, -0.217695, -0.307288, -0.387327, -0.532565", \
            "0.018863, 0.011081, -0.001665, -0.019759, -0.057267, -0.111926, -0.194307, -0.283511, -0.36328, -0.506794", \
            "0.044054, 0.03566, 0.022301, 0.0039, -0.03321, -0.087142, -0.168614, -0.257006, -0.336062, -0.477946", \
            "0.074879, 0.066152, 0.052148, 0.033095, -0.004354, -0.057679, -0.138127, -0.225876, -0.304305, -0.444532", \
            "0.101124, 0.092298, 0.078053, 0.058779, 0.021098, -0.032166, -0.112075, -0.198798, -0.276537, -0.415625", \
            "0.119021, 0.110356, 0.096146, 0.077082, 0.039376, -0.013789, -0.09334, -0.179561, -0.256782, -0.394829", \
            "0.131692, 0.123025, 0.109049, 0.089989, 0.05258, -0.000245, -0.079595, -0.165381, -0.24231, -0.379678", \
            "0.140448, 0.131842, 0.117907, 0.099195, 0.062031, 0.009578, -0.0694, -0.15494, -0.231628, -0.368504" \
          );
        }
      }
    }
  }
}
