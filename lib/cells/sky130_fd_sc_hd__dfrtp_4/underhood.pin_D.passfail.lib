library (olflopwindow_underhood_pin_D_passfail) {
  lu_table_template (olf_constraint_10x8_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 2380 ps and quiet time 7140 ps, sized from the relaxed t_CQ of 791.1 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_10x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.098357, 0.106565, 0.163487, 0.203007, 0.257091, 0.312111, 0.358257, 0.432903", \
            "0.089648, 0.097905, 0.154778, 0.194345, 0.248572, 0.303736, 0.350027, 0.424624", \
            "0.07844, 0.086844, 0.143766, 0.183283, 0.237267, 0.292189, 0.338141, 0.412496", \
            "0.066393, 0.074848, 0.132109, 0.171286, 0.224641, 0.278739, 0.324062, 0.397692", \
            "0.046659, 0.055164, 0.113249, 0.15199, 0.204521, 0.257312, 0.301619, 0.373418", \
            "0.024237, 0.032696, 0.090926, 0.129522, 0.181424, 0.2331, 0.276293, 0.346511", \
            "-0.003872, 0.004444, 0.06224, 0.100693, 0.152354, 0.203207, 0.245482, 0.313931", \
            "-0.030794, -0.022524, 0.034545, 0.072855, 0.124567, 0.174984, 0.216629, 0.283868", \
            "-0.052179, -0.043954, 0.012391, 0.050461, 0.102223, 0.152592, 0.193997, 0.260511", \
            "-0.084976, -0.076894, -0.021663, 0.015973, 0.067883, 0.118397, 0.159461, 0.225249" \
          );
        }
        fall_constraint (olf_constraint_10x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "0.16076, 0.168781, 0.239765, 0.298562, 0.395609, 0.510906, 0.617577, 0.804848", \
            "0.151026, 0.159095, 0.230029, 0.288872, 0.386159, 0.501795, 0.608513, 0.795927", \
            "0.138328, 0.146351, 0.217333, 0.276322, 0.373754, 0.489147, 0.59572, 0.783183", \
            "0.123443, 0.13142, 0.202452, 0.261586, 0.35897, 0.473734, 0.579873, 0.766608", \
            "0.096495, 0.104331, 0.174833, 0.233918, 0.330866, 0.444516, 0.549833, 0.735261", \
            "0.05911, 0.066998, 0.136776, 0.195234, 0.291067, 0.403409, 0.507809, 0.692026", \
            "0.007074, 0.015015, 0.084746, 0.142382, 0.236635, 0.347083, 0.450368, 0.633278", \
            "-0.046311, -0.038126, 0.032334, 0.089244, 0.182091, 0.290939, 0.393205, 0.574807", \
            "-0.091447, -0.083112, -0.011923, 0.044843, 0.136575, 0.24421, 0.34565, 0.526331", \
            "-0.165295, -0.157005, -0.085184, -0.028367, 0.062248, 0.168302, 0.268434, 0.447446" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_10x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.087189, -0.09546, -0.152267, -0.191314, -0.243824, -0.297058, -0.341355, -0.412277", \
            "-0.078632, -0.086951, -0.143705, -0.182893, -0.235545, -0.288825, -0.333069, -0.404037", \
            "-0.067887, -0.076255, -0.133249, -0.17229, -0.224697, -0.277539, -0.321539, -0.392166", \
            "-0.055955, -0.064468, -0.121896, -0.160595, -0.21237, -0.264484, -0.307949, -0.377944", \
            "-0.036871, -0.045336, -0.103392, -0.14175, -0.192799, -0.243796, -0.286339, -0.355024", \
            "-0.015163, -0.023581, -0.081686, -0.119799, -0.17041, -0.220582, -0.262202, -0.329579", \
            "0.012108, 0.003835, -0.053735, -0.091798, -0.142358, -0.1919, -0.232794, -0.298766", \
            "0.038128, 0.029902, -0.026842, -0.064758, -0.115461, -0.164761, -0.205219, -0.270174", \
            "0.058899, 0.050721, -0.005393, -0.043065, -0.09401, -0.143262, -0.183477, -0.247801", \
            "0.090571, 0.082439, 0.027635, -0.009698, -0.060885, -0.110379, -0.150447, -0.214236" \
          );
        }
        fall_constraint (olf_constraint_10x8_1) {
          index_1 ( \
            "0.01, 0.03, 0.06, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.03, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          values ( \
            "-0.097836, -0.105857, -0.176779, -0.235664, -0.330711, -0.44057, -0.538867, -0.711788", \
            "-0.089414, -0.097387, -0.168452, -0.227383, -0.322377, -0.432184, -0.53043, -0.703202", \
            "-0.077493, -0.085513, -0.156528, -0.215409, -0.310449, -0.420302, -0.518498, -0.691122", \
            "-0.063071, -0.070849, -0.141619, -0.200353, -0.295149, -0.404852, -0.502997, -0.675669", \
            "-0.036399, -0.044127, -0.113781, -0.171881, -0.266043, -0.375211, -0.473112, -0.645442", \
            "0.002122, -0.005846, -0.075448, -0.13272, -0.225473, -0.333525, -0.430891, -0.602587", \
            "0.056017, 0.04771, -0.02271, -0.079253, -0.170598, -0.277243, -0.373783, -0.544557", \
            "0.110788, 0.102435, 0.030806, -0.025491, -0.115814, -0.221147, -0.317153, -0.487002", \
            "0.15646, 0.147961, 0.075898, 0.019557, -0.070132, -0.17454, -0.270009, -0.439226", \
            "0.230319, 0.221966, 0.149953, 0.093273, 0.004412, -0.098878, -0.193616, -0.361521" \
          );
        }
      }
    }
  }
}
