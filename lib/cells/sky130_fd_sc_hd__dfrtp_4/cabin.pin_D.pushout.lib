library (olflopwindow_cabin_pin_D_pushout) {
  lu_table_template (olf_constraint_9x7_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
    );
    index_2 ( \
      "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
    );
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    comment : "netlist extracted, sha256 09a131673ed4776e; priming pulse 1460 ps and quiet time 4380 ps, sized from the relaxed t_CQ of 484.6 ps";
    pin ("D") {
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "0.070959, 0.088944, 0.124606, 0.15177, 0.184769, 0.23462, 0.261069", \
            "0.062715, 0.0807, 0.116501, 0.143881, 0.177032, 0.226773, 0.25313", \
            "0.040452, 0.058739, 0.094098, 0.120289, 0.152168, 0.200471, 0.226136", \
            "0.025528, 0.04385, 0.078554, 0.10355, 0.133689, 0.17947, 0.203709", \
            "0.012508, 0.030708, 0.064798, 0.089121, 0.117923, 0.161126, 0.183517", \
            "0.00034, 0.018206, 0.051608, 0.075558, 0.103499, 0.144776, 0.165611", \
            "-0.00712, 0.010399, 0.043115, 0.066863, 0.094333, 0.1344, 0.154373", \
            "-0.009705, 0.007536, 0.039685, 0.063289, 0.090541, 0.129863, 0.149309", \
            "-0.00626, 0.010633, 0.041894, 0.065205, 0.092312, 0.130719, 0.149464" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "-0.038222, -0.056205, -0.090173, -0.113349, -0.140095, -0.176403, -0.191035", \
            "-0.031562, -0.049604, -0.083522, -0.106461, -0.133042, -0.169196, -0.183816", \
            "-0.014581, -0.032984, -0.066175, -0.088243, -0.113802, -0.148806, -0.163068", \
            "-0.002663, -0.020871, -0.053793, -0.075528, -0.100504, -0.134665, -0.148606", \
            "0.008822, -0.009077, -0.041636, -0.06329, -0.087931, -0.121515, -0.135259", \
            "0.020022, 0.002576, -0.029443, -0.051167, -0.075643, -0.10878, -0.122402", \
            "0.026753, 0.009686, -0.021734, -0.043563, -0.06806, -0.100973, -0.11455", \
            "0.028781, 0.011961, -0.018945, -0.040839, -0.065431, -0.098276, -0.111826", \
            "0.024407, 0.007885, -0.022251, -0.044138, -0.068976, -0.101896, -0.115425" \
          );
        }
        fall_constraint (olf_constraint_9x7_1) {
          index_1 ( \
            "0.01, 0.03, 0.1, 0.18, 0.3, 0.5, 0.75, 1.0, 1.5" \
          );
          index_2 ( \
            "0.01, 0.06, 0.18, 0.3, 0.5, 1.0, 1.5" \
          );
          values ( \
            "-0.03068, -0.051679, -0.106631, -0.158138, -0.23168, -0.37436, -0.48404", \
            "-0.024238, -0.044978, -0.099586, -0.151106, -0.224782, -0.367927, -0.478263", \
            "-0.002719, -0.023396, -0.077031, -0.128528, -0.20296, -0.349257, -0.464704", \
            "0.019063, -0.002508, -0.056041, -0.107153, -0.18178, -0.330663, -0.450546", \
            "0.044113, 0.021625, -0.032417, -0.083316, -0.158028, -0.308376, -0.430989", \
            "0.073632, 0.05076, -0.003971, -0.054798, -0.129603, -0.280863, -0.405301", \
            "0.098521, 0.075785, 0.020972, -0.029893, -0.104746, -0.256338, -0.381751", \
            "0.115612, 0.093151, 0.038642, -0.012061, -0.086874, -0.238669, -0.364524", \
            "0.135878, 0.113946, 0.060341, 0.0102, -0.064121, -0.215826, -0.342168" \
          );
        }
      }
    }
  }
}
